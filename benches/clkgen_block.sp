SWATH clock generator block testbench

Xclk clk track track_b hold hold_b vdd vss swath_clkgen

* supply and clock, 200 ns high and 300 ns low between 50% points
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} 100n 0.5n 0.5n 199.5n 500n)

* gate loads of the two bootstraps
Cl_track track vss 6f
Cl_track_b track_b vss 16f
Cl_hold hold vss 6f
Cl_hold_b hold_b vss 3f

.control
set num_threads=1
save clk track track_b hold hold_b vdd#branch
tran 5p 1.2u 0 20p

let vd = @vdd[dc]
let lo = 0.1 * vd
let mid = 0.5 * vd
let hi = 0.9 * vd

* A failed meas keeps the old value, so every result starts at a sentinel and is checked below.
set results = ( t_clk_rise t_clk_fall t_track_rise t_track_fall t_track_b_rise t_track_b_fall )
set results = ( $results t_hold_rise t_hold_fall t_hold_b_rise t_hold_b_fall )
set results = ( $results e_track_rise e_track_fall e_track_b_rise e_track_b_fall )
set results = ( $results e_hold_rise e_hold_fall e_hold_b_rise e_hold_b_fall )
set results = ( $results v_track_max v_track_min v_track_b_max v_track_b_min )
set results = ( $results v_hold_max v_hold_min v_hold_b_max v_hold_b_min i_avg )
let sentinel = -1e30
foreach name $results
  let $name = sentinel
end

* 50% crossings in the second period, after the power-up hold phase and one full cycle
meas tran t_clk_rise when v(clk)=$&mid rise=2 > /dev/null
meas tran t_clk_fall when v(clk)=$&mid fall=2 > /dev/null
meas tran t_track_rise when v(track)=$&mid rise=2 > /dev/null
meas tran t_track_fall when v(track)=$&mid fall=2 > /dev/null
meas tran t_track_b_rise when v(track_b)=$&mid rise=2 > /dev/null
meas tran t_track_b_fall when v(track_b)=$&mid fall=2 > /dev/null
meas tran t_hold_rise when v(hold)=$&mid rise=2 > /dev/null
meas tran t_hold_fall when v(hold)=$&mid fall=2 > /dev/null
meas tran t_hold_b_rise when v(hold_b)=$&mid rise=2 > /dev/null
meas tran t_hold_b_fall when v(hold_b)=$&mid fall=2 > /dev/null

* 10-90% edges
meas tran e_track_rise trig v(track) val=$&lo rise=2 targ v(track) val=$&hi rise=2 > /dev/null
meas tran e_track_fall trig v(track) val=$&hi fall=2 targ v(track) val=$&lo fall=2 > /dev/null
meas tran e_track_b_rise trig v(track_b) val=$&lo rise=2 targ v(track_b) val=$&hi rise=2 > /dev/null
meas tran e_track_b_fall trig v(track_b) val=$&hi fall=2 targ v(track_b) val=$&lo fall=2 > /dev/null
meas tran e_hold_rise trig v(hold) val=$&lo rise=2 targ v(hold) val=$&hi rise=2 > /dev/null
meas tran e_hold_fall trig v(hold) val=$&hi fall=2 targ v(hold) val=$&lo fall=2 > /dev/null
meas tran e_hold_b_rise trig v(hold_b) val=$&lo rise=2 targ v(hold_b) val=$&hi rise=2 > /dev/null
meas tran e_hold_b_fall trig v(hold_b) val=$&hi fall=2 targ v(hold_b) val=$&lo fall=2 > /dev/null

* rail excursions, every edge after power-up
meas tran v_track_max max v(track) from=50n > /dev/null
meas tran v_track_min min v(track) from=50n > /dev/null
meas tran v_track_b_max max v(track_b) from=50n > /dev/null
meas tran v_track_b_min min v(track_b) from=50n > /dev/null
meas tran v_hold_max max v(hold) from=50n > /dev/null
meas tran v_hold_min min v(hold) from=50n > /dev/null
meas tran v_hold_b_max max v(hold_b) from=50n > /dev/null
meas tran v_hold_b_min min v(hold_b) from=50n > /dev/null

* supply current over one whole period
meas tran i_avg avg i(Vdd) from=550n to=1050n > /dev/null

let failed = 0
foreach name $results
  if $name eq sentinel
    echo "error: measurement $name did not run"
    let failed = failed + 1
  end
end
if failed gt 0
  echo "error: no figures printed"
  quit 1
end

* figures
let t_sample_ns = (t_track_fall - t_clk_fall) * 1e9
let nov_fall_ns = (t_hold_rise - t_track_fall) * 1e9
let nov_rise_ns = (t_track_rise - t_hold_fall) * 1e9

* running worst by comparisons, because max() only reduces one vector
let skew = abs(t_track_fall - t_track_b_rise)
let next = abs(t_track_rise - t_track_b_fall)
let skew = skew + (next - skew) * (next gt skew)
let next = abs(t_hold_rise - t_hold_b_fall)
let skew = skew + (next - skew) * (next gt skew)
let next = abs(t_hold_fall - t_hold_b_rise)
let skew = skew + (next - skew) * (next gt skew)
let skew_b_ns = skew * 1e9

let edge_max = e_track_rise
let edge_min = e_track_rise
foreach edge e_track_fall e_track_b_rise e_track_b_fall e_hold_rise e_hold_fall e_hold_b_rise e_hold_b_fall
  let next = $edge
  let edge_max = edge_max + (next - edge_max) * (next gt edge_max)
  let edge_min = edge_min + (next - edge_min) * (next lt edge_min)
end
let edge_max_ns = edge_max * 1e9
let edge_min_ns = edge_min * 1e9

let top = v_track_max
foreach peak v_track_b_max v_hold_max v_hold_b_max
  let next = $peak
  let top = top + (next - top) * (next gt top)
end
let bottom = v_track_min
foreach dip v_track_b_min v_hold_min v_hold_b_min
  let next = $dip
  let bottom = bottom + (next - bottom) * (next lt bottom)
end
let excursion = top - vd
let below = -bottom
let excursion = excursion + (below - excursion) * (below gt excursion)
let overshoot_mv = 1000 * excursion * (excursion gt 0)

let p_uw = -i_avg * vd * 1e6

echo "t_sample_ns = $&t_sample_ns"
echo "nov_fall_ns = $&nov_fall_ns"
echo "nov_rise_ns = $&nov_rise_ns"
echo "skew_b_ns = $&skew_b_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "edge_min_ns = $&edge_min_ns"
echo "overshoot_mv = $&overshoot_mv"
echo "p_uw = $&p_uw"
.endc

.end
