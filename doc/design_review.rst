Design review
=============

The plan was reviewed before design work (R1 to R10), and again later from the plan and the
specification alone (P1 to P4). The first circuit was then reviewed from its netlists, benches and
waveforms (C1 to C10), and the bootstrap structure that replaced its turn-off was reviewed from the
specification and that structure alone before it was built (S1 to S6). The behavioural model and
the sequencer add their own findings (M1 to M4, Q1), from their first runs. The drawn core was
then reviewed from its netlists, documents and extracted runs (A1 to A8), the plan's revised
turn-off was reviewed from the plan alone (T1 to T9), and the two turn-off structures tried since
were each given to a reviewer with the specification and the structure alone before they were
built: a pull of ``fast`` from a ground-referenced sink (U1 to U8) and a kick onto a node of
its own (W1 to W9). Neither is in the core. The first could not flip the latch at 1.5 V, -40 C,
and the second was drawn but failed extracted (doc/failures.md). The turn-off that replaced the
first one adds an up-kick onto the latch from a second local inverter. It was given to a reviewer
with the specification and the structure alone before it was built (K1 to K5), and the drawn
core added two findings of its own (K6, K7).
This table keeps each finding, the case that fails, its severity, what was done and the bench
or run that now covers it. The failing cases are from schematic runs of the circuit reviewed.
The figures of the fixes are from the drawn core extracted where the row says so, and from
schematic runs otherwise, with the bench and corner named beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 34 24

   * - Ref
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - ff_hot, vin = 1.25 V: a boosted top plate (3.06 V) faces a gate already at vss in the
       falling-edge non-overlap, so the top-plate PMOS holds up to 3 V.
     - serious
     - The latch on Cb pulls the gate to the bottom plate first (``XMgb``). Only after the
       non-overlap does ``hold`` take the bottom plate, and with it the gate, to vss, and the top
       plate to vdd. No device pulls a boosted node to vss directly.
     - ``boot_block`` (``t_sample_ns``, ``fall_margin_ns`` > 0 at all corners), ``stress``
   * - R2
     - ff_hot: a gate-to-vss cascode holds about 2.6 V at the start of the gate fall.
     - serious
     - The gate has no path to vss other than through the bottom plate. The remaining cascodes
       (``XMfcas``/``XMfoff`` on the fast node, ``XMoncas``/``XMon`` on the latch) have their
       gates on vdd and their middle nodes below vdd minus VT.
     - ``stress`` names the worst device and instant
   * - R3
     - ff_hot near Nyquist: gate-drain voltage of the switch is k·VDD plus the hold-node lag,
       2.04 V with k = 0.9.
     - serious
     - k is set from the simulated step lag (P3 below). On the drawn core, extracted, k is 0.80
       at tt, 0.81 at ss_cold and 0.74 at ff_hot, and the gate rises through two short PMOS in
       series (``XMres_a``, ``XMres_b``) with a time constant of 5.5 ns at tt, 3.2 ns at ff_hot
       and 17.5 ns at ss_cold.
     - ``boot_block`` (``vgd_step_v``, ``tau_rise_ns``), project row ``step_lag``, ``stress``
   * - R4
     - At 1.95 V every off device holds vdd statically and edges add 20 to 60 mV, against 1.98 V.
     - serious
     - The stress bench prints static and peak maxima apart, with time steps of 5 ps or less at
       the edges. It also runs at ff, 1.95 V, -40 C, a corner of the project's own. With the
       structure of C1 the largest peak on the drawn core is 1.977 V (extracted, ff, 1.95 V,
       -40 C).
     - ``stress`` (``v_static_max``, ``v_peak_max``), project row ``stress_cold``
   * - R5
     - Every corner: the dnw body falls from vin to vss after sampling and couples through the
       hold-side junction, 1.5 mV at W = 1.5 um.
     - serious
     - The dnw switch is 0.5 um wide. It still varies the pedestal by 2.1 mV at tt against
       0.37 mV for the plain switch, and its SFDR at tt is 63 dB against 73 dB, so the plain
       switch is the default.
     - ``make body-options`` (doc/body_options.md)
   * - R6
     - The dnw switch had no deep n-well terminal, so LVS could not match.
     - serious
     - ``swath_switch_dnw`` has the ports vin vh gate body vdd and the pw2dn diode, deep n-well on
       vdd.
     - ``spice/swath_switch_dnw.spice``, dnw runs of ``make body-options``
   * - R7
     - .noise in track has no valid operating point, because Cb leaves the top plate without a
       DC path.
     - minor
     - Both plates are held at their transient track voltages through noiseless 10 MOhm
       conductances, not 1 GOhm, because at 125 C the cluster leaks 0.4 nA. The latch is pinned
       to the bottom plate, and the bench prints both voltages. The bench integrates the spectrum
       itself, because ngspice's ``onoise_total`` was wrong by two orders of magnitude.
     - ``noise``
   * - R8
     - The function row had no budget for 4.5 ns of aperture delay, 14 LSB at 968.75 kHz.
     - minor
     - The function sine is 20 kHz.
     - ``function`` (function_tt, function)
   * - R9
     - Pedestal and noise budgets at nominal Ch and without the body-effect factor.
     - minor
     - The plain switch is W = 1.2 um. Pedestal is also run with passives against transistors
       (P1).
     - ``pedestal``, ``make crossings`` (doc/crossings.md)
   * - R10
     - The dnw body can forward-bias the hold-side junction at track start.
     - minor
     - The stress bench prints ``jfwd_max`` for the dnw option. It reads 0.72 V at tt and
       0.74 V at ss_cold, over the 0.4 V bound, which is a second reason the plain switch is the
       default.
     - ``stress --top swath_dnw``
   * - P1
     - Passives move with the transistors at the locked corners, which flatters k, stress and
       pedestal.
     - serious
     - The case holds. With low capacitors at ss_cold the SFDR was 60.6 dB, because the boost
       fell to 1.16 V at the top of the range. Cb was raised from 180 fF to 288 fF (70.4 dB).
       Both opposite pairings are corners of the project's own configuration, so every row
       without named corners runs there, and stress and step lag have rows with high
       capacitors. With the drawn core extracted, stress with high capacitors is 1.975 V.
     - corners ``ss_cold_caplow`` and ``ff_hot_caphigh`` in ``signoff/swath.toml``, rows
       ``stress_caphigh`` and ``step_lag_caphigh``, ``make crossings`` (doc/crossings.md)
   * - P2
     - A latch that is only tipped by clock edges can power up on with clk idle, and pull each
       input towards vss through the bottom plate.
     - serious
     - Already handled. ``hold`` holds the fast node, and so the latch, off by level
       (``XMfcas``/``XMfoff``) throughout hold, and ``XMbot`` holds the bottom plate. With the
       supply ramped and clk held low both gates stay at vss and no input current flows.
     - ``powerup``, project rows ``powerup_gate_off``, ``powerup_input_low``,
       ``powerup_input_high``
   * - P3
     - A boost of 1.75 V plus the step lag of the switch exceeds 1.98 V at ff_hot.
     - serious
     - Fixed. k was set from the simulated ff_hot step lag. The gate-drain voltage under a
       full-scale step in track is 1.79 V at ff_hot and 1.87 V at ff_hot with high capacitors
       (drawn core, extracted).
     - ``boot_block`` (``vgd_step_v``), project rows ``step_lag`` and ``step_lag_caphigh``
   * - P4
     - An input step inside the non-overlap turns the switch back on through the gate, which sits
       at the old input.
     - serious
     - The case holds: a full-scale step 1 ns after clk falls moves the held value by 20 mV at tt
       (0.5 ns: 38 mV). The input must be held for 10 ns after clk falls. The sequencer, once
       built, raises its sample flag one system clock after clk falls.
     - ``hold_step``, project row ``input_hold``
   * - C1
     - ff_hot and ff, 1.95 V, -40 C: every stress peak of the first circuit was an edge race
       (2.049 V at ff_hot, 2.086 V with high capacitors, 2.094 V cold). Kick capacitors on the
       shared track lines pulled them past the rails, ``hold_b`` fell before the top plate came
       down, and the bottom plate lagged a down step through a weak ``XMinp``.
     - serious
     - New structure (S1 to S6). The kick comes from a local inverter on ``track_b`` in each
       bootstrap, so no capacitor swings a shared line. The precharge PMOS gate (``pre_g``)
       follows the top plate in track and is pulled to the bottom plate, never below it, in
       hold. ``XMinp`` is 1.5 um. On the drawn core the largest device voltage is 1.975 V at
       ff_hot, 1.975 V with high capacitors and 1.977 V at ff, 1.95 V, -40 C, each at a clock
       generator output. The drawn wiring first added peaks of its own, each fixed in turn
       (doc/failures.md). Over the crossings, stress exceeds 1.98 V at ss and fs with 1.95 V, up
       to 1.998 V. The row ``stress_slow`` (1.989 V at ss, 1.95 V, 125 C, high passives) and
       signoff/pending keep those open.
     - rows ``stress``, ``stress_caphigh``, ``stress_cold``, ``stress_slow`` (extracted),
       ``make crossings``
   * - C2
     - ff, 1.95 V, -40 C, low capacitors: the old turn-off kick lifted the bottom plate by 120 to
       136 mV before the gate fell (65.3 dB). sf, 1.95 V, -40 C: ``track_b`` crossed 70 ps
       before ``track``, so the latch kick came before the fast-node kick (66.1 dB).
     - serious
     - One down-kick onto ``fast`` from the local ``track_b`` inverter, and nothing else at the
       sampling edge, so the order is fixed by construction: ``fast`` falls, ``XMlp`` lifts
       ``latch``, ``XMgb`` takes the gate to the bottom plate. Only the kick capacitor's own
       charge reaches the plates. When the kick alone is too weak to flip the latch (ss, cold),
       ``hold`` does it through ``XMfoff``, a clock edge, not a race. SFDR on the drawn core
       is 81.3 dB at tt, 74.3 dB at ss_cold and 69.4 dB at ss_cold with low capacitors.
     - rows ``sfdr``, ``sfdr_mc``, ``boot_block`` (``t_sample_ns`` at both ends of the range),
       ``make crossings``
   * - C3
     - fs in the kit's ``.lib`` models, 1.5 V, 27 C: the ratioed latch set lost to ``XMlp``
       and the switch never turned on (k = -0.32).
     - serious
     - The set is a pulse at track start on a 3 um cascoded ``XMon``, and the up-kick carries
       ``fast`` towards the top plate during it, so ``XMlp`` stops conducting. With the
       kit's ``.lib`` models, drawn core extracted, k is 0.72 to 0.78 at every fs crossing of
       supply and temperature and 0.78 to 0.83 at sf, and the held error from power-up is at
       most 0.30 mV at fs and 0.82 mV at sf.
     - ``make crossings`` (``.lib`` runs of ``boot_block`` and ``function`` at fs and sf),
       ``boot_block``
   * - C4
     - ss_cold: 68.0 dB of SFDR on the first schematic, 2 dB above the limit, before extraction.
     - serious
     - The drawn core first gave 63.8 dB at ss_cold and 25.5 dB with low capacitors, because
       the drawn load on ``fast`` and ``latch`` slowed the kick and a 46 ns gate rise left the
       boost short. ``XMres`` is now 2 x 0.42/0.5 um and Cb 18 x 14 um (doc/failures.md).
       The crossings then put the lowest SFDR at fs, 1.5 V, -40 C with low passives (67.4 dB,
       62.3 dB with mismatch). The switch is now low-VT (``nfet_01v8_lvt``, 1.2 um) and
       ``XMbot`` slower. The worst extracted SFDR at the configuration's corners is then
       66.97 dB at fs, 1.5 V, -40 C with high passives, the lowest crossing, which is the corner
       ``fs_cold_caphigh``. There 10 mismatch samples give 65.8 dB at worst, two of them below
       the limit (signoff/pending), and at ss_cold 72.0 dB. The aim of 70 dB is also missed at
       ss_cold with low capacitors (69.4 dB), at ff, 1.5 V, -40 C with high passives (67.7 dB)
       and at ss, 1.5 V, 125 C with low passives (68.5 dB).
     - rows ``sfdr``, ``sfdr_mc``, ``sfdr_mc_crossing``, ``make crossings``
       (doc/crossings.md)
   * - C5
     - tt, ss_cold, ff_hot: a finer time step moved the first circuit's SFDR by 4 to 7 dB.
     - minor
     - ``make convergence`` runs the sfdr bench as it is and with half the largest step and
       reltol 1e-5, on the drawn core extracted. The figure moves by +0.06 dB at tt,
       -0.21 dB at ss_cold and -0.47 dB at ``fs_cold_caphigh`` (the lowest crossing), all
       within 0.5 dB.
     - ``make convergence`` (doc/convergence.md)
   * - C6
     - Mismatch was checked only on settling, which it cannot spoil, while the match of the two
       sides sets the even harmonics and the differential pedestal.
     - minor
     - Rows of the project's own over 10 fixed-seed samples at ss_cold, each sample held to
       the limit: ``sfdr_mc`` (worst 72.0 dB) and ``pedestal_mc`` (worst 0.511 mV) at ss_cold,
       and ``sfdr_mc_crossing`` (worst 65.8 dB, missed) at the worst SFDR crossing, fs, 1.5 V,
       -40 C with high passives (``fs_cold_caphigh``).
     - rows ``sfdr_mc``, ``sfdr_mc_crossing``, ``pedestal_mc``
   * - C7
     - ``scripts/stress.py`` flattened netlists with its own reader, which would also have to
       read the extracted core.
     - minor
     - The devices come from ngspice's ``listing e`` of the same deck, for the schematic and the
       extracted core alike, and the reader is gone. requirements.txt pins every package.
     - ``stress``, tests/test_stress.py
   * - C8
     - tt, 125 C: the noise estimate (100 uV) read below the hold nodes' kT/C (104.3 uV).
     - minor
     - The kit's channel-noise model gives 0.87 to 0.92 of 4kT·Re(Z) for the conducting switch
       (doc/failures.md). The bench measures the hold capacitance and prints ``vn_uv`` as the
       larger of the estimate and kT/C, with a line naming the one taken. Extracted, ``vn_uv``
       is 108.4 uV at worst, kT/C at every corner.
     - ``noise``
   * - C9
     - ff_cold_high: ``input_hold`` read the full-scale pedestal, because its reference came
       before the sampling instant.
     - minor
     - The reference is taken after sampling and before the step, and a second run without the
       step removes pedestal and droop. Extracted, the step's own share is 0.38 to 0.48 mV,
       most of it the 0.22 fF from the input to the hold node in the drawn switch.
     - row ``input_hold``
   * - C10
     - ff, 1.95 V, -40 C, supply ramp: diffusions 0.57 to 0.63 V above their floating wells.
     - minor
     - The stress bench prints the largest forward bias of every well that is not on a rail,
       in the ramp and in operation (``jfwd_ramp_max``, ``jfwd_run_max``). On the drawn core,
       extracted, the bias in operation is at most 0.370 V at the configuration's corners
       (ff_hot), and at most 0.470 V over the crossings (ss, 1.5 V, -40 C, low passives), where at -40 C the kit's junction
       model gives well under 1 pA. In the ramp the vdd diffusion of ``XMpreh`` is the path that
       charges the floating top-plate well, so it leads: 0.583 V at ff_hot (above 0.5 V for
       5 ns, at most 2 uA, a few tens of fC in all), 0.694 V at ff, 1.95 V, -40 C (about 2 nA),
       and 0.928 V over the crossings (sf, 1.5 V, -40 C, high passives, at most about 5 uA
       by the same model). It flows only while the supply ramps and ends with the
       first precharge, so it is kept.
     - ``stress`` (``jfwd_ramp_max``, ``jfwd_run_max``)
   * - S1
     - 1.95 V, fast, -40 C, high capacitors, vin = 1.25 V: an up-kick capacitor onto ``latch``
       pushes it 0.40 V above the top plate and 2.08 V above the bottom plate as hold rises
       (scratch bench of the proposed structure, its own sizes).
     - serious
     - No kick onto ``latch``. The latch is tipped at the sampling edge by one down-kick onto
       ``fast`` from a local inverter, with a pull-up ``XMlp`` strong enough to finish the
       flip. The kick pulls the plates down, never up.
     - ``stress``, ``stress_caphigh``, ``stress_cold``
   * - S2
     - 1.95 V, fast, 125 C, high capacitors: the set device, gated from ``track`` with its
       source on the bottom plate, dumps vin-dependent channel charge onto the bottom plate at
       the sampling edge, 1.92 mV peak to peak of differential pedestal with a 2 um device.
     - serious
     - The set device is driven by a local pulse at track start that ends long before the
       sampling edge, so it can be wide enough to win the set by a wide margin.
     - ``pedestal``, ``boot_block``
   * - S3
     - fast, 125 C, vin = 1.25 V: with the precharge series PMOS gated from a node held at vdd
       in track, the top plate bleeds into vdd through the precharge pair as soon as ``fast``
       falls (2.98 V to 2.10 V before hold), while the gate still follows it, so the sampling
       instant moves with vin.
     - serious
     - The series PMOS gate (``pre_g``) is pulled to the top plate in track, pulled up from vdd
       by an NMOS as hold ends, and pulled to the bottom plate (never below it) through a
       cascode once hold rises. The top plate reaches vdd only in hold.
     - ``stress``, ``sfdr``, ``pedestal``
   * - S4
     - tt: the gate crosses vin + 0.5 V 1306 ps after track falls at vin = 0.25 V and 623 ps at
       1.25 V, because a weak latch pull-up fights the latch pull-down, whose threshold is lowest
       at low vin. Estimated HD3 near -74 dBc.
     - minor
     - ``XMlp`` is made strong once the set no longer fights it continuously (S2).
     - ``boot_block`` (``t_sample_ns`` at both ends of the range), ``sfdr``
   * - S5
     - 1.95 V, fast, -40 C, high capacitors, full-scale falling step in track: ``fast`` to vin
       reaches 1.968 V on the input device with k = 0.92.
     - minor
     - k stays at or below 0.88, and the input device is sized so the bottom plate follows a
       full-scale step.
     - ``stress_caphigh``, ``stress_cold``
   * - S6
     - Supply ramp with clk high: the vdd diffusion of the precharge PMOS forward-biases into its
       n-well on the top plate, and in track at low vin the same junction is forward-biased by
       0.18 V (hand estimate at k = 0.78, 1.95 V).
     - minor
     - Kept, because the bias stays below 0.4 V in operation, and in the ramp the current is
       only the charging current of the top-plate cluster. The stress bench prints the largest
       forward bias of every floating well, in the ramp and in operation.
     - ``stress`` (``jfwd_ramp_max``, ``jfwd_run_max``)
   * - M1
     - 1.5 V, slow, -40 C, extracted: the model's SFDR is 77.6 dB against the transistors'
       74.3 dB, and 74.3 dB against 69.4 dB with low passives. At tt it is 81.1 against 81.3 dB.
     - minor
     - None. The specification compares the model with the transistors at tt alone. Here the
       switch turns off only when ``hold`` rises, about 6.7 ns after clk, and the model's
       aperture delay comes from ramps of one slope. The difference at every corner is printed
       beside the transistors' figure in the README and the datasheet.
     - ``model`` at every corner, ``model_match`` at tt
   * - M2
     - Schematic core at tt, model block bench: "timestep too small" at a 117 mV source move in
       1 ns during hold, with the trapezoidal rule.
     - serious
     - Source moves take 5 ns and the block bench integrates with Gear, which agrees with the
       trapezoidal rule at 0.1 ns within 2 ps of aperture delay there.
     - ``model`` at every corner, ``make body-options``
   * - M3
     - Deep n-well switch, schematic, tt: the model gives 82.0 dB of SFDR where the transistors
       give 68.5 dB.
     - minor
     - None, and the cause was not analysed. The model bench's own pedestal variation for that
       switch is 0.57 mV where the ``pedestal`` bench gives 2.85 mV, so the two stimuli treat
       the deep n-well body differently. The option is not drawn, and the model is meant for
       the default plain-body switch.
     - ``make body-options`` (doc/body_options.md)
   * - M4
     - Planted slips at tt: a gate pull-down ten times too long or a switch ten times too wide
       keep the model's SFDR above 76 dB, and a tenfold smaller Cb stops the block bench.
     - minor
     - A row of the project's own holds the model's SFDR at tt to the specification's 66 dB,
       because a model that follows the circuit passes ``model_match`` under any slip. With the
       up-kick the latch PMOS drawn ten times too long no longer shows, so the model fault is the
       kick capacitor's bottom plate drawn on vss, which a second row catches through the model's
       pedestal variation at tt (12.1 mV against 1 mV).
     - ``model_sfdr``, ``model_pedestal``, ``faults`` (``tests/faults/model_kick.patch``)
   * - Q1
     - Sequencer flow with the derate only in the final timing: the flow repaired to margins
       without derate, and the derated check then found -0.042 ns of removal slack on the reset
       synchroniser at the slow corner.
     - serious
     - The 5 % derate is set in the SDC, so the flow repairs to the same margins as the final
       timing.
     - ``flow`` (``flow_setup_slow`` to ``flow_route``)
   * - A1
     - Extracted core, tt: the down-kick moves ``fast`` by about 1.1 V of the 1.43 V between the
       plates, near the latch's trip, so the latch regenerates over about 1 ns and 440 ps faster
       at the top of the range (``XMln``, ``XMfn``, ``XMgb`` with body on vss). The effective
       sampling delay has an even part of 60 ps at tt and 280 ps at fs, 1.5 V, -40 C, high
       passives.
     - serious
     - Two structures were tried and reviewed (U and W rows) and neither held on the drawn core.
       The third, an up-kick onto the latch (K rows), starts the latch beyond its trip point.
       Extracted: even part 2.8 ps at tt and 22 ps at most at every corner.
     - ``instant_even_tt``, ``instant_even``, ``instant_odd``
   * - A2
     - Extracted core, ss_cold and fs, 1.5 V, -40 C: the latch flips only after ``hold`` rises, and
       the switch opens 0.4 to 1.9 ns after ``hold`` has started to pull the bottom plate down.
     - serious
     - As A1. The row measures the switch opening against ``hold`` by the switch's own
       threshold: 0.96 ns at least, at ff, 1.95 V, -40 C, extracted. The input hold time stays
       at 10 ns.
     - ``open_before_hold``, ``input_hold``
   * - A3
     - doc/crossings.md: ``t_sample_ns`` and ``fall_margin_ns`` are dashes in every run with the
       combined models, and ``fall_margin`` is negative in the kit's own library at fs and sf,
       1.5 V.
     - minor
     - ``boot_block`` no longer measures the falling edge. ``make crossings`` runs the
       ``instant`` bench at every crossing and in the kit's other model set, so the instant and
       the opening come from one bench that fails when a figure is missing. The crossings table
       was not regenerated after this change.
     - ``make crossings`` (not rerun)
   * - A4
     - Supply power 5.39 uW extracted and 3.46 uW on the schematic, against the plan's 5 uW,
       with no breakdown.
     - minor
     - The ``power`` bench puts the clock generator and the core on their own meters and splits
       each into the 40 ns after each clk edge and the rest. Extracted at tt, with the up-kick:
       8.24 uW in all, the clock generator 2.37 uW and each bootstrap 2.94 uW (1.02 after the
       rising edge, 1.78 after the falling edge). Both are above their shares of the plan's
       5 uW (2 and 1.5 uW): the generator charges the edge-rate capacitors that hold its lines
       near the rails, and each bootstrap its two kick capacitors and its set-pulse capacitors.
       The specification's 10 uW is met.
     - ``power`` (``p_clkgen_uw``, ``p_boot_uw`` and their edges), datasheet
   * - A5
     - Model minus transistors, extracted: +3.3 dB at ss_cold, +4.8 dB there with low passives,
       -7.8 dB at ff, 1.95 V, -40 C.
     - minor
     - A row of the project's own compares the two at every corner of the configuration. With
       the up-kick no corner turns off by ``hold``, and the cold corners are within 2.4 dB,
       extracted. Where both are above 90 dB the model is 3.1 to 12.2 dB below the
       transistors at five corners, so the row stays open.
     - ``model_match_corners`` (in ``signoff/pending``)
   * - A6
     - sf, 1.95 V, 125 C, low passives, extracted: 1.27 mV of curved pedestal variation with no
       cause found.
     - minor
     - Traced, not fixed. The model's terms at that corner put it in the channel charge left on the
       hold node, 3.14 fC at vin = 0.25 V against 2.56 and 2.54 fC at 0.75 and 1.25 V, while the
       feedthrough (238 ppm) is flat. ``XMgb``, bodied on vss, pulls the gate fastest at the bottom
       of the range, where more of the channel goes to the hold side. It goes with the turn-off of
       A1.
     - ``pedestal`` at ``sf_hot_high_caplow`` (in ``signoff/pending``)
   * - A7
     - A fresh clone: ``make`` fails before ``.ci/run`` has made its venv, because gdstk, numpy
       and matplotlib are missing.
     - minor
     - The Makefile makes ``build/venv`` from requirements.txt on first use and puts it first on
       PATH for every target, so ``make`` and ``make test`` each set themselves up.
     - ``.ci/run`` (``make venv``, then ``make test``)
   * - A8
     - No row sees the bottom plate move before the switch opens (76 to 127 mV) or a clock line
       past a rail.
     - minor
     - Rows of the project's own print both. The clock generator's lines now stay within
       19.2 mV of the rails at every corner, extracted, after edge-rate capacitors on
       every line. The bottom plate moves 83 to 143 mV with the up-kick, extracted, with the
       attempts in doc/failures.md.
     - ``bottom_plate_still`` (in ``signoff/pending``), ``clock_lines``
   * - A9
     - ss, 1.5 V, 27 C, high passives, extracted: SFDR 62.5 dB, where the kick and ``hold`` raced
       near the latch's trip point. The configuration's corners sat at the temperature ends.
     - serious
     - The up-kick (K rows): 99.5 dB there. Corners at 1.5 V and 27 C.
     - ``sfdr``, doc/temperatures.md
   * - T1
     - An even part of 150 ps gives HD3 of b·A²·ω/4 = -72.8 dB.
     - serious
     - The even part is held to 20 ps at tt and 50 ps elsewhere.
     - ``instant_even_tt``, ``instant_even``
   * - T2
     - The spread counts the odd part, which cancels between matched sides (243 ps at ff_hot,
       93 dB from its curvature).
     - serious
     - The bench prints the even and odd parts apart, from a quadratic fit over five levels, and
       both sides ramp in the same direction at each edge so that the comparator load's memory
       treats them alike.
     - ``instant_even``, ``instant_odd``
   * - T3
     - ff, 1.95 V, -40 C: ``hold`` rises about 0.9 ns after ``track_b``, so a fixed 1 ns margin
       cannot be met.
     - serious
     - The row asks only that the switch open before ``hold`` rises, judged by its own
       threshold at that level.
     - ``open_before_hold``
   * - T4
     - A pull-down of ``fast`` from the edge stalls (pulled to the bottom plate) or overstresses
       (pulled to vss).
     - serious
     - Confirmed by U1: the stop sits above the latch's trip at 1.5 V, -40 C.
     - doc/failures.md
   * - T5
     - The classic discharge to vss puts about 2.8 V across ``XMres_b`` while the bottom plate
       waits for ``hold``.
     - serious
     - Not tried. Both structures tried pull the gate only to the bottom plate, as the committed
       core does.
     - ``stress`` and its corner rows
   * - T6
     - k of 0.88 leaves no stress margin at 1.95 V.
     - minor
     - The step-lag rows hold k·VDD plus the measured lag to 1.90 V.
     - ``step_lag``, ``step_lag_caphigh``
   * - T7
     - Targets stated twice with different numbers.
     - minor
     - The rows take their limits from the plan's budget table.
     - signoff/swath.toml
   * - T8
     - "Open" at a fixed VGS of 0.45 V is early at ff_hot and late at ss_cold.
     - minor
     - The bench sweeps the switch at each level and corner and uses its threshold at 100 nA
       per square with 50 mV across it.
     - ``instant`` (``open_margin_ns``)
   * - T9
     - No net charge on the floating plates and no line past a rail have no figure.
     - minor
     - As A8.
     - ``bottom_plate_still``, ``clock_lines``
   * - U1
     - Pull of ``fast`` alone, ss_cold: ``fast`` stops 0.94 to 1.01 V above the bottom plate and
       the latch never flips, the switch opening only when ``hold`` rises (reviewer's runs,
       schematic). A low-VT stop tied to ``fast`` still stops 0.65 V above the plate. The
       prototype's own figures had been taken with the old kick still in the netlist.
     - serious
     - The pull was dropped (doc/failures.md).
     - none, not built
   * - U2
     - ``XMinp`` gated by the switch gate: pedestal variation 2.73 mV at sf, 1.95 V, 125 C, low
       passives and 2.96 mV at ff_hot (reviewer's runs, schematic).
     - serious
     - Dropped with the pull. In the kick onto ``ctl``, ``XMinp`` was gated by ``ctl`` so that it
       opened first (0.10 mV at tt).
     - none, not built
   * - U3
     - ``XMoffcas`` at 1.989 to 2.038 V when ``off_mid`` undershoots at track start.
     - serious
     - Dropped with the pull.
     - none, not built
   * - U4
     - ss, 1.95 V, 125 C, high passives, falling step: ``fast`` lags the top plate by 0.31 V, so
       ``XMln`` reaches 2.058 V.
     - serious
     - Dropped with the pull.
     - none, not built
   * - U5
     - Step lag 2.003 V at ff_hot and 2.033 V with high passives, schematic.
     - serious
     - The rows run on the extracted core, where k is lower: 1.866 V at ff_hot with high
       passives, committed core.
     - ``step_lag``, ``step_lag_caphigh``
   * - U6
     - Bottom plate 26 to 36 mV from vin, ss_cold_caplow even part 59.9 ps, ``track`` 64 mV past
       vdd at ss_cold_caplow.
     - minor
     - The lines were fixed in ``swath_clkgen`` (A8). The others went with the pull.
     - ``clock_lines``
   * - U7
     - The isolated p-well has no p-well to deep n-well diode in the schematic (about 25 fF on the
       bottom plate).
     - minor
     - The extraction gives no such device for LVS to match, so a drawn p-well needs it as a
       wire load. Not built.
     - none, not built
   * - U8
     - Supply ramp: the bottom plate rises 0.31 to 0.55 V above ``fast`` (p-well to n+).
     - minor
     - Not built.
     - none, not built
   * - W1
     - Kick onto ``ctl`` with 20 fF of wiring on ``ctl``, ss_cold, low passives: ``ctl`` falls
       only to 0.5 V above the bottom plate and the latch stays low until ``hold`` (reviewer's
       runs, schematic with added wire loads).
     - serious
     - Confirmed on the drawn core, where ``ctl`` carries 19 fF. Not fixed (W2).
     - doc/failures.md
   * - W2
     - Found on the drawn core after W1: at track start ``XMup`` is still on while the set pulse
       resets the latch, which drains Cb. k is 0.50 at ff_hot and SFDR 60.4 dB at ss_cold,
       extracted.
     - serious
     - The structure was not committed. A kick that rises only while the top plate is being
       precharged, so that ``ctl`` can sit on the top plate through track start, would need a
       local pulse generator and a second review.
     - doc/failures.md
   * - W3
     - ``XCs`` hangs on the top plate in track and makes the boost fall by 62 mV per volt of vin at
       ss_cold.
     - minor
     - Not built.
     - none, not built
   * - W4
     - Bottom plate 53 to 122 mV from vin before the switch opens.
     - serious
     - As A8.
     - ``bottom_plate_still``
   * - W5
     - clk held high through power-up, ff_hot, vin = 1.25 V: the side comes up with its latch high
       and 0.33 V on Cb, and its first sample is wrong.
     - minor
     - Not built.
     - none, not built
   * - W6
     - ``ctl`` up to 0.52 V above the top plate on a full-scale step in track, forward-biasing
       ``XMrst``'s drain.
     - minor
     - Not built.
     - none, not built
   * - W7
     - The deep n-well junction of the p-well is not in the netlist.
     - minor
     - As U7.
     - none, not built
   * - W8
     - ``track`` 27.8 mV past a rail at ff, 1.95 V, -40 C.
     - serious
     - Edge-rate capacitors on every clock line in ``swath_clkgen``.
     - ``clock_lines``
   * - W9
     - Stale comments in the proposed netlist, and the bootstrap's unused ``track`` port.
     - minor
     - The netlist was not committed. The ``track`` port stays, because the core's port list
       is the plan's.
     - none
   * - K1
     - ss_cold with low passives, schematic with the drawn loads on ``fast``, ``latch`` and the
       top plate: with ``XCup`` of 4 x 4 um the kick leaves ``latch`` 0.85 V above the bottom
       plate, where ``XMgb`` conducts weakly. Even part 418 ps, odd part 0.60 ns.
     - serious
     - ``XCup`` of 6 x 6 um lifts ``latch`` by about 0.75 VDD, to the top plate there. Extracted:
       even part 3.8 ps at ss_cold_caplow.
     - ``instant_even``, ``instant_odd``, ``open_before_hold``
   * - K2
     - ff_hot with high passives, drawn loads, vin = 1.25 V: with ``XMfp`` at 0.42/1.5 um ``fast``
       returns to the top plate too slowly at track start, ``XMlp`` drains Cb (1.10 to 1.33 V
       between the plates) and the latch flips 61 ns into track. Settling error 0.779 mV.
     - serious
     - ``XMfp`` stays at 0.42/0.5 um. ``XMlp`` stays at 1 um, because at 2 um its fight with the
       set device at track start took k at ff_hot from 0.74 to 0.65, extracted.
     - ``settle``, ``instant``, ``boot_block`` (k)
   * - K3
     - ff, 1.95 V, -40 C, drawn loads: ``kick_up`` is pushed 64 mV past vdd through ``XCup`` as
       the latch regenerates, 2.02 V across ``XMkup_n``.
     - serious
     - ``XMkup_p`` of 6 um, and ``XMkup_n`` of 2.2 um on a diffusion of its own. Extracted: 1.973 V
       at ff, 1.95 V, -40 C.
     - ``stress_cold``
   * - K4
     - Full-scale falling step in track, ff_hot with high passives: ``fast`` rises above the top
       plate and forward-biases the drain of ``XMfp`` by 0.53 V (0.33 V before).
     - minor
     - As K2. With ``XMfp`` at 0.42/0.5 um it is 0.34 V, schematic with loads.
     - ``stress`` (``jfwd_run_max``, printed, no row)
   * - K5
     - The bottom plate still moves 42 to 62 mV from vin before the switch opens, schematic with
       loads, against 20 mV.
     - minor
     - Not met. The kicks put opposite charge on the plates, but ``XMinp`` opens first and the
       plates float while the latch flips. The row stays in ``signoff/pending``.
     - ``bottom_plate_still`` (in ``signoff/pending``)
   * - K6
     - Drawn core, ff, 1.95 V, -40 C: ``XCup`` over the PMOS row, its ``kick_up`` track beside
       ``pre_g`` and the two risers side by side put 2.4 fF from ``kick_up`` and 1.9 fF from
       ``latch`` onto ``pre_g``. ``XMpgucas`` held 2.19 V at the sampling edge.
     - serious
     - ``XCup`` sits above the rows, ``kick_up`` is the innermost riser, and the PMOS row's
       tracks were reordered so that no track of ``pre_g`` lies beside ``kick_up`` or ``latch``.
     - ``stress_cold``, ``stress_caphigh``
   * - K7
     - Drawn core, ff_hot with high passives: ``kick_up`` pulled down by ``kick`` falls with the
       set pulse at track start and pushes ``latch`` 0.1 V below the rising bottom plate, so
       ``XMlp`` holds 1.98 to 2.00 V. A weaker pull-down instead lets a full-scale step in track
       drag ``kick_up`` 35 mV below vss through ``XCup``.
     - serious
     - ``XMkup_n`` is gated by ``set_delay``, which rises slowly after the set pulse, and ``XMln``
       is 1 um. Extracted: 1.974 V at ff_hot with high passives, 1.974 V at ff_hot.
     - ``stress``, ``stress_caphigh``
