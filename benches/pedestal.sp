* SWATH pedestal: DC staircase over the input range

Vsup vdd 0 pwl(0 0 1u {vdd})
Vclk01 clk01 0 pulse(0 1 0 0.5n 0.5n 199.5n 500n)
Bclk clk 0 v=v(vdd)*v(clk01)

* nine differential levels from -1 V to +1 V, three samples each, changed mid-hold
Vsp vsp 0 pwl(0 0.25
+ 2350n 0.25  2351n 0.375  3850n 0.375  3851n 0.5  5350n 0.5  5351n 0.625
+ 6850n 0.625 6851n 0.75   8350n 0.75   8351n 0.875 9850n 0.875 9851n 1.0
+ 11350n 1.0  11351n 1.125 12850n 1.125 12851n 1.25)
Vsn vsn 0 pwl(0 1.25
+ 2350n 1.25  2351n 1.125  3850n 1.125  3851n 1.0  5350n 1.0  5351n 0.875
+ 6850n 0.875 6851n 0.75   8350n 0.75   8351n 0.625 9850n 0.625 9851n 0.5
+ 11350n 0.5  11351n 0.375 12850n 0.375 12851n 0.25)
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
tran 0.5n 14.5u
linearize
wrdata pedestal.txt v(clk) v(vsp) v(vsn) v(vhp) v(vhn)
.endc
.end
