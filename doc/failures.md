# Design failures

Failures met while bringing up the circuit, each with its cause and fix. Figures are from runs
of `signoff sim signoff/swath.toml BENCH --corner C` at the corner named: schematic runs up to
"Device stress, three attempts", and runs with the drawn core extracted (capacitance only) from
"The structure that replaced the first turn-off" on.

## Held error of 2.4 mV that was the simulator's

The function bench first read 2.42 mV at tt, a held error proportional to the input. The same
sampler read -0.4 mV of pedestal with a 10 ps step and +1.1 mV with the default step control.
The cause was ngspice's default `reltol` of 1e-3, which lets the charge on the floating hold and
bootstrap nodes drift at the clock edges. Every simulation now runs with `reltol=1e-4` (set in
`signoff/swath.toml`), and the function error fell to 0.47 mV with the same circuit.

## Boost of 1.0 V at 1.8 V from a latch fight

The first bootstrap had one pair of cross-coupled inverters on the plates of Cb, with the switch
gate as one of its nodes. The turn-on device had to overpower the latch PMOS until the slowly
rising gate turned it off, and the current of that fight emptied Cb: k was 0.56. The latch is now
a small fast pair (`latch`, `fast`), and the switch gate has its own driver, so the fight lasts
about 100 ps.

## Switch that stayed on until hold

With an 8 fF kick from `track_b` the latch did not tip at the falling edge. The gate fell only
when `hold` pulled the bottom plate to vss, 2 ns late, and the hold node lost 32 mV. The kick
capacitors were enlarged and the latch trip point lowered.

## Slow turn-off at ss_cold

At 1.5 V and -40 C the latch regenerates on about 1.25 V between the plates. With standard-VT
devices the kick tipped it but the fall took 3.4 ns, longer than the non-overlap. `XMfn` became a
low-VT device, 1 um wide. Making the whole turn-off path low-VT drooped the boost to k = 0.57 at
ff_hot through leakage, so only `XMfn` stayed low-VT.

## Pedestal of 2.4 to 8.5 mV from the kick

A single kick capacitor on the latch injects charge into the floating plates. The bottom plate
rose by 0.3 V at the falling edge, the still conducting input device carried the bump to the
input, and the gate, which follows the bottom plate, stayed 0.3 V above the input for a few
hundred picoseconds. The pedestal varied by 2.4 to 8.5 mV differential. The fix has three parts:
equal and opposite kicks from `track_b` on the latch and from `track` on the fast node, which
inject no net charge, a 50 fF capacitor from the bottom plate to vss, and a weak input device
(`XMinp`, 0.42/0.5 um). The pedestal variation fell to 0.02 to 0.14 mV at the three corners.

## Boost that fell with the input

The kick on the fast node takes charge from Cb at track start in proportion to vin + k·VDD - VDD,
so the boost fell by 0.18 V over the input range with Cb = 112 fF. Cb was raised to 180 fF, which
brought k back to 0.78 to 0.83 and the fall to 0.13 V.

## Noise figure of 9.9 mV

The first noise bench printed 9.9 mV. Three faults stacked up. At 125 C the top-plate cluster
leaks about 0.4 nA, which moved it by 0.44 V through the 1 GOhm bias resistor, and that resistor
was noisy. The operating point then found the latch in its other state, with the switch off and
the hold node floating. Finally ngspice's own `onoise_total` read 9291 uV for a spectrum whose
trapezoidal integral is 86 uV. The bench now biases both plates through noiseless 10 MOhm
conductances, pins the latch to the bottom plate, and integrates the spectrum itself.

## Noise estimate below kT/C

The noise bench then read 100.4 uV at tt and 125 C, below the 104.3 uV of differential kT/C for
hold nodes of 1.011 pF, which no sampler can beat. We compared its spectrum with 4kT·Re(Z) of the
differential hold-node impedance from an .ac run at the same operating point. The ratio is 0.924
at every frequency from 1 kHz to 10 GHz, so the cause is neither the band (widening it to 1 Hz to
1 THz adds 0.1 %), nor the noiseless bias conductances, nor the load. A lone nfet_01v8 in the
switch's bias (W = 1.2 um, VGS = 1.49 V, VDS = 0, tt, 125 C) gives 0.87 of 4kT·Re(Z): the kit's
channel-noise model (BSIM4 tnoimod = 1) puts less noise in the conducting switch than its
resistance implies. The bench now measures the hold capacitance from the differential admittance
at 1 GHz in the same run and prints `vn_uv` as the larger of the estimate (`vn_est_uv`) and kT/C
(`vn_ktc_uv`), with `c_hold_pf` and a line naming the one it took. The bench figures are from
`signoff sim signoff/swath.toml noise --corner tt` on the schematic, and the lone device from a
deck of its own with the same tt models.

