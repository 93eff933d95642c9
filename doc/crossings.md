# Crossings of the specification's ranges

The locked corners hold the macro at tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives and HBT
wcs) and ff_hot (ff, 3.6 V, 85 C, passives and HBT bcs). The six crossings below pair the other ends
of the specification's ranges; the level shifters also run at sf and fs. Each block's shortest bench
was run once at each of them, outside CI, by `make crossings-runs -j6` on 2026-12-26 on the circuits
of commit 5d0955c, with the trim's tap tree and shifters and the PTAT output (the drawn core with
its extraction with wire resistance, trim code 32, KICK low or no start-up). The wake bench ran at
every crossing of the whole macro, with a row judged only here: READY at least 2 us after VREF is
within 0.5 %. 36 of the 38 runs met their rows; wake at ss_hot_lo missed two rows and wake at
ff_hot_lo two, both on its VDDA current (section Misses), and they stay in as listed misses (signoff/pending).
The restart bench, added after a short EN low pulse at ss_hot_lo let READY rise before VREF had
settled, ran at the six crossings on 2026-12-27 and met both of its rows in all six runs.

| Crossing | MOS | VDDA | Temperature | res, cap, hbt | VDDD |
|---|---|---|---|---|---|
| ss_cold_hi | ss | 3.6 V | -40 C | wcs | 1.08 V |
| ss_hot_lo | ss | 3.0 V | 85 C | wcs | 1.08 V |
| ff_cold_hi | ff | 3.6 V | -40 C | bcs | 1.32 V |
| ff_hot_lo | ff | 3.0 V | 85 C | bcs | 1.32 V |
| ss_passives_bcs | ss | 3.0 V | -40 C | bcs | 1.08 V |
| ff_passives_wcs | ff | 3.6 V | 85 C | wcs | 1.32 V |
| sf_cold_hi (level shifters) | sf | 3.6 V | -40 C | typical | 1.08 V |
| fs_cold_hi (level shifters) | fs | 3.6 V | -40 C | typical | 1.08 V |

The four MOS crossings keep the passives and HBT of the locked corner with the same MOS process.

## How the runs are made

