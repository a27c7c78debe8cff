* Active load impedance bench

* Feed supply and range
Vdd vdd 0 {vdd}
Vrange range 0 {vdd}

* Hold the quad switched
Vlo_p lo_p 0 1.2
Vlo_n lo_n 0 0.9

* Stand in for the Gm outputs
Igm_p x_p 0 0.3m
Igm_n x_n 0 0.3m
Vs_p s_p 0 0.15
Vs_n s_n 0 0.15

* Inject a differential test current
Itest_p 0 out_p dc 0 ac 1
Itest_n 0 out_n dc 0 ac 1 180

* Load the core with the buffer
Xcore vdd 0 x_p x_n s_p s_n lo_p lo_n out_p out_n range core
Ibias vdd ib 100u
Xbuf vdd 0 out_p out_n if_p if_n ib if_buffer
Rload if_p if_n 750
Cload_p if_p 0 1p
Cload_n if_n 0 1p

.control
set num_threads=1
* Probe nets only, so the same deck runs on the core's extraction
save v(out_p) v(out_n) v(vdd)

* Check the operating point
op
let load_vsg_v = v(vdd)-v(out_p)
echo "load_vsg_v = $&load_vsg_v"

* Sweep the high range
* pole_mhz is where the per-side impedance has risen halfway in dB from its
* 100 kHz value to its 44 MHz value. The bleed resistors carry most of the
* current, so the 100 kHz value can lie above the 44 MHz value over sqrt(2).
* load_g_dc_ms is the side's conductance at 100 kHz, where Cex is still
* nearly open, so it stands in for the load's gm plus its output conductance.
ac dec 100 100k 3g
let zside = mag(v(out_p)-v(out_n))/2
meas ac z_dc find zside at=100k
meas ac r_eff_ohm find zside at=44e6
let zpole = sqrt(z_dc*r_eff_ohm)
meas ac pole_hz when zside=zpole rise=1
meas ac z_max max zside from=100k to=3e9
meas ac z_top find zside at=3e9
let c_out_ff = 1e15/(2*pi*3e9*z_top)
let pole_mhz = pole_hz/1e6
let peak_high_db = max(0, 20*log10(z_max/r_eff_ohm))
let load_g_dc_ms = 1000/z_dc
echo "z_dc_ohm = $&z_dc"
echo "load_g_dc_ms = $&load_g_dc_ms"
echo "r_eff_ohm = $&r_eff_ohm"
echo "pole_mhz = $&pole_mhz"
echo "peak_high_db = $&peak_high_db"
echo "c_out_ff = $&c_out_ff"
set peak_high = "$&peak_high_db"
set r_eff_high = "$&r_eff_ohm"

* Sweep the low range
alter vrange dc = 0
ac dec 100 100k 3g
let zside = mag(v(out_p)-v(out_n))/2
meas ac r_eff_low_ohm find zside at=44e6
meas ac z_max_low max zside from=100k to=3e9
let peak_low_db = max(0, 20*log10(z_max_low/r_eff_low_ohm))
let load_step_db = 20*log10($r_eff_high/r_eff_low_ohm)
echo "r_eff_low_ohm = $&r_eff_low_ohm"
echo "load_step_db = $&load_step_db"
echo "peak_low_db = $&peak_low_db"
let peaking_db = max($peak_high, peak_low_db)
echo "peaking_db = $&peaking_db"
.endc
.end
