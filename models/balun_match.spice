* Lattice balun-match to 50 ohm, outside the drawn core

* Each arm is 160 ohm at the carrier, so each drain sees about 250 ohm. The
* inductive arms carry 3.9 pF of DC block in series, so their spirals are
* scaled up to 11.5 nH at the same Q.
.subckt balun_match IN_P IN_N OUT VSS
xl_p IN_P blk_p spiral scale=3.87
xcb_p1 blk_p OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_p2 blk_p OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_p3 blk_p OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_p4 blk_p OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_n IN_N OUT sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xc_p IN_P VSS sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xl_n IN_N blk_n spiral scale=3.87
xcb_n1 blk_n VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_n2 blk_n VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_n3 blk_n VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_n4 blk_n VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends balun_match
