* SWATH input hold time: a full-scale step hold_ns after the clk falling edge (set by the row)

Vsup vdd 0 pwl(0 0 1u {vdd})
Vclk01 clk01 0 pulse(0 1 0 0.5n 0.5n 199.5n 500n)
Bclk clk 0 v=v(vdd)*v(clk01)

* down step on p and up step on n after the falling edges at 2.2 us and 3.2 us, reversed after 2.7 us
Vsp vsp 0 pwl(0 1.25 {2200.25n+hold_ns*1n} 1.25 {2200.75n+hold_ns*1n} 0.25
+ {3200.25n+hold_ns*1n} 0.25 {3200.75n+hold_ns*1n} 1.25)
Vsn vsn 0 pwl(0 0.25 {2200.25n+hold_ns*1n} 0.25 {2200.75n+hold_ns*1n} 1.25
+ {3200.25n+hold_ns*1n} 1.25 {3200.75n+hold_ns*1n} 0.25)
Rsp vsp vinp 1k
Rsn vsn vinn 1k

.include ../spice/swath_core.spice
.include ../spice/swath.spice
Xdut clk vinp vinn vhp vhn vdd 0 swath
Xload vhp vhn vdd 0 swath_cmp_load

.control
save v(vhp) v(vhn)
tran 0.1n 3.5u

* held value just after sampling against the end of the hold phase
let vdiff = v(vhp) - v(vhn)
meas tran down_start find vdiff at=2200.5n
meas tran down_end find vdiff at=2495n
meas tran up_start find vdiff at=3200.5n
meas tran up_end find vdiff at=3495n
let err_down = abs(down_end - down_start)*1e3
let err_up = abs(up_end - up_start)*1e3
let hold_err_mv = max(err_down, err_up)
echo "hold_err_down_mv = $&err_down"
echo "hold_err_up_mv = $&err_up"
echo "hold_err_mv = $&hold_err_mv"
.endc
.end
