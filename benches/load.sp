* Ingmix active load impedance in operation
.include $ROOT/ip/ingmix.spice

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* RF port idle in 50 ohm with the bench DC block and pad
rrf 0 rf_block 50
cblock rf_block rf_in 100p
cpad rf_in 0 0.3p

* LO at 0 dBm available from 50 ohm
* The .ac runs at its operating point, where the source sits at 0 V.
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

* Hold the quad switched for the .ac
* A DC current through each gate's 20 kOhm bias resistor in the LO balun
* lifts lo_p and lowers lo_n by 0.19 to 0.25 V over the corners, so x_p
* reaches out_p and x_n reaches out_n. The gates keep the balun's own AC
* impedance. The transient sets the current to zero.
.param hold=11u
ihold_p 0 xdut.lo_p dc {hold}
ihold_n xdut.lo_n 0 dc {hold}

* Inject a differential test current for the .ac
* The ports of the core are reached by their hierarchical names, so the drain
* loading of the quad and the buffer stays exactly as in the mixer.
iinject_p 0 xdut.out_p dc 0 ac 0.5
iinject_n 0 xdut.out_n dc 0 ac 0.5 180

* Inject 5 uA a side at each test frequency for the transient
* The sixteen tones a side stand in benches/load_tones.sp, which
* benches/core_load.sp includes too. Sense sources record the current.
vsense_p test_p xdut.out_p dc 0
vsense_n xdut.out_n test_n dc 0
.include $ROOT/benches/load_tones.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xdut.out_p xdut.out_n xdut.lo_p xdut.lo_n vsense_p#branch vsense_n#branch

* Sweep the high range with the quad held switched
* pole_mhz is where the impedance has risen halfway in dB from its 100 kHz
* value to its 44 MHz value. The bleed resistors carry most of the current,
* so at ff_hot the 100 kHz value already lies above the 44 MHz value over
* sqrt(2), and a crossing of that level need not exist.
ac dec 40 100k 3g
let zside = mag(v(xdut.out_p) - v(xdut.out_n))
meas ac z_dc_ohm find zside at=100k
meas ac r_eff_ohm find zside at=44e6
let ztarget = zside*0 + sqrt(z_dc_ohm*r_eff_ohm)
meas ac pole_hz when zside=ztarget rise=1
let pole_mhz = pole_hz/1e6
echo "z_dc_ohm = $&z_dc_ohm"
echo "r_eff_ohm = $&r_eff_ohm"
echo "pole_mhz = $&pole_mhz"
wrdata load_switched_high.txt zside

* Sweep the low range with the quad held switched
alterparam high=0
reset
ac dec 40 100k 3g
let zside = mag(v(xdut.out_p) - v(xdut.out_n))
meas ac r_eff_low_ohm find zside at=44e6
echo "r_eff_low_ohm = $&r_eff_low_ohm"
wrdata load_switched_low.txt zside

* Run the LO in the high range
* The window starts after 150 ns, about six time constants of the load's
* gate loop at its slowest corner.
alterparam hold=0
alterparam high=1
reset
tran 25p 400n 150n 25p
linearize xdut.out_p xdut.out_n xdut.lo_p xdut.lo_n vsense_p#branch vsense_n#branch
let vdiff = v(xdut.out_p) - v(xdut.out_n)
let itest = vsense_p#branch + vsense_n#branch
let lodiff = v(xdut.lo_p) - v(xdut.lo_n)
let lo_gate_vpp = vecmax(lodiff) - vecmin(lodiff)
echo "lo_gate_vpp = $&lo_gate_vpp"
wrdata load_running_high.txt vdiff itest

* Run the LO in the low range
alterparam high=0
reset
tran 25p 400n 150n 25p
linearize xdut.out_p xdut.out_n vsense_p#branch vsense_n#branch
let vdiff = v(xdut.out_p) - v(xdut.out_n)
let itest = vsense_p#branch + vsense_n#branch
wrdata load_running_low.txt vdiff itest
.endc
.end
