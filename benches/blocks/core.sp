* Gilbert core bench

* Feed supply and range
Vdd vdd 0 {vdd}
Vrange range 0 {vdd}

* Stand in for the Gm outputs
* Each x node sinks 0.3 mA with 30 uA peak of RF at 932 MHz, in antiphase.
Igm_p x_p 0 dc 0.3m sin(0.3m 30u 932meg 0 0 0)
Igm_n x_n 0 dc 0.3m sin(0.3m 30u 932meg 0 0 180)
Vs_p s_p 0 dc 0.15 ac 0.5
Vs_n s_n 0 dc 0.15 ac 0.5 180

* Stand in for the LO chain
Vlo_p lo_p 0 dc 1.05 sin(1.05 0.15 888meg 0 0 0)
Vlo_n lo_n 0 dc 1.05 sin(1.05 0.15 888meg 0 0 180)

* Load the core with the buffer
Xcore vdd 0 x_p x_n s_p s_n lo_p lo_n out_p out_n range core
Ibias vdd ib 100u
Xbuf vdd 0 out_p out_n if_p if_n ib if_buffer
Rload if_p if_n 750
Cload_p if_p 0 1p
Cload_n if_n 0 1p

.control
set num_threads=1
* Probe nets only, so the same deck runs on the core's extraction
save v(out_p) v(out_n) v(if_p) v(if_n) v(x_p) v(x_n) v(vdd) v(s_p) v(s_n) i(vs_p)

* Check the operating point
op
let out_cm_dc_v = (v(out_p)+v(out_n))/2
let load_vsg_v = v(vdd)-v(out_p)
let x_dc_v = v(x_p)
let switch_vds_v = v(out_p)-v(x_p)
echo "out_cm_dc_v = $&out_cm_dc_v"
echo "load_vsg_v = $&load_vsg_v"
echo "x_dc_v = $&x_dc_v"
echo "switch_vds_v = $&switch_vds_v"
let vsupply = v(vdd)
set vsupply = "$&vsupply"

* Measure the Rd path in both ranges
ac lin 1 1meg 1meg
let rdeg_high_ohm = mag(1/i(vs_p))
echo "rdeg_high_ohm = $&rdeg_high_ohm"
alter vrange dc = 0
ac lin 1 1meg 1meg
let rdeg_low_ohm = mag(1/i(vs_p))
echo "rdeg_low_ohm = $&rdeg_low_ohm"

* Convert in the high range
* The window is 250 ns, a whole number of periods of every tone, and the
* 10 ps step bounds the error of the products below.
alter vrange dc = $vsupply
tran 10p 600n 0 10p
let tw = 250n
let wif = 2*pi*44e6
let vout = v(out_p)-v(out_n)
let vif = v(if_p)-v(if_n)
let pc = vout*cos(wif*time)
let ps = vout*sin(wif*time)
let qc = vif*cos(wif*time)
let qs = vif*sin(wif*time)
let cm = (v(out_p)+v(out_n))/2
meas tran pc_h integ pc from=350n to=600n
meas tran ps_h integ ps from=350n to=600n
meas tran qc_h integ qc from=350n to=600n
meas tran qs_h integ qs from=350n to=600n
meas tran cm_h avg cm from=350n to=600n
let zt_core_high_ohm = 2/tw*sqrt(pc_h^2+ps_h^2)/60u
let zt_if_high_ohm = 2/tw*sqrt(qc_h^2+qs_h^2)/60u
let out_cm_high_v = cm_h
let load_vsg_high_v = v(vdd)[0]-cm_h
echo "zt_core_high_ohm = $&zt_core_high_ohm"
echo "zt_if_high_ohm = $&zt_if_high_ohm"
echo "out_cm_high_v = $&out_cm_high_v"
echo "load_vsg_high_v = $&load_vsg_high_v"
set zt_if_high = "$&zt_if_high_ohm"
set zt_core_high = "$&zt_core_high_ohm"

* Convert in the low range
alter vrange dc = 0
tran 10p 600n 0 10p
let tw = 250n
let wif = 2*pi*44e6
let vout = v(out_p)-v(out_n)
let vif = v(if_p)-v(if_n)
let pc = vout*cos(wif*time)
let ps = vout*sin(wif*time)
let qc = vif*cos(wif*time)
let qs = vif*sin(wif*time)
let cm = (v(out_p)+v(out_n))/2
meas tran pc_l integ pc from=350n to=600n
meas tran ps_l integ ps from=350n to=600n
meas tran qc_l integ qc from=350n to=600n
meas tran qs_l integ qs from=350n to=600n
meas tran cm_l avg cm from=350n to=600n
let zt_if_high_ohm = $zt_if_high
let zt_core_high_ohm = $zt_core_high
let zt_core_low_ohm = 2/tw*sqrt(pc_l^2+ps_l^2)/60u
let zt_if_low_ohm = 2/tw*sqrt(qc_l^2+qs_l^2)/60u
let step_db = 20*log10(zt_if_high_ohm/zt_if_low_ohm)
let a_buf_in_core = zt_if_high_ohm/zt_core_high_ohm
echo "zt_core_low_ohm = $&zt_core_low_ohm"
echo "zt_if_low_ohm = $&zt_if_low_ohm"
echo "step_db = $&step_db"
echo "out_cm_low_v = $&cm_l"
echo "a_buf_in_core = $&a_buf_in_core"
.endc
.end
