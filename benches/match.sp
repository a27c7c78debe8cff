* Ingmix RF input match, both ranges
.include $ROOT/ip/ingmix.spice

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* RF port of 50 ohm with 1 V open circuit, bench DC block and pad
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_port 50
cblock rf_port rf_in 100p
cpad rf_in 0 0.3p

* LO port idle in 50 ohm
rlo 0 lo_in 50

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
save rf_port

* Reflection at the port, S11 = 2 V(port) / V(open) - 1
ac lin 1 932e6 932e6
let s11_high_db = db(2*v(rf_port) - 1)
echo "s11_high_db = $&s11_high_db"

alterparam high=0
reset
ac lin 1 932e6 932e6
let s11_low_db = db(2*v(rf_port) - 1)
echo "s11_low_db = $&s11_low_db"
.endc
.end
