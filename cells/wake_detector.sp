* Array supply detector for the wake

.subckt wake_detector vdd vdda sense ok vss

* enable inverter
xen_p sense_n sense vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
xen_n sense_n sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* reference finger on vdd, diode-connected
xref bias bias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the ratio; hvt, so the sense fingers leak nothing with vdda at vdd and sense low
xref_sink bias bias ref_foot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode stacked under the reference sets 0.2 uA at ss to 7 uA at ff; lvt and L = 1 let the bias settle in 16 ns at ss
xref_on ref_foot sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch, wide so its drop stays a few mV
xref_off bias sense vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the bias at vdd while disabled, so every finger is off

* sense fingers on vdda, six units
* They carry the reference current once vdda is within the gate-voltage step
* of a sixfold current ratio below vdd, so trip rises there. With sense low
* every path from vdd and vdda is cut and ok is held low.
xsense0 trip bias vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the reference; ratio 6 sets the trip 50 to 235 mV below vdd
xsense1 trip bias vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsense2 trip bias vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsense3 trip bias vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsense4 trip bias vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsense5 trip bias vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xsense_sink trip bias sense_foot vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors the reference current
xsense_on sense_foot sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch, the same as the reference's
xsense_off trip sense_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds trip low while disabled

* output buffer
xbuf1_p trip_n trip vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on trip
xbuf1_n trip_n trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xbuf2_p ok trip_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the sequencer pin and its wire
xbuf2_n ok trip_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends wake_detector