## Device stress at the sampling edge

The stress bench found the set device `XMon` with 2.62 V from gate to drain at ff_hot: after the
latch flips it sits at the top plate while `track` is already low. A cascode with its gate on vdd
(`XMoncas`) now holds the difference. The precharge PMOS, gated from the switch gate, then showed
2.17 V at track start, because the top plate rises while the slow gate is still low. It is now
gated from the fast latch node.

## Input step inside the non-overlap

A full-scale input step 1 ns after the clk falling edge moved the held value by 20 mV at tt
(0.5 ns: 38 mV), because the gate still sits at the bottom plate, which holds the old input, until
`hold` rises. From 2 ns on the error is 0.11 mV. The input must therefore be held for 10 ns after
the clk falling edge, and the `hold_step` bench checks that at every corner.

## Pedestal that followed the clock generator

With the first clock generator in the loop the pedestal variation rose from 0.1 mV to 1.5 mV at
ss_cold, although the bootstrap was unchanged. The balanced kicks cancel only when `track` and
`track_b` move together, and the input device, still on during the kick, carried what was left
to the input while the switch conducted. `XMinp` is now gated from the fast latch node, which
falls at the very start of the kick, so the input is cut off from the plates before the switch
gate moves. With `XMinp` at 0.42/1 um the variation is below 0.2 mV at every corner.

## Precharge PMOS against a falling hold_b

At the start of hold the stress bench found 2.09 V from gate to drain on `XMpreh`: the top plate,
still boosted in the non-overlap, reaches it through `XMpre`, while `hold_b` is already at vss.
`hold_b` is now taken from `hold` through a slow pull-down, and `XMbot` pulls the bottom plate
down more gently, which also lowers the kick that the falling plates put on `track` and
`track_b`. The worst device fell to 2.04 V; the rest is still open.

## SFDR of 60.6 dB with low capacitors at ss_cold

The runs with passives against transistors (doc/crossings.md) gave 60.6 dB at ss, 1.5 V, -40 C
with low capacitors, against 73 dB with high ones. With Cb = 180 fF the boost there was 1.16 V at
the top of the range, where the body effect lifts VT of the plain switch near 1 V, so Ron and the
track-mode delay moved strongly with the input. A smaller time step gave the same figure. Cb was
raised to 288 fF, which gave 69 dB, and ss_cold with low capacitors became a corner of the
project's own configuration.

## Device stress, three attempts

The stress row (1.98 V at ff_hot) was missed by the first circuit. These were the attempts on
it, each run with the `stress` bench at ff_hot on the schematic.

| Attempt | Change | Worst device and figure after it |
|---|---|---|
| 1 | cascode `XMoncas` on the set device, `XMpre` gated from the fast node | `XMres` VDS 2.12 V at track start, from 2.62 V |
| 2 | `XCgb` from gate to bottom plate, smaller `XMgb`, smaller kick capacitors | clock generator track output 2.08 V, `XMpreh` 2.09 V |
| 3 | `hold_b` taken from `hold` with a slow fall, slow `XMbot` | clock generator track output, VDS 2.05 V |

What is left are edge overshoots of 50 to 100 mV on the clock generator's track and track_b
outputs. The kick capacitors of both bootstraps (four of 12.5 fF) swing by up to the boosted
plate voltage and pull the lines past the rails. With high capacitors the input device `XMinp`
adds 2.09 V on a full-scale down step in track, because the bottom plate lags the input through
it. Making `XMinp` stronger removes that but doubles the pedestal variation. The three attempts
retimed edges; the structure below replaced them.

## The structure that replaced the first turn-off

The kick capacitors on the shared clock lines, the ratioed latch set and the precharge gated
from a rail were replaced (doc/design_review.rst, C1 to C3 and S1 to S6): a local kick inverter
on `track_b` with one down-kick onto `fast`, a set pulse from NOR(`track_b`, `set_delay`) on a
cascoded set device, and `pre_g` following the top plate in track. On the schematic this gave
88 dB at tt and 72 dB at ss_cold, and stress of 1.977 V at ff_hot with high capacitors.

## SFDR of 64 dB at ss_cold and 25 dB with low capacitors, drawn core

