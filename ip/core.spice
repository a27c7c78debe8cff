* Ingmix Gilbert core

.subckt core VDD VSS x_p x_n s_p s_n lo_p lo_n out_p out_n RANGE

* Steer the Gm current
XMsw_pp out_p lo_p x_p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 85 % steered at 0.1 V diff, gm/Id near its weak-inversion limit
XMsw_pn out_n lo_n x_p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMsw_pp
XMsw_np out_p lo_n x_n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMsw_pp
XMsw_nn out_n lo_p x_n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMsw_pp

* Load the positive side
* The load stays at L = 0.15 because the pfet threshold rises by 0.15 V or
* more from L = 0.16 up. A bleed resistor from VDD carries about 70 % of the
* switch current, so the load carries the rest at a third of its old gm, and
* its channel noise, 4kT gamma gm, falls with it. The fingers shrank with the
* current, so VSG stays near 0.91 V at ss_cold.
XMload_p1 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 9.6 um keeps the current density, so VSG stays near 0.91 V at ss_cold with 30 % of the current; gm 1.4 mS for the ten at tt
XMload_p2 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger of XMload_p1
XMload_p3 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger of XMload_p1
XMload_p4 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger of XMload_p1
XMload_p5 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger of XMload_p1
XMload_p6 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger of XMload_p1
XMload_p7 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger of XMload_p1
XMload_p8 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger of XMload_p1
XMload_p9 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger of XMload_p1
XMload_p10 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ finger of XMload_p1
XRload_p out_p gate_p VSS sky130_fd_pr__res_high_po w=2.85 l=15.78 $ 1.90 kOhm, with the bleed and the load's ro of about 5.6 kOhm gives R_eff near 1 kOhm at tt
XRbleed_p VDD out_p VSS sky130_fd_pr__res_high_po w=2.85 l=29.7 $ 3.45 kOhm across the load's VSG sources 0.21 mA at tt, 4kT/R well below the load's noise

* Load the negative side
XMload_n1 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matched to XMload_p1
XMload_n2 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matched to XMload_p1
XMload_n3 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matched to XMload_p1
XMload_n4 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matched to XMload_p1
XMload_n5 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matched to XMload_p1
XMload_n6 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matched to XMload_p1
XMload_n7 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matched to XMload_p1
XMload_n8 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matched to XMload_p1
XMload_n9 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matched to XMload_p1
XMload_n10 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matched to XMload_p1
XRload_n out_n gate_n VSS sky130_fd_pr__res_high_po w=2.85 l=15.78 $ matched to XRload_p
XRbleed_n VDD out_n VSS sky130_fd_pr__res_high_po w=2.85 l=29.7 $ matched to XRbleed_p

* Hold the positive load gate
XCex_p1 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit, 10 give 18 pF for the load's lower gm, a pole of 3 to 7 MHz, below 10 MHz at every corner, and less peaking than 20 units
XCex_p2 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_p1
XCex_p3 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_p1
XCex_p4 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_p1
XCex_p5 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_p1
XCex_p6 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_p1
XCex_p7 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_p1
XCex_p8 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_p1
XCex_p9 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_p1
XCex_p10 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_p1

* Hold the negative load gate
XCex_n1 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matched to XCex_p1
XCex_n2 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_n1
XCex_n3 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_n1
XCex_n4 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_n1
XCex_n5 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_n1
XCex_n6 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_n1
XCex_n7 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_n1
XCex_n8 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_n1
XCex_n9 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_n1
XCex_n10 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCex_n1

* Switch the degeneration
XRdeg_p s_p deg_p VSS sky130_fd_pr__res_high_po w=5.73 l=1.67 $ 165 ohm half of Rd, about 380 ohm with the switch for about 3.4 dB of Gm step and a 6 dB gain step
XMdeg deg_p range_high deg_n VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Ron near 50 ohm with 1.5 V of gate drive
XRdeg_n deg_n s_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.67 $ matched to XRdeg_p

* Switch the load shunt
* The switch sits between two DC blocks with both sides held at VSS, so it has
* the full supply as gate drive at every corner and carries no DC.
XRsh_p out_p shunt_p VSS sky130_fd_pr__res_high_po w=1.41 l=7.5 $ 1.96 kOhm half of Rsh for about 2.6 dB of load step
XCsh_p1 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit, 16 give 29 pF for a shunt corner below the load pole
XCsh_p2 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p3 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p4 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p5 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p6 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p7 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p8 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p9 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p10 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p11 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p12 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p13 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p14 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p15 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XCsh_p16 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_p1
XMsh shunt_a range_low shunt_b VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Ron near 100 ohm at VGS of 1.62 V
XCsh_n1 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matched to XCsh_p1
XCsh_n2 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n3 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n4 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n5 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n6 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n7 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n8 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n9 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n10 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n11 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n12 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n13 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n14 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n15 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XCsh_n16 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit of XCsh_n1
XRsh_n out_n shunt_n VSS sky130_fd_pr__res_high_po w=1.41 l=7.5 $ matched to XRsh_p
XRhold_a shunt_a VSS VSS sky130_fd_pr__res_high_po w=0.35 l=59 $ 58 kOhm hold to VSS
XRhold_b shunt_b VSS VSS sky130_fd_pr__res_high_po w=0.35 l=59 $ matched to XRhold_a

* Roll off the LO at the IF nodes
* Two caps face opposite ways so each IF node sees the same bottom plate.
* The IF nodes' own wiring and the buffer's route already hold most of the
* LO roll-off, so these stay small, and a second pole behind the followers
* takes the rest. A larger cap here lowers the IF pole and makes the load's
* impedance peak above its 44 MHz value.
XCpole_a out_p out_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, half of a 0.26 pF differential cap, up from 0.15 pF to give back the LO roll-off that the narrower load's drains took away
XCpole_b out_n out_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches XCpole_a

* Drive the range switches
XMinv_low_n range_low RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic size
XMinv_low_p range_low RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XMinv_high_n range_high range_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic size
XMinv_high_p range_high range_low VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

.ends core
