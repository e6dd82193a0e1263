* SWATH sampling switch, body on vss
.subckt swath_switch vin vh gate vss
* Low VT, because with the drawn core the plain device left 67 dB of SFDR at fs, 1.5 V, -40 C
* with low passives, and 62 dB with mismatch. In hold its gate sits at least 0.25 V below both
* channel ends.
XMsw vin gate vh vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ at 1 um the hold node lags a full-scale step too far at ff_hot with high capacitors
.ends swath_switch
