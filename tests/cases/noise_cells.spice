* Core netlist of known classes for the noise estimate
* X1 is a quad switch, X2 to X4 the degeneration from s_p to s_n, and X0
* and X5 a load and its R. The bias subcircuit first holds an X2 of its own.

.subckt bias VDD VSS IREF vsw
X2 vsw vsw s_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends bias

.subckt core VDD VSS x_p x_n s_p s_n lo_p lo_n out_p out_n RANGE
X0 VDD gate_p out_p VDD sky130_fd_pr__pfet_01v8 ad=2 pd=8.5 as=2 ps=8.5
+ w=8 l=0.15
X1 out_p lo_p x_p VSS sky130_fd_pr__nfet_01v8 ad=2.5 pd=10.5 as=2.5 ps=10.5 w=10 l=0.15
X2 s_p deg_p VSS sky130_fd_pr__res_high_po_5p73 l=1.67
X3 deg_p range_high deg_n VSS sky130_fd_pr__nfet_01v8 ad=2.5 pd=10.5 as=2.5 ps=10.5 w=10 l=0.15
X4 deg_n s_n VSS sky130_fd_pr__res_high_po_5p73 l=1.67
X5 out_p gate_p VSS sky130_fd_pr__res_high_po_2p85 l=20.27
X6 gate_p VDD sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 out_p VSS 1.5f
.ends core
