Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand.
A second reading of the plan and the specification added cases S1 and S2. Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that covers it. The coverage
that stands today, with figures, is kept in ``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The kit's npn13G2 puts the zero-TC bandgap voltage near 1.04 V, so a unity-gain follower
       leaves VREF under 1.15 V; L = 11 instead costs about 480 ppm/C.
     - High
     - L set for zero TC in simulation (127 units of R/16), buffer gain of about 1.175 from rppd units.
     - wake and tempco at every corner
   * - R2
     - Settling times measured against a 3.0 V crossing that a 3.0 V ramp never makes, or negative
       when VREF settles before the crossing.
     - High
     - The crossing comes from the ramp's own end value, min(3.0 V, vdd - 1 mV); the figure is
       max(0, t_in - t0) with t_in the last entry into +-0.5 %.
     - tests/test_settle.py, ramp at every corner
   * - R3
     - A start-up that pulls PG turns on the mirror but not the cascodes, and a sense sharing PG trips
       while the legs carry nothing.
     - High
     - Injection into NG; the sense is a cascoded copy of a leg through a bipolar unit.
     - ramp and mc, both with KICK low from zero
   * - R4
     - On a supply ramp the start-up runs without KICK; the unkicked path was the slow one.
     - High
     - The always-on injector alone starts the core; KICK only adds a second injector.
     - ramp, 1 us to 1 ms, every corner
   * - R5
     - READY counts clock cycles and does not watch VDDA, so it stays high through a supply dip.
     - Medium
     - None inside the specification, which scopes READY to a supply in range; the contract is
       stated in the README.
     - none binding
   * - R6
     - The level shifter's weakest case (VDDD 1.08 V against VDDA 3.6 V, -40 C, ss or sf) lies
       between the corners.
     - Medium
     - Pull-downs sized for that crossing with twice the needed strength.
     - ls_cross (row ls_flip at every corner), run once at the crossing outside CI
   * - R7
     - The kit's default HBT self-heating stalls the 320-unit core at zero current and cold.
     - High
     - selft=0 on every unit, with the reason beside it.
     - ramp and tempco at ss_cold
   * - R8
     - With VDDD absent the level shifters have no defined state and may turn on the buffer boost.
     - High
     - Unequal latch pMOS and a keeper that settle OUT low.
     - ls_vddd_off
   * - R9
     - FB and INN joined inside the macro leave no way to open the buffer's loop.
     - Medium
     - FB and INN are ports; the loop bench opens them with a Tian probe.
     - loop at every corner, normal and boost bias
   * - R10
     - A 1 ms ramp with a clocked transistor-level sequencer runs far past the CI time.
     - Medium
     - The ramp bench has no logic; each bench run's wall time is printed by CI.
     - CI log
   * - R11
     - With R = 8 units one unit of L R moves the TC by about 21 ppm/C.
     - Medium
     - R = 16 units, about 11 ppm/C a unit.
     - tempco at every corner
   * - R12
     - A ramp bench with a running sequencer never exercises the unkicked start-up.
     - Medium
     - As R10: no logic in the ramp bench, KICK low.
     - ramp
   * - R13
     - The mismatch budget used L where the sensitivity is L + 0.47, which could put a 30-sample
       sigma over 10 mV.
     - High
     - nMOS pair 1200 um2 each, mirror devices 250 um2 or more.
     - mc at tt, 30 samples
   * - S1
     - The ramp figure is taken against the run's own end, so a core that never starts reads 0 us.
     - High
     - The ramp bench first runs a started, settled wake at the same corner, checks it lies within
       1.15 to 1.30 V, and fails when the ramp does not end within 0.5 % of it.
     - ramp; tests/test_settle.py (a stuck core must fail)
   * - S2
     - VDDD rising with EN already high never resets the sequencer, so READY may rise at once.
     - High
     - EN must be held low for a stated time after VDDD is in range (port table); the gate-level
       netlist is simulated at transistor level for that case.
     - seq_por

Review of the first landing
---------------------------

