# SWATH

SWATH is a differential bootstrapped track-and-hold for the 10-bit telemetry SAR converter of a
power-management chip on SKY130 (`sky130A`). It samples at 2 MS/s from one supply of 1.5 to
1.95 V over -40 to 125 C, with a full scale of 2 Vpp differential around 0.75 V, and drives the
comparator input pair of the converter. It uses only 1.8 V devices and cap_mim_m3_1. Each
sampling switch is a low-VT NMOS whose gate is bootstrapped to vin + k·VDD in track, so its VGS
does not move with the input. The gate is switched by a latch supplied from the two plates of the
flying capacitor, which first pulls the gate to the bottom plate at the sampling edge and only
then, with the bottom plate, to vss. No device ever holds a boosted node against a rail.

```
        clk ──► swath_clkgen ──► track, track_b, hold, hold_b ──────────────┐
                                                                             │
  vinp ─┬──────────────────────────► swath_switch (p) ──► vhp ──┬── Ch 1 pF ── vss
        └─► swath_boot (p) ── gate_p ──┘                         └── swath_cmp_load.inp
  vinn ─┬──────────────────────────► swath_switch (n) ──► vhn ──┬── Ch 1 pF ── vss
        └─► swath_boot (n) ── gate_n ──┘                         └── swath_cmp_load.inn
        └──────────────────── swath_core ───────────────────────────────┘
```

## Results

Every figure below is from the drawn core extracted by Magic (capacitance only), with the clock
generator and the comparator load as schematics with estimated wire loads. They come from
`signoff run signoff/swath.toml`, as `make test` runs it, with the benches of `benches/`. The
first three corners are the specification's. The others are the project's own: two with the
passives moved against the transistors, the one with the fastest edges, and the worst crossings
of doc/crossings.md for SFDR, pedestal and stress. Units are those of the limit, and empty cells
are rows that do not run at that corner. Figures in bold miss their limit and stand in
`signoff/pending`, with what is not built yet (the behavioural model and its planted fault).

| Row | Limit | tt | ss_cold | ff_hot | ss_cold, caps low | ff_hot, caps high | ff, 1.95 V, -40 C | fs, 1.5 V, -40 C, caps high | sf, 1.95 V, 125 C, caps low | ss, 1.95 V, 125 C, caps high |
|---|---|---|---|---|---|---|---|---|---|---|
| Held error from power-up (function) | <= 1.95 mV | 0.118 | 0.541 | 0.301 | 0.625 | 0.244 | 0.080 | 0.276 | 0.661 | 0.146 |
| SFDR, 968.75 kHz, 64 samples | >= 66 dB | 81.3 | 74.3 | 88.6 | 69.4 | 97.2 | 103.7 | 66.97 | 80.8 | 95.4 |
| SFDR, 10 mismatch samples, worst | >= 66 dB |  | 72.0 |  |  |  |  | **65.8** |  |  |
| Settling error, 2 V step, 200 ns | <= 1 mV | 0.00017 | 0.00056 | 0.0152 | 0.00049 | 0.0078 | 7.1e-05 | 0.00055 | 0.00043 | 0.00024 |
| Settling, 30 mismatch samples, share met | >= 0.933 |  | 1 (30 of 30) |  |  |  |  |  |  |  |
| Pedestal variation | <= 1 mV | 0.268 | 0.477 | 0.529 | 0.727 | 0.362 | 0.143 | 0.467 | **1.269** | 0.132 |
| Pedestal, 10 mismatch samples, worst | <= 1 mV |  | 0.511 |  |  |  |  |  |  |  |
| Device voltage, peaks included | <= 1.98 V |  |  | 1.975 |  | 1.975 | 1.977 |  |  | **1.989** |
| Gate-bulk voltage while off | <= 1.98 V |  |  | 1.953 |  |  |  |  |  |  |
| Sampled noise at 125 C (larger of .noise estimate and kT/C) | <= 150 uV | 101.8 | 96.5 | 108.1 | 108.3 | 96.4 | 101.9 | 96.6 | 107.7 | 96.3 |
| Supply power, 1.8 V, 27 C | <= 10 uW | 5.39 |  |  |  |  |  |  |  |  |
| k·VDD plus step lag (own rows) | <= 1.90 V |  |  | 1.793 |  | 1.867 |  |  |  |  |
| Step 10 ns after clk falls (own row) | <= 0.5 mV | 0.417 | 0.373 | 0.470 | 0.470 | 0.374 | 0.417 | 0.373 | 0.468 | 0.372 |
| Gate with clk idle at power-up (own row) | <= 50 mV | 0.0003 | 0.0002 | 0.098 | 0.0002 | 0.098 | 0.0001 | 0.0002 | 0.005 | 0.006 |

