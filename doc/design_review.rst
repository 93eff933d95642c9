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
