# Review coverage

The design review's findings (R1 to R13), the two later cases (S1, S2), the review of the first
landing (T1 to T11), the review of the drawn core, the model and the logic (U1 to U13) and the two
cases of the modes plan's review (M1 to M5) are described in
`doc/design_review.rst`. This table gives what covers each of them in the project today, rerun on
the present circuits. "CI" names the `signoff run` of `.ci/run` on a clean clone named in README.md's
Results (2026-12-27, commit 687d3cc, with the trim, the PTAT output and VQ drained through the
clamps of PG, PC and M1); its figures come from the whole macro with the drawn core's extraction with wire
resistance and the other blocks as schematics, or from the extracted core alone where the row is
nr_core's. "crossings" names the crossing runs of 2026-12-26 on the circuits of commit 5d0955c (doc/crossings.md),
"design notes" a run that doc/design-notes.md names.

| Finding | Covered by | State |
|---|---|---|
| R1 kit bandgap voltage | wake and tempco benches, rows vref_typ, vref, tempco | VREF 1.221 V at tt, 1.225 V at ss_cold, 1.214 V at ff_hot (CI); L R = 127 units from the tt sweep |
| R2 settling figures | scripts/settle.py with tests/test_settle.py; ramp and dip benches | last-entry rule, crossing at min(3.0 V, vdd - 1 mV), both tested on known waveforms |
| R3 start-up into NG, sensed after a cascode and a bipolar unit | ramp and mc from zero with KICK low | 1 us to 1 ms ramps: at most 0 to 12.24 us at tt, 0 to 15.15 us at ss_cold, 0 to 12.39 us at ff_hot (CI) |
| R4 unkicked start-up on ramps | ramp at 1 us to 1 ms, KICK low | all four ramps at every corner (CI, figures above) |
| R5 READY does not watch VDDA | README, READY's contract | stated; no bench, as no row binds it |
| R6 level shifter between corners | benches/ls_cross.sp, project row ls_flip at every corner; the crossings | flips at every corner (CI) and at the six crossings and sf, fs (crossings) |
| R7 selft=0 | nr_qarray, every npn13G2 instance, the extraction's npn13G2 units (scripts/pex_rbody.py) | ramp and tempco run at ss_cold (CI) |
| R8 VDDD absent | benches/ls_vddd_off.sp, project rows ls_vddd_off and ls_vddd_off_current | OUT at most 5.15e-04 V and 0.8172 nA, 1 us and 1 ms ramps at every corner (CI) |
| R9 loop opened by a Tian probe | benches/loop.sp, row buffer_pm, normal and boost | at least 86.39 deg over the three corners, normal and boost (CI) |
| R10 CI time | .ci/run prints each run's wall time | README's Results: whole CI time and CPU (CI) |
| R11 L step | R = 16 units; tempco | 13.98 ppm/C at tt, 10.41 at ss_cold, 22.78 at ff_hot (CI) |
| R12 no logic in the ramp bench | benches/ramp.sp has no sequencer and no clock | as built |
| R13 mismatch | mc at tt, 30 samples, row vref_sigma | sigma 5.788 mV over 30 samples (CI; the samples are drawn in the netlist's device order, which the start-up's added capacitors and each build's extraction change: 6.043 mV in the run of 9717d91, 5.276 mV in that of 5a4443f) |
| S1 ramp against a started run | ramp bench's reference run and settle.py's checks | a stuck core fails the bench (tests/test_settle.py) |
| S2 VDDD up with EN high | port table: EN low until 1 us after VDDD reaches 90 %; benches/seq_por.sp, project row seq_por | ready_early 0 at every corner (CI) and at the six crossings (crossings) |
| T1 start-up margin and X kicked below ground | rows startup_margin (wake), startup_margin_op (psrr), startup_margin_mc (mc); fault pullup_short | kill margin (kill twice the sense leg) 35.97 to 38.24 in wake, 35.95 to 38.24 in psrr, least 30.56 over 30 mismatch samples (CI); 34.3 to 39.3 at the crossings; fault pullup_short caught (CI) |
| T2 wake against its own end | wake runs to EN + 25 us; settle.py slope and READY checks with tests | creeping waveforms both ways fail (tests/test_settle.py) |
| T3 false DC states | benches/states.sp, row false_states | from VBG = 2.0 V and 0.9 V the macro ends at 1.214 to 1.226 V at every corner, -40 and 85 C (CI), and 1.214 to 1.226 V at every crossing (crossings) |
| T4 ff, -40 C, 3.6 V | row vref_ff_cold (wake at ff_hot, temp = -40) | VREF 1.218 V (CI); wake at ff_cold_hi in the crossings |
| T5 EN moving | EN and CLK wire loads, four-segment edges; seq_por with the EN shifter; EN-pulse runs in the model bench (row model_pulse) | seq_por ready_early 0 at every corner (CI); model_pulse -0.0002 to 0.0062 us at tt (CI) |
| T6 VREF overshoot | current-limited injectors, rows vref_peak_wake, vref_peak_ramp | highest VREF 1.227 V after EN and 1.227 V on the ramps (CI); 1.236 V at ff_cold_hi (crossings) |
| T7 VDDD lost with EN high | nr_ls VDDD-loss reset; rows ls_vddd_loss, ls_vddd_loss_time, ls_vddd_loss_current | outputs low before VDDD reaches 0 at every corner for 1 us, 100 us and 1 ms falls, at most 0.8708 nA after (CI) |
| T8 wire loads and comments | nr_analog, nr_top, nr_startup, nr_prereg, nr_ls | comments remeasured (U12) |
| T9 CI time | clock stops after READY; the extracted core's rppd bodies on their resistors' ends; KLU | README's Results (CI) |
| T10 document folders, bare make | doc/ only; .DEFAULT_GOAL := build | as built |
| T11 PSRR | nr_prereg feeds the core and start-up from a quiet supply | 83.82, 78.88 and 83.37 dB at 1 kHz at tt, ss_cold and ff_hot (CI; 82.87 dB at tt in the CI run of 5a4443f, whose active state is the same) |
| U1 R against L R links | layout/nr_core.py: 2 x 2 cut vias and 1 um Metal2 on every link, R in adjacent pairs; row core_tempco on the rc extraction | R 11.7 Ohm of link a unit against 11.0 for L R (design notes); core_tempco 13.09, 10.95 and 21.53 ppm/C (CI, extracted core with the tap tree; 10.18, 13.87 and 18.79 before the trim) |
| U2 the loop's feeds | wide feeds with via arrays, A a matched copy of B and C; core bench at the kit's high-end resistance (`make pex-max`) | feeds 13 to 28 Ohm, R_B + R_C - R_A 0.0 Ohm typical and 0.3 Ohm at the high end; core bench within 2 ppm/C of the capacitance-only figure at typical metal and within 3.3 ppm/C at the high end (design notes) |
| U3 rows without wire resistance | parasitics = "rc" in every configuration; scripts/pex_feeds.py with tests/test_pex_feeds.py | every row on the drawn core runs on the rc netlist (CI) |
| U4 rppd body capacitance twice | scripts/pex_rbody.py leaves it to the kit's model; tests/test_pex_rbody.py | as built, tested |
| U5 uncontacted latch-up ties | contacted p+ rings; scripts/layout_rules.py with tests/test_layout_rules.py | `make rules`: worst 19.6 um, 0 violations (CI) |
| U6 supply dip | benches/dip.sp, row dip_recovery (0.9 and 1.2 V) | 11.29 to 11.87 us at tt, 15.12 to 15.57 us at ss_cold, 10.15 to 10.82 us at ff_hot (CI) |
| U7 start path hands over early | wake, ramp and dip print vq_min_v | not met: the start device still lets go at 21 to 34 % of the source's final current (four attempts in the design notes); no row |
| U8 floating gates in power-down | nMOS clamps, VQ drained through those of PG, PC and M1; benches/pd.sp, rows pd_clamp_low and pd_clamp_float | least clamped node -0.07354 V, largest distance from its rail 0.005476 mV 7 to 12 us after EN falls (CI) |
| U9 stale model | rows model_params_current, model_params_tc, model_params_psrr, model_params_wake, model_params_pulse at tt; fault buffer_gain_unit | 0.01198 mV, 0.07299 ppm/C, -0.474 dB, 0.0156 us, 0.0165 to 0.0225 us (CI; tt's supply path fitted to the mean of four runs, design notes); the fault is caught (CI) |
| U10 wake-up model after an EN pulse | power-down reset in model/needref.va, row model_pulse; seq_bench's EN-pulse cases | 0.00004 to 0.0060 us at tt (CI); within 0.007 us at the three corners in `make model-params` of 2026-12-27 (datasheet) |
| U11 seq_bench's counts | seq_bench's own constants; faults boost_count_short, ready_one_early, ready_count_long, ready_count_slip; tests/test_seq_sim.py | 0 failures on the RTL, each fault caught (CI) |
| U12 smaller points | stock flow; area from the routed database; review.md rerun; comments; noise configuration in CI | seq_flow 0 violations, setup slack 24.14 ns (CI); noise rows met at every corner (CI) |
| U13 PSRR above 100 kHz | row psrr_min (pending) | least 49.06 dB at tt, 48.90 dB at ss_cold, 48.48 dB at ff_hot against 60 (CI; 52.53, 51.47 and 52.2 dB before the trim, CI of f18d7f4); attempts in the design notes |
| Crossings (U13's companion item) | wake at all six crossings, row ready_margin_crossings | READY 2.7 us or more after VREF settles at five crossings, 0.94 us at ss_hot_lo (ss, 3.0 V, 85 C): missed, a listed miss in signoff/pending; 2.81 us there before the trim (crossings; doc/crossings.md, Misses) |
| Restart after a short EN low pulse | VQ drained through the clamps of PG, PC and M1; benches/restart.sp, rows restart_ready_order (every corner) and restart_ready_order_widths (crossings) | READY at its shortest count 6.61, 2.56 and 4.34 us after VREF settles, EN low for 20 ns, at tt, ss_cold and ff_hot (CI); 1.13 us or more at the six crossings, EN low for 5 ns to 1 us (crossings of 2026-12-27, doc/crossings.md) |
| M1 pre-regulator zero state | start path xmst; ramp from zero and dip rows | ramp and dip rows at every corner (CI) |
| M2 power-down clamps at VQ's level or below | pMOS clamps to VQ, nMOS clamps to VSSA; pd prints VQ, PG, PC | rows pd_clamp_low and pd_clamp_float (CI) |
| M3 a gain trim leaves a PTAT error | INP from taps of L R (the PTAT term), trim bench (scripts/trim_bench.py) | rows trim_tempco (every corner) and trim_tempco_mc (30 samples), with the procedure's 27 C aim 0.80 mV above 1.220 V and its check run (design notes, attempt 2): 0.108, 0.080 and 0.131 % at tt, ss_cold and ff_hot; samples 0.065 to 0.207 % (CI); 0.090 to 0.314 % aimed at 1.220 V without the check (CI of a90cc71) |
| M4 five bits cannot reach range and sigma together | six bits, 1.57 um segments; fault tree_levels_reversed | rows trim_range_low, trim_range_high, trim_step_min, trim_step_max, trim_sigma: range 27.69 / 26.83, 27.35 / 26.51, 28.09 / 27.22 mV; steps 0.862 to 0.884, 0.656 to 0.872, 0.874 to 1.076 mV; trimmed sigma 0.245 mV (CI); fault tree_levels_reversed caught (CI) |
| M5 VDDD rising with EN high never latches TRIM | S2's port rule; the latch holds 32 while EN is low and takes TRIM at EN's synchronized rise | seq_reset with TRIM unknown, seq_bench's trim_hold and trim_unknown cases, seq_por rows trim_idle and trim_open, fault trim_follows: seq_bench 0 failures, seq_reset 0 unknown outputs, trim_idle 32 and trim_open 53 at every corner; fault trim_follows caught (CI) |
