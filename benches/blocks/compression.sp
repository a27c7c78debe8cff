* Ingmix gain compression against input level
.include corner.spice
.include @ROOT@/ip/bias.spice
.include @ROOT@/ip/rf_balun.spice
.include @ROOT@/ip/gm.spice
.include @ROOT@/ip/lo_balun.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/if_buffer.spice
.include @ROOT@/ip/ingmix.spice

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* RF from 50 ohm at a swept level, bench DC block and pad
.param rf_peak=0.02
vrf rf_source 0 dc 0 sin(0 {rf_peak} 932e6)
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
save rf_in if_p if_n

* Sweep the level in each range
* Open-circuit peaks of 20, 40, 63, 100 and 159 mV are -30, -24, -20, -16 and -12 dBm available.
foreach range 1 0
  alterparam high=$range
  foreach peak 0.02 0.0399 0.0632 0.1002 0.1589
    alterparam rf_peak=$peak
    reset
    tran 10p 600n 350n
    linearize rf_in if_p if_n

    * Take one coherent 250 ns window
    let last = length(time) - 2
    let span = time[0,last] - time[0]
    let ifw = v(if_p)[0,last] - v(if_n)[0,last]
    let rfw = v(rf_in)[0,last]
    let if_amplitude = 2*sqrt(mean(ifw*cos(2*pi*44e6*span))^2 + mean(ifw*sin(2*pi*44e6*span))^2)
    let rf_amplitude = 2*sqrt(mean(rfw*cos(2*pi*932e6*span))^2 + mean(rfw*sin(2*pi*932e6*span))^2)
    let available_dbm = 10*log10($peak^2/400/1e-3)
    let gain_db = db(if_amplitude/rf_amplitude)
    echo "compression range_high $range available_dbm $&available_dbm gain_db $&gain_db"
  end
end
.endc
.end