The noise figure is kT/C of the hold nodes at every corner, because the kit's channel-noise model
puts the `.noise` estimate 4 to 5 % below it (doc/failures.md). The worst crossings of process,
supply, temperature and passives are in doc/crossings.md, with the drawn core extracted.

Extraction costs boost, and with it margin. The table compares the same netlists with the core
as schematic (`signoff sim ... --schematic`) and extracted, one run each.

| Figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted |
|---|---|---|---|---|
| k (boot_block) | 0.879 | 0.797 | 0.879 | 0.813 |
| Gate rise time constant, ns | 3.7 | 5.5 | 11.7 | 17.5 |
| Sampling instant after clk, ns | 0.78 to 0.85 | 1.94 to 2.23 | 1.60 to 1.72 | 6.68 to 6.98 |
| SFDR, dB | 91.2 | 81.3 | 77.5 | 74.3 |
| Pedestal variation, mV | 0.039 | 0.268 | 0.074 | 0.477 |
| Supply power, uW | 3.46 | 5.39 |  |  |

At ss_cold the drawn load on `fast` leaves the turn-off kick too weak to flip the latch alone,
and the switch opens when `hold` rises through `XMfoff`, about 6.7 ns after clk falls. That
instant is set by a clock edge rather than by the kick. The drawn gate and fast wiring that
reaches the hold node sets most of the extracted pedestal (doc/failures.md).

![Held samples against the source, drawn core extracted, tt](doc/held_tt.png)

The plot above is `make` (`scripts/plot_held.py` on the `function` bench at tt, drawn core
extracted).

## Running it

The main job simulates the whole sampler at the typical corner from a supply ramp, with a
20 kHz full-scale sine, and plots the held samples against the source:

    make

The plot is written to `build/sampler/held_tt.png`. The tests, which are the unit tests of the
measurement scripts followed by `signoff run` on every configuration in `signoff/`, run with:

    make test

`make test` needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off command. Only the last line of
`signoff run`, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which CI prints. `.ci/run` installs what is missing and runs
`make test` in a fresh virtual environment.

Other targets are `make tables` (gm/ID, switch and inverter tables from ngspice sweeps),
`make body-options` (doc/body_options.md), `make crossings` (doc/crossings.md) and
`make convergence` (doc/convergence.md). They are design runs outside CI.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | sample clock, high = track, the falling edge is the sampling instant |
| vinp, vinn | in | differential input, 0.25 to 1.25 V each, 1 kOhm source |
| vhp, vhn | out | held voltages on the two 1 pF hold capacitors |
| vdd, vss | supply | 1.5 to 1.95 V |

## Timing

`clk` is high for 200 ns (track) and low for 300 ns (hold) at 2 MS/s. The input must stay within
its track value for 10 ns after the falling edge of `clk` (input hold time): a full-scale step
1 ns after the edge moves the held value by 20 mV, because the switch gate still sits at the
bottom plate, which holds the old input, until `hold` rises. The sequencer therefore raises its
sample flag one system clock (25 ns) after `clk` falls.

## Design

| Block | File | Contents |
|---|---|---|
| swath | spice/swath.spice | clock generator and core |
| swath_clkgen | spice/swath_clkgen.spice | static-CMOS two-phase non-overlapping generator |
| swath_core | spice/swath_core.spice | two bootstraps, two plain-body switches, two hold capacitors |
| swath_boot | spice/swath_boot.spice | flying capacitor, plate-supplied latch, local kick driver and set pulse, gate driver, precharge |
| swath_switch | spice/swath_switch.spice | low-VT sampling NMOS, W = 1.2 um, body on vss |
| swath_switch_dnw | spice/swath_switch_dnw.spice | sampling NMOS in deep n-well, W = 0.5 um, body on the bottom plate |
| swath_cmp_load | spice/swath_cmp_load.spice | comparator input pair held in reset, a bench load |