The first extracted runs gave 84.6 dB at tt, 63.8 dB at ss_cold and 25.5 dB at ss_cold with
low capacitors. The drawn core adds 14 fF on `fast`, 11 fF on `latch` and 8 fF from the top
plate to other nets. At ss_cold the kick then moved `fast` by only 1.0 V, too little to flip the
latch through `XMlp`: the switch opened only when `hold` rose, 6.6 ns (vin = 1.25 V) to 6.9 ns
(vin = 0.25 V) after clk fell, against 1.6 to 1.7 ns on the schematic. The gate rose through
`XMres` (two 0.42/1.3 um PMOS) with a time constant of 46 ns, against 27 ns on the schematic,
so 95 ns into track the boost at vin = 1.25 V was 0.70 V. With low capacitors the up-kick at
track start left `fast` near 0.5 V, so `XMlp` fought the set device for tens of ns and drained
Cb (`boot_block`, ss_cold and ss_cold with low capacitors).

Edits of the extracted netlist showed what does not work. A larger `XCdn` (8 x 8 um) flipped
the latch by the kick 2.6 to 3.1 ns after clk, but SFDR fell to 44 to 51 dB: in track `XCdn`
ties `fast`, and with it the top plate, to `kick` at vdd, so it takes charge in proportion to
vin from Cb. The boost before sampling then fell by 0.17 V per volt of vin, against 0.12 V. A
strong `XMfp` (1/0.15 um) held the down-kick back and left the boost near zero at vin = 1.25 V.

The fix was `XMres` of 0.42/0.5 um (rise time constant 17.5 ns at ss_cold) and Cb of 18 x 14 um
for more boost with low capacitors. After it SFDR was 93.7 dB at ss_cold and 76.0 dB with low
capacitors there (`signoff run signoff/swath.toml`, extracted). The low-VT switch further down
trades some of that for the worst crossing.

## Device stress of 2.33 V on the gate-rise PMOS, drawn core

The first extracted stress run at ff_hot gave 2.33 V VDS on `XMres_a` at track start. As `XMtop`
lifts `drive` to the top plate, the long `XMres_a` turns on and draws its channel charge from
`drive_mid`, which fell to -0.30 V. The drawn core shares one diffusion between the two halves,
which has half the junction capacitance of the schematic's two diffusions. The shorter `XMres`
of the entry above carries 2.6 times less channel charge, and the peak went.

What was left were 10 to 30 mV excursions of small nodes past the rails, each made by the
drawn wiring and each fixed in turn, with stress at ff_hot, at ff_hot with high capacitors and
at ff, 1.95 V, -40 C after each step:

| Worst device | Cause | Fix | Worst after it |
|---|---|---|---|
| clock generator `hold` output, 2.07 V | `hold` and `hold_b` tracks side by side, 10.9 fF, and `hold_b` switches one stage before `hold` | vdd track between them | kick driver PMOS, 1.981 V |
| `XMkick_p` VDS, 1.981 V | `fast` regenerating through `XCdn` pulls `kick` 30 mV below vss | `XMkick_n` 3 um | `set_delay` pull-down, 1.983 V |
| `XMdelay_n`, `XMset_nb`, 1.983 V | 1.4 fF of wiring from `track_b` lifts `set_delay` past vdd | `XCdelay` 4 x 4 um | `hold` output, 1.980 V |
| clock generator `hold` output, 1.980 V | the `hold` track beside `fast` (1.3 fF a side) as both fast nodes fall | `XMhold_out_n` 0.84 um | clock generator `track` output, 1.977 V |

Moving `hold_b` next to the devices instead put it under the stubs of `gate` and `latch`
(0.75 fF to each latch), and the rising latches lifted it 14 mV past vdd (1.980 V at ff_hot
with high capacitors). A stronger `hold_b` pull-up made `hold_b` rise faster before `hold`
falls and raised the `hold` output to 1.995 V. Both were undone.

## Pedestal of 1.11 mV with low capacitors at ss_cold, drawn core

The first whole run of the tuned core gave a pedestal variation of 1.112 mV at ss_cold with low
capacitors (0.76 mV at ss_cold), against 0.064 mV for the same netlist's schematic. It was linear
in the input: -1.18 mV on one side at vin = 0.25 V and -1.71 mV at 1.25 V. After sampling, the
gate and the fast node fall by about vin (to vss in hold), and the drawn core coupled them to the
hold node through 0.187 fF (gate) and 0.102 fF (fast). With those two wiring capacitors taken out
of the extracted netlist the figure was 0.43 mV. Three changes of the netlist did not reach that:
a 1.0 um switch gave 1.04 mV, a slower `XMbot` (1 and 2 um) 1.09 and 1.07 mV, and a turn-off by
the kick (lvt `XMlp` with `XCdn` 6 x 6 um, or `XCdn` 8 x 8 um) 0.36 and 0.40 mV but 61 and
56 dB of SFDR at the same corner.

