* Ingmix quad switching gain for the model

* Supply and reference
vvdd vdd 0 dc {vdd}
iiref 0 iref dc 100u

* LO at 0 dBm available from 50 ohm
vlo lo_source 0 dc 0 sin(0 0.632456 888e6)
rlo lo_source lo_in 50

* Range select
vrange range 0 dc {vdd}

* Drive the Gm gates in antiphase at 932 MHz
* The caps leave the Gm's own gate bias in place, and 10 mV a gate is near
* what the balun gives at -30 dBm.
vgate_p gate_source_p 0 dc 0 sin(0 10m 932e6 0 0 0)
vgate_n gate_source_n 0 dc 0 sin(0 10m 932e6 0 0 180)
cgate_p gate_source_p in_p 10p
cgate_n gate_source_n in_n 10p

* Wire the Gm, LO chain, core and buffer
* The quad sees the Gm's own output impedance, so the switching gain takes
* in the RF current that the x nodes lose while the switches change over.
xbias vdd 0 iref ib_rf ib_gm ib_lo ib_buf vsw bias
xgm vdd 0 in_p in_n x_p x_n s_p s_n ib_gm gm
xlo vdd 0 lo_in lo_p lo_n vsw ib_lo lo_balun
xcore vdd 0 x_p x_n s_p s_n lo_p lo_n out_p out_n range core
xbuf vdd 0 out_p out_n if_p if_n ib_buf if_buffer

* IF load of the next stage
rload if_p if_n 750
cload_p if_p 0 1p
cload_n if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save lo_in in_p in_n out_p out_n

* Switch the quad for one window
tran 10p 400n 150n 25p
linearize lo_in in_p in_n out_p out_n
let lo = v(lo_in)
let gate = v(in_p) - v(in_n)
let outd = v(out_p) - v(out_n)
wrdata quad.txt lo gate outd
.endc
