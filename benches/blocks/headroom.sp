* Ingmix headroom of the signal stack
.include $ROOT/ip/ingmix.spice

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* Ports idle in their bench impedances, high range
rrf 0 rf_block 50
cblock rf_block rf_in 100p
cpad rf_in 0 0.3p
rlo 0 lo_in 50
vrange range_source 0 dc {vdd}
rrange range_source range 1k
rload if_p if_n 750
cload_p if_p 0 1p
cload_n if_n 0 1p

xdut vdd 0 rf_in lo_in if_p if_n range iref ingmix

.control
set num_threads=1
op

* Print VDS minus Vdsat of each NMOS in the stack
* The core's devices are probed by name, so this deck needs --schematic
* once the core is drawn (an extraction renumbers its devices).
let margin_xrf_xmcg1_mv = 1000*(@m.xdut.xrf.xmcg1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xrf.xmcg1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xrf_xmcg1_mv = $&margin_xrf_xmcg1_mv"
let margin_xrf_xmsink1_mv = 1000*(@m.xdut.xrf.xmsink1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xrf.xmsink1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xrf_xmsink1_mv = $&margin_xrf_xmsink1_mv"
let margin_xrf_xmcs1_mv = 1000*(@m.xdut.xrf.xmcs1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xrf.xmcs1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xrf_xmcs1_mv = $&margin_xrf_xmcs1_mv"
let margin_xgm_xmgm_p1_mv = 1000*(@m.xdut.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xgm_xmgm_p1_mv = $&margin_xgm_xmgm_p1_mv"
let margin_xgm_xmgm_n1_mv = 1000*(@m.xdut.xgm.xmgm_n1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xgm.xmgm_n1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xgm_xmgm_n1_mv = $&margin_xgm_xmgm_n1_mv"
let margin_xcore_xmsw_pp_mv = 1000*(@m.xdut.xcore.xmsw_pp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmsw_pp.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xcore_xmsw_pp_mv = $&margin_xcore_xmsw_pp_mv"
let margin_xcore_xmsw_nn_mv = 1000*(@m.xdut.xcore.xmsw_nn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmsw_nn.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xcore_xmsw_nn_mv = $&margin_xcore_xmsw_nn_mv"
let margin_xlo_xmin_a_mv = 1000*(@m.xdut.xlo.xmin_a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlo.xmin_a.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xlo_xmin_a_mv = $&margin_xlo_xmin_a_mv"
let margin_xlo_xmref_a_mv = 1000*(@m.xdut.xlo.xmref_a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlo.xmref_a.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xlo_xmref_a_mv = $&margin_xlo_xmref_a_mv"
let margin_xlo_xmtail1_mv = 1000*(@m.xdut.xlo.xmtail1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlo.xmtail1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xlo_xmtail1_mv = $&margin_xlo_xmtail1_mv"
let margin_xlo_xmfollow_p_mv = 1000*(@m.xdut.xlo.xmfollow_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlo.xmfollow_p.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xlo_xmfollow_p_mv = $&margin_xlo_xmfollow_p_mv"
let margin_xlo_xmsink_p1_mv = 1000*(@m.xdut.xlo.xmsink_p1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlo.xmsink_p1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xlo_xmsink_p1_mv = $&margin_xlo_xmsink_p1_mv"
let margin_xbuf_xmsf_p_mv = 1000*(@m.xdut.xbuf.xmsf_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbuf.xmsf_p.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xbuf_xmsf_p_mv = $&margin_xbuf_xmsf_p_mv"
let margin_xbuf_xmsink_p1_mv = 1000*(@m.xdut.xbuf.xmsink_p1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbuf.xmsink_p1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xbuf_xmsink_p1_mv = $&margin_xbuf_xmsink_p1_mv"

* Print VSD minus |Vdsat| of each PMOS in the stack
let margin_xcore_xmload_p1_mv = 1000*(abs(@m.xdut.xcore.xmload_p1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmload_p1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xcore_xmload_p1_mv = $&margin_xcore_xmload_p1_mv"
let margin_xcore_xmload_n1_mv = 1000*(abs(@m.xdut.xcore.xmload_n1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmload_n1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xcore_xmload_n1_mv = $&margin_xcore_xmload_n1_mv"

* Print the stack nodes
let out_cm = v(xdut.out_p)
let x_node = v(xdut.x_p)
let s_node = v(xdut.s_p)
let switch_gate = v(xdut.lo_p)
let load_vsg = v(vdd) - v(xdut.out_p)
echo "out_cm = $&out_cm"
echo "x_node = $&x_node"
echo "s_node = $&s_node"
echo "switch_gate = $&switch_gate"
echo "load_vsg = $&load_vsg"
.endc
.end