benches/crossings/needref_crossings.toml includes signoff/needref.toml and adds the eight corners and
three rows that are judged only here: kill_margin (mc.kill_margin at least 4, for mc's single run),
ready_margin_crossings (wake.ready_margin_us at least 2 us) and restart_ready_order_widths
(restart.ready_margin_us at least 0 with EN low for 5 ns, 50 ns, 0.2 us and 1 us). It lies outside signoff/, so CI does not
run it. Each run is

```
signoff sim benches/crossings/needref_crossings.toml BENCH --corner NAME --out build/crossings/BENCH_NAME
```

with `--samples 0` added for mc; the wake runs first, two runs at a time with `make crossings` (six at a
time, `make crossings-runs -j6`, for the runs below). Each run leaves what `signoff sim` printed, and
its exit status, in build/crossings/BENCH_NAME/sim.log. scripts/crossings_summary.py collects these
into build/crossings/summary.md and exits non-zero when a run failed or missed a row. A run is made
again only after its folder is removed.

nr_core is drawn, so every run that holds the core (states, mc, loop, wake) simulated its
extracted netlist (with wire resistance and the npn13G2 feeds, mk/pex.mk),
with the pre-regulator, start-up, buffer, level shifters and sequencer as schematics.
seq_por holds only the sequencer's gate netlist at transistor level and the level shifters, both
schematic. Note that signoff's row lines read "met on the schematic" also for the runs with the
extracted core.

## Results

Every figure below is from build/crossings/BENCH_CROSSING/sim.log of that run.

### Whole macro (wake)

| Crossing | VREF | EN to VREF within 0.5 % | READY after that (at least 2 us) | Highest VREF | Kill margin | VQ least after start | VDDA current | VREF move at the TRIM edge (at most 0.1 mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hi | 1.2252 V | 6.24 us | 6.11 us | 1.2311 V | 34.3 | 2.46 V | 34.6 uA | 0.096 mV |
| ss_hot_lo | 1.2262 V | 11.41 us | 0.94 us | 1.2262 V | 38.6 | 2.20 V | 50.6 uA | 0.223 mV |
| ff_cold_hi | 1.2176 V | 7.97 us | 4.38 us | 1.2357 V | 35.0 | 2.31 V | 42.3 uA | 0.024 mV |
| ff_hot_lo | 1.2142 V | 9.62 us | 2.73 us | 1.2142 V | 39.3 | 2.07 V | 61.5 uA | 0.044 mV |
| ss_passives_bcs | 1.2175 V | 6.14 us | 6.21 us | 1.2206 V | 37.7 | 2.48 V | 40.5 uA | 0.020 mV |
| ff_passives_wcs | 1.2262 V | 9.30 us | 3.05 us | 1.2262 V | 36.7 | 2.03 V | 51.8 uA | 0.028 mV |

### Start-up from zero (mc, KICK low, one run)

| Crossing | VREF | kill_margin (at least 4) | Leg current | Injection after start |
|---|---|---|---|---|
| ss_cold_hi | 1.2252 V | 34.3 | 2.130 uA | 1.9e-35 nA |
| ss_hot_lo | 1.2261 V | 38.6 | 3.283 uA | 8.5e-20 nA |
| ff_cold_hi | 1.2176 V | 35.0 | 2.581 uA | 8.8e-32 nA |
| ff_hot_lo | 1.2142 V | 39.3 | 3.983 uA | 1.4e-17 nA |
| ss_passives_bcs | 1.2175 V | 37.7 | 2.581 uA | 1.0e-35 nA |
| ff_passives_wcs | 1.2262 V | 36.7 | 3.283 uA | 2.4e-17 nA |

### Buffer phase margin (loop)

| Crossing | Margin, normal / boost | Unity-gain frequency, normal / boost | VREF at the operating point |
|---|---|---|---|
| ss_cold_hi | 89.2 / 109.5 deg | 0.527 / 1.378 MHz | 1.2251 to 1.2252 V |
| ss_hot_lo | 90.5 / 110.0 deg | 0.511 / 1.319 MHz | 1.2258 to 1.2262 V |
| ff_cold_hi | 85.0 / 103.3 deg | 0.725 / 1.748 MHz | 1.2175 to 1.2176 V |
| ff_hot_lo | 86.3 / 103.5 deg | 0.702 / 1.655 MHz | 1.2135 to 1.2142 V |
| ss_passives_bcs | 85.0 / 102.8 deg | 0.696 / 1.652 MHz | 1.2174 to 1.2176 V |
| ff_passives_wcs | 90.6 / 110.6 deg | 0.532 / 1.399 MHz | 1.2257 to 1.2262 V |

### False states (states)

| Crossing | VREF at -40 C and 85 C, from both start states |
|---|---|
| ss_cold_hi | 1.2252 to 1.2262 V |
| ss_hot_lo | 1.2252 to 1.2262 V |
| ff_cold_hi | 1.2142 to 1.2176 V |
| ff_hot_lo | 1.2142 to 1.2176 V |
| ss_passives_bcs | 1.2142 to 1.2176 V |
| ff_passives_wcs | 1.2252 to 1.2262 V |

### Sequencer power-on (seq_por)

| Crossing | ready_early | READY after EN | trim_idle / trim_open |
|---|---|---|---|
| ss_cold_hi | 0 | 12.50 us | 32 / 53 |
| ss_hot_lo | 0 | 12.50 us | 32 / 53 |
| ff_cold_hi | 0 | 12.50 us | 32 / 53 |
| ff_hot_lo | 0 | 12.50 us | 32 / 53 |
| ss_passives_bcs | 0 | 12.50 us | 32 / 53 |
| ff_passives_wcs | 0 | 12.50 us | 32 / 53 |

### Level shifter (ls_cross)

| Crossing | Output rise | Output fall |
|---|---|---|
| ss_cold_hi | 18.6 ns | 1.25 ns |
| ss_hot_lo | 33.8 ns | 1.24 ns |
| ff_cold_hi | 13.7 ns | 0.41 ns |
| ff_hot_lo | 25.0 ns | 0.43 ns |
| ss_passives_bcs | 20.0 ns | 1.05 ns |
| ff_passives_wcs | 23.3 ns | 0.50 ns |
| sf_cold_hi | 15.6 ns | 0.97 ns |
| fs_cold_hi | 16.5 ns | 0.86 ns |

### Restart after a short power-down (restart)

Run on 2026-12-27 on the circuits of commit c373daf, with VQ drained through the clamps of PG, PC
and M1 and the start-up's injector nodes loaded (`signoff sim
benches/crossings/needref_crossings.toml restart --corner NAME -j 8`, one run
for each EN-low time of rows restart_ready_order and restart_ready_order_widths: 5 ns, 20 ns, 50 ns,
0.2 us and 1 us). nr_analog wakes, EN falls 20 us later and returns 20 ns before a clock edge, and
READY's shortest count lies 12.25 us after EN's return. The last column comes from the same runs'
first wake-up, read by the same rule against the value before the fall (scratch script).

| Crossing | VREF before the fall | EN's return to VREF within 0.5 % | READY after that, least (at least 0) | EN to VREF within 0.5 % from a cold supply |
|---|---|---|---|---|
| ss_cold_hi | 1.2252 V | 9.65 to 9.86 us | 2.39 us | 6.24 us |
| ss_hot_lo | 1.2261 V | 11.00 to 11.12 us | 1.13 us | 11.41 us |
| ff_cold_hi | 1.2176 V | 8.16 to 8.21 us | 4.04 us | 7.97 us |
| ff_hot_lo | 1.2142 V | 9.48 to 9.50 us | 2.75 us | 9.61 us |
| ss_passives_bcs | 1.2175 V | 7.78 to 8.09 us | 4.16 us | 6.16 us |
| ff_passives_wcs | 1.2262 V | 8.16 to 8.30 us | 3.95 us | 9.27 us |

Before that change the same bench at ss_hot_lo read 13.66, 13.40, 12.82, 11.24 and 10.61 us after
5 ns, 20 ns, 50 ns, 0.2 us and 1 us low, READY up to 1.41 us before VREF (design notes). The other
benches above never let EN fall after a run, where the switches act, so they were not run again
after that change. Nor were they after the start-up's injector loads of c373daf, which touch every
start-up: at tt the wake bench read VREF within 0.5 % 7.37 us after EN against 7.38 us in the CI run
of 9717d91 (design notes).

## Misses

- wake at ss_hot_lo (ss, 3.0 V, 85 C): READY 0.94 us after VREF is within 0.5 % (row
  ready_margin_crossings, at least 2 us; 2.81 us in the runs of fb2e234, before the trim), with
  EN to VREF 11.41 us against 9.54 us then; the specification's own row ready_order (at least 0)
  holds. A copy of the run that also wrote INP, VBG, VQ and NG (2026-12-26) shows INP following VBG
  27 mV below it all the way, so the tap tree does not hold VREF back: VBG itself stays near 0.1 V
  until the start-up has NG up at about 4 us, and then approaches its end with a time constant of
  about 1.7 us (1.0539 V at 10 us, 1.0663 V at 12 us, 1.0708 V at 18 us), with VQ creeping alike.
  Not repaired.
- wake at ss_hot_lo: trim_move 0.223 mV (at most 0.1). The held code stays 32 (trim_held), and VREF
  still moves by 0.16 mV on its own from 18 to 26 us: the row's figure is the largest distance over
  the 8 us after the TRIM edge from VREF's mean over the 1 us before, so it holds VREF's own last
  settling, which at this crossing exceeds the limit.
- wake at ff_hot_lo (ff, 3.0 V, 85 C): VDDA current 61.5 uA after the wake-up. The specification
  bounds it at 60 uA at tt (47.4 uA there) and the trim plan's row at 55 uA at tt, and the
  crossings configuration judges both rows at every crossing; the locked ff_hot corner (3.6 V,
  85 C) reads 62.4 uA in the CI run of 5d0955c, where neither row is judged.

## Earlier state

The runs of 2026-12-26 on commits fb2e234 (wake) and f3e6354 (the others), before the trim and the
PTAT output, met all 38 of their rows; among them READY 2.81 us after VREF at ss_hot_lo.

The runs of 2026-12-25 on commit c26c380 (capacitance-only core, before the repairs) met all 33
of their rows; wake then ran at ff_cold_hi only.


A first pass on 2026-12-25, before the pre-regulated supply, the buffer and start-up changes and
the level shifters' DC paths, stopped or timed out in states at every crossing, in wake at
ff_cold_hi, in seq_por at ff_cold_hi and ff_hot_lo and in loop at ff_passives_wcs. A second pass
with the buffer, start-up and level-shifter changes but before the pre-regulated supply met every
row in all 33 runs. loop at ss_cold_hi had failed its operating point without node hints before the
buffer change, and with the psrr bench's node hints after it; the bench keeps none.
