* SWATH track-and-hold, default body option
.subckt swath clk vinp vinn vhp vhn vdd vss
Xclk clk track track_b hold hold_b vdd vss swath_clkgen
Xcore vinp vinn vhp vhn track track_b hold hold_b vdd vss swath_core
.ends swath
