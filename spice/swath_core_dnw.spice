* SWATH core, switch body in deep n-well
.subckt swath_core_dnw vinp vinn vhp vhn track track_b hold hold_b vdd vss

* positive side
XBp vinp gatep bottomp topp latchp track track_b hold hold_b vdd vss swath_boot
XSp vinp vhp gatep bottomp vdd swath_switch_dnw
* 1 pF hold capacitor, bottom plate on vss
XChp vhp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* negative side
XBn vinn gaten bottomn topn latchn track track_b hold hold_b vdd vss swath_boot
XSn vinn vhn gaten bottomn vdd swath_switch_dnw
XChn vhn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* estimated wire loads
Cw_vhp vhp vss 3f
Cw_vhn vhn vss 3f
Cw_vinp vinp vss 3f
Cw_vinn vinn vss 3f
.ends swath_core_dnw
