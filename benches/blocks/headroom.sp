* Ingmix headroom of the signal stack
.include corner.spice
.include @ROOT@/ip/bias.spice
.include @ROOT@/ip/rf_balun.spice
.include @ROOT@/ip/gm.spice
.include @ROOT@/ip/lo_balun.spice
.include @ROOT@/ip/core.spice
.include @ROOT@/ip/if_buffer.spice
.include @ROOT@/ip/ingmix.spice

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
foreach device xrf.xmcg1 xrf.xmsink1 xrf.xmcs1 xgm.xmgm_p1 xgm.xmgm_n1 xcore.xmsw_pp xcore.xmsw_nn xlo.xmin_a xlo.xmref_a xlo.xmtail1 xlo.xmfollow_p xlo.xmsink_p1 xbuf.xmsf_p xbuf.xmsink_p1
  let vds = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = vds - vdsat
  echo "headroom {$device} vds $&vds vdsat $&vdsat margin $&margin"
end

* Print VDS minus Vdsat of each PMOS in the stack
foreach device xgm.xmbleed_p1 xgm.xmbleed_n1 xcore.xmload_p1 xcore.xmload_n1
  let vds = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = vds - vdsat
  echo "headroom {$device} vds $&vds vdsat $&vdsat margin $&margin"
end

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