Extractions of edited layouts placed most of the coupling between the hold capacitor's plate and
the switch's gate wiring 1 to 3 um from its edge, and the rest on the met4 tab from the plate to
the switch drain. The bootstrap rows now start 4 um further from the hold capacitor (`BOOT_X`),
which leaves 0.09 fF (gate) and 0.05 fF (fast). The pedestal variation then was 0.68 mV with low
capacitors at ss_cold, 0.44 mV at ss_cold and 0.18 mV at tt.

## SFDR of 62 dB with mismatch at the worst crossing

`make crossings` on the drawn core put the lowest SFDR at fs, 1.5 V, -40 C with low passives,
67.4 dB, and that crossing became the corner `fs_cold_caplow`. Ten mismatch samples there gave
62.3 to 70.2 dB, seven of them below the limit. The slow NMOS at 1.5 V and -40 C leaves the plain
switch little overdrive at the top of the range, and mismatch between the two sides stops the
even harmonics from cancelling. Edits of the extracted netlist at that corner gave 72.4 dB for
Cb of 20 x 14 um (which breaks the step-lag row with high capacitors), 70.9 dB for a 1.5 um
switch (more pedestal), 66.6 and 66.0 dB for a slower `XMbot`, and 83.0 dB for the low-VT switch
at 1.2 um and 86.1 dB at 1 um.

The 1 um low-VT switch failed the step-lag row with high capacitors (1.911 V) and, with the
plain `XMbot`, left 67.2 dB at ss_cold with low capacitors. There `hold` turns the switch off, and
with the lower VT the gate crosses vin + VT later in its fall, while `XMbot` already pulls the
bottom plate, and with it the gate, down. The switch is now `nfet_01v8_lvt` at 1.2 um with
`XMbot` at 0.42/1 um. Ten mismatch samples give 72.0 dB at worst at ss_cold and 70.3 dB at
`fs_cold_caplow`, and the step lag with high capacitors is 1.867 V. With this core the crossings
moved the lowest SFDR to fs, 1.5 V, -40 C with high passives (66.97 dB), which replaced
`fs_cold_caplow` (84.7 dB) as the corner `fs_cold_caphigh`. There ten mismatch samples give
65.76 to 69.49 dB, two of them below the limit, so `sfdr_mc_crossing` stays open. The attempts
on it so far, `sfdr` with 10 mismatch samples, extracted:

| Attempt | Change | Worst sample |
|---|---|---|
| 1 | plain 1.2 um switch (fs, 1.5 V, -40 C, low passives) | 62.3 dB |
| 2 | low-VT 1 um switch (same crossing) | 68.0 dB |
| 3 | low-VT 1.2 um switch, `XMbot` 0.42/1 um (same crossing, then high passives) | 70.3 dB, then 65.8 dB |

## Stress of 1.99 to 2.02 V at slow NMOS and 1.95 V, three attempts

`make crossings` on the drawn core found device voltages over 1.98 V at ss and fs with 1.95 V,
crossings where the specification does not set stress. The worst, ss, 1.95 V, 125 C with high
passives, is the corner `ss_hot_high_caphigh` with the row `stress_slow`. There `XMinp` holds
the fast node against the input on a full-scale falling step in track: the slow input device
lets the bottom plate, and with it `fast`, lag the input. These were the attempts, each run
with the `stress` bench at that corner, extracted:

| Attempt | Change | `stress_slow` after it |
|---|---|---|
| 1 | plain 1.2 um switch, `XMbot` 0.42/0.5 um (the core of the first whole run) | 2.008 V |
| 2 | low-VT 1 um switch | 2.015 V |
| 3 | low-VT 1.2 um switch, `XMbot` 0.42/1 um | 1.989 V |

The remaining levers trade against met rows. A stronger `XMinp` lets the bottom plate follow the
step but adds its own channel charge to the plate at turn-off (pedestal), and less boost at
1.95 V lowers SFDR at 1.5 V with low capacitors, where the margin is smallest. The other
crossings over 1.98 V are in doc/crossings.md and signoff/pending.

## Pedestal of 1.1 to 1.3 mV at sf, 1.95 V, 125 C with low passives

The crossings put the largest pedestal variation at sf, 1.95 V, 125 C with low passives, now the
corner `sf_hot_high_caplow`. Unlike the linear case above it is curved: -0.60 mV at -1 V
differential, 0.06 mV at 0 V and 0.67 mV at +1 V with the committed core. Its cause is not
found yet. These were the attempts, each the `pedestal` bench at that corner, extracted:

