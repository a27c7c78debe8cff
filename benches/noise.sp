* Ingmix noise figure estimate, high range
.include $ROOT/ip/ingmix.spice

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* RF port of 50 ohm, bench DC block and pad
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_block 50
cblock rf_block rf_in 100p
cpad rf_in 0 0.3p

* LO port idle in 50 ohm
rlo 0 lo_in 50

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
* so x_p reaches out_p and x_n reaches out_n as in one half LO period.
vhold_p xdut.lo_p xdut.vsw dc 0.3
vhold_n xdut.vsw xdut.lo_n dc 0.3

* Estimate recipe
* ngspice has no periodic noise analysis, so the figure is an estimate built
* from two .noise runs of the held quad (python3 -m measure noise):
*   1. At 932 MHz, the source, balun, Gm and bias noise reach the IF as in the
*      signal band. Switching converts them, and their image-band copies, with
*      the ideal switching gain 2/pi.
*   2. At 44 MHz, the loads, their R, the switches, the LO chain and the buffer
*      reach the IF directly, without conversion.
*   3. The reference resistor's contribution at both frequencies gives the IF
*      node's transfer ratio, which scales the 932 MHz terms to the IF.
* The switches' noise during the LO transitions is not counted.
.control
set num_threads=1

* Run the signal band
noise v(if_p, if_n) vrf lin 1 932e6 932e6 1
print all > noise_rf.txt

* Run the IF band
noise v(if_p, if_n) vrf lin 1 44e6 44e6 1
print all > noise_if.txt
.endc
.end
