* SWATH input hold time: a full-scale step hold_ns after the clk falling edge (set by the row)

Vsup vdd 0 pwl(0 0 1u {vdd})
Vclk01 clk01 0 pulse(0 1 0 0.5n 0.5n 199.5n 500n)
Bclk clk 0 v=v(vdd)*v(clk01)

* Gear integration: with the drawn core, trapezoidal steps stalled on the clk source at the
* 2.5 us edge of the step run (timestep too small) at tt, ss_cold with low capacitors and ff,
* 1.95 V, -40 C.
.option method=gear

* Down step on p and up step on n hold_ns after the falling edges at 2.2 us, reversed after
* 3.2 us. The reference run (steps = 0) moves the input in the middle of the track phase at
* 2.6 us instead, so it holds the same two samples with no step in their hold phases.
.param steps = 1
.param down_at = {steps*(2200.25n + hold_ns*1n) + (1 - steps)*2600n}
.param up_at = {steps*(3200.25n + hold_ns*1n) + (1 - steps)*3600n}
Vsp vsp 0 pwl(0 1.25 {down_at} 1.25 {down_at + 0.5n} 0.25 {up_at} 0.25 {up_at + 0.5n} 1.25)
Vsn vsn 0 pwl(0 0.25 {down_at} 0.25 {down_at + 0.5n} 1.25 {up_at} 1.25 {up_at + 0.5n} 0.25)
Rsp vsp vinp 1k
Rsn vsn vinn 1k

* hold_ns for the control section
Bhold_ns hold_ns_v 0 v={hold_ns}

.include ../spice/swath_core.spice
.include ../spice/swath.spice
Xdut clk vinp vinn vhp vhn vdd 0 swath
Xload vhp vhn vdd 0 swath_cmp_load

.control
save v(vhp) v(vhn) v(hold_ns_v)

* Each held value is read just before its step, after the sampling instant (0.5 to 2.3 ns
* after the edge for hold_ns = 10), and at the end of its hold phase. Both runs are the same up
* to the step, so the step's own share is the difference of the two changes, and pedestal and
* droop drop out. The change of the reference run alone is the droop.
tran 0.1n 3.5u
let hold_ns = v(hold_ns_v)[0]
let down_ref_at = 2200n + hold_ns*1n
let up_ref_at = 3200n + hold_ns*1n
set down_ref_at = $&down_ref_at
set up_ref_at = $&up_ref_at

let vdiff = v(vhp) - v(vhn)
meas tran down_ref_step find vdiff at=$down_ref_at
meas tran down_end_step find vdiff at=2495n
meas tran up_ref_step find vdiff at=$up_ref_at
meas tran up_end_step find vdiff at=3495n
let down_step = down_end_step - down_ref_step
let up_step = up_end_step - up_ref_step
set down_step = $&down_step
set up_step = $&up_step

alterparam steps = 0
reset
tran 0.1n 3.5u
let vdiff = v(vhp) - v(vhn)
meas tran down_ref_still find vdiff at=$down_ref_at
meas tran down_end_still find vdiff at=2495n
meas tran up_ref_still find vdiff at=$up_ref_at
meas tran up_end_still find vdiff at=3495n
let down_still = down_end_still - down_ref_still
let up_still = up_end_still - up_ref_still

let err_down = abs($down_step - down_still)*1e3
let err_up = abs($up_step - up_still)*1e3
let hold_err_mv = max(err_down, err_up)
let droop_down = down_still*1e3
let droop_up = up_still*1e3
echo "# droop without a step: $&droop_down mV after the down sample, $&droop_up mV after the up sample"
echo "hold_err_down_mv = $&err_down"
echo "hold_err_up_mv = $&err_up"
echo "hold_err_mv = $&hold_err_mv"
.endc
.end