| Attempt | Change | Pedestal variation after it |
|---|---|---|
| 1 | plain 1.2 um switch, `XMbot` 0.42/0.5 um | 1.228 mV |
| 2 | plain 1.5 um switch (edit of the extracted netlist) | 1.280 mV |
| 3 | low-VT 1 um switch | 1.120 mV |

The low-VT 1.2 um switch gave 1.144 mV with the faster `XMbot` and 1.269 mV with the committed
0.42/1 um one, which the SFDR at ss_cold with low capacitors needs.

## Model block bench stopped at a source move

The first block bench of the model moved its sources by up to 117 mV in 1 ns during hold and
integrated with the trapezoidal rule, as the `sfdr` bench does. With the core as schematic at
tt, both body options stopped at 11.98 us with "timestep too small" at such a move, and so did
the core with a tenfold smaller Cb. The moves now take 5 ns, which alone did not help, and the
block bench integrates with Gear. At that corner Gear at 0.5 ns and the trapezoidal rule at
0.1 ns gave aperture delays within 2 ps of each other and model SFDRs of 91.9 and 92.9 dB
(`signoff sim ... model --corner tt --schematic` and the same deck rerun by hand).

## Planted model fault: slips that the model's SFDR did not show

The model fault must be a slip that a designer could make and that drives the model's SFDR at
tt below 66 dB while the model bench still runs. These were tried, each in the schematic and the
drawn core alike, with `signoff sim ... model --corner tt` on the extracted core:

| Slip | Model SFDR | Transistors' SFDR | Outcome |
|---|---|---|---|
| `XMgb` drawn ten times too long (L = 1.5 um) | 76.4 dB | 76.7 dB | above 66 dB |
| switch drawn ten times too wide (W = 12 um) | 80.9 dB | 80.7 dB | above 66 dB |
| `XCb` ten times too short (l = 1.4 um) | | | the block bench stopped on a time step too small |
| `XMgb` source on vss instead of the bottom plate | | | the switch no longer closes above 0.65 V, so no R_on can be fitted |
| `XMlp` drawn ten times too long (L = 1.5 um) | 62.5 dB | 53.9 dB | caught: `tests/faults/model_latch.patch` |

With the slow latch the model stays 8.6 dB above the transistors. The model takes the aperture
delay from ramps of one slope and assumes that a sine is sampled alike. We expect that to fail
when the switch turns off slowly, as it does here and at 1.5 V, slow, -40 C, where the model is
3 to 5 dB optimistic, but this was not analysed further.

With the up-kick onto the latch (the last entry of this file) that slip no longer shows: the kick
starts the latch beyond its trip point, and a slow `XMlp` only finishes the flip. These slips were
tried on that core, in the schematic and the drawn core alike, with the block bench at reltol
1e-5 except where marked:

| Slip | Model SFDR | Transistors' SFDR | Model pedestal variation | Outcome |
|---|---|---|---|---|
| `XMlp` drawn ten times too long (reltol 1e-4) | 99.8 dB | 99.5 dB | 0.41 mV | not shown |
| `XMgb` drawn ten times too long (reltol 1e-4) | 88.7 dB | 87.9 dB | 0.12 mV | not shown |
| switch drawn ten times too long (reltol 1e-4) | 78.1 dB | 80.7 dB | 2.71 mV | above 66 dB |
| `XMkick_n` drawn ten times too long | 109.9 dB | 98.5 dB | 1.01 mV | not shown |
| `XCup` bottom plate on vss | 67.5 dB | 68.1 dB | 0.68 mV | above 66 dB |
| `XCdn` bottom plate on vss | 66.4 dB | 70.6 dB | 12.1 mV | caught by `model_pedestal`: `tests/faults/model_kick.patch` |
| `XCb` ten times too short, the kick inverter on `track`, `XCup` on `fast` or `XCdn` on `kick_up` | | | | the switch no longer closes at every level, so no R_on can be fitted |

A row of the project's own now holds the model's pedestal variation at tt to the specification's
1 mV, and the model fault is the `XCdn` slip. It moves the model's SFDR by 35 dB and its pedestal
by a factor of 40.

## Device voltage of 1.998 V in the clock generator at 1.95 V and -40 C

`make crossings` put the largest device voltage of the crossings outside the configuration's
corners at ss and fs, 1.95 V, -40 C: 1.998 V and 1.993 V across `XMtrack_nor_p2` from gate to
source, 0.5 ns after clk falls. The fast rise of `clk_b` couples through the gate-drain overlap
of `XMtrack_nor_p1` into the stack node `track_stack`, which rises 48 mV above vdd while
`hold_delay`, the gate of `XMtrack_nor_p2`, sits at vss. These were the attempts, each the
`stress` bench at the crossings, extracted core, in a copy of the project:

