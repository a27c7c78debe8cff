* Ingmix bias bank

.subckt bias VDD VSS IREF ib_rf ib_gm ib_lo ib_buf vsw

* Take the reference current
XMref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 uA diode, long for mirror accuracy
XCnref1 IREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit, two give 2 pF, which holds the NMOS rail quiet
XCnref2 IREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ unit of XCnref1

* Make the PMOS rail
* At 50/0.5 the worst output was 11.2 % off at ss_cold, from channel-length
* modulation here and in the NMOS master, since ib_lo has 0.47 V across it
* against the diode's 1.25 V. At 100/1 the schematic reads 7.20 % at ss_cold,
* 3.05 % at tt and 0.74 % at ff_hot (signoff sim of bias_currents).
XMpmaster pref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 uA into the PMOS diode
XMpref pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 1 um long for output resistance, so each output holds its current with under 0.5 V across it at ss_cold
XCpref1 pref VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit, two give 2 pF to VDD, so a supply tone leaves VSG unchanged
XCpref2 pref VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ unit of XCpref1

* Source 100 uA into each block
XMout_rf ib_rf pref VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ matches XMpref, long for output resistance
XMout_gm ib_gm pref VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ matches XMpref, long for output resistance
XMout_lo ib_lo pref VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ matches XMpref, long for output resistance
XMout_buf ib_buf pref VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ matches XMpref, long for output resistance

* Replicate the switch for its gate bias
* vsw is one switch VGS above a resistor drop, which holds x near 0.27 V with
* the LO idle. The LO swing lifts x further while the mixer runs.
XMout_sw vsw pref VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ matches XMpref, long for output resistance
XMreplica vsw vsw rx VSS sky130_fd_pr__nfet_01v8 w=13.3 l=0.15 ad=3.86 as=3.86 pd=27.2 ps=27.2 $ a third of a 40 um switch at 100 uA, same density as 0.3 mA
XRx rx VSS VSS sky130_fd_pr__res_high_po w=2.85 l=19.6 $ 2.38 kOhm, about 0.24 V at 100 uA
XCvsw1 vsw VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit, two give 2 pF, which filter the switch bias
XCvsw2 vsw VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ unit of XCvsw1

.ends bias