The schematic at three corners was reviewed by reading every netlist and bench and by rerunning
benches at the corners and crossings. Cases T1 to T11 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The start-up's kill beat its pull-up by only 1.29 at ss, -40 C, 3.0 V, and X was kicked to
       -0.5 V at every enable.
     - High
     - Pull-up gated by NG behind a small switch at X, kill leg eight times the sense leg with an
       nMOS above each bipolar unit, kick gate held low without KICK.
     - rows startup_margin (wake), startup_margin_op (psrr), startup_margin_mc (mc, 30 samples);
       fault pullup_short
   * - T2
     - The wake run took its final value from its own end, so a creeping VREF passed.
     - High
     - The run lasts to EN + 25 us and settle.py fails a final window that drifts by more than the
       0.5 % band over 20 us, and a READY that falls before the end.
     - tests/test_settle.py (creeping waveforms both ways), wake at every corner
   * - T3
     - An operating point at -40 C reported VBG = 2.0 V, and a sweep followed a branch near 0.9 V.
     - High
     - The loop broken at the mirror gates, with the start-up on, returns once across the diagonal at
       tt, ss_cold, ff_hot and at -40 and 85 C (scratch runs, doc/design-notes.md); the reported
       points were not solutions. The macro is started from both as a transient: each state is held
       through 1 S while the supplies ramp and let go at 2 us.
     - row false_states (states bench, at -40 and 85 C at every corner)
   * - T4
     - At ff, -40 C, 3.6 V the wake run stopped with 'timestep too small' on the sense npn.
     - High
     - The start-up no longer drives X below ground nor leaves a node floating; EN and CLK carry
       wire loads.
     - row vref_ff_cold (wake at ff_hot with temp = -40)
   * - T5
     - EN moving during a wake stopped ngspice; seq_por ran without the EN pin's shifter.
     - High
     - EN and CLK carry wire loads (nr_top and every sequencer net), and benches that clock the
       sequencer drive 1 ns edges in four segments; seq_por runs with the EN pin's shifter.
     - seq_por at every corner; benches/en_pulse.sp, run outside CI (3.5 to 4.4 min a corner)
   * - T6
     - VREF peaked at 1.324 V on the 1 us ramp at ss_cold.
     - Medium
     - Each start-up injector draws from its own 1u/30u pMOS; a 240 um2 input pair couples less of
       the tail's rise into VBG; a 16 uA output stage keeps xm5 on while slewing.
     - rows vref_peak_wake and vref_peak_ramp (four ramp times)
   * - T7
     - With VDDD lost while EN was high, EN_HV stayed high on leakage.
     - Medium
     - A VDDD-loss reset in nr_ls flips each latch to OUT low once VDDD falls a threshold below a held
       copy of it; no static current with VDDD present. REF and M have DC paths (XSW, XCH, XMH),
       which also catch a 1 ms fall.
     - rows ls_vddd_loss, ls_vddd_loss_time, ls_vddd_loss_current (falls of 1 us, 100 us and 1 ms)
   * - T8
     - Wire loads were missing between blocks, and comments contradicted runs.
     - Low
     - Wire load estimates on NG, PG, PC, IBUF, the power-down, kick and boost lines, EN and CLK;
       the start-up's comments rewritten with run figures.
     - every bench
   * - T9
     - Wake runs took 331 to 615 s on a busy machine.
     - Medium
     - The clock stops after READY. The extracted core's rppd bodies, left by Magic on nodes tied off
       through 1e15 Ohm, made the wake run five times slower; the rows' netlist gives each body's
       capacitance to its resistor's ends and leaves out the dummies (scripts/pex_rbody.py). The
       sparse solver's factorization took half of the wake run at tt; every run uses KLU.
     - the CI log's time per run and ``time .ci/run``
   * - T10
     - Two document folders, and a bare make built only the sequencer's JSON.
     - Low
     - doc/ only; the Makefile's default goal is build.
     - make
   * - T11
     - PSRR at 1 kHz of 48 to 51 dB, set by the core.
     - Stretch
     - Attempt 1 (cascoded pair) reached 76 to 79 dB but broke the operating points; not committed.
       Attempt 2: the core and the start-up run from VQ, a quiet supply made by nr_prereg (a pMOS
       source set by a copy of the leg current into a diode-stack clamp). Operating points come from
       a start-up from zero (optran).
     - row stretch_psrr_1k (psrr at every corner)

Review of the drawn core, the model and the logic
-------------------------------------------------

