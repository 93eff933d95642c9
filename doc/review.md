# Review coverage

The design review's findings (R1 to R13), the two later cases (S1, S2) and the review of the first
landing (T1 to T11) are described in
`doc/design_review.rst`. This table gives what covers each of them in the project today. Figures are
from the schematic; `sim` names a `signoff sim signoff/needref.toml BENCH --corner CORNER` run made
while designing, and CI names the `signoff run` of `.ci/run`.

| Finding | Covered by | State |
|---|---|---|
| R1 kit bandgap voltage | wake and tempco benches, rows vref_typ, vref, tempco | VREF 1.2247 V at tt, 1.2273 V at ss_cold, 1.2201 V at ff_hot (CI); L R = 127 units from the tt sweep |
| R2 settling figures | scripts/settle.py with tests/test_settle.py; ramp bench | last-entry rule, crossing at min(3.0 V, vdd - 1 mV), both tested on known waveforms |
| R3 start-up into NG, sensed after a cascode and a bipolar unit | ramp and mc from zero with KICK low | 1 us ramp: 5.15 us at tt, 8.06 us at ss_cold, 4.72 us at ff_hot (CI) |
| R4 unkicked start-up on ramps | ramp at 1 us to 1 ms, KICK low | all four ramps at every corner, at most 8.06 us (CI) |
| R5 READY does not watch VDDA | README, READY's contract | stated; no bench, as no row binds it |
| R6 level shifter between corners | benches/ls_cross.sp, project row ls_flip at every corner; the crossing run once outside CI | ss, -40 C, VDDA 3.6 V, VDDD 1.08 V: flips, rise 18.1 ns, fall 1.2 ns (`signoff sim ... ls_cross --corner ss_cold --at vdd=3.6`); sf at the same point: rise 16.2 ns, fall 1.0 ns (scratch run, the sign-off has no sf corner); strength margin 2.8x (ss) and 3.0x (sf) |
| R7 selft=0 | nr_qarray and every npn13G2 instance; ramp and tempco at ss_cold | ramp and tempco run at ss_cold (sim) |
| R8 VDDD absent | benches/ls_vddd_off.sp, project rows ls_vddd_off and ls_vddd_off_current | OUT at most 0.51 mV and 0.74 nA, 1 us and 1 ms ramps at every corner (CI); mismatch samples run in scratch only (10 seeds) |
| R9 loop opened by a Tian probe | benches/loop.sp, row buffer_pm, normal and boost | at least 72.4 deg normal and 89.9 deg boost over the three corners (CI) |
| R10 CI time | .ci/run prints each run's wall time against 3 min (tt) and 1 min (sample) | every ramp run 23 to 28 s, a mismatch sample 7 to 11 s; wake at tt 190 s with all eight cores busy, 10 s over the 3 min budget (CI) |
| R11 L step | R = 16 units; tempco | 6.6 ppm/C at tt, 19.3 at ss_cold, 14.0 at ff_hot (CI) |
| R12 no logic in the ramp bench | benches/ramp.sp has no sequencer and no clock | as built |
| R13 mismatch | mc at tt, 30 samples, row vref_sigma | sigma 5.15 mV over 30 samples (CI) |
| S1 ramp against a started run | ramp bench's reference run and settle.py's checks | a stuck core fails the bench (tests/test_settle.py) |
| S2 VDDD up with EN high | port table: EN low until 1 us after VDDD reaches 90 %; benches/seq_por.sp, project row seq_por | ready_early 0 at every corner (CI); with every flop started at Q = 1, EN rising as VDDD reaches 90 % still works at every corner (scratch). The bench leaves out the EN pin's level shifter, see the design notes |
| T1 start-up margin and X kicked below ground | rows startup_margin (wake), startup_margin_op (psrr), startup_margin_mc (mc); fault pullup_short | kill margin 149.5 to 163.5 in wake and psrr at the three corners, least 120.3 over 30 mismatch samples (CI of 2026-12-25); the fault reads 1.73 at tt in psrr (sim on a patched copy, pull-up 0.6 um long); X above -1.3 mV at enable (scratch, before the pre-regulator) |
| T2 wake against its own end | wake runs to EN + 25 us; settle.py slope and READY checks with tests | creeping waveforms both ways fail (tests/test_settle.py) |
| T3 false DC states | loop broken at the mirror gates in scratch; benches/states.sp (state held through 1 S while the supplies ramp, let go at 2 us), row false_states | one crossing at tt, ss_cold, ff_hot, -40 and 85 C (scratch, before the pre-regulator); from VBG = 2.0 V and 0.9 V the macro ends at 1.2151 to 1.2279 V at every corner, -40 and 85 C (CI), and at every crossing (doc/crossings.md) |
| T4 ff, -40 C, 3.6 V | row vref_ff_cold (wake at ff_hot, temp = -40) | VREF 1.2179 V (CI); wake at ff_cold_hi also in the crossings |
| T5 EN moving | EN and CLK wire loads, four-segment edges; seq_por with the EN shifter; benches/en_pulse.sp | seq_por ready_early 0 at every corner (CI); EN pulse: READY low while EN is low and 12.30 us after EN returns, at tt, ss_cold and ff_hot (scratch configuration, outside CI) |
| T6 VREF overshoot | current-limited injectors, 240 um2 input pair, 16 uA output stage; rows vref_peak_wake, vref_peak_ramp | highest VREF 1.2285 V after EN and 1.2286 V on the ramps, both at ss_cold (CI) |
| T7 VDDD lost with EN high | nr_ls VDDD-loss reset with DC paths on REF and M; rows ls_vddd_loss, ls_vddd_loss_time, ls_vddd_loss_current | outputs low before VDDD reaches 0 at every corner for 1 us, 100 us and 1 ms falls, at most 0.87 nA after (CI) |
| T8 wire loads and comments | nr_analog, nr_top, nr_startup | as built |
| T9 CI time | clock stops after READY; the extracted core's rppd bodies on their resistors' ends (scripts/pex_rbody.py); KLU | whole CI 10.6 min on 8 cores and 50.7 min of CPU with KLU (`time .ci/run`, 2026-12-25, commit a019678), against 16 min and 82.6 min with the sparse solver; wake at tt 184 s; with the model bench, the sequencer's benches and flow and their faults, 13.3 min and 56.4 min of CPU (commit 514add8), wake at tt 187 s, model bench at tt 136 s |
| T10 document folders, bare make | doc/ only; .DEFAULT_GOAL := build | as built |
| T11 PSRR | nr_prereg feeds the core and start-up from a quiet supply (attempt 2; attempt 1 in the design notes) | 87.06, 82.55 and 85.55 dB at 1 kHz at tt, ss_cold and ff_hot (CI) |
