* SWATH bootstrap: boost, gate rise and the step lag across the switch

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
save v(xdut.track)
tran 0.1n 2.21u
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

.endc
.end
