* SWATH SFDR: 2 Vpp differential at 968.75 kHz, coherent 64-sample record at 2 MS/s

Vsup vdd 0 pwl(0 0 1u {vdd})
Vclk01 clk01 0 pulse(0 1 0 0.5n 0.5n 199.5n 500n)
Bclk clk 0 v=v(vdd)*v(clk01)

* 31 cycles in 64 samples
Vsp vsp 0 sin(0.75 0.5 968.75k)
Vsn vsn 0 sin(0.75 -0.5 968.75k)
Rsp vsp vinp 1k
Rsn vsn vinn 1k

.include ../spice/swath_core.spice
.include ../spice/swath.spice
Xdut clk vinp vinn vhp vhn vdd 0 swath
Xload vhp vhn vdd 0 swath_cmp_load

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vhp) v(vhn)
tran 0.5n 36.3u
linearize
wrdata sfdr.txt v(clk) v(vhp) v(vhn)
.endc
.end
