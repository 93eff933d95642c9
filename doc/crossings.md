# Crossings of the specification's ranges

The locked corners hold the macro at tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives and HBT
wcs) and ff_hot (ff, 3.6 V, 85 C, passives and HBT bcs). The six crossings below pair the other ends
of the specification's ranges; the level shifters also run at sf and fs. Each block's shortest bench
was run once at each of them, outside CI, by `make crossings` on 2026-12-26: the wake runs on the
circuits of commit fb2e234, the others on those of f3e6354, which differ only in the kick injector's
supply and hold KICK low or no start-up (the drawn core with its extraction with wire resistance, the start-up's kill at twice
the sense leg and its kick supply doubled, the pre-regulator's halved source and power-down clamps).
The wake bench ran at every crossing of the whole macro, with a row judged only here: READY at least
2 us after VREF is within 0.5 %. All 38 runs ended and met their rows; the first pass of the wake
runs, before the kick supply was doubled, missed that row at ss_hot_lo (1.34 us, doc/design-notes.md).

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
two rows that are judged only here: kill_margin (mc.kill_margin at least 4, for mc's single run) and
ready_margin_crossings (wake.ready_margin_us at least 2 us). It lies outside signoff/, so CI does not
run it. Each run is

```
signoff sim benches/crossings/needref_crossings.toml BENCH --corner NAME --out build/crossings/BENCH_NAME
```

with `--samples 0` added for mc; the wake runs first, four runs at a time (`make -j4 crossings-runs`). Each run leaves what `signoff sim` printed, and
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

| Crossing | VREF | EN to VREF within 0.5 % | READY after that (at least 2 us) | Highest VREF | Kill margin | VQ least after start | VDDA current |
|---|---|---|---|---|---|---|---|
| ss_cold_hi | 1.2258 V | 7.78 us | 4.57 us | 1.2323 V | 36.5 | 2.44 V | 32.0 uA |
| ss_hot_lo | 1.2274 V | 9.54 us | 2.81 us | 1.2274 V | 41.1 | 2.09 V | 46.6 uA |
| ff_cold_hi | 1.2175 V | 7.32 us | 5.03 us | 1.2421 V | 37.3 | 2.28 V | 39.1 uA |
| ff_hot_lo | 1.2145 V | 8.10 us | 4.25 us | 1.2145 V | 41.9 | 1.95 V | 56.7 uA |
| ss_passives_bcs | 1.2175 V | 5.37 us | 6.98 us | 1.2232 V | 39.8 | 2.49 V | 37.3 uA |
| ff_passives_wcs | 1.2274 V | 7.63 us | 4.72 us | 1.2274 V | 39.3 | 2.06 V | 47.8 uA |

### Start-up from zero (mc, KICK low, one run)

| Crossing | VREF | kill_margin (at least 4) | Leg current | Injection after start |
|---|---|---|---|---|
| ss_cold_hi | 1.2258 V | 36.5 | 2.130 uA | 1.8e-35 nA |
| ss_hot_lo | 1.2274 V | 41.1 | 3.283 uA | 8.1e-20 nA |
| ff_cold_hi | 1.2175 V | 37.3 | 2.581 uA | 8.3e-32 nA |
| ff_hot_lo | 1.2145 V | 41.9 | 3.983 uA | 1.3e-17 nA |
| ss_passives_bcs | 1.2175 V | 39.8 | 2.581 uA | 9.6e-36 nA |
| ff_passives_wcs | 1.2274 V | 39.3 | 3.283 uA | 2.2e-17 nA |

### Buffer phase margin (loop)

| Crossing | Margin, normal / boost | Unity-gain frequency, normal / boost | VREF at the operating point |
|---|---|---|---|
| ss_cold_hi | 89.3 / 109.8 deg | 0.527 / 1.376 MHz | 1.2256 to 1.2257 V |
| ss_hot_lo | 90.6 / 110.5 deg | 0.513 / 1.331 MHz | 1.2270 to 1.2274 V |
| ff_cold_hi | 85.0 / 103.7 deg | 0.723 / 1.744 MHz | 1.2174 to 1.2175 V |
| ff_hot_lo | 86.4 / 104.2 deg | 0.704 / 1.673 MHz | 1.2139 to 1.2145 V |
| ss_passives_bcs | 85.0 / 103.1 deg | 0.695 / 1.648 MHz | 1.2173 to 1.2175 V |
| ff_passives_wcs | 90.8 / 111.2 deg | 0.533 / 1.416 MHz | 1.2269 to 1.2274 V |

### False states (states)

| Crossing | VREF at -40 C and 85 C, from both start states |
|---|---|
| ss_cold_hi | 1.2257 to 1.2257 V |
| ss_hot_lo | 1.2257 to 1.2257 V |
| ff_cold_hi | 1.2175 to 1.2175 V |
| ff_hot_lo | 1.2175 to 1.2175 V |
| ss_passives_bcs | 1.2175 to 1.2175 V |
| ff_passives_wcs | 1.2257 to 1.2257 V |

### Sequencer power-on (seq_por)

| Crossing | ready_early | READY after EN |
|---|---|---|
| ss_cold_hi | 0 | 12.50 us |
| ss_hot_lo | 0 | 12.50 us |
| ff_cold_hi | 0 | 12.50 us |
| ff_hot_lo | 0 | 12.50 us |
| ss_passives_bcs | 0 | 12.50 us |
| ff_passives_wcs | 0 | 12.50 us |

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

## Earlier state

The runs of 2026-12-25 on commit c26c380 (capacitance-only core, before the repairs) met all 33
of their rows; wake then ran at ff_cold_hi only.


A first pass on 2026-12-25, before the pre-regulated supply, the buffer and start-up changes and
the level shifters' DC paths, stopped or timed out in states at every crossing, in wake at
ff_cold_hi, in seq_por at ff_cold_hi and ff_hot_lo and in loop at ff_passives_wcs. A second pass
with the buffer, start-up and level-shifter changes but before the pre-regulated supply met every
row in all 33 runs. loop at ss_cold_hi had failed its operating point without node hints before the
buffer change, and with the psrr bench's node hints after it; the bench keeps none.
