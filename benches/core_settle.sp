* SWATH core alone: full-scale differential steps, 200 ns track window, clocks from swath_clkgen

Vsup vdd 0 pwl(0 0 1u {vdd})
Vclk01 clk01 0 pulse(0 1 0 0.5n 0.5n 199.5n 500n)
Bclk clk 0 v=v(vdd)*v(clk01)

* steps placed mid-hold, so each track window starts with the whole 2 V change
Vsp vsp 0 pulse(0.25 1.25 1350n 0.5n 0.5n 499.5n 1000n)
Vsn vsn 0 pulse(1.25 0.25 1350n 0.5n 0.5n 499.5n 1000n)
Rsp vsp vinp 1k
Rsn vsn vinn 1k

.include ../spice/swath_core.spice
.include ../spice/swath_clkgen.spice
.include ../spice/swath_cmp_load.spice
Xclk clk track track_b hold hold_b vdd 0 swath_clkgen
Xdut vinp vinn vhp vhn track track_b hold hold_b vdd 0 swath_core
Xload vhp vhn vdd 0 swath_cmp_load

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vsp) v(vsn) v(vhp) v(vhn)
tran 0.1n 4.5u
linearize
wrdata settle.txt v(clk) v(vsp) v(vsn) v(vhp) v(vhn)
.endc
.end
