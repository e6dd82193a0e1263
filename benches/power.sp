* SWATH supply power at 2 MS/s with a full-scale input, by block and by clk edge

Vsup vdd 0 pwl(0 0 1u {vdd})
Vclk01 clk01 0 pulse(0 1 0 0.5n 0.5n 199.5n 500n)
Bclk clk 0 v=v(vdd)*v(clk01)

Vsp vsp 0 sin(0.75 0.5 968.75k)
Vsn vsn 0 sin(0.75 -0.5 968.75k)
Rsp vsp vinp 1k
Rsn vsn vinn 1k

* the two blocks of swath, each on its own current meter
.include ../spice/swath_core.spice
.include ../spice/swath.spice
Vmeter_clkgen vdd vdd_clkgen 0
Vmeter_core vdd vdd_core 0
Xclkgen clk track track_b hold hold_b vdd_clkgen 0 swath_clkgen
Xcore vinp vinn vhp vhn track track_b hold hold_b vdd_core 0 swath_core

* comparator load on its own supply, so that its leakage is not counted
Vload vddl 0 {vdd}
Xload vhp vhn vddl 0 swath_cmp_load

.control
save i(vsup) v(vdd) i(vmeter_clkgen) i(vmeter_core)
tran 0.5n 6u
let psup = -v(vdd)*i(vsup)
let pclkgen = v(vdd)*i(vmeter_clkgen)
let pcore = v(vdd)*i(vmeter_core)

* windows of 40 ns after each clk edge, the rest of the period as static
let phase = time - 500n*floor(time/500n)
let rise = (phase lt 40.5n)
let fall = (phase ge 200n) * (phase lt 240.5n)
let rest = 1 - rise - fall

meas tran pavg avg psup from=2u to=6u
meas tran pclk avg pclkgen from=2u to=6u
meas tran pcor avg pcore from=2u to=6u
let pclk_rise = pclkgen*rise
let pclk_fall = pclkgen*fall
let pclk_rest = pclkgen*rest
let pcor_rise = pcore*rise
let pcor_fall = pcore*fall
let pcor_rest = pcore*rest
meas tran a1 avg pclk_rise from=2u to=6u
meas tran a2 avg pclk_fall from=2u to=6u
meas tran a3 avg pclk_rest from=2u to=6u
meas tran b1 avg pcor_rise from=2u to=6u
meas tran b2 avg pcor_fall from=2u to=6u
meas tran b3 avg pcor_rest from=2u to=6u

let p_uw = pavg*1e6
let p_clkgen_uw = pclk*1e6
let p_boot_uw = pcor*1e6/2
let p_clkgen_rise_uw = a1*1e6
let p_clkgen_fall_uw = a2*1e6
let p_clkgen_static_uw = a3*1e6
let p_boot_rise_uw = b1*1e6/2
let p_boot_fall_uw = b2*1e6/2
let p_boot_static_uw = b3*1e6/2
echo "p_uw = $&p_uw"
echo "p_clkgen_uw = $&p_clkgen_uw"
echo "p_boot_uw = $&p_boot_uw"
echo "p_clkgen_rise_uw = $&p_clkgen_rise_uw"
echo "p_clkgen_fall_uw = $&p_clkgen_fall_uw"
echo "p_clkgen_static_uw = $&p_clkgen_static_uw"
echo "p_boot_rise_uw = $&p_boot_rise_uw"
echo "p_boot_fall_uw = $&p_boot_fall_uw"
echo "p_boot_static_uw = $&p_boot_static_uw"
.endc
.end
