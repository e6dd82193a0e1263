* Two-level hierarchy for the stress listing reader
.subckt stress_leaf in out bias vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 out bias mid vss sky130_fd_pr__nfet_01v8_lvt w = 1 l = 0.5 ; long tail
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cw mid vss 1f
.ends stress_leaf

.subckt stress_pair a b vdd vss
Xleft a inner vdd vdd vss stress_leaf
Xright inner b a vdd vss stress_leaf
XD1 inner vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=6 perim=10
R1 a vss 1k
.ends stress_pair

Xtop p n supply 0 stress_pair
