# Crossings of the specification's ranges

The locked corners hold the macro at tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives and HBT
wcs) and ff_hot (ff, 3.6 V, 85 C, passives and HBT bcs). The six crossings below pair the other ends
of the specification's ranges. Each block's shortest bench was run once at each of them, outside CI,
by `make crossings` on 2026-12-25.

| Crossing | MOS | VDDA | Temperature | res, cap, hbt | VDDD |
|---|---|---|---|---|---|
| ss_cold_hi | ss | 3.6 V | -40 C | wcs | 1.08 V |
| ss_hot_lo | ss | 3.0 V | 85 C | wcs | 1.08 V |
| ff_cold_hi | ff | 3.6 V | -40 C | bcs | 1.32 V |
| ff_hot_lo | ff | 3.0 V | 85 C | bcs | 1.32 V |
| ss_passives_bcs | ss | 3.0 V | -40 C | bcs | 1.08 V |
| ff_passives_wcs | ff | 3.6 V | 85 C | wcs | 1.32 V |

The four MOS crossings keep the passives and HBT of the locked corner with the same MOS process. The
level shifters' own crossings (ls_cross at sf and fs) are not part of this set.

## How the runs are made

signoff/crossings/needref_crossings.toml includes signoff/needref.toml and adds the six corners and
two rows that are judged only here: one_solution (states.solutions equal to 1) and kill_margin
(mc.kill_margin at least 4). It lies in a subfolder, so CI does not run it. Each run is

```
signoff sim signoff/crossings/needref_crossings.toml BENCH --corner NAME --out build/crossings/BENCH_NAME
```

with `--samples 0` added for mc, two runs at a time. Each run leaves what `signoff sim` printed, and
its exit status, in build/crossings/BENCH_NAME/sim.log. scripts/crossings_summary.py collects these
into build/crossings/summary.md and exits non-zero when a run failed or missed a row. A run is made
again only after its folder is removed.

nr_core is drawn, so every run that holds the core (states, mc, loop, wake) simulated its
capacitance-only extraction, with the start-up, buffer, level shifters and sequencer as schematics.
seq_por holds only the sequencer's gate netlist at transistor level and the level shifters, both
schematic. Note that signoff's row lines read "met on the schematic" also for the runs with the
extracted core.

## Results

| Bench | ss_cold_hi | ss_hot_lo | ff_cold_hi | ff_hot_lo | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|
| states | stopped | time-out | time-out | time-out | stopped | time-out |
| mc | met | met | met | met | met | met |
| loop | met | met | met | met | met | time-out |
| seq_por | met | met | stopped | stopped | met | met |
| wake | | | stopped | | | |

"Stopped" means that ngspice ended the run with an error, and "time-out" that signoff's 30-minute
limit ended it. A stopped or timed-out run gives no figure, and its rows are not measured.

### Start-up from zero (mc, KICK low)

Figures from the extracted core, averaged over 23 to 25 us. The specification's VREF range is 1.15
to 1.30 V.

| Crossing | Run | VREF | kill_margin (at least 4) | Leg current |
|---|---|---|---|---|
| ss_cold_hi | build/crossings/mc_ss_cold_hi | 1.2292 V | 8.72 | 2.158 uA |
| ss_hot_lo | build/crossings/mc_ss_hot_lo | 1.2302 V | 30.98 | 3.314 uA |
| ff_cold_hi | build/crossings/mc_ff_cold_hi | 1.2220 V | 7.15 | 2.625 uA |
| ff_hot_lo | build/crossings/mc_ff_hot_lo | 1.2183 V | 24.09 | 4.031 uA |
| ss_passives_bcs | build/crossings/mc_ss_passives_bcs | 1.2190 V | 44.85 | 2.606 uA |
| ff_passives_wcs | build/crossings/mc_ff_passives_wcs | 1.2329 V | 8.88 | 3.328 uA |

The start-up's injection after the start was below 1e-16 nA at every crossing (inject_na).

### Buffer phase margin (loop)

Figures from the extracted core with the schematic buffer and the 10 pF cap_cmim load. The
specification's limit is 60 deg.

| Crossing | Run | Margin, normal / boost | Unity-gain frequency, normal / boost | Leg current | VREF at the operating point |
|---|---|---|---|---|---|
| ss_cold_hi | build/crossings/loop_ss_cold_hi | 75.6 / 96.5 deg | 0.432 / 0.972 MHz | 2.158 uA | 1.2293 V |
| ss_hot_lo | build/crossings/loop_ss_hot_lo | 77.6 / 97.1 deg | 0.419 / 0.936 MHz | 3.314 uA | 1.2302 V |
| ff_cold_hi | build/crossings/loop_ff_cold_hi | 70.5 / 89.6 deg | 0.578 / 1.212 MHz | 2.625 uA | 1.2220 V |
| ff_hot_lo | build/crossings/loop_ff_hot_lo | 72.4 / 89.9 deg | 0.561 / 1.155 MHz | 4.031 uA | 1.2183 V |
| ss_passives_bcs | build/crossings/loop_ss_passives_bcs | 70.6 / 89.2 deg | 0.559 / 1.167 MHz | 2.606 uA | 1.2190 V |
| ff_passives_wcs | build/crossings/loop_ff_passives_wcs | no figure | | | |

