* Ingmix top level
* Wires the leaf blocks only. The leaves come from their own files, which the
* testbench or the signoff netlist brings in.

.subckt ingmix VDD VSS RF_IN LO_IN IF_P IF_N RANGE IREF

* Bias mirror bank and replicas
xbias VDD VSS IREF ib_rf ib_gm ib_lo ib_buf vsw bias

* RF balun and transconductor
xrf VDD VSS RF_IN in_p in_n ib_rf rf_balun
xgm VDD VSS in_p in_n x_p x_n s_p s_n ib_gm gm

* LO balun to the switch gates
xlo VDD VSS LO_IN lo_p lo_n vsw ib_lo lo_balun

* Quad, active loads and range switches
xcore VDD VSS x_p x_n s_p s_n lo_p lo_n out_p out_n RANGE core

* IF followers
xbuf VDD VSS out_p out_n IF_P IF_N ib_buf if_buffer

.ends ingmix
