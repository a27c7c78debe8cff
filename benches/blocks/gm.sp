* Gm block bench

* Select the range, 1 for high
.param range_high=1

* Supply and bias stand-ins
Vsupply vdd 0 {vdd}
Iibg 0 ibg DC 100u

* Hold the x nodes like the quad's switch sources
Vx_p x_p 0 DC 0.4
Vx_n x_n 0 DC 0.4

* Drive the gates differentially through a bench DC block
Vdrive_p drive_p 0 DC 0 AC 1 0
Vdrive_n drive_n 0 DC 0 AC 1 180
Cblock_p drive_p in_p 100p
Cblock_n drive_n in_n 100p

* Stand in for the core's Rd and range switch
* Each half is about 165 ohm, so Rd with the switch is about 380 ohm.
Vrange range 0 DC {range_high*vdd}
XRd_p s_p rd_p 0 sky130_fd_pr__res_high_po w=5.73 l=1.67
XMrange rd_p range rd_n 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRd_n rd_n s_n 0 sky130_fd_pr__res_high_po w=5.73 l=1.67

Xgm vdd 0 in_p in_n x_p x_n s_p s_n ibg gm

.control
set num_threads=1
save all
+ @m.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[vds]
+ @m.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[gm] @m.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[id]
+ @m.xgm.xmgm_n1.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm.xmgm_n1.msky130_fd_pr__nfet_01v8[vds]
+ @m.xgm.xmgm_n1.msky130_fd_pr__nfet_01v8[id]

* Check the operating point
op
let vds_margin_p = @m.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[vds] - @m.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_margin_n = @m.xgm.xmgm_n1.msky130_fd_pr__nfet_01v8[vds] - @m.xgm.xmgm_n1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_margin_gm = vds_margin_p
if vds_margin_n < vds_margin_p
  let vds_margin_gm = vds_margin_n
end
let vdsat_gm = @m.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[vdsat]
let id_gm_p_ma = 6000*@m.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[id]
let id_gm_n_ma = 6000*@m.xgm.xmgm_n1.msky130_fd_pr__nfet_01v8[id]
let gm_over_id = @m.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[gm]/@m.xgm.xmgm_p1.msky130_fd_pr__nfet_01v8[id]
let i_quad_p_ma = 1000*abs(i(Vx_p))
let i_quad_n_ma = 1000*abs(i(Vx_n))
let degen_drop_v = v(s_p)
let v_gate = v(in_p)
let v_ibg = v(ibg)
let idd_gm_ma = -1000*i(Vsupply)
echo "vds_margin_gm = $&vds_margin_gm"
echo "vdsat_gm = $&vdsat_gm"
echo "id_gm_p_ma = $&id_gm_p_ma"
echo "id_gm_n_ma = $&id_gm_n_ma"
echo "gm_over_id = $&gm_over_id"
echo "i_quad_p_ma = $&i_quad_p_ma"
echo "i_quad_n_ma = $&i_quad_n_ma"
echo "degen_drop_v = $&degen_drop_v"
echo "v_gate = $&v_gate"
echo "v_ibg = $&v_ibg"
echo "idd_gm_ma = $&idd_gm_ma"

* Measure Gm in the high range, at RF and at 1 MHz
ac lin 1 932meg 932meg
let gm_high_ms = 1000*abs(i(Vx_p)/v(in_p))
echo "gm_high_ms = $&gm_high_ms"
set gm_high = $&gm_high_ms
ac lin 1 1meg 1meg
let gm_high_1mhz_ms = 1000*abs(i(Vx_p)/v(in_p))
echo "gm_high_1mhz_ms = $&gm_high_1mhz_ms"

* Measure Gm in the low range
alterparam range_high=0
reset
ac lin 1 932meg 932meg
let gm_low_ms = 1000*abs(i(Vx_p)/v(in_p))
let gm_step_db = 20*log10($gm_high/gm_low_ms)
echo "gm_low_ms = $&gm_low_ms"
echo "gm_step_db = $&gm_step_db"
ac lin 1 1meg 1meg
let gm_low_1mhz_ms = 1000*abs(i(Vx_p)/v(in_p))
echo "gm_low_1mhz_ms = $&gm_low_1mhz_ms"
.endc
.end