The body of the sampling switch is on vss by default. The variant with its body in an isolated
p-well tied to the bootstrap bottom plate (`spice/swath_core_dnw.spice`, `spice/swath_dnw.spice`)
keeps VT flat over the input. On the first bootstrap circuit its hold-side junction varied the
pedestal by 2.1 mV at tt and was forward-biased by 0.72 V at track start, and its SFDR at tt was
63 dB, so it is kept as an option and is not drawn (doc/body_options.md, schematic runs of
`make body-options` on that circuit).

At the sampling edge a local inverter on `track_b` kicks the fast node of the latch down through
`XCdn`. `XMlp` then lifts the latch to the top plate and `XMgb` pulls the gate to the bottom
plate. At track start a pulse from NOR(`track_b`, `set_delay`) sets the latch through the
cascoded `XMon`, while the same kick, now rising, carries `fast` up to the top plate so that
`XMlp` stops conducting. The gate rises through two short PMOS gated from the bottom plate, which
keep the gate-drain voltage of the switch within the stress limit while the hold node catches
up. In hold, `hold` holds `fast` and the bottom plate at vss and `pre_g` lets the top plate
precharge to vdd.

The benches are in `benches/`, the measurement scripts in `scripts/` and their tests in `tests/`.
Design failures met on the way are in doc/failures.md, and the review of the plan, with the bench
that covers each finding, in doc/design_review.rst.

## Sequencer

`rtl/swath_seq.sv` makes `clk` from the chip's 40 MHz system clock. A sampling period is 20
system cycles (500 ns). `clk` is high (track) for the first `track_cycles` of them and low (hold)
for the rest, so the design point of 8 cycles gives the 200 ns of track and 300 ns of hold above.
`clk` comes straight from a register, and the converter starts on `sample`, which is high for one
system cycle starting one cycle after `clk` falls.

| Port | Direction | Description |
|---|---|---|
| sys_clk | in | 40 MHz system clock |
| rst_n | in | asynchronous reset, active low |
| enable | in | sampling on |
| track_cycles[4:0] | in | track length in system cycles, 8 at the design point |
| clk | out | to `swath_core`, high = track |
| sample | out | one-cycle flag to the converter, one cycle after `clk` falls |

Where the requirements say nothing we chose as follows:

- `track_cycles` is read once, when the track phase starts, and also sets the hold that follows,
  so a change in the middle of a period takes effect at the next period and never shortens a
  phase. Values below 1 act as 1 and values above 19 as 19, so both phases always exist.
- An enable starts with a whole hold phase (20 - `track_cycles` cycles with `clk` low), so the
  bootstrap capacitors are charged before the first track. `enable` is only looked at when a hold
  phase ends. Dropping it lets the current track finish, flags that sample and completes its
  hold, after which `clk` stays low. A disable never produces a short track, and the converter
  gets every sample that was started.
- `rst_n` clears `clk` and `sample` at once, without a clock. Its release goes through a
  two-register synchroniser, so the sequencer acts on `enable` from the third rising edge after
  the release.

The testbench `tb/swath_seq_tb.sv` checks `clk` and `sample` every system cycle against a
reference model of these rules, over every value of `track_cycles`, changes in the middle of a
period, enable toggles and resets. With `+reset_test` it applies resets of random length at random
moments, with unknown inputs during some of them, and counts unknown outputs from the first
reset on. The stock OpenROAD flow takes the block to a routed layout on sky130hd (`flow/`), and
`scripts/flow.py` then times it one Liberty corner at a time with a 5 % derate on cells and nets.
The slow corner is ss at 1.44 V and -40 C, the kit's nearest view below the 1.5 V supply
(cells are slower cold than hot at this supply), and the fast one is ff at 1.95 V and -40 C.

| Figure | Value |
|---|---|
| Bench mismatches against the model | 0 |
| Unknown outputs after reset | 0 |
| Setup and hold slack, slow corner | 8.805 ns, 1.026 ns |
| Setup and hold slack, fast corner | 13.748 ns, 0.165 ns |
| Detailed-route violations | 0 |

