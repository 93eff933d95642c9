# Crossings of the specification's ranges

The locked corners hold the macro at tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives and HBT
wcs) and ff_hot (ff, 3.6 V, 85 C, passives and HBT bcs). The six crossings below pair the other ends
of the specification's ranges; the level shifters also run at sf and fs. Each block's shortest bench
was run once at each of them, outside CI, by `make crossings` on 2026-12-25, on the circuits of
commit c26c380 (pre-regulated core supply, resized buffer, current-limited start-up injectors,
level shifters with DC paths on REF and M); seq_por and ls_cross ran before the pre-regulator was
merged, and hold neither it nor the core. The runs used ngspice's sparse solver, before KLU was set
for every simulation. All 33 runs ended and met their rows.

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
one row that is judged only here: kill_margin (mc.kill_margin at least 4, for mc's single run). It lies
outside signoff/, so CI does not run it. Each run is

```
signoff sim benches/crossings/needref_crossings.toml BENCH --corner NAME --out build/crossings/BENCH_NAME
```

with `--samples 0` added for mc, two runs at a time. Each run leaves what `signoff sim` printed, and
its exit status, in build/crossings/BENCH_NAME/sim.log. scripts/crossings_summary.py collects these
into build/crossings/summary.md and exits non-zero when a run failed or missed a row. A run is made
again only after its folder is removed.

nr_core is drawn, so every run that holds the core (states, mc, loop, wake) simulated its
extracted netlist (capacitance only, rppd bodies on their resistors' ends, scripts/pex_rbody.py),
with the pre-regulator, start-up, buffer, level shifters and sequencer as schematics.
seq_por holds only the sequencer's gate netlist at transistor level and the level shifters, both
schematic. Note that signoff's row lines read "met on the schematic" also for the runs with the
extracted core.

## Results

Every figure below is from build/crossings/BENCH_CROSSING/sim.log of that run.

### Start-up from zero (mc, KICK low, one run)

VREF and the leg current averaged over 23 to 25 us; the specification's VREF range is 1.15 to 1.30 V.
The injection after start (inject_na) was below 1e-17 nA at every crossing.

| Crossing | VREF | kill_margin (at least 4) | Leg current |
|---|---|---|---|
| ss_cold_hi | 1.2260 V | 144.8 | 2.141 uA |
| ss_hot_lo | 1.2279 V | 163.7 | 3.303 uA |
| ff_cold_hi | 1.2179 V | 147.5 | 2.599 uA |
| ff_hot_lo | 1.2151 V | 166.6 | 4.012 uA |
| ss_passives_bcs | 1.2178 V | 156.1 | 2.599 uA |
| ff_passives_wcs | 1.2279 V | 157.1 | 3.303 uA |

### Buffer phase margin (loop)

Operating point from a start-up from zero; 10 pF cap_cmim load; the limit is 60 deg.

| Crossing | Margin, normal / boost | Unity-gain frequency, normal / boost | VREF at the operating point |
|---|---|---|---|
| ss_cold_hi | 89.3 / 109.9 deg | 0.529 / 1.386 MHz | 1.2259 to 1.2260 V |
| ss_hot_lo | 90.7 / 110.7 deg | 0.515 / 1.341 MHz | 1.2275 to 1.2279 V |
| ff_cold_hi | 85.1 / 103.9 deg | 0.728 / 1.757 MHz | 1.2177 to 1.2179 V |
| ff_hot_lo | 86.6 / 104.3 deg | 0.709 / 1.686 MHz | 1.2145 to 1.2151 V |
| ss_passives_bcs | 85.1 / 103.2 deg | 0.699 / 1.660 MHz | 1.2177 to 1.2179 V |
| ff_passives_wcs | 90.9 / 111.3 deg | 0.536 / 1.427 MHz | 1.2274 to 1.2279 V |

### False states (states)

The row false_states carries its own temperatures (-40 and 85 C), so each crossing's run takes its
MOS, supply and passives at both temperatures. Both runs start from VBG held at 2.0 V and at about
0.9 V, and must end with VREF in 1.15 to 1.30 V.

| Crossing | VREF at -40 C | VREF at 85 C |
|---|---|---|
| ss_cold_hi | 1.2260 V | 1.2279 V |
| ss_hot_lo | 1.2260 V | 1.2279 V |
| ff_cold_hi | 1.2179 V | 1.2151 V |
| ff_hot_lo | 1.2179 V | 1.2151 V |
| ss_passives_bcs | 1.2179 V | 1.2151 V |
| ff_passives_wcs | 1.2260 V | 1.2279 V |

### Sequencer power-on (seq_por)

Schematic sequencer (gate netlist at transistor level) with the three level shifters. The row allows
no wrong or early output; READY rose 12.50 us after EN at every crossing, and ready_early was 0.

### Level shifter (ls_cross)

The shifter follows its input through 1 kOhm with 1 ns edges (flips = 1 at every crossing).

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

### Whole macro (wake)

Run once, at ff_cold_hi, where an earlier state stopped (build/crossings/wake_ff_cold_hi): VREF
1.2179 V, within 0.5 % 7.64 us after EN, READY 4.71 us after that, kill margin 147.5, highest VREF
1.2345 V, VDDA current 39.4 uA. The same crossing is kept in CI as row vref_ff_cold.

## Earlier state

A first pass on 2026-12-25, before the pre-regulated supply, the buffer and start-up changes and
the level shifters' DC paths, stopped or timed out in states at every crossing, in wake at
ff_cold_hi, in seq_por at ff_cold_hi and ff_hot_lo and in loop at ff_passives_wcs. A second pass
with the buffer, start-up and level-shifter changes but before the pre-regulated supply met every
row in all 33 runs. loop at ss_cold_hi had failed its operating point without node hints before the
buffer change, and with the psrr bench's node hints after it; the bench keeps none.
