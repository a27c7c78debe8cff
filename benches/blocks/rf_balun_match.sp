* RF balun input match with its pad and the Gm gate load

* Supply and bias current
Vsupply vdd 0 DC {vdd}
Iib 0 ib DC 100u

* Drive RF_IN from 50 ohm through a bench DC block and the pad
Vrf source 0 DC 0 AC 1
Rsource source port 50
Cblock port rf_in 100p
Cpad rf_in 0 0.3p

Xbalun vdd 0 rf_in in_p in_n ib rf_balun

* Load each output with the Gm's gate bias resistor and six gates
* The gate bias is the Gm replica's gate voltage at tt (0.85 V in an op of
* the Gm block bench), and the drains sit where the quad's sources hold them.
Vgate gate_bias 0 DC 0.85
Vdrain drain 0 DC 0.4
XRb_p gate_bias in_p 0 sky130_fd_pr__res_high_po w=2.85 l=3.35
XRb_n gate_bias in_n 0 sky130_fd_pr__res_high_po w=2.85 l=4.0
XMgm_p1 drain in_p s_p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_p2 drain in_p s_p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_p3 drain in_p s_p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_p4 drain in_p s_p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_p5 drain in_p s_p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_p6 drain in_p s_p 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_n1 drain in_n s_n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_n2 drain in_n s_n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_n3 drain in_n s_n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_n4 drain in_n s_n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_n5 drain in_n s_n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgm_n6 drain in_n s_n 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRs_p1 s_p 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_p2 s_p 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_p3 s_p 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_p4 s_p 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_p5 s_p 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_p6 s_p 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_n1 s_n 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_n2 s_n 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_n3 s_n 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_n4 s_n 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_n5 s_n 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27
XRs_n6 s_n 0 0 sky130_fd_pr__res_high_po w=2.85 l=9.27

.control
set num_threads=1
save port source

* Reflection behind the DC block, S11 = (Zin - 50)/(Zin + 50)
ac lin 1 932meg 932meg
let s11_db = db((2*v(port) - v(source))/v(source))
echo "s11_db = $&s11_db"
.endc
.end