The port budgets are 10 ns of the 25 ns period on each side, counted from the clock tree's mean
arrival at the registers. The flow takes about a minute.

    make logic     # failures and x_after_reset
    make flow      # slacks and route violations, outputs in build/flow

## Layout

The core is drawn by `layout/core.py` with gdstk as one flat cell, `swath_core`, which is mirrored
about the vertical axis so that both sides see the same coupling. The clock lines and vdd enter at
the bottom edge on the axis as mirrored pairs of met1 lines, in the order track, vdd, track_b,
hold, hold_b from the axis outwards, and their met2 tracks cross the axis and join each pair. No
device of the core takes track (the kick driver runs from track_b), so its line is only the
port. From the axis outwards each side holds its hold capacitor, a 4.7 um gap, the sampling switch
in a p+ guard ring, three device rows of the bootstrap, the risers and a column with Cb above
Cbg. The hold capacitor's met3 plate is vss and runs on over the axis, so it shields the clock
tracks beneath it from the hold node. Every MIM has its capm plate on the node of the schematic's
first terminal and its met3 plate on the stiffer one.

![Drawn core](doc/layout.png)

The bottom row holds the kick driver and the set pulse generator, with their PMOS in an n-well on
vdd. The middle row starts with the switch and holds the NMOS of the latch, the set and input
devices and the pre_g network. The top row holds the PMOS on the top plate in one floating n-well
tied to top, beside Cb. The small capacitors sit next to the nets that they load: Cgb left of the
top row, between the short gate track and the bottom plate, and Cdn, Cdelay and Cdelay_mid over
the kick driver and the set pulse devices, whose tracks their vss and kick plates cover.

The devices are listed in one table at the top of the script (`BOOT`), placed in rows (`ROWS`)
and joined by met2 tracks in the listed order, with met1 stubs from the terminals. Devices in
series whose inner node goes nowhere else share one diffusion, and the 3 um devices are drawn as
two fingers. Nets that appear above and below a row are joined by met1 risers, either in a gap
left in the row (`^NET` in `ROWS`) or beyond the rows (`RISERS`). The capacitors, their pads and
the tracks they reach are placed by `CAPS`. The band orders and the gap follow the extraction:

- latch and fast are never neighbours, because the coupling between them works against the latch
  when it flips.
- vdd runs between hold and hold_b. Side by side they coupled 10.9 fF, and `hold_b`, which
  switches one stage earlier, pushed `hold` up to 0.12 V past vdd.
- track_b runs between vss and a short net, not beside another clock or a long logic net.
- The gap between the hold capacitor and the rows keeps the gate and fast wiring, which fall by
  the input voltage after sampling, 0.09 fF and 0.05 fF from the hold node. At 0.19 fF and
  0.10 fF they made a pedestal of 1.1 mV with low capacitors (doc/failures.md).

| Figure | Value |
|---|---|
| Size | 142.62 x 24.50 um (3494 um2) |
| DRC, KLayout deck and Magic full rules | no errors |
| LVS against the schematic | match |
| Extracted wiring on gatep, gaten | 5.3 fF |
| on top | 31.8 fF, 23.1 fF of it to bottom |
| on bottom | 50.3 fF, 16.7 fF of it to vss |
| on latch, fast, kick | 12.3 fF, 15.1 fF, 8.5 fF |
| on vhp, vhn | 47.4 fF, nearly all to vss |
| from gate, fast and vin to the hold node | 0.091 fF, 0.051 fF, 0.22 fF |
| on track_b, hold, hold_b | 30.2 fF, 29.7 fF, 27.2 fF, both sides together |
| between hold and hold_b | 1.8 fF |

The figures come from `signoff run signoff/swath_core.toml` and the capacitors of its extracted
netlist (`build/signoff/swath_core/netlists/swath_core.spice`). Magic counts the met4 over each
capm as wiring to the met3 plate, which is most of the load on vh and between top and bottom.
The configuration judges the core alone with the `core_settle` bench (the settling stimulus,
clocks from `swath_clkgen`). Its error is 0.00017 mV at tt, 0.00056 mV at ss_cold and 0.0152 mV at
ff_hot, extracted, against a limit of 1 mV.

    make layout          # build/layout/swath_core.gds
    make layout-png      # doc/layout.png
    make layout-cells    # each device alone through DRC and extraction
    signoff run signoff/swath_core.toml
