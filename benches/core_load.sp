* Core load impedance in operation on the core alone
.include $ROOT/ip/bias.spice
.include $ROOT/ip/lo_balun.spice

* Feed supply and range
Vdd vdd 0 {vdd}
.param high=1
Vrange range 0 {vdd*high}

* Drive the gates with the LO balun
* The LO reaches the quad as in the mixer, through the balun's schematic at
* the corner, so its swing, edges, DC level and source impedance at the gates
* are the balun's own. The bias bank gives the balun its current and the
* switch gate bias. Its other outputs face a resistor each.
Iref 0 iref 100u
Xbias vdd 0 iref ib_rf ib_gm ib_lo ib_buf vsw bias
Rib_rf ib_rf 0 5k
Rib_gm ib_gm 0 5k
Rib_buf ib_buf 0 5k
Vlo lo_source 0 dc 0 sin(0 0.632456 888e6)
Rlo lo_source lo_in 50
Xlo vdd 0 lo_in lo_p lo_n vsw ib_lo lo_balun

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
* The IF buffer's input is 137 fF and 9.3 uS a side at 44 MHz and tt, from an
* ac run of ip/if_buffer.spice with its 750 ohm and 1 pF load, its coupling
* caps' bottom plates on the follower gates. The 60 fF beside it is the
* budget for the route and the coupling cap's top plate, which the buffer's
* schematic carries as estimated wire load at its inputs.
Cbuf_p out_p 0 137f
Cbuf_n out_n 0 137f
Rbuf_p out_p 0 108k
Rbuf_n out_n 0 108k
Cwire_p out_p 0 60f
Cwire_n out_n 0 60f

Xcore vdd 0 x_p x_n s_p s_n lo_p lo_n out_p out_n range core

* Hold the quad switched for the .ac
* A DC current through each gate's 20 kOhm bias resistor in the LO balun
* lifts lo_p and lowers lo_n by 0.19 to 0.25 V over the corners. The
* transient sets the current to zero.
.param hold=11u
Ihold_p 0 lo_p dc {hold}
Ihold_n lo_n 0 dc {hold}

* Inject a differential test current for the .ac
Iinject_p 0 out_p dc 0 ac 0.5
Iinject_n 0 out_n dc 0 ac 0.5 180

* Inject 5 uA a side at each test frequency for the transient
* The sixteen tones a side stand in benches/load_tones.sp, which
* benches/load.sp includes too. Sense sources record the current.
Vsense_p test_p out_p dc 0
Vsense_n out_n test_n dc 0
.include $ROOT/benches/load_tones.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save out_p out_n lo_p lo_n vsense_p#branch vsense_n#branch

* Sweep the high range with the quad held switched
ac dec 40 100k 3g
let zside = mag(v(out_p) - v(out_n))
meas ac r_eff_ohm find zside at=44e6
echo "r_eff_ohm = $&r_eff_ohm"
wrdata load_switched_high.txt zside

* Sweep the low range with the quad held switched
alterparam high=0
reset
ac dec 40 100k 3g
let zside = mag(v(out_p) - v(out_n))
meas ac r_eff_low_ohm find zside at=44e6
echo "r_eff_low_ohm = $&r_eff_low_ohm"
wrdata load_switched_low.txt zside

* Run the LO in the high range
* The window starts after 150 ns, about six time constants of the load's
* gate loop at its slowest corner.
alterparam hold=0
alterparam high=1
reset
tran 20p 400n 150n 20p
linearize out_p out_n lo_p lo_n vsense_p#branch vsense_n#branch
let vdiff = v(out_p) - v(out_n)
let itest = vsense_p#branch + vsense_n#branch
let lodiff = v(lo_p) - v(lo_n)
let lo_gate_vpp = vecmax(lodiff) - vecmin(lodiff)
echo "lo_gate_vpp = $&lo_gate_vpp"
wrdata load_running_high.txt vdiff itest

* Run the LO in the low range
alterparam high=0
reset
tran 20p 400n 150n 20p
linearize out_p out_n vsense_p#branch vsense_n#branch
let vdiff = v(out_p) - v(out_n)
let itest = vsense_p#branch + vsense_n#branch
wrdata load_running_low.txt vdiff itest
.endc
.end
