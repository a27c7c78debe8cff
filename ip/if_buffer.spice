* Ingmix IF buffer

.subckt if_buffer VDD VSS out_p out_n IF_P IF_N ib

* Take the bias current
XMref ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the sink mirror, 100 uA
XCref ib VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF decoupling of the mirror gate

* Sink the positive follower
XMsink_p1 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, fourteen sink 1.3 mA for IM3 margin at ss_cold
XMsink_p2 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p3 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p4 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p5 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p6 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p7 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p8 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p9 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p10 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p11 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p12 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p13 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_p14 IF_P ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit

* Sink the negative follower
XMsink_n1 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, fourteen sink 1.3 mA for IM3 margin at ss_cold
XMsink_n2 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n3 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n4 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n5 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n6 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n7 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n8 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n9 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n10 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n11 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n12 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n13 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMsink_n14 IF_N ib VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit

* Bias the follower gates
* A 0.35 unit pulls 35 uA through a PMOS mirror into a replica follower
* standing on Rrep, so the outputs sit near 35 uA times Rrep above VSS.
XMtap pmir ib VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ 0.35 unit, 35 uA
XMpdiode pmir pmir VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for mirror accuracy, wide for headroom
XMpmirror vgate pmir VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMpdiode
XCpmir pmir VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF decoupling to VDD
XMrep vgate vgate vrep VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1/40 of a follower at about 1/40 of its current
XRrep vrep VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10.6 $ 11.4 kOhm, 0.38 V of sink headroom at 35 uA
XCgate vgate VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF decoupling to VSS

* Couple the IF into the followers
* The bottom plates face the follower gates, so the IF nodes carry only the
* top plates.
XCc_p out_p gate_p sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62 $ 6 pF, 2 % loss into the gate and 0.3 MHz high-pass with Rg
XCc_n out_n gate_n sky130_fd_pr__cap_mim_m3_1 w=54.62 l=54.62 $ matched to XCc_p
XRg_p vgate gate_p VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ 100 kOhm gate bias
XRg_n vgate gate_n VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ matched to XRg_p

* Follow the IF
XMsf_p VDD gate_p IF_P VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ gm 14 mS at 1 mA, body effect caps A_buf near 0.73
XMsf_n VDD gate_n IF_N VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matched to XMsf_p

* Roll off the LO behind the followers
* Two caps face opposite ways so each output sees the same bottom plate. With
* the followers' 60 ohm they put a pole near 300 MHz, which holds the worst
* LO feedthrough 3 dB inside its limit and takes 0.03 dB off the IF.
XCout_a IF_P IF_N sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, half of a 4 pF differential cap
XCout_b IF_N IF_P sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ matches XCout_a

* Add estimated wire loads
* Each IF input carries 60 fF, the budget for the joined cell: about 45 fF
* for 300 um of route from the core's edge and 15 fF for the coupling cap's
* top plate and via stack. Each gate carries the cap's bottom plate.
Cw_out_p out_p VSS 60f $ estimated wire load, route from the core and top plate
Cw_out_n out_n VSS 60f $ estimated wire load, route from the core and top plate
Cw_gate_p gate_p VSS 60f $ estimated wire load, 50 fF of bottom plate
Cw_gate_n gate_n VSS 60f $ estimated wire load, 50 fF of bottom plate
Cw_vgate vgate VSS 10f $ estimated wire load
Cw_vrep vrep VSS 5f $ estimated wire load
Cw_pmir pmir VSS 5f $ estimated wire load
Cw_if_p IF_P VSS 20f $ estimated wire load, follower to sink
Cw_if_n IF_N VSS 20f $ estimated wire load, follower to sink

.ends if_buffer
