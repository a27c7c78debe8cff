* Ingmix whole chain, supply ripple then RF levels stepped in one transient

* Supply with 20 mV peak at 40 MHz until 225 ns, and reference
* The ripple is the supply bench's. It ramps off in 5 ns before the RF starts,
* so the RF windows see a clean supply.
venvelope_supply envelope_supply 0 pwl(0 0.02 225n 0.02 230n 0)
bvdd vdd 0 v = {vdd} + v(envelope_supply)*sin(2*pi*40e6*time)
iiref 0 iref dc 100u

* Two RF tones from 50 ohm, stepped at each window's guard
* The envelopes are open-circuit peaks: 0.02 V is -30 dBm available, 0.0399 V
* -24 dBm, 0.0796 V -18 dBm and 0.1589 V -12 dBm. Each 30 ns guard begins with
* a 5 ns ramp.
*   supply  100 to 225 ns, no RF
*   window0 255 to 505 ns, 932 MHz at -30 dBm
*   window1 535 to 785 ns, 932 and 936 MHz at -30 dBm each
*   window2 815 to 1065 ns, 932 and 936 MHz at -24 dBm each
*   window3 1095 to 1345 ns, 932 MHz at -18 dBm
*   window4 1375 to 1625 ns, 932 MHz at -12 dBm
venvelope_first envelope_first 0 pwl(0 0 225n 0 230n 0.02 785n 0.02 790n 0.0399 1065n 0.0399 1070n 0.0796
+ 1345n 0.0796 1350n 0.1589)
venvelope_second envelope_second 0 pwl(0 0 505n 0 510n 0.02 785n 0.02 790n 0.0399 1065n 0.0399 1070n 0)
brf rf_source 0 v = v(envelope_first)*sin(2*pi*932e6*time) + v(envelope_second)*sin(2*pi*936e6*time)
rrf rf_source rf_block 50
cblock rf_block rf_in 100p
cpad rf_in 0 0.3p

* LO at 0 dBm available from 50 ohm
vlo lo_source 0 dc 0 sin(0 0.632456 888e6)
rlo lo_source lo_in 50

* Range select through 1 kOhm
.param high=1
vrange range_source 0 dc {vdd*high}
rrange range_source range 1k

* IF load of the next stage
rload if_p if_n 750
cload_p if_p 0 1p
cload_n if_n 0 1p

xdut vdd 0 rf_in lo_in if_p if_n range iref ingmix

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vdd rf_source rf_in if_p if_n

* Run the high range
tran 10p 1625n 100n 25p
linearize vdd rf_source rf_in if_p if_n
let supply = v(vdd)
let source = v(rf_source)
let rf = v(rf_in)
let ifd = v(if_p) - v(if_n)
let ifc = (v(if_p) + v(if_n))/2
wrdata chain_1.txt supply source rf ifd ifc

* Run the low range
alterparam high=0
reset
tran 10p 1625n 100n 25p
linearize vdd rf_source rf_in if_p if_n
let supply = v(vdd)
let source = v(rf_source)
let rf = v(rf_in)
let ifd = v(if_p) - v(if_n)
let ifc = (v(if_p) + v(if_n))/2
wrdata chain_0.txt supply source rf ifd ifc
.endc
