* Ingmix conversion gain, both ranges
.include $ROOT/ip/ingmix.spice

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* RF at -30 dBm available from 50 ohm, bench DC block and pad
.param rf_peak=0.02
vrf rf_source 0 dc 0 sin(0 {rf_peak} 932e6)
rrf rf_source rf_block 50
cblock rf_block rf_in 100p
cpad rf_in 0 0.3p

* LO at 0 dBm available from 50 ohm
vlo lo_source 0 dc 0 sin(0 0.632456 888e6)
rlo lo_source lo_in 50

* Range select with a CMOS edge at 5 ns through 1 kOhm
.param high=1
vrange range_source 0 pulse({vdd*(1-high)} {vdd*high} 5n 200p 200p 1 2)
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
save rf_in if_p if_n xdut.lo_p xdut.lo_n

* Run the high range
* A 25 ps step with 150 ns of settling reads the gain within 0.02 dB and
* the LO feedthrough within 0.15 dB of a 10 ps step with 350 ns of settling
* (design log, release five part two).
tran 25p 400n 150n
linearize rf_in if_p if_n xdut.lo_p xdut.lo_n
let rf = v(rf_in)
let ifd = v(if_p) - v(if_n)
let lod = v(xdut.lo_p) - v(xdut.lo_n)
wrdata conversion_high.txt rf ifd lod

* Run the low range
alterparam high=0
reset
tran 25p 400n 150n
linearize rf_in if_p if_n xdut.lo_p xdut.lo_n
let rf = v(rf_in)
let ifd = v(if_p) - v(if_n)
let lod = v(xdut.lo_p) - v(xdut.lo_n)
wrdata conversion_low.txt rf ifd lod
.endc
.end
