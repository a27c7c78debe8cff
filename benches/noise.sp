* Ingmix noise figure estimate, high range
.include $ROOT/ip/ingmix.spice

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* RF at -30 dBm available from 50 ohm, bench DC block and pad
* The tone serves the deck's own gain transient. The .noise runs take vrf as
* their input and see only its AC magnitude.
vrf rf_source 0 dc 0 ac 1 sin(0 0.02 932e6)
rrf rf_source rf_block 50
cblock rf_block rf_in 100p
cpad rf_in 0 0.3p

* LO at 0 dBm available from 50 ohm
* Its DC is zero, so the small-signal runs see the quad resting balanced
* unless the hold below is closed.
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

* Mark the IF node's transfer
* A 1 GOhm resistor at out_p injects its noise where the load R does, and its
* name stays the same on the core's extraction, where the load R's does not.
* Its noise current is 2.4e-6 of the load R's in power, so it moves no figure.
rnoise_ref xdut.out_p 0 1g

* Hold the quad switched
* Two bench sources set the switch gates 0.3 V either side of their own bias,
* so x_p reaches out_p and x_n reaches out_n as in one half LO period. The
* hold resistors stay at 1 GOhm in the transient and the balanced run, and the
* control block closes them to 1 mOhm for the held runs.
vhold_p hold_p xdut.vsw dc 0.3
vhold_n xdut.vsw hold_n dc 0.3
rhold_p xdut.lo_p hold_p 1g
rhold_n hold_n xdut.lo_n 1g

* Probe the quad's source node
* The held switch's transconductance bounds the gate resistance's noise, and
* a current into x_p reads it as 1/Z without naming a device of the
* extraction.
iprobe_x 0 xdut.x_p dc 0 ac 0

* Estimate recipe
* ngspice has no periodic noise analysis, so the figure is an estimate built
* to err high (python3 -m measure noise):
*   1. A transient with the LO running gives the conversion gain from the RF
*      pin to the IF and the time that the switch gates spend within 0.2 V of
*      each other, where both switches of a pair conduct.
*   2. .noise runs of the held quad at 932 MHz (signal) and 844 MHz (image)
*      give the front end's noise by ratio to the source's own in the same
*      run. Both reach the quad as currents at x_p and x_n and convert alike,
*      so these terms are exact for the held quad. The image is moved to
*      932 MHz by the reference resistor's transfer at out_p. The front end
*      is the balun, the Gm, the bias bank and the core's degeneration (Rd
*      and its range switch, found by their nets from s_p and s_n).
*   3. Both sidebands of 3, 5 and 7 LO are a bound. Each reaches the IF with
*      the ideal switching gain 2/(n pi) of its harmonic, and harmonics from
*      9 LO up take the 7 LO density.
*   4. A .noise run of the held quad at 44 MHz gives the loads, their R, the
*      switches, the LO chain and the buffer as they reach the IF directly.
*      The front end's 44 MHz noise is left out, because the double-balanced
*      quad moves it away from the IF.
*   5. A .noise run of the balanced quad at 44 MHz bounds the switches and
*      the LO chain while both switches conduct, counted for the fraction of
*      time found in step 1.
*   6. The gate resistance of each switch adds a bound of 4kT gate_ohm gm^2
*      for the same fraction, with gm bounded by the held switch at x_p.
* The source's own noise in the signal band, through the measured gain, is
* the reference of the noise factor for steps 3 to 6.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save rf_in if_p if_n xdut.lo_p xdut.lo_n

* Measure the conversion gain
tran 25p 500n 250n
linearize rf_in if_p if_n xdut.lo_p xdut.lo_n
let rf = v(rf_in)
let ifd = v(if_p) - v(if_n)
let lod = v(xdut.lo_p) - v(xdut.lo_n)
wrdata noise_gain.txt rf ifd lod

* Save every vector for the noise runs
delete all

* Run the balanced quad at the IF
noise v(if_p, if_n) vrf lin 1 44e6 44e6 1
print all > noise_balanced.txt

* Close the hold
alter rhold_p = 1e-3
alter rhold_n = 1e-3

* Read the pin transfer and the held switch
ac lin 1 932e6 932e6
let pin_transfer = mag(v(rf_in))
echo "pin_transfer = $&pin_transfer" > noise_ops.txt
alter @vrf[acmag] = 0
alter @iprobe_x[acmag] = 1
ac lin 1 4e6 4e6
let switch_gm_s = 1/mag(v(xdut.x_p))
echo "switch_gm_s = $&switch_gm_s" >> noise_ops.txt

* Give the gate resistance of one switch
* The drawn quad contacts each 10 um finger at both ends. Its poly, contacts
* and access runs come to about 95 ohm a switch by the kit's sheet figures,
* since the extraction carries no resistance.
echo "gate_ohm = 95" >> noise_ops.txt
echo "reference_ohm = 1e9" >> noise_ops.txt
alter @vrf[acmag] = 1
alter @iprobe_x[acmag] = 0

* Run the signal and image bands
noise v(if_p, if_n) vrf lin 1 932e6 932e6 1
print all > noise_rf.txt
noise v(if_p, if_n) vrf lin 1 844e6 844e6 1
print all > noise_image.txt

* Run the LO harmonics' sidebands
foreach harmonic 3 5 7
  let lower = $harmonic*888e6 - 44e6
  noise v(if_p, if_n) vrf lin 1 $&lower $&lower 1
  print all > noise_lo{$harmonic}_lower.txt
  let upper = $harmonic*888e6 + 44e6
  noise v(if_p, if_n) vrf lin 1 $&upper $&upper 1
  print all > noise_lo{$harmonic}_upper.txt
end

* Run the held quad at the IF
noise v(if_p, if_n) vrf lin 1 44e6 44e6 1
print all > noise_if.txt
.endc
.end