The drawn core, the model and the logic were reviewed by reading every circuit, bench and the layout
script, by measuring the drawn core's wiring from its GDS, and by rerunning benches at corners,
crossings and supply dips, the model bench on changed circuits and the sequencer's bench on slips
of its RTL. Cases U1 to U13 are its findings; M1 to M5 of the modes plan's review (M3 to M5 on the
trim, built since) are listed with them. The figures of the fixes are from the runs that the design notes
(``doc/design-notes.md``) name; ``doc/review.md`` gives what covers each case today.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - Every link of the resistor strings was one Via1 cut and 0.3 um Metal2: R carried 28 Ohm of
       link a unit against 22 for L R, a ratio error that grows warm; box TC 9.4 to 24.4 ppm/C at tt.
     - High
     - Every link a 2 x 2 cut via and 1 um Metal2 (row-to-row jumpers on Metal3), R's 16 units in
       adjacent pairs: R 11.7 Ohm of link a unit, L R 11.0 (Magic's rc extraction).
     - row core_tempco on the rc extraction (nr_core.toml, every corner); layout/nr_core.py
   * - U2
     - The loop's feeds A, B, C, D and VBG were 83 to 124 Ohm and not matched: 39 / 19.5 / 54.5 ppm/C
       at tt / ss_cold / ff_hot with the wires, 76 ppm/C at ff_hot at the kit's largest via and
       sheet resistance.
     - High
     - Feeds on 4 um metal with via arrays and stacks at the strings' ends; A drawn as a matched copy
       of B and C (R_B + R_C - R_A 0.0 Ohm typical, 0.3 Ohm at the high end). The feeds are 13 to
       28 Ohm, not a few Ohm: the trunks between the blocks set them (design notes).
     - core bench at tt, ss_cold and ff_hot on the rc netlist and at the high-end resistance
       (``make pex-max``, outside CI): within 2 ppm/C of the capacitance-only figure at typical metal
   * - U3
     - Both configurations simulated a capacitance-only extraction, so no row saw wire resistance;
       signoff's rc extraction gives the npn13G2 nets none.
     - High
     - ``parasitics = "rc"`` for nr_core in every configuration; scripts/pex_feeds.py adds the
       npn13G2 feeds' resistance from the routes that layout/nr_core.py writes, with the kit's sheet
       and cut resistances (magic/ihp-sg13g2-extract.tech).
     - every row on the drawn core (needref.toml, needref_noise.toml, nr_core.toml);
       tests/test_pex_feeds.py (a route with a known resistance, missing and garbled input)
   * - U4
     - scripts/pex_rbody.py added Magic's rppd body capacitance to the ends, which the kit's model
       already holds (286 fF, 13 % of the netlist).
     - Medium
     - The body-to-substrate capacitance is left to the kit's model; only the body's couplings to
       other nets move to the ends.
     - tests/test_pex_rbody.py, with femtofarads compared at 1e-21
   * - U5
     - The npn13G2 cells' p+ rings carry no contact: 208 of 418 collector N+ areas lay beyond 20 um of
       a contacted tie (LU.b), and scripts/layout_rules.py counted the rings.
     - Medium
     - A contact on every unit's ring, tied to its row's VSSA emitter stripe; the script counts
       contacted ties only.
     - ``make rules`` (0 violations, worst 19.6 um); tests/test_layout_rules.py (an uncontacted ring
       does not count)
   * - U6
     - VDDA dipping to 0.9 V for 20 us with EN high recovered in 27.45 us at ss_cold: the kill let the
       injector go with the leg at 12 % of its current.
     - High
     - The kill leg is a 1:1 copy of the sense leg, so the injector lets go at 21 to 51 % of the leg
       current; the pre-regulator's start device releases later (U7).
     - benches/dip.sp, row dip_recovery (0.9 and 1.2 V, every corner); scripts/settle.py dip with
       tests
   * - U7
     - The pre-regulator's start path let go while the source carried 3.5 to 9.4 uA of the core's
       10 uA: VQ fell from 2.70 to 2.19 V at ss_cold.
     - Medium
     - Not reached. A release that waits for the whole demand at every corner was tried four ways
       (design notes): a sense of the clamp's current, a slower start gate, a pull-down that tracks
       the core's current (the dip at ss_cold then took 19.68 us), and the bias copy at twice the
       bias, which kept the start device on at ff and fs, 3.6 V, -40 C. The copy stays at four times
       the bias (release at 21 to 34 % of the source's final current).
     - wake, ramp and dip print VQ's least value after it first comes up (vq_min_v); no row holds
       it; the dip row holds the recovery that the sag delays
   * - U8
     - Power-down left PG and PC at -0.46 to -0.64 V and E5, A, EB and the clamp gate M1 floating.
     - Medium
     - nMOS clamps to VSSA on ENB_HV on PG, PC, A, B, E5 (core), M1, M2, EB (pre-regulator) and the
       start-up's inner nodes; VQ drains through the clamps of PG, PC and M1, so they stay above
       -0.1 V.
     - benches/pd.sp, rows pd_clamp_low (at least -0.1 V) and pd_clamp_float (within 10 mV of the
       rail 7 to 12 us after EN falls), every corner
   * - U9
     - With the buffer's gain changed (VREF 1.2215 to 1.2475 V), both model rows stayed met and the
       committed parameters stayed 26 mV stale.
     - Medium
     - The model bench runs the compiled model from the committed model/params file against the
       transistors on VREF every 5 C, box TC, PSRR at 1 kHz and both settling times.
     - rows model_params_current, model_params_tc, model_params_psrr, model_params_wake,
       model_params_pulse (every corner); fault buffer_gain_unit
   * - U10
     - After an EN pulse the model settled 1.8 us earlier than the transistors, on the unsafe side.
     - Medium
     - EN low drives the wake state below zero by a held, decaying depth, fitted to two EN-pulse runs
       of nr_analog; seq_bench solves the same equations between EN edges.
     - row model_pulse (every corner); seq_bench's EN-pulse cases
   * - U11
     - N_BOOST = 12, READY at 47 cycles and N_READY = 56 all passed seq_bench.
     - Medium
     - seq_bench holds 16 and 48 as its own constants and checks READY's edge and BOOST's window
       against them.
     - faults boost_count_short, ready_one_early, ready_count_long and ready_count_slip on seq_bench;
       tests/test_seq_sim.py applies each slip to a copy
   * - U12
     - The flow overrode MAKE_TRACKS and FASTROUTE_TCL; nr_seq's area was its die; doc/review.md
       predated the pre-regulator; comments on X, xcq and the EN shifter's REF were not true; the
       noise configuration ran outside CI.
     - Low
     - Stock flow (routed clean without both); die, core and cell area read from the routed
       database (flow/checks.tcl); review.md rerun; comments remeasured; signoff/needref_noise.toml
       runs in CI with rows of its own, the crossings' configuration moved to benches/crossings/.
     - seq_flow (stock flow); tests/test_flow_figures.py; tests/test_configs.py; CI runs every
       configuration in signoff/
   * - U13
     - Supply rejection is least, 49.6 to 50 dB, between 150 and 220 kHz, through VQ and VBG.
     - Stretch
     - Aim 60 dB from 1 Hz to 10 MHz; attempts in the design notes. The pre-regulator's source at
       half its size lets less of VDDA into VQ; the buffer's path sets the least value at 10 MHz.
     - row psrr_min (psrr, every corner), pending with its best figure
   * - Crossings
     - The wake bench ran at one crossing only.
     - Medium
     - The wake bench runs at all six crossings of the whole macro, with READY at least 2 us after
       VREF settles as a row judged there.
     - ``make crossings`` (outside CI, doc/crossings.md), row ready_margin_crossings
   * - Restart
     - EN low 5 to 50 ns at ss, 3.0 V, 85 C: PG fell below VQ, the kill tripped early, READY led
       VREF by 1.4 us.
     - High
     - VQ drains through the clamps of PG, PC and M1.
     - rows restart_ready_order, restart_ready_order_widths
   * - M1
     - The pre-regulator has a zero state that its copy alone cannot leave.
     - High
     - The start path xmst (U7).
     - ramp (from zero, four ramp times) and dip rows at every corner
   * - M2
     - Power-down clamps must hold PG and PC at VQ's level or below, not VDDA.
     - High
     - pMOS clamps to VQ and nMOS clamps to VSSA (U8).
     - pd prints VQ, PG and PC; rows pd_clamp_low and pd_clamp_float
   * - M3
     - A gain trim at 27 C cannot correct an error that grows with absolute temperature: with
       hbt_wcs's 8 mV of PTAT error VREF stays 0.25 % off at -40 C after a perfect gain trim.
     - High
     - The trim moves the PTAT term: the buffer's INP is a tap of L R (VBE3 + k I R), 64 taps about
       7/32 of a unit apart, chosen by a tree of sg13_hv nMOS switches that carries no dc current.
     - trim bench: rows trim_tempco (every corner, trimmed at 27 C, -40 to 85 C) and trim_tempco_mc
       (30 mismatch samples trimmed by the procedure, -40, 27 and 85 C)
   * - M4
     - Five bits cannot reach the range and the trimmed sigma together: 1.6 mV steps reach 24 mV,
       and a 30-sample trimmed sigma exceeds 0.5 mV in 16 % of draws.
     - High
     - Six bits; segments of 1.57 um (about 7/32 of a unit): 0.86 to 0.88 mV steps at 27 C, codes
       0 and 63 at least 26 mV from code 32.
     - trim bench: rows trim_range_low, trim_range_high, trim_step_min, trim_step_max (every corner),
       trim_sigma (30 samples); fault tree_levels_reversed on trim_step_min
   * - M5
     - VDDD rising with EN already high never latches TRIM.
     - Medium
     - The port rule of S2 (EN low until VDDD is in range) stands; the latch is cleared to code 32
       while EN is low and takes TRIM at EN's synchronized rise. No logic can reset registers whose
       every state persists under constant inputs, so a power-on reset would be the only other way.
     - seq_reset (TRIM unknown throughout, every output known), seq_bench (trim_hold, trim_unknown),
       seq_por (rows trim_idle, trim_open); fault trim_follows on seq_bench
