* RF balun bench with the Gm block as its load

* Select the range, 1 for high
.param range_high=1

* Supply, with an ammeter for each block
Vsupply vdd 0 DC {vdd} AC 0
Vmeter_rf vdd vdd_rf 0
Vmeter_gm vdd vdd_gm 0

* Bias stand-ins
Iib 0 ib DC 100u
Iibg 0 ibg DC 100u

* Drive RF_IN from 50 ohm through a bench DC block and the pad
Vrf source 0 DC 0 AC 1
Rsource source port 50
Cblock port rf_in 100p
Cpad rf_in 0 0.3p

Xbalun vdd_rf 0 rf_in in_p in_n ib rf_balun

* Load with the Gm block, x held by the quad's switch sources
Xgm vdd_gm 0 in_p in_n x_p x_n s_p s_n ibg gm
Vx_p x_p 0 DC 0.4
Vx_n x_n 0 DC 0.4

* Stand in for the core's Rd and range switch
Vrange range 0 DC {range_high*vdd}
XRd_p s_p rd_p 0 sky130_fd_pr__res_high_po w=5.73 l=1.67
XMrange rd_p range rd_n 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRd_n rd_n s_n 0 sky130_fd_pr__res_high_po w=5.73 l=1.67

.control
set num_threads=1

* Check the operating point
op
let idd_rf_ma = 1000*i(Vmeter_rf)
let idd_gm_ma = 1000*i(Vmeter_gm)
let v_rf_in = v(rf_in)
let v_drain_p = v(xbalun.drain_p)
let v_drain_n = v(xbalun.drain_n)
let v_cg_bias = v(xbalun.cg_bias)
let v_sink_bias = v(xbalun.sink_bias)
let v_pbias = v(xbalun.pbias)
let v_ib = v(ib)
echo "idd_rf_ma = $&idd_rf_ma"
echo "idd_gm_ma = $&idd_gm_ma"
echo "v_rf_in = $&v_rf_in"
echo "v_drain_p = $&v_drain_p"
echo "v_drain_n = $&v_drain_n"
echo "v_cg_bias = $&v_cg_bias"
echo "v_sink_bias = $&v_sink_bias"
echo "v_pbias = $&v_pbias"
echo "v_ib = $&v_ib"
show m.xbalun.xmcg1.msky130_fd_pr__nfet_01v8 m.xbalun.xmcs1.msky130_fd_pr__nfet_01v8 m.xbalun.xmsink1.msky130_fd_pr__nfet_01v8 m.xbalun.xmpcg.msky130_fd_pr__pfet_01v8 m.xbalun.xmpsink.msky130_fd_pr__pfet_01v8 m.xbalun.xmmir.msky130_fd_pr__nfet_01v8 : id gm gmbs vds vdsat

* Match and gain in the high range
ac lin 1 932meg 932meg
let s11_high_db = db((2*v(port) - v(source))/v(source))
let a_b_p = abs(v(in_p)/v(rf_in))
let a_b_n = abs(v(in_n)/v(rf_in))
let a_b_phase_deg = 180/pi*cph(v(in_p)/v(in_n))
let hp932 = abs(v(in_p)/v(xbalun.drain_p))
let hp_loss_932_db = -db(hp932)
echo "s11_high_db = $&s11_high_db"
echo "a_b_p = $&a_b_p"
echo "a_b_n = $&a_b_n"
echo "a_b_phase_deg = $&a_b_phase_deg"
echo "hp_loss_932_db = $&hp_loss_932_db"
set hp932 = $&hp932
set s11_high = $&s11_high_db

* High-pass at 40 MHz against 932 MHz
ac lin 1 40meg 40meg
let hp_atten_40_db = db($hp932/abs(v(in_p)/v(xbalun.drain_p)))
echo "hp_atten_40_db = $&hp_atten_40_db"

* Match and gain in the low range
alterparam range_high=0
reset
ac lin 1 932meg 932meg
let s11_low_db = db((2*v(port) - v(source))/v(source))
let a_b_p_low = abs(v(in_p)/v(rf_in))
let a_b_n_low = abs(v(in_n)/v(rf_in))
let s11_db = s11_low_db
if $s11_high > s11_low_db
  let s11_db = $s11_high
end
echo "s11_low_db = $&s11_low_db"
echo "s11_db = $&s11_db"
echo "a_b_p_low = $&a_b_p_low"
echo "a_b_n_low = $&a_b_n_low"

* Supply tone at 40 MHz to the Gm gates
alter @vrf[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 40meg 40meg
let vdd_to_drain_p_db = db(v(xbalun.drain_p))
let vdd_to_in_p_db = db(v(in_p))
let vdd_to_in_n_db = db(v(in_n))
let vdd_to_in_cm_db = db((v(in_p) + v(in_n))/2)
echo "vdd_to_drain_p_db = $&vdd_to_drain_p_db"
echo "vdd_to_in_p_db = $&vdd_to_in_p_db"
echo "vdd_to_in_n_db = $&vdd_to_in_n_db"
echo "vdd_to_in_cm_db = $&vdd_to_in_cm_db"
.endc
.end
