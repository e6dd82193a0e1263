* SWATH track-and-hold, switch body in deep n-well
.subckt swath clk vinp vinn vhp vhn vdd vss
Xclk clk track track_b hold hold_b vdd vss swath_clkgen
Xcore vinp vinn vhp vhn track track_b hold hold_b vdd vss swath_core_dnw
.ends swath
