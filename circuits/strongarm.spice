* Double-tail comparator of the ZVS detector, PMOS input stage, NMOS-tail latch, SR latch

* Junction areas assume 0.29 um of diffusion beside each gate edge, so
* ad = as = 0.29*w and pd = ps = 2*(w + 0.29) for one finger. Large devices
* are repeated single-finger instances, each with its own mismatch draw.
* The kit's PMOS threshold mismatch is 5.86 mV um per device (AVT), so a pair
* of gate area W*L on each side has sigma = 5.86*sqrt(2/(W*L)) mV.

.subckt strongarm VDD VSS EN CLK INP INM DET

* clock gate
* clock_n is high in reset and while EN is low, which holds every dynamic node still.
* The NAND is 2 um to drive about 15 fF of tail and reset gates.
XG1 clock_n CLK gate_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2 gate_mid EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3 clock_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4 clock_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG5 clock clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6 clock clock_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input stage tail
* 8 um sets the integration rate at ss, 1.62 V and 0.4 V common mode.
XT1 tail clock_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 tail clock_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* W*L = 16 um2 a side for 2.1 mV sigma from the pair alone
XI1 stage_p INP tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2 stage_p INP tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI3 stage_p INP tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI4 stage_p INP tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI5 stage_p INP tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI6 stage_p INP tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI7 stage_p INP tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI8 stage_p INP tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI9 stage_m INM tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI10 stage_m INM tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI11 stage_m INM tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI12 stage_m INM tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI13 stage_m INM tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI14 stage_m INM tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI15 stage_m INM tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI16 stage_m INM tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input stage reset, narrow to keep the stage nodes light
XR1 stage_p clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2 stage_m clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch preset, released by the input stage
* latch_m falls when INP > INM. At 3 um the preset holds the latch only until the
* stage nodes reach about 0.4 V, which is fast but leaves the input stage little gain.
XP1 latch_p stage_p VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 latch_m stage_m VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch
* Minimum devices for speed. Their mismatch reaches the input with the small
* gain of the input stage and sets most of the offset.
XC1 latch_p latch_m VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 latch_m latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3 latch_p latch_m latch_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4 latch_m latch_p latch_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC5 latch_tail clock VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch buffers, equal on both sides
XB1 set latch_m VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 set latch_m VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 reset latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 reset latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR latch
* The latch nodes drive only the equal buffers, so their load does not depend on
* the stored state. A latch node that drives a NAND input or a pull-up directly
* makes the comparator favour its last decision. The 3 um set and reset devices
* overpower the 2 um pull-ups of the cross-coupled pair.
XS1 hold_n set VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2 hold reset VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3 hold hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 hold hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5 hold_n hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6 hold_n hold VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter, sized for a 10 fF load
XO1 DET hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XO2 DET hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire load estimates
CW1 gate_mid VSS 0.2f
CW2 clock_n VSS 3f
CW3 clock VSS 1f
CW4 tail VSS 2f
CW5 stage_p VSS 1f
CW6 stage_m VSS 1f
CW7 latch_p VSS 1f
CW8 latch_m VSS 1f
CW9 latch_tail VSS 0.5f
CW10 set VSS 0.5f
CW11 reset VSS 0.5f
CW12 hold VSS 0.5f
CW13 hold_n VSS 0.5f
CW14 DET VSS 1f
CW15 INP VSS 1f
CW16 INM VSS 1f

.ends strongarm
