* SWATH sampling switch, body on vss
.subckt swath_switch vin vh gate vss
* W at the pedestal limit of 1.2 um at Ch = 0.88 pF. With VGS = 0.75*VDD, Ron is 1.0 to 1.2 kOhm at tt and 1.7 to 3.1 kOhm
* at ss_cold over the input range (tables/switch_ron.md), so (1 kOhm + Ron)*Ch stays below 4.2 ns.
XMsw vin gate vh vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends swath_switch
