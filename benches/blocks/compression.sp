* Ingmix gain compression against input level
.include $ROOT/ip/ingmix.spice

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
* A level of 30 is -30 dBm available, an open-circuit peak of 20 mV from
* 50 ohm. Each gain goes to compression.txt as range, level and gain, for the
* 1 dB point that python3 -m measure compression finds.
echo "range level_dbm gain_db" > compression.txt
foreach select 1 0
  alterparam high=$select
  set range = low
  if $select = 1
    set range = high
  end
  foreach level 30 24 20 18 16 14 12 10
    let peak = sqrt(0.4*10^(-$level/10))
    alterparam rf_peak=$&peak
    reset
    tran 20p 500n 250n
    linearize rf_in if_p if_n

    * Take one coherent 250 ns window
    let last = length(time) - 2
    let span = time[0,last] - time[0]
    let ifw = v(if_p)[0,last] - v(if_n)[0,last]
    let rfw = v(rf_in)[0,last]
    let if_amplitude = 2*sqrt(mean(ifw*cos(2*pi*44e6*span))^2 + mean(ifw*sin(2*pi*44e6*span))^2)
    let rf_amplitude = 2*sqrt(mean(rfw*cos(2*pi*932e6*span))^2 + mean(rfw*sin(2*pi*932e6*span))^2)
    let gain_db = db(if_amplitude/rf_amplitude)
    echo "gain_{$range}_m{$level}dbm_db = $&gain_db"
    echo "$range -$level $&gain_db" >> compression.txt
  end
end
.endc
.end
