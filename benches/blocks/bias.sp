* Bias bank block bench

* Feed supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* Load each output with its block's diode
xbias vdd 0 iref ib_rf ib_gm ib_lo ib_buf vsw bias
vrf ib_rf 0 dc 0.75
vgm ib_gm 0 dc 0.75
vlo ib_lo 0 dc 1.15
vbuf ib_buf 0 dc 0.75

.control
set num_threads=1
op
let i_rf_ua = i(vrf)*1e6
let i_gm_ua = i(vgm)*1e6
let i_lo_ua = i(vlo)*1e6
let i_buf_ua = i(vbuf)*1e6
let vsw_v = v(vsw)
let pref_v = v(xbias.pref)
let idd_bias_ma = -i(vvdd)*1e3
echo "i_rf_ua = $&i_rf_ua"
echo "i_gm_ua = $&i_gm_ua"
echo "i_lo_ua = $&i_lo_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "vsw_v = $&vsw_v"
echo "pref_v = $&pref_v"
echo "idd_bias_ma = $&idd_bias_ma"
.endc
.end