| Attempt | Change | ss, 1.95 V, -40 C | fs, 1.95 V, -40 C |
|---|---|---|---|
| 1 | NMOS capacitors (2/1 um) from both NOR stack nodes to vss | 1.982 V | 1.984 V |
| 2 | `XMclk_b_cap` doubled to 3/0.5 um, slower `clk_b` | 1.982 V | 1.985 V (`XMtrack_nor_p2`) |
| 3 | attempt 1 with `XMtrack_nor_p1` halved to 0.84 um | 1.982 V | 1.984 V |

Attempts 1 and 3 take the clock generator out of the five worst devices, but the crossings then
stop on the bootstrap's set-pulse delay node. `set_delay` rises 32 to 34 mV above vdd as
`track_b` rises at the sampling edge (`XMset_nb` from gate to source, `XMdelay_n` from drain to
source), which is the coupling that `XCdelay` already holds down. Attempt 1 also gave 1.980 V at
fs, 1.95 V, 125 C with low passives. No attempt brings these crossings to 1.98 V, so the
committed clock generator is unchanged and the row stays open with the figures of the committed
design. A larger `XCdelay`, which would also lengthen the set pulse, was not tried.

A fourth attempt, made with the clock lines held within 20 mV of the rails, is committed. The
NOR's clock pull-down `XMtrack_nor_n1` is a low-VT device of 0.84 um, so `track_phase` starts to
fall early in the `clk_b` rise, and `XMclk_b_cap` is 2.2/0.5 um, which slows that rise without
delaying `track_b`. On the schematic, with the generator's own stress deck, the worst device is
then `XMtrack_nor_p2` at 1.976 V at ss, 1.95 V, -40 C and 1.974 V at fs, 1.95 V, -40 C.
`make crossings` was not rerun on it.

## A pull of `fast` that could not flip the latch at 1.5 V, -40 C

The first structure tried for a turn-off decided by the edge pulled `fast` down from a
ground-referenced NMOS gated by `track_b`, through a cascode and a PMOS stop gated from the bottom
plate, which stops the pull at the bottom plate plus |VTp| and draws nothing from it. Its first
figures looked good (even part 8 ps at tt, 45 ps at ss_cold), but a text edit had left the old
kick capacitor and its inverter in the prototype netlist, and the kick was doing the work. The
reviewer of the structure found it. Without the kick, `fast` stops 0.65 to 1.0 V above the
bottom plate, while the latch's trip at 1.5 V, -40 C needs it lower, because k·VDD is only
1.28 to 1.34 V there. The switch then opened only when `hold` rose (-0.64 ns of margin at
ss_cold, schematic). A low-VT stop, its n-well tied to `fast`, still stopped 0.65 V up. The pull
was dropped for a kick onto a node of its own, `ctl`, which swings about 0.85 VDD whatever the
thresholds, and which the latch holds on the bottom plate by DC once it has flipped.

## A kick onto a node of its own, which lost the drawn core

The second structure kept a kick from a local inverter on `track_b`, but into a node of its own,
`ctl`, held at the top plate in track by a weak PMOS and carrying only gates. `ctl` then drove
`XMup`, a PMOS from the top plate onto the latch, with most of VDD on its gate, and `XMinp` (so
the input device opened first). The NMOS on the bottom plate went into an isolated p-well tied to
that plate. On the schematic it did everything asked of it: even part of the instant 4.6 ps at
tt, 23.8 ps at ss_cold and 44.5 ps at ss_cold with low passives, the switch open 0.6 to 1.7 ns
after clk and at least 0.9 ns before `hold`, pedestal variation 0.10 mV at tt, SFDR 93.9 dB at
fs, 1.5 V, -40 C with high passives, 4.0 uW. The core was drawn, with a deep n-well per side,
and passed DRC and LVS.

Extracted, it failed. The drawn `ctl` carries 19 fF of wiring against the 34 fF of `XCs`, the
`latch` 18 fF and the top plate 35 fF. At track start the kick lifts `ctl` only to about half
of VDD, so `XMup` is still on while the set pulse resets the latch, and the two fight for the
whole time `XMrst` needs to bring `ctl` up to the top plate. That drains Cb: at ff_hot the boost
was 1.30 V at vin = 0.25 V and 0.98 V at 1.25 V (k = 0.50), SFDR fell to 70.7 dB at ff_hot and
60.4 dB at ss_cold (55.7 dB with low passives), and supply power rose to 6.7 uW. The same figures
came back on the schematic with the drawn wire loads added by hand (k = 0.56 at ff_hot), so it
is the structure and not the extraction.

