* Lumped spiral inductor and balun-match, outside the drawn core

* Pi model of the two-turn spiral from "A Two-Stage Power Amplifier with a
* Latch-Structured Pre-Amplifier", section II.4, Table 2. The series resistance
* carries the kit's top-metal temperature coefficient.
.subckt spiral a b scale=1
ls a mid {2.97n*scale}
rs mid b {3.49*scale} tc1={tc1sky130_fd_pr__res_generic_m5} tc2={tc2sky130_fd_pr__res_generic_m5}
cp1 a sub1 {115f/scale}
rp1 sub1 0 {297*scale}
cp2 b sub2 {112f/scale}
rp2 sub2 0 {292*scale}
.ends spiral
