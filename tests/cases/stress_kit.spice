* Stand-in for the kit cells: one device inside each subcircuit, named as in the combined models
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b nshort_model w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.model nshort_model nmos level=1
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8_lvt d g s b nlowvt_model w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.model nlowvt_model nmos level=1 vto=0.3
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b pshort_model w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.model pshort_model pmos level=1
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {w*l*2f}
.ends sky130_fd_pr__cap_mim_m3_1
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn a c area=1 perim=1
dsky130_fd_pr__model__parasitic__diode_pw2dn a c diodeint area={area}
.model diodeint d
.ends sky130_fd_pr__model__parasitic__diode_pw2dn
