* Bias bank output currents

* Feed supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* Hold each output at its block's input voltage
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
echo "i_rf_ua = $&i_rf_ua"
echo "i_gm_ua = $&i_gm_ua"
echo "i_lo_ua = $&i_lo_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "vsw_v = $&vsw_v"

* Take the worst deviation from 100 uA
let error_pct = abs(i_rf_ua - 100)
let error_gm = abs(i_gm_ua - 100)
let error_lo = abs(i_lo_ua - 100)
let error_buf = abs(i_buf_ua - 100)
if error_gm > error_pct
  let error_pct = error_gm
end
if error_lo > error_pct
  let error_pct = error_lo
end
if error_buf > error_pct
  let error_pct = error_buf
end
echo "error_pct = $&error_pct"
.endc
.end
