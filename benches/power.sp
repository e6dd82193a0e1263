* SWATH supply power at 2 MS/s with a full-scale input

Vsup vdd 0 pwl(0 0 1u {vdd})
Vclk01 clk01 0 pulse(0 1 0 0.5n 0.5n 199.5n 500n)
Bclk clk 0 v=v(vdd)*v(clk01)

Vsp vsp 0 sin(0.75 0.5 968.75k)
Vsn vsn 0 sin(0.75 -0.5 968.75k)
Rsp vsp vinp 1k
Rsn vsn vinn 1k

.include ../spice/swath_core.spice
.include ../spice/swath.spice
Xdut clk vinp vinn vhp vhn vdd 0 swath

* comparator load on its own supply, so that its leakage is not counted
Vload vddl 0 {vdd}
Xload vhp vhn vddl 0 swath_cmp_load

.control
save i(vsup) v(vdd)
tran 0.5n 6u
let psup = -v(vdd)*i(vsup)
meas tran pavg avg psup from=2u to=6u
let p_uw = pavg*1e6
echo "p_uw = $&p_uw"
.endc
.end
