# SWATH

SWATH is a differential bootstrapped track-and-hold for the 10-bit telemetry SAR converter of a
power-management chip on SKY130 (`sky130A`). It samples at 2 MS/s from one supply of 1.5 to
1.95 V over -40 to 125 C, with a full scale of 2 Vpp differential around 0.75 V, and drives the
comparator input pair of the converter. It uses only 1.8 V devices and cap_mim_m3_1. Each
sampling switch is an NMOS whose gate is bootstrapped to vin + k·VDD in track, so its VGS does
not move with the input. The gate is switched by a latch supplied from the two plates of the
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

All figures come from the schematic netlists (the drawn core is not adopted yet), from `signoff run
signoff/swath.toml` as `make test` runs it, with the benches of `benches/`. The three corners on
the right are the project's own: two with the passives moved against the transistors, and the
one with the fastest edges. Units are those of the limit. Figures in bold miss their limit and
stand in `signoff/pending`, with the parts not built yet: the behavioural model, the digital
sequencer and its flow and the planted faults.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold, caps low | ff_hot, caps high | ff, 1.95 V, -40 C |
|---|---|---|---|---|---|---|---|
| Held error from power-up (function) | <= 1.95 mV | 0.236 | 0.191 | 0.223 | 0.204 | 0.228 | 0.402 |
| SFDR, 968.75 kHz, 64 samples | >= 66 dB | 72.7 | 68 | 79.4 | 70.4 | 84 | 76.5 |
| Settling error, 2 V step, 200 ns | <= 1 mV | 0.00023 | 0.00017 | 0.0087 | 0.00019 | 0.0064 | 7.4e-05 |
| Settling, 30 mismatch samples, share met | >= 0.933 |  | 1 (30 of 30) |  |  |  |  |
| Pedestal variation | <= 1 mV | 0.366 | 0.33 | 0.334 | 0.356 | 0.145 | 0.7 |
| Device voltage, peaks included | <= 1.98 V |  |  | **2.05** |  | **2.09** | **2.09** |
| Gate-bulk voltage while off | <= 1.98 V |  |  | 1.95 |  |  |  |
| Sampled noise at 125 C (.noise estimate) | <= 150 uV | 100 | 94.5 | 107 | 106 | 94.8 | 100 |
| Supply power, 1.8 V, 27 C | <= 10 uW | 1.51 |  |  |  |  |  |
| k·VDD plus step lag (own rows) | <= 1.90 V |  |  | 1.6 |  | 1.69 |  |
| Step 10 ns after clk falls (own row) | <= 0.5 mV | 0.186 | 0.169 | 0.154 | 0.179 | 0.0657 | 0.352 |

The `boot_block` bench (schematic, `signoff sim signoff/swath.toml boot_block`) gives the
switch a VGS of 1.52 to 1.59 V at tt, 1.32 to 1.39 V at ss_cold and 1.52 to 1.59 V at ff_hot over
the input range (k = 0.85, 0.88 and 0.78). The gate rises with a time constant of 4.7 ns at tt,
3.1 ns at ff_hot and 11.6 ns at ss_cold, and falls to the bottom plate in 0.19 to 0.64 ns. The
sampling instant is 0.51 to 1.64 ns after the clk falling edge.

![Held samples against the source, schematic, tt](doc/held_tt.png)

The plot above is `scripts/plot_held.py` on the `function` bench of that run (schematic, tt).
The SFDR margin at ss_cold is small, and the figures move by several dB with small changes of the
bootstrap; the remaining distortion is the track-mode delay through Ron(vin) of the plain
switch (doc/failures.md).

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
bottom plate, which holds the old input, until `hold` rises. The sequencer, which is not built
yet, is to raise its sample flag one system clock (25 ns) after `clk` falls.

## Design

| Block | File | Contents |
|---|---|---|
| swath | spice/swath.spice | clock generator and core |
| swath_clkgen | spice/swath_clkgen.spice | static-CMOS two-phase non-overlapping generator |
| swath_core | spice/swath_core.spice | two bootstraps, two plain-body switches, two hold capacitors |
| swath_boot | spice/swath_boot.spice | flying capacitor, plate-supplied latch, gate driver, precharge |
| swath_switch | spice/swath_switch.spice | sampling NMOS, W = 1.2 um, body on vss |
| swath_switch_dnw | spice/swath_switch_dnw.spice | sampling NMOS in deep n-well, W = 0.5 um, body on the bottom plate |
| swath_cmp_load | spice/swath_cmp_load.spice | comparator input pair held in reset, a bench load |

The body of the sampling switch is on vss by default. The variant with its body in an isolated
p-well tied to the bootstrap bottom plate (`spice/swath_core_dnw.spice`, `spice/swath_dnw.spice`)
keeps VT flat over the input, but its hold-side junction varies the pedestal by 2.1 mV at tt
and is forward-biased by 0.72 V at track start, and its SFDR at tt is 63 dB, so it is kept as an
option (doc/body_options.md, schematic runs of `make body-options`).

