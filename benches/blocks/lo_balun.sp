* LO balun block bench

* Stand in for the supply and bias block
Vdd vdd 0 {vdd}
Vsw vsw 0 1.05
Iib 0 ib 100u

* Drive 0 dBm from 50 ohm
Vlo lo_source 0 dc 0 ac 1 sin(0 0.632 888meg 0 0)
Rlo lo_source lo_in 50

Xbalun vdd 0 lo_in lo_p lo_n vsw ib lo_balun

* Load with two quad switches a side
Vswitch_source switch_source 0 0.40
Vswitch_drain switch_drain 0 0.90
Xsw_p1 switch_drain lo_p switch_source 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xsw_p2 switch_drain lo_p switch_source 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xsw_n1 switch_drain lo_n switch_source 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xsw_n2 switch_drain lo_n switch_source 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Cwire_p lo_p 0 20f
Cwire_n lo_n 0 20f

.control
set num_threads=1
save vdd lo_p lo_n lo_in vdd#branch xbalun.drain_p xbalun.drain_n xbalun.follow_p xbalun.follow_n xbalun.tail ib xbalun.mirror

* Check the operating point
op
let drop_p = v(vdd) - v(xbalun.drain_p)
let drop_n = v(vdd) - v(xbalun.drain_n)
let follow_dc = v(xbalun.follow_p)
let tail_dc = v(xbalun.tail)
let ib_dc = v(ib)
let mirror_dc = v(xbalun.mirror)
let lo_gate_dc_op = v(lo_p)
let idd_op_ma = -i(vdd)*1000
echo "pair_drop_p_v = $&drop_p"
echo "pair_drop_n_v = $&drop_n"
echo "follower_dc_v = $&follow_dc"
echo "tail_dc_v = $&tail_dc"
echo "ib_pin_v = $&ib_dc"
echo "mirror_v = $&mirror_dc"
echo "lo_gate_dc_op_v = $&lo_gate_dc_op"
echo "idd_op_ma = $&idd_op_ma"

* Measure the match at 888 MHz
ac lin 1 888meg 888meg
let gamma = 2*v(lo_in) - 1
let s11_lo_db = db(gamma)
echo "s11_lo_db = $&s11_lo_db"

* Run the LO
* Only the last 10 ns are kept, so the peaks are plain vector maxima and
* minima, and the figures stay few enough for signoff sim to print them all.
tran 5p 40n 30n 5p
let vdiff = v(lo_p) - v(lo_n)
let diff_max = vecmax(vdiff)
let diff_min = vecmin(vdiff)
meas tran lo_gate_dc avg v(lo_p) from=30n to=39.009009n
meas tran lo_n_dc avg v(lo_n) from=30n to=39.009009n
let lo_p_max = vecmax(v(lo_p))
let lo_p_min = vecmin(v(lo_p))
let lo_n_max = vecmax(v(lo_n))
let lo_n_min = vecmin(v(lo_n))
meas tran idd_avg avg vdd#branch from=30n to=39.009009n
meas tran follow_avg avg v(xbalun.follow_p) from=30n to=39.009009n
let follow_max = vecmax(v(xbalun.follow_p))
let follow_min = vecmin(v(xbalun.follow_p))
let lo_gate_vpp = diff_max - diff_min
let lo_gate_vpk = (diff_max - diff_min)/2
let lo_p_vpp = lo_p_max - lo_p_min
let lo_n_vpp = lo_n_max - lo_n_min
let idd_lo_ma = -idd_avg*1000
echo "lo_gate_vpp = $&lo_gate_vpp"
echo "lo_gate_vpk = $&lo_gate_vpk"
echo "lo_gate_dc = $&lo_gate_dc"
echo "lo_n_dc = $&lo_n_dc"
echo "lo_p_vpp = $&lo_p_vpp"
echo "lo_n_vpp = $&lo_n_vpp"
echo "idd_lo_ma = $&idd_lo_ma"
echo "follower_avg_v = $&follow_avg"
echo "follower_max_v = $&follow_max"
echo "follower_min_v = $&follow_min"

* Time the edges and the phase
let rise_lo = diff_min + 0.2*(diff_max - diff_min)
let rise_hi = diff_min + 0.8*(diff_max - diff_min)
let mid_diff = (diff_max + diff_min)/2
meas tran t_hi when vdiff=rise_hi rise=1 from=35n
let edge_start = t_hi - 0.5n
meas tran t_lo when vdiff=rise_lo rise=1 from=$&edge_start
let lo_rise_20_80_ps = (t_hi - t_lo)*1e12
echo "lo_rise_20_80_ps = $&lo_rise_20_80_ps"
meas tran t_p when v(lo_p)=lo_gate_dc rise=1 from=35n
let phase_start = t_p - 0.5n
meas tran t_n when v(lo_n)=lo_n_dc fall=1 from=$&phase_start
let lo_phase_error_deg = (t_n - t_p)*888e6*360
echo "lo_phase_error_deg = $&lo_phase_error_deg"

* Check the duty cycle
meas tran t_up when vdiff=0 rise=1 from=35n
let duty_start = t_up + 0.1n
meas tran t_down when vdiff=0 fall=1 from=$&duty_start
let lo_duty_pct = (t_down - t_up)*888e6*100
echo "lo_duty_pct = $&lo_duty_pct"
.endc
.end
