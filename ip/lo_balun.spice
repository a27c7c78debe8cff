* LO balun
.subckt lo_balun VDD VSS LO_IN lo_p lo_n vsw ib

* Terminate the LO input
XRterm1 LO_IN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24 $ four in parallel give 50 ohm with their heads, 23 um of width for the LO current
XRterm2 LO_IN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRterm3 LO_IN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24
XRterm4 LO_IN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24

* Take the bias current
* The pair's gate bias sits ib*Rbias above the mirror diode, so the tail keeps about 0.3 V of VDS.
XRbias ib mirror VSS sky130_fd_pr__res_high_po w=1.41 l=13.56 $ 3.4 kohm, 0.34 V at 100 uA
XMdiode mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long for mirror accuracy at 0.3 V of VDS
XCbias ib VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF decoupling
XCmirror mirror VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF decoupling

* Couple the LO into one gate
XCin LO_IN gate_in sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF against about 0.25 pF of gate load
XRgate_in ib gate_in VSS sky130_fd_pr__res_high_po w=0.69 l=20.64 $ 10 kohm, corner near 7 MHz

* Ground the other gate
XCgate_ref gate_ref VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, same as the input side
XRgate_ref ib gate_ref VSS sky130_fd_pr__res_high_po w=0.69 l=20.64 $ 10 kohm, same as the input side

* Steer the tail with the LO
XMin_a drain_n gate_in tail VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 120 um a side, steers fully at 0.3 V peak
XMin_b drain_n gate_in tail VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ second half of the input side
XMref_a drain_p gate_ref tail VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches XMin_a
XMref_b drain_p gate_ref tail VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches XMin_b
XRload_n VDD drain_n VSS sky130_fd_pr__res_high_po w=5.73 l=5.24 $ 370 ohm, 0.36 V drop at tt
XRload_p VDD drain_p VSS sky130_fd_pr__res_high_po w=5.73 l=5.24 $ 370 ohm, 0.36 V drop at tt

* Mirror the tail current
XMtail1 tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMtail2 tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMtail3 tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMtail4 tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMtail5 tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMtail6 tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMtail7 tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMtail8 tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMtail9 tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMtail10 tail mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode

* Follow the drains
XMfollow_n VDD drain_n follow_n VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide for a low VGS
XMfollow_p VDD drain_p follow_p VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide for a low VGS

* Sink the followers
XMsink_n1 follow_n mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMsink_n2 follow_n mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMsink_n3 follow_n mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMsink_n4 follow_n mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMsink_n5 follow_n mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMsink_p1 follow_p mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMsink_p2 follow_p mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMsink_p3 follow_p mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMsink_p4 follow_p mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode
XMsink_p5 follow_p mirror VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.2 mA, twice the diode

* Couple to the switch gates
XCout_n follow_n lo_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against about 70 fF of gate load
XCout_p follow_p lo_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against about 70 fF of gate load
XRsw_n vsw lo_n VSS sky130_fd_pr__res_high_po w=0.69 l=42.46 $ 20 kohm, corner near 8 MHz
XRsw_p vsw lo_p VSS sky130_fd_pr__res_high_po w=0.69 l=42.46 $ 20 kohm, corner near 8 MHz

* Estimated wire load
Cw_mirror mirror VSS 20f
Cw_gate_in gate_in VSS 10f
Cw_gate_ref gate_ref VSS 10f
Cw_tail tail VSS 20f
Cw_drain_n drain_n VSS 15f
Cw_drain_p drain_p VSS 15f
Cw_follow_n follow_n VSS 15f
Cw_follow_p follow_p VSS 15f
.ends lo_balun
