* Ingmix whole chain, input level stepped in one transient

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* RF from 50 ohm, stepped at each window's guard
* The envelope is the open-circuit peak, -30, -18 and -12 dBm available.
* The windows start at 150, 430 and 710 ns, each 250 ns long, and each 30 ns
* guard begins with a 5 ns ramp.
.param peak0=0.02 peak1=0.0796 peak2=0.1589
venvelope envelope 0 pwl(0 {peak0} 400n {peak0} 405n {peak1} 680n {peak1} 685n {peak2})
brf rf_source 0 v = v(envelope)*sin(2*pi*932e6*time)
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
save rf_in if_p if_n

* Run the high range
tran 10p 960n 150n 20p
linearize rf_in if_p if_n
let rf = v(rf_in)
let ifd = v(if_p) - v(if_n)
wrdata chain_1.txt rf ifd

* Run the low range
alterparam high=0
reset
tran 10p 960n 150n 20p
linearize rf_in if_p if_n
let rf = v(rf_in)
let ifd = v(if_p) - v(if_n)
wrdata chain_0.txt rf ifd
.endc
