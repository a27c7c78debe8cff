* Ingmix supply rejection, both ranges
.include $ROOT/ip/ingmix.spice

* Supply with 20 mV peak at 40 MHz, and reference
vvdd vdd 0 dc {vdd} sin({vdd} 0.02 40e6)
iiref 0 iref dc 100u

* RF source idle, still 50 ohm with DC block and pad
rrf 0 rf_block 50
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
save vdd if_p if_n

* Run the high range
tran 25p 500n 250n
linearize vdd if_p if_n
let supply = v(vdd)
let ifd = v(if_p) - v(if_n)
wrdata supply_high.txt supply ifd

* Run the low range
alterparam high=0
reset
tran 25p 500n 250n
linearize vdd if_p if_n
let supply = v(vdd)
let ifd = v(if_p) - v(if_n)
wrdata supply_low.txt supply ifd
.endc
.end
