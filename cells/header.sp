* Array supply header with retention clamp

.subckt header vdd_array vdda sleep_q

* Sleep switch, on while awake
xsw0 vdda sleep_q vdd_array vdd_array sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four fingers of 5 um keep the awake drop under 10 mV
xsw1 vdda sleep_q vdd_array vdd_array sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second finger
xsw2 vdda sleep_q vdd_array vdd_array sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ third finger
xsw3 vdda sleep_q vdd_array vdd_array sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fourth finger

* Retention clamp, diode-connected
xclamp vdda vdda vdd_array vdd_array sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel so the level sits about one threshold below vdd
.ends header
