* Ingmix supply current with the LO running
.include $ROOT/ip/ingmix.spice

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* RF source idle, still 50 ohm with DC block and pad
rrf 0 rf_block 50
cblock rf_block rf_in 100p
cpad rf_in 0 0.3p

* LO at 0 dBm available from 50 ohm
vlo lo_source 0 dc 0 sin(0 0.632456 888e6)
rlo lo_source lo_in 50

* High range through 1 kOhm
vrange range_source 0 dc {vdd}
rrange range_source range 1k

* IF load of the next stage
rload if_p if_n 750
cload_p if_p 0 1p
cload_n if_n 0 1p

xdut vdd 0 rf_in lo_in if_p if_n range iref ingmix

.control
set num_threads=1
save vvdd#branch

* Average over 222 whole LO periods after 100 ns of settling
tran 25p 350n 100n
meas tran idd_avg avg vvdd#branch from=100n to=350n
if idd_avg > 0
  echo "current: supply current has the wrong sign"
  quit 1
end
let idd_ma = -idd_avg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
