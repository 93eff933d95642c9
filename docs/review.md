# Review coverage

The design review's findings (R1 to R13) and the two later cases (S1, S2) are described in
`doc/design_review.rst`. This table gives what covers each of them in the project today. Figures are
from the schematic; `sim` names a `signoff sim signoff/needref.toml BENCH --corner CORNER` run made
while designing, and CI names the `signoff run` of `.ci/run`.

| Finding | Covered by | State |
|---|---|---|
| R1 kit bandgap voltage | wake and tempco benches, rows vref_typ, vref, tempco | VREF 1.2247 V at tt, 1.2273 V at ss_cold (sim); L R = 127 units from the tt sweep |
| R2 settling figures | scripts/settle.py with tests/test_settle.py; ramp bench | last-entry rule, crossing at min(3.0 V, vdd - 1 mV), both tested on known waveforms |
| R3 start-up into NG, sensed after a cascode and a bipolar unit | ramp and mc from zero with KICK low | ramp at 1 us: 5.1 us at tt, 8.1 us at ss_cold (sim) |
| R4 unkicked start-up on ramps | ramp at 1 us to 1 ms, KICK low | every ramp checked at tt; 1 us and 1 ms at ss_cold, 1 us and 100 us at ff_hot (sim) |
| R5 READY does not watch VDDA | README, READY's contract | stated; no bench, as no row binds it |
| R6 level shifter between corners | benches/ls_cross.sp, run outside CI | flips at mos ss and sf, VDDA 3.6 V, VDDD 1.08 V, -40 C: rise 18.1 and 16.2 ns, fall 1.2 and 1.0 ns (scratch runs); strength margin 2.8x (ss) and 3.0x (sf); not a CI row |
| R7 selft=0 | nr_qarray and every npn13G2 instance; ramp and tempco at ss_cold | ramp and tempco run at ss_cold (sim) |
| R8 VDDD absent | benches/ls_vddd_off.sp, project rows ls_vddd_off and ls_vddd_off_current | OUT at most 0.51 mV and 0.74 nA at ff_hot, 1 us and 1 ms ramps (sim at every corner); mismatch samples run in scratch only (10 seeds) |
| R9 loop opened by a Tian probe | benches/loop.sp, row buffer_pm, normal and boost | 74.7 / 94.1 deg at tt (sim) |
| R10 CI time | .ci/run prints each run's wall time against 3 min (tt) and 1 min (sample) | 1 ms ramp at tt: 24 s (sim); wake at tt: 206 s for a 20 us run, over the 3 min budget; the bench now runs 16 us |
| R11 L step | R = 16 units; tempco | 6.6 ppm/C at tt, 19.3 at ss_cold, 14.0 at ff_hot (sim) |
| R12 no logic in the ramp bench | benches/ramp.sp has no sequencer and no clock | as built |
| R13 mismatch | mc at tt, 30 samples, row vref_sigma | sigma 5.18 mV (sim, 30 samples) |
| S1 ramp against a started run | ramp bench's reference run and settle.py's checks | a stuck core fails the bench (tests/test_settle.py) |
| S2 VDDD up with EN high | port table: EN low until 1 us after VDDD reaches 90 %; benches/seq_por.sp, project row seq_por | ready_early 0, READY 12.5 us after EN at tt (sim); with every flop started at Q = 1, EN rising as VDDD reaches 90 % still works at every corner (scratch). The bench leaves out the EN pin's level shifter, see the design notes |