| Attempt, schematic with the drawn wire loads | k at ff_hot | ss_cold, low passives |
|---|---|---|
| as drawn | 0.56 | latch stalls at 0.58 V, switch opens 6.6 ns after clk, after `hold` |
| `XMinp` split, its outer half gated by `fast`, `XMctl` at L = 4 um, `XCs` 6 x 6 um | 0.54 | as above |
| `XMfp` back to 0.42/0.5 um, with `XCs` at 4 x 4 and 6 x 6 um | 0.46, 0.47 | as above |

What it needs is a kick that falls at the sampling edge and rises again only once the top plate
is being precharged, so that `ctl` can be held at the top plate through hold and track start.
That is a local pulse generator and a second restore device, with a split `XMinp`, which would
have to be drawn and reviewed again. There was no time for that here, so the committed core
keeps its first turn-off, and every row of the sampling instant stays open on it.

## Bottom plate 53 to 98 mV from vin before the switch opens, three attempts

The plan asks that the bottom plate stay within 20 mV of vin until the switch opens. Every figure
is the `instant` bench on the schematic of a structure tried, attempt 1 with the pull of `fast`
and attempts 2 and 3 with the kick onto `ctl`.

| Attempt | Change | tt | ss_cold | ff_hot | Pedestal variation, tt |
|---|---|---|---|---|---|
| 1 | `XMinp` gated by the switch gate, pull of `fast` | 26.5 mV | 18.8 mV | 36.2 mV | 2.97 mV |
| 2 | `XMinp` gated by `fast` | 21.2 mV | 20.3 mV | 29.0 mV | 2.26 mV |
| 3 | `XMinp` gated by `ctl`, the committed core | 80 mV | 53 mV | 98 mV | 0.10 mV |

With `XMinp` still on while the latch flips (attempts 1 and 2), the latch's edge couples into
the plates and flows out through `XMinp` into the input, which the switch is still tracking, so
the held value carries it. That gives a pedestal that moves with vin by 2 to 3 mV, against the
specification's 1 mV. With `XMinp` opening first, the plates float while the latch flips and
take the coupled charge themselves. That moves the bottom plate further, but every device that
decides the instant is referred to the plates (PMOS n-wells on the top plate, NMOS in the
p-well of the bottom plate), so the move hardly depends on vin and the instant's even part stays
at 5 ps at tt and 24 ps at ss_cold. Attempt 3 was the better trade, but its structure failed
extracted (the note above), so the committed core, whose `XMinp` also opens first, keeps the
row open with its own figure.

## The hold line, 21.5 mV past a rail, against SFDR at 1.5 V, -40 C

