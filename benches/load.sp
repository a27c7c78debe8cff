* Ingmix active load impedance and peaking
.include $ROOT/ip/ingmix.spice

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* RF and LO ports idle in 50 ohm, so the quad rests balanced
rrf 0 rf_block 50
cblock rf_block rf_in 100p
cpad rf_in 0 0.3p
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

* Inject a differential test current into the load nodes
* The ports of the core are reached by their hierarchical names, so the drain
* loading of the quad and the buffer stays exactly as in the mixer.
iinject_p 0 xdut.out_p dc 0 ac 0.5
iinject_n 0 xdut.out_n dc 0 ac 0.5 180

.control
set num_threads=1
save xdut.out_p xdut.out_n

* Sweep the high range
ac dec 40 100k 3g
let zside = mag(v(xdut.out_p) - v(xdut.out_n))
meas ac r_eff_ohm find zside at=44e6
let ztarget = zside*0 + r_eff_ohm/sqrt(2)
meas ac pole_hz when zside=ztarget rise=1
meas ac zmax_high max zside
let pole_mhz = pole_hz/1e6
let peaking_high_db = db(zmax_high/r_eff_ohm)
echo "r_eff_ohm = $&r_eff_ohm"
echo "pole_mhz = $&pole_mhz"
echo "peaking_high_db = $&peaking_high_db"
set peaking_high = $&peaking_high_db

* Sweep the low range
alterparam high=0
reset
ac dec 40 100k 3g
let zside = mag(v(xdut.out_p) - v(xdut.out_n))
meas ac r_eff_low_ohm find zside at=44e6
meas ac zmax_low max zside
let peaking_low_db = db(zmax_low/r_eff_low_ohm)
echo "r_eff_low_ohm = $&r_eff_low_ohm"

echo "peaking_low_db = $&peaking_low_db"

* Report the worse range
let peaking_db = peaking_low_db
if $peaking_high > peaking_low_db
  let peaking_db = $peaking_high
end
echo "peaking_db = $&peaking_db"
.endc
.end
