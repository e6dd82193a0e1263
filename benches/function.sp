* SWATH function: whole sampler from a supply ramp, 20 kHz full-scale differential sine

* supply ramp with the clock running
Vsup vdd 0 pwl(0 0 2u {vdd})
Vclk01 clk01 0 pulse(0 1 0 0.5n 0.5n 199.5n 500n)
Bclk clk 0 v=v(vdd)*v(clk01)

* source, 1 kOhm per side
Vsp vsp 0 sin(0.75 0.5 20k)
Vsn vsn 0 sin(0.75 -0.5 20k)
Rsp vsp vinp 1k
Rsn vsn vinn 1k

.include ../spice/swath_core.spice
.include ../spice/swath.spice
Xdut clk vinp vinn vhp vhn vdd 0 swath
Xload vhp vhn vdd 0 swath_cmp_load

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vsp) v(vsn) v(vhp) v(vhn)
tran 0.5n 52u
linearize
wrdata function.txt v(clk) v(vsp) v(vsn) v(vhp) v(vhn)
.endc
.end
