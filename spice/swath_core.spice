* SWATH core, body on vss
.subckt swath_core vinp vinn vhp vhn track track_b hold hold_b vdd vss

* positive side
XBp vinp gatep bottomp topp latchp track track_b hold hold_b vdd vss swath_boot
XSp vinp vhp gatep vss swath_switch
* 1 pF hold capacitor, bottom plate on vss
XChp vhp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* negative side
XBn vinn gaten bottomn topn latchn track track_b hold hold_b vdd vss swath_boot
XSn vinn vhn gaten vss swath_switch
XChn vhn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends swath_core
