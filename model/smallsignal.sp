* Ingmix block responses for the model

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* RF from 50 ohm with bench DC block and pad
.param rf_ac=1 test_ac=0 short=1e-18
vrf rf_source 0 dc 0 ac {rf_ac}
rrf rf_source rf_block 50
cblock rf_block rf_in 100p
cpad rf_in 0 0.3p

* Range select
.param high=1
vrange range 0 dc {vdd*high}

* Hold the quad switched, x_p to out_p and x_n to out_n
vlo_p lo_p 0 dc 1.2
vlo_n lo_n 0 dc 0.9

* Wire the blocks
xbias vdd 0 iref ib_rf ib_gm ib_lo ib_buf vsw bias
xrf vdd 0 rf_in in_p in_n ib_rf rf_balun
xgm vdd 0 in_p in_n x_p x_n s_p s_n ib_gm gm
xcore vdd 0 x_p x_n s_p s_n lo_p lo_n out_p out_n range core
xbuf vdd 0 out_p out_n if_p if_n ib_buf if_buffer

* Short the Gm outputs at the RF for its Norton current
* The caps are open at DC, so the quad still carries the bias.
vshort_p x_p short_p dc 0
vshort_n x_n short_n dc 0
cshort_p short_p 0 {short}
cshort_n short_n 0 {short}
* Inject a differential test current at the IF nodes
itest_p 0 out_p dc 0 ac {test_ac}
itest_n out_n 0 dc 0 ac {test_ac}

* IF load of the next stage
rload if_p if_n 750
cload_p if_p 0 1p
cload_n if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save rf_in in_p in_n if_p if_n out_p out_n vshort_p#branch vshort_n#branch

* Read the output level
op
let if_cm_v = (v(if_p) + v(if_n))/2
echo "if_cm_v = $&if_cm_v"

* Transconduct at the RF in each range
* The balun's gain to the Gm gates is taken with the Gm driving the quad, so
* the gates carry the Miller load of the x nodes. The Gm's transconductance is
* its differential loop current into the short, half the difference of the
* two drain currents, over the gate voltage.
foreach select 1 0
  alterparam high=$select
  alterparam short=1e-18
  reset
  ac lin 1 932e6 932e6
  let balun = mag((v(in_p) - v(in_n))/v(rf_in))
  echo "balun_$select = $&balun"
  alterparam short=1u
  reset
  ac lin 1 932e6 932e6
  let loop = (i(vshort_p) - i(vshort_n))/2
  let gm_s = mag(loop/(v(in_p) - v(in_n)))
  echo "gm_s_$select = $&gm_s"
end

* Sweep the load and buffer in each range
foreach select 1 0
  alterparam high=$select
  alterparam short=1e-18
  alterparam rf_ac=0
  alterparam test_ac=1
  reset
  ac dec 40 100e3 3e9
  let load_ohm = mag(v(out_p) - v(out_n))
  let buffer = mag((v(if_p) - v(if_n))/(v(out_p) - v(out_n)))
  wrdata load_{$select}.txt load_ohm buffer
end

.endc
