* SWATH sampling switch in an isolated p-well
.subckt swath_switch_dnw vin vh gate body vdd
* W near 0.5 um, the hold-side junction sets the pedestal. Ron is flat, 2.7 kOhm at tt and
* 4.5 kOhm at ss_cold (tables/switch_ron.md).
XMsw vin gate vh body sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* p-well to deep n-well, well of 3 x 2 um around the device
XDpw body vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=6 perim=10
.ends swath_switch_dnw
