* Ingmix bias bank

.subckt bias VDD VSS IREF ib_rf ib_gm ib_lo ib_buf vsw

* Take the reference current
XMref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 uA diode, long for mirror accuracy
XCnref1 IREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit, two give 2 pF, which holds the NMOS rail quiet
XCnref2 IREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ unit of XCnref1

* Make the PMOS rail
XMpmaster pref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 uA into the PMOS diode
XMpref pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101 $ low overdrive, so every output keeps its VDS at ss_cold
XCpref1 pref VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit, two give 2 pF to VDD, so a supply tone leaves VSG unchanged
XCpref2 pref VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ unit of XCpref1

* Source 100 uA into each block
XMout_rf ib_rf pref VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101 $ matches XMpref
XMout_gm ib_gm pref VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101 $ matches XMpref
XMout_lo ib_lo pref VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101 $ matches XMpref
XMout_buf ib_buf pref VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101 $ matches XMpref

* Replicate the switch for its gate bias
* vsw is one switch VGS above a resistor drop, which holds x near 0.27 V with
* the LO idle. The LO swing lifts x further while the mixer runs.
XMout_sw vsw pref VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101 $ matches XMpref
XMreplica vsw vsw rx VSS sky130_fd_pr__nfet_01v8 w=13.3 l=0.15 ad=3.86 as=3.86 pd=27.2 ps=27.2 $ a third of a 40 um switch at 100 uA, same density as 0.3 mA
XRx rx VSS VSS sky130_fd_pr__res_high_po w=2.85 l=19.6 $ 2.38 kOhm, about 0.24 V at 100 uA
XCvsw1 vsw VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit, two give 2 pF, which filter the switch bias
XCvsw2 vsw VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ unit of XCvsw1

.ends bias
