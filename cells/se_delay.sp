* Sense-enable delay chain

.subckt se_delay in se vdd vss

* First slow stage, pulled down through a copy of the cell's read stack
xs1_p   n1  in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the rising edge of n1 is not timed
xs1_pg  n1  in  m1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the cell's access device
xs1_pd  m1  vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's pull-down, held on
xs1_c   vss n1  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load that sets the tracked delay with the read current
xs2_p   n2  n1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a sharp edge after the slow ramp
xs2_n   n2  n1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Second slow stage
xs3_p   n3  n2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the rising edge of n3 is not timed
xs3_pg  n3  n2  m3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the cell's access device
xs3_pd  m3  vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the cell's pull-down, held on
xs3_c   vss n3  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load, as in the first stage
xs4_p   n4  n3  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ first taper stage towards the se load
xs4_n   n4  n3  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the PMOS for equal edges

* Driver for 16 sense-amplifier tails, 16 wordline cuts and the se wire
xs5_p   n5  n4  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of about 3
xs5_n   n5  n4  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS
xs6_p   se  n5  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ raises se, with the cut devices of sixteen rows and the amplifiers' enables on it, in under 100 ps
xs6_n   se  n5  vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the PMOS
.ends se_delay
