* SWATH sampling switch, body on vss
.subckt swath_switch vin vh gate vss
* W at the pedestal limit of 1.2 um at Ch = 0.88 pF
XMsw vin gate vh vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends swath_switch
