* Ingmix two-tone intermodulation, either range
.include $ROOT/ip/ingmix.spice

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* Two tones at -30 dBm available each from 50 ohm, bench DC block and pad
vrf_first rf_mid 0 dc 0 sin(0 0.02 932e6)
vrf_second rf_source rf_mid dc 0 sin(0 0.02 936e6)
rrf rf_source rf_block 50
cblock rf_block rf_in 100p
cpad rf_in 0 0.3p

* LO at 0 dBm available from 50 ohm
vlo lo_source 0 dc 0 sin(0 0.632456 888e6)
rlo lo_source lo_in 50

* Range select through 1 kOhm, the low range unless high_range = 1
* signoff sim ... --at high_range=1 sets it. The deck names the range in
* twotone_range.txt for the post script.
.param high_range = 0
.csparam high_range = {high_range}
vrange range_source 0 dc {vdd*high_range}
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
save rf_source if_p if_n

* Run both tones
* The IM3 products still move by 0.1 dB after 250 ns, so this bench keeps
* 350 ns of settling where the others take 250 ns.
tran 25p 600n 350n
linearize rf_source if_p if_n
let src = v(rf_source)
let ifd = v(if_p) - v(if_n)
wrdata twotone.txt src ifd
echo high_range = $&high_range > twotone_range.txt
.endc
.end
