* IF buffer bench

* Feed supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ib 100u

* Drive from the core's output impedance
Vin_p src_p 0 dc {vdd-0.8} ac 0.5
Vin_n src_n 0 dc {vdd-0.8} ac 0.5 180
Rsrc_p src_p out_p 1k
Rsrc_n src_n out_n 1k

* Load the buffer
Xbuf vdd 0 out_p out_n if_p if_n ib if_buffer
Rload if_p if_n 750
Cload_p if_p 0 1p
Cload_n if_n 0 1p

.control
set num_threads=1
save all @m.xbuf.xmsink_p1.msky130_fd_pr__nfet_01v8[vdsat] @m.xbuf.xmsink_p1.msky130_fd_pr__nfet_01v8[id] @m.xbuf.xmsf_p.msky130_fd_pr__nfet_01v8[gm] @m.xbuf.xmsf_p.msky130_fd_pr__nfet_01v8[gmbs]
op
let idd_ma = -i(vdd)*1000
let if_dc_v = v(if_p)
let gate_dc_v = v(xbuf.gate_p)
let sink_vdsat_v = @m.xbuf.xmsink_p1.msky130_fd_pr__nfet_01v8[vdsat]
let sf_gm_ms = @m.xbuf.xmsf_p.msky130_fd_pr__nfet_01v8[gm]*1000
let pmir_vsd_v = v(vdd)-v(xbuf.vgate)
echo "idd_ma = $&idd_ma"
echo "if_dc_v = $&if_dc_v"
echo "gate_dc_v = $&gate_dc_v"
echo "sink_vdsat_v = $&sink_vdsat_v"
echo "sf_gm_ms = $&sf_gm_ms"
let sink_ma = 10*@m.xbuf.xmsink_p1.msky130_fd_pr__nfet_01v8[id]*1000
echo "pmir_vsd_v = $&pmir_vsd_v"
echo "sink_ma = $&sink_ma"

ac dec 50 10k 3g
let abuf = mag(v(if_p)-v(if_n))/mag(v(out_p)-v(out_n))
meas ac a_buf find abuf at=44e6
let target = a_buf/sqrt(2)
meas ac hp_corner_hz when abuf=target rise=1
let abuf_db = db(abuf)
meas ac lp_corner_hz when abuf=target fall=last
meas ac couple_ratio find vm(xbuf.gate_p) at=44e6
echo "a_buf = $&a_buf"
let hp_corner_mhz = hp_corner_hz/1e6
let lp_corner_mhz = lp_corner_hz/1e6
echo "hp_corner_mhz = $&hp_corner_mhz"
echo "lp_corner_mhz = $&lp_corner_mhz"
.endc
.end
