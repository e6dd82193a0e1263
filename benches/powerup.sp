* SWATH power-up with the clock idle: one sampler with clk held low, one with clk held high

Vsup vdd 0 pwl(0 0 2u {vdd})

* clk follows the supply, so it is a valid level throughout the ramp
Bclkhigh clkhigh 0 v=v(vdd)

* full-scale inputs, the worst case for a switch left on
Vsp vsp 0 1.25
Vsn vsn 0 0.25
Rlowp vsp vinp_low 1k
Rlown vsn vinn_low 1k
Rhighp vsp vinp_high 1k
Rhighn vsn vinn_high 1k

.include ../spice/swath_core.spice
.include ../spice/swath.spice
Xlow 0 vinp_low vinn_low vhp_low vhn_low vdd 0 swath
Xloadlow vhp_low vhn_low vdd 0 swath_cmp_load
Xhigh clkhigh vinp_high vinn_high vhp_high vhn_high vdd 0 swath
Xloadhigh vhp_high vhn_high vdd 0 swath_cmp_load

.control
save v(xlow.xcore.gatep) v(xlow.xcore.gaten) v(vinp_low) v(vinn_low) v(vinp_high) v(vinn_high)
tran 1n 6u

* clk held low: both gates must sit at vss
meas tran gatep_low max v(xlow.xcore.gatep) from=3u to=6u
meas tran gaten_low max v(xlow.xcore.gaten) from=3u to=6u
let gate_low_mv = 1e3*max(gatep_low, gaten_low)
echo "gate_low_mv = $&gate_low_mv"

* input current through the source resistors after the ramp, both clock levels
let iin = 1e6*max(abs(1.25 - v(vinp_low)), abs(0.25 - v(vinn_low)))/1k
let iinh = 1e6*max(abs(1.25 - v(vinp_high)), abs(0.25 - v(vinn_high)))/1k
meas tran iin_low_ua max iin from=3u to=6u
meas tran iin_high_ua max iinh from=3u to=6u
.endc
.end
