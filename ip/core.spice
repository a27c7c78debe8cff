* Ingmix Gilbert core

.subckt core VDD VSS x_p x_n s_p s_n lo_p lo_n out_p out_n RANGE

* Steer the Gm current
XMsw_pp out_p lo_p x_p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 85 % steered at 0.1 V diff, gm/Id near its weak-inversion limit
XMsw_pn out_n lo_n x_p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMsw_pp
XMsw_np out_p lo_n x_n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMsw_pp
XMsw_nn out_n lo_p x_n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMsw_pp

* Load the positive side
* The load stays at L = 0.15 because the pfet threshold rises by 0.15 V or
* more from L = 0.16 up. Ten fingers of 32 um hold VSG near 0.93 V at ss_cold.
XMload_p1 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ gm 4.4 mS at 0.3 mA for the ten at tt
XMload_p2 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ finger of XMload_p1
XMload_p3 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ finger of XMload_p1
XMload_p4 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ finger of XMload_p1
XMload_p5 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ finger of XMload_p1
XMload_p6 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ finger of XMload_p1
XMload_p7 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ finger of XMload_p1
XMload_p8 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ finger of XMload_p1
XMload_p9 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ finger of XMload_p1
XMload_p10 out_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ finger of XMload_p1
XRload_p out_p gate_p VSS sky130_fd_pr__res_high_po w=2 l=13.86 $ 2.45 kOhm, parallel ro of 1.76 kOhm gives R_eff near 1 kOhm at tt

* Load the negative side
XMload_n1 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMload_p1
XMload_n2 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMload_p1
XMload_n3 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMload_p1
XMload_n4 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMload_p1
XMload_n5 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMload_p1
XMload_n6 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMload_p1
XMload_n7 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMload_p1
XMload_n8 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMload_p1
XMload_n9 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMload_p1
XMload_n10 out_n gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMload_p1
XRload_n out_n gate_n VSS sky130_fd_pr__res_high_po w=2 l=13.86 $ matched to XRload_p

* Hold the positive load gate
XCex_p1 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit, 90 pF keeps gm/(2 pi Cex) below 10 MHz at ss_cold
XCex_p2 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_p3 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_p4 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_p5 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_p6 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_p7 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_p8 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_p9 gate_p VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit

* Hold the negative load gate
XCex_n1 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ matched to XCex_p1
XCex_n2 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_n3 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_n4 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_n5 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_n6 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_n7 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_n8 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCex_n9 gate_n VDD sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit

* Switch the degeneration
XRdeg_p s_p deg_p VSS sky130_fd_pr__res_high_po w=4 l=1.8 $ 250 ohm half of Rd, about 550 ohm with the switch for 3 dB of Gm step
XMdeg deg_p range_high deg_n VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Ron near 50 ohm with 1.5 V of gate drive
XRdeg_n deg_n s_n VSS sky130_fd_pr__res_high_po w=4 l=1.8 $ matched to XRdeg_p

* Switch the load shunt
* The switch sits between two DC blocks with both sides held at VSS, so it has
* the full supply as gate drive at every corner and carries no DC.
XRsh_p out_p shunt_p VSS sky130_fd_pr__res_high_po w=1 l=5 $ 2.0 kOhm half of Rsh, 3 dB step with R_eff of 1 kOhm
XCsh_p1 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit, 30 pF puts the shunt corner below the load pole
XCsh_p2 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCsh_p3 shunt_p shunt_a sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XMsh shunt_a range_low shunt_b VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Ron near 100 ohm at VGS of 1.62 V
XCsh_n1 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ matched to XCsh_p1
XCsh_n2 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XCsh_n3 shunt_n shunt_b sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10 pF unit
XRsh_n out_n shunt_n VSS sky130_fd_pr__res_high_po w=1 l=5 $ matched to XRsh_p
XRhold_a shunt_a VSS VSS sky130_fd_pr__res_high_po w=0.35 l=59 $ 60 kOhm hold to VSS
XRhold_b shunt_b VSS VSS sky130_fd_pr__res_high_po w=0.35 l=59 $ matched to XRhold_a

* Roll off the LO at the IF nodes
* Two caps face opposite ways so each IF node sees the same bottom plate.
XCpole_a out_p out_n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF, half of a 0.5 pF differential pole cap near 150 MHz
XCpole_b out_n out_p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ matches XCpole_a

* Drive the range switches
XMinv_low_n range_low RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic size
XMinv_low_p range_low RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility
XMinv_high_n range_high range_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic size
XMinv_high_p range_high range_low VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for mobility

* Add estimated wire loads
Cw_out_p out_p VSS 30f $ estimated wire load, quad to load and buffer
Cw_out_n out_n VSS 30f $ estimated wire load, quad to load and buffer
Cw_x_p x_p VSS 15f $ estimated wire load, quad sources
Cw_x_n x_n VSS 15f $ estimated wire load, quad sources
Cw_gate_p gate_p VSS 30f $ estimated wire load, across the Cex array
Cw_gate_n gate_n VSS 30f $ estimated wire load, across the Cex array
Cw_deg_p deg_p VSS 5f $ estimated wire load
Cw_deg_n deg_n VSS 5f $ estimated wire load
Cw_shunt_p shunt_p VSS 10f $ estimated wire load
Cw_shunt_n shunt_n VSS 10f $ estimated wire load
Cw_shunt_a shunt_a VSS 10f $ estimated wire load
Cw_shunt_b shunt_b VSS 10f $ estimated wire load
Cw_range_low range_low VSS 10f $ estimated wire load
Cw_range_high range_high VSS 10f $ estimated wire load

.ends core
