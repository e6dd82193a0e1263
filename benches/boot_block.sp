* SWATH bootstrap: boost, gate edges and the step lag across the switch

Vsup vdd 0 pwl(0 0 1u {vdd})
Vclk01 clk01 0 pulse(0 1 0 0.5n 0.5n 199.5n 500n)
Bclk clk 0 v=v(vdd)*v(clk01)

* full-scale step in the middle of the track window at 2.1 us
Vsp vsp 0 pwl(0 0.25 2100n 0.25 2100.5n 1.25)
Vsn vsn 0 pwl(0 1.25 2100n 1.25 2100.5n 0.25)
Rsp vsp vinp 1k
Rsn vsn vinn 1k

.include ../spice/swath_core.spice
.include ../spice/swath.spice
Xdut clk vinp vinn vhp vhn vdd 0 swath
Xload vhp vhn vdd 0 swath_cmp_load

.control
save v(vdd) v(clk) v(vinp) v(vinn) v(vhp) v(vhn) v(xdut.xcore.gatep) v(xdut.xcore.gaten)
save v(xdut.xcore.bottomp) v(xdut.xcore.bottomn) v(xdut.track) v(xdut.hold)
tran 0.1n 2.4u
let half = 0.5*v(vdd)[length(v(vdd))-1]

* boost at the bottom and top of the range, settled track before the step
meas tran gate_lo find v(xdut.xcore.gatep) at=2095n
meas tran vin_lo find v(vinp) at=2095n
meas tran gate_hi find v(xdut.xcore.gaten) at=2095n
meas tran vin_hi find v(vinn) at=2095n
let boost_lo_v = gate_lo - vin_lo
let boost_hi_v = gate_hi - vin_hi
let k = boost_hi_v/(2*half)
echo "boost_lo_v = $&boost_lo_v"
echo "boost_hi_v = $&boost_hi_v"
echo "k = $&k"

* gate rise from track at 2.0 us, p side at vin = 0.25 V
meas tran t_track when v(xdut.track)=half rise=1 from=1999n
let level63 = vin_lo + 0.632*boost_lo_v
meas tran t63 when v(xdut.xcore.gatep)=level63 rise=1 from=1999n
let tau_rise_ns = (t63 - t_track)*1e9
echo "tau_rise_ns = $&tau_rise_ns"

* gate across the switch: the up step on the p side, and every track start
let vgd = v(xdut.xcore.gatep) - v(vhp)
meas tran vgd_step_v max vgd from=2100n to=2200n
meas tran vgd_start_v max vgd from=1999n to=2100n

* falling edge at 2.2 us, p side now at vin = 1.25 V and n side at vin = 0.25 V
meas tran t_clk when v(clk)=half fall=1 from=2199n
meas tran t_hold when v(xdut.hold)=half rise=1 from=2199n
let t_lift_end = t_clk + 2n
set t_lift_end = $&t_lift_end

meas tran gate_end_hi find v(xdut.xcore.gatep) at=2199n
meas tran vin_end_hi find v(vinp) at=2199n
let swing_hi = gate_end_hi - vin_end_hi
let level90 = vin_end_hi + 0.9*swing_hi
let level50 = vin_end_hi + 0.5*swing_hi
let level10 = vin_end_hi + 0.1*swing_hi
meas tran t90_hi when v(xdut.xcore.gatep)=level90 fall=1 from=2199n
meas tran t50_hi when v(xdut.xcore.gatep)=level50 fall=1 from=2199n
meas tran t10_hi when v(xdut.xcore.gatep)=level10 fall=1 from=2199n
meas tran bottom_edge_hi find v(xdut.xcore.bottomp) at=$&t_clk
meas tran bottom_peak_hi max v(xdut.xcore.bottomp) from=$&t_clk to=$t_lift_end

meas tran gate_end_lo find v(xdut.xcore.gaten) at=2199n
meas tran vin_end_lo find v(vinn) at=2199n
let swing_lo = gate_end_lo - vin_end_lo
let level90 = vin_end_lo + 0.9*swing_lo
let level50 = vin_end_lo + 0.5*swing_lo
let level10 = vin_end_lo + 0.1*swing_lo
meas tran t90_lo when v(xdut.xcore.gaten)=level90 fall=1 from=2199n
meas tran t50_lo when v(xdut.xcore.gaten)=level50 fall=1 from=2199n
meas tran t10_lo when v(xdut.xcore.gaten)=level10 fall=1 from=2199n
meas tran bottom_edge_lo find v(xdut.xcore.bottomn) at=$&t_clk
meas tran bottom_peak_lo max v(xdut.xcore.bottomn) from=$&t_clk to=$t_lift_end

* the sampling instant is the 50% point of the gate fall, at both ends of the range
let t_sample_hi_ns = (t50_hi - t_clk)*1e9
let t_sample_lo_ns = (t50_lo - t_clk)*1e9
let t_sample_ns = max(t_sample_hi_ns, t_sample_lo_ns)
let t_sample_spread_ns = abs(t_sample_hi_ns - t_sample_lo_ns)
let tfall_ns = max(t10_hi - t90_hi, t10_lo - t90_lo)*1e9
let fall_margin_ns = (t_hold - max(t10_hi, t10_lo))*1e9
let lift_hi_mv = (bottom_peak_hi - bottom_edge_hi)*1e3
let lift_lo_mv = (bottom_peak_lo - bottom_edge_lo)*1e3
let lift_mv = max(lift_hi_mv, lift_lo_mv)
echo "t_sample_hi_ns = $&t_sample_hi_ns"
echo "t_sample_lo_ns = $&t_sample_lo_ns"
echo "t_sample_ns = $&t_sample_ns"
echo "t_sample_spread_ns = $&t_sample_spread_ns"
echo "tfall_ns = $&tfall_ns"
echo "fall_margin_ns = $&fall_margin_ns"
echo "lift_mv = $&lift_mv"
.endc
.end