At ff_passives_wcs the first operating point (normal bias) failed dynamic and true gmin stepping and
source stepping, and the transient operating point that followed had not finished when the run was
ended after 30 minutes. The solver reported singular matrices on wiring nodes of the extracted
resistor array and on the dummy npn13G2 unit x539.

### Sequencer power-on (seq_por)

Figures from the schematic sequencer (gate netlist at transistor level) with the schematic kick and
boost level shifters. The row allows no wrong or early output.

| Crossing | Run | Wrong or early outputs | EN to READY |
|---|---|---|---|
| ss_cold_hi | build/crossings/seq_por_ss_cold_hi | 0 | 12.50 us |
| ss_hot_lo | build/crossings/seq_por_ss_hot_lo | 0 | 12.50 us |
| ff_cold_hi | build/crossings/seq_por_ff_cold_hi | no figure | |
| ff_hot_lo | build/crossings/seq_por_ff_hot_lo | no figure | |
| ss_passives_bcs | build/crossings/seq_por_ss_passives_bcs | 0 | 12.50 us |
| ff_passives_wcs | build/crossings/seq_por_ff_passives_wcs | 0 | 12.50 us |

Both ff runs at the low-supply and cold crossings stopped with 'Timestep too small' on node en, the
sequencer's EN input behind its 1 kOhm source resistor, 0.5 ns into a rising clock edge:

| Crossing | Stopped at | Time step | EN rose at | Clock cycle after EN |
|---|---|---|---|---|
| ff_cold_hi | 18.0005 us | 1.25e-21 s | 10.0 us | 32 |
| ff_hot_lo | 12.2505 us | 1.25e-21 s | 10.0 us | 9 |

Up to the stop, every output was as expected. KICK and BOOST stayed below 0.2 mV before EN and rose
to 1.32 V after it, and READY had not risen. seq_por passed at ff_passives_wcs (ff, 3.6 V, 85 C).

### DC solutions of the started macro (states)

The bench forces NG and sweeps it up from 1.45 to 2.5 V and then down from 1.45 to 0 V, and counts
the zero crossings of the forcing current only after both sweeps. No crossing gave a count.

| Crossing | Run | Up sweep | Down sweep | Ended after |
|---|---|---|---|---|
| ss_cold_hi | build/crossings/states_ss_cold_hi | 1051 points | stopped at NG = 0.936 V | 6.5 min |
| ss_hot_lo | build/crossings/states_ss_hot_lo | 1051 points | time-out | 30 min |
| ff_cold_hi | build/crossings/states_ff_cold_hi | 1051 points | time-out | 30 min |
| ff_hot_lo | build/crossings/states_ff_hot_lo | 1051 points | time-out | 30 min |
| ss_passives_bcs | build/crossings/states_ss_passives_bcs | 1051 points | stopped at NG = 0.514 V | 25 min |
| ff_passives_wcs | build/crossings/states_ff_passives_wcs | time-out | | 30 min |

At ss_cold_hi and ss_passives_bcs a point of the down sweep failed every gmin and source step and the
transient operating point ('Transient op failed, timestep too small'), and the sweep stopped there
with 'Timestep too small' on q.xcore.x236, a unit of node C (the 256-unit leg) of the extracted
core. The solver reported a singular matrix on the dummy units x547 (ss_cold_hi) and x531
(ss_passives_bcs). After the stop, the deck's own count failed too ('vector solutions is not
available', 'RHS "solutions + 1" invalid'). The counter is made by `let` after the second sweep, in
that sweep's plot, and the loop reads the first sweep's plot first. At ff_cold_hi the down sweep needed gmin stepping at many points and fell back
three times to a transient operating point, which finished each time, before the time-out. At
ss_hot_lo and ff_hot_lo one point of the down sweep failed every gmin and source step, and its
transient operating point had not finished at the time-out. At ff_passives_wcs the up sweep itself
had not finished. These three runs logged 771 to 1344 warnings that the voltage across an rppd unit
of the extracted core (191 units named) exceeded the model's vmax. The solver also reported singular
matrices on wiring nodes of the extracted resistor array. The deck prints no progress, so the point
that each time-out reached is not known.

### Whole macro (wake)

Run once, at ff_cold_hi (build/crossings/wake_ff_cold_hi, extracted core, schematic sequencer, level
shifters, start-up and buffer). It stopped at 4.2253 us with 'Timestep too small' (time step 5e-21 s)
on q.xtop.xana.xcore.x646, a unit of node D (the 32-unit diode of the third leg) of the extracted
core. That is on a falling clock edge (4.225 us), 3.2 us after EN rose, within the 16 clock cycles
for which the sequencer holds KICK and BOOST high. At that moment VREF was 1.2556 V and the VDDA current 58.7 uA. None of the wake rows got
a figure. The bench's 4 ns step limit did not carry the run through this crossing.

## Open items

- states gave no count at any crossing: two runs stopped and four timed out.
- wake stopped at ff_cold_hi at 4.2253 us on a core unit of node D.
- seq_por stopped at ff_cold_hi (18.0005 us) and ff_hot_lo (12.2505 us) on node en.
- loop gave no phase margin at ff_passives_wcs: the operating point did not converge in 30 minutes.