With the clock generator's edge-rate capacitors, the `hold` line still went 21.5 mV past a rail
at ss, 1.95 V, 125 C with high passives, extracted, against the 20 mV of the `clock_lines` row.
Its capacitor went from 3.2 to 4.2 um, which brought it to 19.2 mV. The slower `hold` edge costs
SFDR where `hold` turns the switch off: 66.48 dB at fs, 1.5 V, -40 C with high passives against
67.06 dB before (the specification's 66 dB still met), and 64.72 dB worst under mismatch there
against 65.63 dB. Both SFDR figures belong to the turn-off, whose rows are open, so we kept the
line within its row.

## SFDR of 62.5 dB at 1.5 V and 27 C, and the up-kick onto the latch

The configuration's corners sat at the temperature ends, and the sfdr bench gave 73.8 dB at
ss, 1.5 V, -40 C (signoff run at 6e5a68c). Between the ends it was lower: 62.54 dB at ss, 1.5 V, 27 C
with high passives (`signoff sim signoff/swath.toml sfdr --corner ss_cold --at temp=27`, drawn
core extracted). The `instant` bench there gave an even part of 424 ps and an odd part of 1.60 ns,
and the switch opened 1.27 ns after `hold` rose. The largest spur was HD3 (bin 29), as the even
part predicts (b·A²·ω/4).

The kick left `fast` 0.22 to 0.34 V above the bottom plate, so `XMlp` had about 0.3 V of
overdrive on the 1.3 V between the plates. It lifted `latch`, loaded by 25 fF, at 0.2 to 0.4 V/ns,
while `XMfp` pulled `fast` back up and `XCdn` slowed the regeneration of `fast`. `XMgb`, bodied on
vss, then turned on when that slow ramp crossed its threshold, which rises with vin, so the
opening moved from 1.4 ns (vin = 1.25 V) to 3.0 ns (0.25 V) after clk, and where `hold` came
first it opened the switch instead. These were tried first, each an edit of the extracted
netlist, the `instant` bench at ss, 1.5 V, 27 C:

| Attempt | Change | Even part | Opening against hold |
|---|---|---|---|
| 1 | `XMfp` 0.42/1.5 um | 285 ps | 1.06 ns after |
| 2 | `XMlp` 2 um | 261 ps | 0.27 ns before |
| 3 | `XMgb` low-VT | 449 ps | 1.09 ns after |
| 4 | `XMlp` low-VT, 1/0.35 um | 65 ps | 1.70 ns before |
| 5 | `XMln`, `XMfn` and `XMgb` bodied on the bottom plate, with `XMfp` 0.42/1.5 um | 314 ps | 0.82 ns after |

Attempt 5 shows that the body effect is not the main cause. The boost also falls by 85 mV over
the range, and any such difference moves a latch that regenerates from near its trip point by
nanoseconds. The latch has to start beyond its trip point instead. A second local inverter,
`kick_up`, now lifts `latch` through `XCup` at the sampling edge while `kick` pulls `fast` down
(doc/design_review.rst, rows K1 to K7). These were the steps to it, `instant` and `stress` on the
extracted core at the corners named:

| Step | Change | What it gave |
|---|---|---|
| 1 | `XCup` 4 x 4 um, `XMlp` 2 um, `XMfp` 0.42/1.5 um (edit of the extracted netlist) | 2 ps at ss, 1.5 V, 27 C, but the boost collapsed at ff_hot: `fast` came back to the top plate too slowly at track start and `XMlp` drained Cb |
| 2 | `XMfp` back to 0.42/0.5 um | 9 ps at ss, 1.5 V, 27 C, 377 ps at ss_cold with low passives, where the kick left `latch` 0.85 V above the bottom plate and `XMgb` set the instant |
| 3 | `XCup` 6 x 6 um, drawn over the PMOS row | 3 to 21 ps at every corner tried, 92.3 dB at ss, 1.5 V, 27 C; 2.19 V across `XMpgucas` at ff, 1.95 V, -40 C, from the `kick_up` plate and track beside `pre_g`; k 0.65 at ff_hot |
| 4 | `XCup` above the rows, tracks reordered, `XMlp` back to 1 um | k 0.74 at ff_hot; 2.03 V across `XMpgucas` from the `kick_up` riser beside that of `pre_g`, then, with `kick_up` the innermost riser, 1.99 to 2.00 V across `XMlp` at track start, where `kick_up` pushed `latch` below the rising bottom plate |
| 5 | `XMln` 1 um, `kick_up` pull-down of 1.5, 2.2 and 3 um | 1.98 to 2.00 V either way: a weak pull-down lets a full-scale step in track drag `kick_up` below vss through `XCup`, a strong one pushes `latch` below the bottom plate at track start |
| 6 | `XMkup_n` 2.2 um gated by `set_delay`, `XMkup_p` 6 um | 1.973 to 1.974 V at ff_hot, ff_hot with high passives and ff, 1.95 V, -40 C; even part 2.8 ps at tt and 3.8 ps at ss_cold with low passives |

`XCup` of 5 x 5 um with the step 5 driver gave 104 ps at ss_cold with low passives, so it stays at
6 x 6 um. The committed core is step 6. Its figures at every corner are in the results of the
README and the datasheet, and doc/temperatures.md has the SFDR across the temperature range at
1.5 V. The two corners of this failure are corners of signoff/swath.toml.

## SFDR bench near its numerical floor

With the up-kick every corner gives 88.8 dB or more, and `make convergence` (doc/convergence.md)
moved the sfdr figure by 0.6 dB at tt, 2.25 dB at ss_cold and 1.3 dB at fs, 1.5 V, -40 C with
high passives when the time step was halved and reltol tightened to 1e-5, against an aim of
0.5 dB. The figures are 22 dB or more above the specification's 66 dB, so the rows are not in
doubt, but a comparison of two figures near 100 dB, as `model_match_corners` makes, moves by as
much. The bench was left at its settings, because halving the step doubles the time of the
longest bench in CI.

## Odd part of the sampling delay at tt, 1.5 V, 125 C

The corner that `make temperatures` found lowest on the current core, tt at 1.5 V and 125 C
(88.8 dB), became a corner of signoff/swath.toml. The `instant` bench gives an odd part of
0.549 ns there, against the 0.5 ns of the project's own row, and 0.48 ns at most at the other
eleven corners. The odd part is linear in vin and comes partly from the track lag through the
switch's on-resistance. It cancels between the two sides and shows only as HD2 under mismatch
between them. Its cause at this corner was not analysed, no attempt has been made on it yet, and
the row stands in signoff/pending.