The benches are in `benches/`, the measurement scripts in `scripts/` and their tests in `tests/`.
Design failures met on the way are in doc/failures.md, and the review of the plan, with the bench
that covers each finding, in doc/design_review.rst.

## Layout

The core is drawn by `layout/core.py` with gdstk as one flat cell, `swath_core`, which is mirrored
about the vertical axis so that both sides see the same coupling. The clock lines and vdd enter at
the bottom edge on the axis as mirrored pairs of met1 lines, in the order track, vdd, track_b,
hold, hold_b from the axis outwards, and their met2 tracks cross the axis and join each pair. No
device of the core takes track any more (the kick driver runs from track_b), so its line is only
the port. From the axis outwards each side holds its hold capacitor, the sampling switch in a p+
guard ring, three device rows of the bootstrap, the risers and a column with Cb above Cbg. The
hold capacitor's met3 plate is vss and runs on over the axis, so it shields the clock tracks
beneath it from the hold node. Every MIM has its capm plate on the node of the schematic's first
terminal and its met3 plate on the stiffer one.

![Drawn core](doc/layout.png)

The bottom row holds the kick driver and the set pulse generator, with their PMOS in an n-well on
vdd. The middle row starts with the switch and holds the NMOS of the latch, the set and input
devices and the pre_g network. The top row holds the PMOS on the top plate in one floating n-well
tied to top, beside Cb. The two wells are a row apart. The small capacitors sit next to the nets
that they load: Cgb left of the top row, between the short gate track and the bottom plate, and
Cdn, Cdelay and Cdelay_mid over the kick driver and the set pulse devices, whose tracks their vss
and kick plates cover.

The devices are listed in one table at the top of the script (`BOOT`), placed in rows (`ROWS`)
and joined by met2 tracks in the listed order, with met1 stubs from the terminals. Devices in
series whose inner node goes nowhere else share one diffusion, and the 3 um devices are drawn as
two fingers. Nets that appear above and below a row are joined by met1 risers, either in a gap
left in the row (`^NET` in `ROWS`) or beyond the rows (`RISERS`). The capacitors, their pads and
the tracks they reach are placed by `CAPS`. The band orders follow the extraction:

- latch and fast are never neighbours, because the coupling between them works against the latch
  when it flips.
- track_b runs between vss and a short net, not beside another clock or a long logic net.
- set and fast are joined in the rows, so that their tracks stop short of the riser column. Every
  fF on fast takes from the kick that Cdn passes at track start, and set must fall quickly at the
  end of the set pulse.

| Figure | Value |
|---|---|
| Size | 125.62 x 24.50 um (3078 um2) |
| DRC, KLayout deck and Magic full rules | no errors |
| LVS against the schematic without its `Cw_*` lines | match |
| Extracted wiring on gatep, gaten | 5.4 fF |
| on top (xbp_top, xbn_top) | 27.0 fF, 18.6 fF of it to bottom |
| on bottomp, bottomn | 44.6 fF, 15.9 fF of it to vss |
| on latch, fast | 11.4 fF, 14.3 fF |
| on kick | 8.3 fF |
| on vhp, vhn | 47.2 fF, nearly all to vss |
| on track_b, hold, hold_b | 28.0 fF, 30.8 fF, 25.6 fF, both sides together |

The figures come from `signoff run signoff/swath_core.toml -D schematics=build/lvs`, where
`build/lvs` holds the three schematics without their estimated wire loads (`make
lvs-schematics`), and from the capacitors of `build/extracted/swath_core.spice`. The two sides
agree within 0.002 fF on every net. Magic counts the met4 over each capm as wiring to the met3
plate, which is most of the load on vh and between top and bottom. The configuration judges the
core alone with the `core_settle` bench (the settling stimulus, clocks from `swath_clkgen`):

| core_settle | tt | ss_cold | ff_hot |
|---|---|---|---|
| extracted, `signoff run` above | 0.00017 mV | 0.013 mV | 0.053 mV |
| schematic, `signoff sim signoff/swath_core.toml core_settle --schematic` | 0.00024 mV | 0.00079 mV | 0.0095 mV |

The limit is 1 mV. The extracted error at ff_hot is larger because the drawn wiring on fast,
latch and set lowers the boost that the top plate keeps through track, and with it VGS.

    make layout          # build/layout/swath_core.gds
    make layout-png      # doc/layout.png
    make layout-cells    # each device alone through DRC and extraction
    make lvs-schematics  # build/lvs, the core's schematics without Cw_* lines
    signoff run signoff/swath_core.toml -D schematics=build/lvs
