* Gm transconductance, high range, on the Gm alone

* Feed supply and bias
Vsupply vdd 0 {vdd}
Iibg 0 ibg DC 100u

* Hold the x nodes like the quad's switch sources
Vx_p x_p 0 DC 0.4
Vx_n x_n 0 DC 0.4

* Drive the gates differentially through bench DC blocks
Vdrive_p drive_p 0 DC 0 AC 1 0
Vdrive_n drive_n 0 DC 0 AC 1 180
Cblock_p drive_p in_p 100p
Cblock_n drive_n in_n 100p

* Stand in for the core's Rd and range switch, high range
* Each half is about 165 ohm, so Rd with the switch is about 380 ohm.
Vrange range 0 DC {vdd}
XRd_p s_p rd_p 0 sky130_fd_pr__res_high_po w=5.73 l=1.67
XMrange rd_p range rd_n 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRd_n rd_n s_n 0 sky130_fd_pr__res_high_po w=5.73 l=1.67

Xgm vdd 0 in_p in_n x_p x_n s_p s_n ibg gm

.control
set num_threads=1
save in_p in_n i(Vx_p) i(Vx_n)

* Measure the differential transconductance at the RF
ac lin 1 932meg 932meg
let gm_ms = 1000*abs(i(Vx_p) - i(Vx_n))/abs(v(in_p) - v(in_n))
echo "gm_ms = $&gm_ms"
.endc
.end
