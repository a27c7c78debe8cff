* Ingmix RF balun
.subckt rf_balun VDD VSS RF_IN in_p in_n ib

* Take the bias current in a CS replica
XMref ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=5.9 l=0.3 ad=1.711 as=1.711 pd=12.5 ps=12.5 $ CS over 27, 3 mA in the CS at its higher VDS
XCref ib VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF quiets the CS gate bias

* Mirror 100 uA to a PMOS reference
XMmir pbias ib VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.3 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 7 % above XMref for its lower VDS, 100 uA
XMpref1 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ two units take 100 uA, wide for a low VSG at ss_cold
XMpref2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCpbias pbias VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds pbias to VDD
XMpcg cg_bias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one unit, 50 uA into the CG replica
XMpsink sink_bias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one unit, 50 uA into the sink replica

* Bias the CG gate from a replica
XMcg_rep cg_bias cg_bias rep_source VSS sky130_fd_pr__nfet_01v8 w=2.04 l=0.15 ad=0.592 as=0.592 pd=4.66 ps=4.66 $ CG current density at 50 uA
XRrep rep_source VSS VSS sky130_fd_pr__res_high_po w=1.41 l=39.6 $ 9.5 kOhm puts RF_IN near 0.5 V, room for the sink's degeneration
* Decouple the CG gate to VSS
XCcg_bias1 cg_bias VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7 pF in all holds the CG gate at RF
XCcg_bias2 cg_bias VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcg_bias3 cg_bias VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcg_bias4 cg_bias VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Bias the CG source sink
XMsink_rep sink_bias sink_bias sink_rep_source VSS sky130_fd_pr__nfet_01v8 w=2.22 l=0.3 ad=0.644 as=0.644 pd=5.02 ps=5.02 $ sink current density at 50 uA
XRsink_rep sink_rep_source VSS VSS sky130_fd_pr__res_high_po w=2.85 l=30.3 $ 3.6 kOhm, 18 sink degeneration units at the replica's current
XCsink_bias sink_bias VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF filters the replica noise
XMsink1 RF_IN sink_bias sink_source1 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ Vdsat near 0.18 V for low gm and noise, 0.17 V of VDS margin at every corner
XMsink2 RF_IN sink_bias sink_source2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Degenerate the sink
* Its channel noise enters RF_IN as the source's does, so each unit stands on
* 200 ohm and the noise current falls to about the resistors' 4kT/R.
XRsink_deg1 sink_source1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24 $ 200 ohm, 0.2 V at 1 mA
XRsink_deg2 sink_source2 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.24 $ matches XRsink_deg1

* Match and amplify in the CG device
XMcg1 drain_p cg_bias RF_IN VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ five units give gm plus gmb near 21 mS at 2 mA, the 50 ohm match
XMcg2 drain_p cg_bias RF_IN VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMcg3 drain_p cg_bias RF_IN VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMcg4 drain_p cg_bias RF_IN VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMcg5 drain_p cg_bias RF_IN VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
* Hold the CG row's end dummies off
* Each shares the row's end RF_IN strip, and its gate and outer strip sit on VSS.
XMcg_dummy1 RF_IN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=1.875 as=3.75 pd=8 ps=16 $ one CG finger, off, sharing half of the end strip on RF_IN
XMcg_dummy2 RF_IN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=1.875 as=3.75 pd=8 ps=16
XRload_p VDD drain_p VSS sky130_fd_pr__res_high_po w=5.73 l=2.24 $ about 200 ohm, A_b of 2 at in_p after the high-pass and Gm gate load

* Invert in the CS device
XCcouple1 cs_gate RF_IN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit, two give 2 pF, large against the CS input
XCcouple2 cs_gate RF_IN sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ unit of XCcouple1
XRbias_cs ib cs_gate VSS sky130_fd_pr__res_high_po w=0.69 l=42.89 $ about 20 kOhm, no load on the input
XMcs1 drain_n cs_gate VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four units give gm near 27 mS at 3 mA, less noise than at 2 mA
XMcs2 drain_n cs_gate VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcs3 drain_n cs_gate VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcs4 drain_n cs_gate VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The CS load is below the CG load, since the CS carries 3 mA where the CG carries 2 mA.
XRload_n VDD drain_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.6 $ about 164 ohm, CS gain equal to CG gain at 3 mA

* Couple to the Gm gates
XChp_p in_p drain_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, 200 MHz high-pass with the Gm gate bias resistor
XChp_n in_n drain_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ matches XChp_p
.ends rf_balun

