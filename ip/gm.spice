* Ingmix transconductor
.subckt gm VDD VSS in_p in_n x_p x_n s_p s_n ibg

* Bias the Gm gates from a replica
XMrep ibg ibg source_rep VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one Gm unit, 100 uA gives 0.6 mA in six
* The replica resistor is 4 % above an Rs unit to offset the higher VDS of the replica.
XRs_rep source_rep VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.7 $ six times Rs
* Decouple the gate bias to VSS
XCgate1 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 29 pF in all, holds the gate common mode at 40 MHz
XCgate2 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate3 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate4 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate5 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate6 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate7 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate8 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate9 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate10 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate11 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate12 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate13 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate14 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate15 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCgate16 ibg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Feed the Gm gates
XRb_p ibg in_p VSS sky130_fd_pr__res_high_po w=2.85 l=3.35 $ about 525 ohm, 200 MHz high-pass with the balun coupling cap
XRb_n ibg in_n VSS sky130_fd_pr__res_high_po w=2.85 l=4.0 $ about 630 ohm, a lower corner on the CS side that passes its drain ripple as the CG side passes its own

* Transconduct each side
XMgm_p1 x_p in_p s_p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/Id near 16 at 0.1 mA a unit, L long for matching
XMgm_p2 x_p in_p s_p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_p3 x_p in_p s_p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_p4 x_p in_p s_p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_p5 x_p in_p s_p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_p6 x_p in_p s_p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_n1 x_n in_n s_n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/Id near 16 at 0.1 mA a unit, L long for matching
XMgm_n2 x_n in_n s_n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_n3 x_n in_n s_n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_n4 x_n in_n s_n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_n5 x_n in_n s_n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_n6 x_n in_n s_n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Hold the island ends off
* Each island of three Gm units ends on a dummy finger whose gate and outer
* strip sit on VSS. A dummy shorted to s_p would make the extraction count
* the node's whole junction twice, which bypasses Rs at RF and took 0.5 dB
* off the gain step.
XMgm_dummy_p1 s_p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5 as=10 pd=10.5 ps=21 $ one 20 um finger, off, at an island end; its inner strip is shared with a Gm finger
XMgm_dummy_p2 s_p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5 as=10 pd=10.5 ps=21
XMgm_dummy_p3 s_p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5 as=10 pd=10.5 ps=21
XMgm_dummy_p4 s_p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5 as=10 pd=10.5 ps=21
XMgm_dummy_n1 s_n VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5 as=10 pd=10.5 ps=21 $ one 20 um finger, off, at an island end; its inner strip is shared with a Gm finger
XMgm_dummy_n2 s_n VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5 as=10 pd=10.5 ps=21
XMgm_dummy_n3 s_n VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5 as=10 pd=10.5 ps=21
XMgm_dummy_n4 s_n VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5 as=10 pd=10.5 ps=21
XRs_p1 s_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27 $ six in parallel give Rs of 200 ohm
XRs_p2 s_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_p3 s_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_p4 s_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_p5 s_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_p6 s_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_n1 s_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27 $ six in parallel give Rs of 200 ohm
XRs_n2 s_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_n3 s_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_n4 s_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_n5 s_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_n6 s_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=9.27

* Bleed half the Gm current from VDD
* A resistor makes about a fifteenth of the noise current of a PMOS source at
* the same current, and the bleed injects straight into the quad's sources.
* Both sides share a feed resistor held by a cap to VSS, so the supply ripple
* is filtered and the feed's own noise reaches both sides alike.
XRfeed VDD bleed_feed VSS sky130_fd_pr__res_high_po w=2.85 l=7.52 $ 1 kOhm, 0.6 V at both sides' 0.6 mA
XCfeed1 bleed_feed VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit, eleven give 20 pF, a 13 MHz corner
XCfeed2 bleed_feed VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed3 bleed_feed VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed4 bleed_feed VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed5 bleed_feed VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed6 bleed_feed VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed7 bleed_feed VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed8 bleed_feed VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed9 bleed_feed VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed10 bleed_feed VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfeed11 bleed_feed VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRbleed_p bleed_feed x_p VSS sky130_fd_pr__res_high_po w=5.73 l=51.6 $ 3 kOhm, 0.3 mA at tt with x near 0.3 V, 5.73 um wide so its DC mismatch adds little LO feedthrough
XRbleed_n bleed_feed x_n VSS sky130_fd_pr__res_high_po w=5.73 l=51.6 $ matches XRbleed_p
.ends gm

