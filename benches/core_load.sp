* Core load impedance on the core alone

* Feed supply and range
Vdd vdd 0 {vdd}
.param high=1
Vrange range 0 {vdd*high}

* Rest the quad balanced, as the specification's load bench does
* Both gates sit at 1.0 V, within the switch-gate bias of 0.91 to 1.07 V over
* the corners, so each pair carries half of its Gm current.
Vlo_p lo_p 0 1.0
Vlo_n lo_n 0 1.0

* Stand in for the Gm outputs
* The Gm's drains are 0.29 pF and 18 uS a side at 44 MHz and tt, from an ac
* run of ip/gm.spice with its drains held at 0.4 V.
Igm_p x_p 0 0.3m
Igm_n x_n 0 0.3m
Cgm_p x_p 0 290f
Cgm_n x_n 0 290f
Rgm_p x_p 0 56k
Rgm_n x_n 0 56k
Vs_p s_p 0 0.15
Vs_n s_n 0 0.15

* Stand in for the buffer input
* The IF buffer's input is 89 fF and 9.4 uS a side at 44 MHz and tt, from an
* ac run of ip/if_buffer.spice with its 750 ohm and 1 pF load.
Cbuf_p out_p 0 89f
Cbuf_n out_n 0 89f
Rbuf_p out_p 0 106k
Rbuf_n out_n 0 106k

* Inject a differential test current
Itest_p 0 out_p dc 0 ac 0.5
Itest_n 0 out_n dc 0 ac 0.5 180

Xcore vdd 0 x_p x_n s_p s_n lo_p lo_n out_p out_n range core

.control
set num_threads=1
save out_p out_n

* Sweep the high range
ac dec 40 100k 3g
let zside = mag(v(out_p) - v(out_n))
meas ac r_eff_ohm find zside at=44e6
meas ac zmax_high max zside
let peaking_high_db = db(zmax_high/r_eff_ohm)
echo "r_eff_ohm = $&r_eff_ohm"
echo "peaking_high_db = $&peaking_high_db"
set peaking_high = $&peaking_high_db

* Sweep the low range
alterparam high=0
reset
ac dec 40 100k 3g
let zside = mag(v(out_p) - v(out_n))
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
