# NeedRef datasheet

NeedRef is a power-gated bandgap voltage reference hard macro on IHP SG13G2 for the column ADCs of
an image sensor. From a 3.0 to 3.6 V analog supply it drives about 1.22 V into the ADCs' 10 pF
reference load, untrimmed, over -40 to 85 C, and keeps the readout logic's supply noise out of VREF.
A pin, EN, powers it down to a few nA and wakes it to a known state; a small sequencer on the 1.2 V
logic supply kicks the start-up, boosts the buffer while VREF settles, and raises READY a fixed
count of clock cycles later. Power-down draws a few nA only with VDDA in range. With VDDD up and
VDDA off, the VDDD-loss detector of each VDDA level shifter conducts from VDDD into VDDA through its
pMOS's source-well diode and lifts an unpowered VDDA rail.

Every figure below names the run that made it and its source:

- **schematic, core extracted**: ngspice on the whole macro (or on nr_analog, its analog part) with
  the drawn core's extracted netlist and every other block as its schematic with estimated wire
  loads. The core's netlist is build/extracted/nr_core_rbody.spice (`make pex`): signoff's Magic
  extraction with wire resistance (parasitics "rc"), plus the resistance of the npn13G2 feeds A, C,
  D and E5, which Magic leaves as single nodes, from scripts/pex_feeds.py. signoff's own reports
  label these runs "schematic", after the blocks that are not drawn.
- **extracted core, other blocks schematic**: the same netlist, from the drawn core's own
  configuration (signoff/nr_core.toml).
- **model**: the Verilog-A model (model/needref.va) with the parameters fitted at that corner.
- **RTL**, **gate netlist**, **routed layout**: the sequencer in Icarus, and through the kit's stock
  OpenROAD flow.

No figure here is measured on silicon. Runs dated 2026-12-27 were made for this datasheet from the
present circuits; a figure from an earlier run says so.

## Block diagram

```
   VDDD (1.2 V) domain            :  VDDA (3.0 to 3.6 V) domain
                                  :
   EN ----+---------------------> nr_ls ---- EN_HV/ENB_HV ---> every analog block (power-down)
          v                       :
   CLK -> nr_seq -- KICK -------> nr_ls ---- KICK_HV --> nr_startup --(into NG)--+
  (4 MHz)  |  ^ -- BOOST ------> nr_ls ---- BOOST_HV -----------------------+   |
           |  |                   :                                         v   v
   TRIM[5:0] -+ (nr_trimin: pulls):         nr_core -- INP (tap of L R) --> nr_buffer --> VREF
           |    -- TQ[5:0] ---> 6 x nr_lsq on VQ --> tap tree ^ (gain 1.175)          |
           +--> READY             :          -- IBUF (3 uA) -------^               10 pF cap_cmim
                                  :          -- PG, PC --> nr_ptat --> IPTAT (sinks about 3 uA)
                                  :            ^ VQ (about 2.5 V), also to nr_startup, nr_ptat, 6 x nr_lsq
                                  :  VDDA -> nr_prereg <-- NG (leg current copy)
```

nr_core is an op-amp-free self-biased bandgap of npn13G2 units and rppd resistors, with the trim's
64 taps on its L R string and their switch tree; nr_prereg makes the quiet supply VQ for the core,
its start-up, nr_ptat and the trim's shifters; nr_buffer is a Miller two-stage amplifier with a gain
of 1 + 7/40; nr_ls are three level shifters from VDDD to VDDA and nr_lsq six from VDDD to VQ;
nr_ptat is the PTAT current output; nr_trimin holds the TRIM pins' pulls; nr_seq is the sequencer
(rtl/nr_seq.sv), which also holds the trim code. README.md describes each block.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 3.0 to 3.6 V; VSSA is the substrate tie |
| VDDD, VSSD | supply | logic | 1.2 V +-10 %; VSSD joins VSSA outside the macro |
| EN | input | logic | high: run; low: power-down, every gate and VREF clamped, sequencer in reset |
| CLK | input | logic | 4 MHz clock |
| READY | output | logic | high 48 clock cycles after EN is synchronized, low whenever EN is low |
| VREF | output | analog | about 1.22 V into a 10 pF cap_cmim load |
| TRIM0 to TRIM5 | input | logic | trim code, TRIM5 its most significant bit; taken at EN's synchronized rise, held until EN falls; open pins read as code 32 (TRIM5 pulled up, TRIM0 to TRIM4 pulled down, about 0.1 uA against a driver at tt) |
| IPTAT | output | analog | sinks about 3 uA at 27 C, proportional to absolute temperature, from 0.5 V to VDDA; none with EN low |

## Operating conditions

| Condition | Range |
|---|---|
| VDDA | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| VREF load | 10 pF (cap_cmim); the benches drive no dc load |
| CLK | 4 MHz, driven through 1 kOhm with 1 ns edges in the benches |
| Corners signed off | tt (27 C, 3.3 V, VDDD 1.2 V), ss_cold (ss, -40 C, 3.0 V, VDDD 1.08 V), ff_hot (ff, 85 C, 3.6 V, VDDD 1.32 V); passives typical at tt, wcs at ss, bcs at ff |

Six further crossings of these ranges (ss and ff at both temperatures and both supplies, and the
passives against the MOS corner), and sf and fs for the level shifters, are run outside CI by
`make crossings`; doc/crossings.md records them with the run that made them (2026-12-26, commit
5d0955c; the restart bench 2026-12-27, commit c373daf). At ss, 3.0 V, 85 C READY comes 0.94 us after VREF settles, short of the project's 2 us
margin (the specification asks for no margin), and at ff, 3.0 V, 85 C the VDDA current is 61.5 uA.

## EN and READY

- EN may rise only once VDDA is within range, and must be held low until at least 1 us after VDDD
  has reached 90 % of its value (row seq_por checks this on the gate netlist at transistor level).
  EN low is the sequencer's only reset.
- Power-down draws a few nA only with VDDA in range (row pd_current). VDDD may come up before
  VDDA, but with VDDD up and VDDA off, the VDDD-loss detector of each of the three VDDA level
  shifters (nr_ls) conducts from VDDD into VDDA through its pMOS's source-well diode and lifts an
  unpowered VDDA rail. The six shifters of the trim code (nr_lsq) have no such detector. The
  project's benches run only the other order, VDDA up with VDDD at 0 or falling.
- After EN rises, the sequencer synchronizes it in two flops, then holds KICK and BOOST high for 16
  clock cycles (4 us) and raises READY at 48 cycles: 12.35 us after EN at 4 MHz (wake bench of
  the CI run of 2026-12-27, schematic, core extracted).
- READY counts clock cycles and does not watch VDDA. With VDDA in range before EN rises, VREF is
  within 0.5 % of its final value before READY rises: 4.13 to 4.97 us before it in the same run, and
  row ready_order in the table below holds it at every corner. If VDDA dips or ramps while EN is
  high, READY stays high although VREF is not valid: drop EN for such events. Row dip_recovery
  holds VREF's return within 0.5 % to 20 us after VDDA recrosses 3.0 V from a dip to 0.9 or 1.2 V
  for 20 us with EN high (benches/dip.sp; figures in the table below).
- After a power-down of any length the mirror is off when EN returns, as after a cold supply: with
  EN low, VQ drains through the clamps of the mirror's gates, which follow it down. Row
  restart_ready_order holds READY at its shortest count (49 clock periods, 12.25 us after EN
  returns just before a clock edge) after VREF is within 0.5 % of its value before the fall, with EN
  low for 20 ns after a settled wake-up (benches/restart.sp, nr_analog with KICK and BOOST driven as
  the sequencer drives them; figures in the table below). With EN low for 5 ns to 1 us, VREF settled
  7.78 to 11.12 us after EN returned at the six crossings and READY came 1.13 us or more after it,
  least at ss, 3.0 V, 85 C, where a wake-up from a cold supply takes 11.41 us (crossing runs of
  2026-12-27, doc/crossings.md). At -40 C a restart after a settled run takes longer than a wake-up
  from a cold supply (9.65 to 9.86 against 6.24 us at ss, 3.6 V, -40 C): part of VBG's level stays
  on the buffer's input capacitor through power-down, returns to the string at the next enable and
  makes VREF overshoot. The model bench's EN pulses, EN low for 0.5 and 2 us during the kick,
  settled 6.50 us after EN returned at tt (7.38 us from cold), 6.84 us at ss_cold (7.81 us) and
  8.03 us at ff_hot (8.22 us) (`make model-params` of 2026-12-27, nr_analog, core extracted).
- While CLK is stopped the sequencer holds its outputs; READY's count resumes with the clock. EN low
  clears every output at once, with or without a clock.
- If VDDD is lost while EN is high, the level shifters pull EN_HV, KICK_HV and BOOST_HV low within
  1 us of VDDD reaching 0 V, and the macro returns to its power-down current (rows ls_vddd_loss,
  ls_vddd_loss_time and ls_vddd_loss_current).
- EN falling clamps the inner nodes of the core, the pre-regulator and the start-up, and VREF.
  benches/pd.sp wakes the macro, powers it down again and prints each clamped node's least value
  after the fall (row pd_clamp_low, at least -0.1 V) and its largest distance from its clamp's rail
  7 to 12 us after the fall (row pd_clamp_float, at most 10 mV). The buffer's inner nodes are not
  in that list. Their figures are in the table below.

## Trim

The trim takes the buffer's input from one of 64 taps of the core's L R string (VBE3 + k I R), so it
moves the PTAT term and corrects VREF's value and its slope together. Code 32 is the untrimmed tap.
The code is read from TRIM[5:0] at the clock edge at which EN's synchronizer first passes EN and held
until EN falls; a TRIM pin that moves or floats while EN is high changes nothing. Open pins give
code 32 at the next enable.

Procedure, at 27 C with the macro awake at code 32: measure VREF; program
code = 32 + round((1.2208 V - VREF) / 0.865 mV), clipped to 0 to 63; enable again and measure VREF
(the check): where it lies more than half a step (0.43 mV) from 1.2208 V, move the code by
round((1.2208 V - VREF) / 0.865 mV). The 27 C aim lies 0.80 mV above 1.220 V so that the typical
curve from -40 to 85 C (untrimmed at tt 1218.68 to 1220.81 mV, 1220.55 mV at 27 C; tempco bench,
extracted core, 2026-12-26) centres on 1.220 V.

Code table at tt, 27 C (trim bench, `signoff sim signoff/needref.toml trim --corner tt`,
2026-12-26, commit 87bba8e; whole macro with the core extracted; VREF at every code from the
macro at codes 0, 32 and 63 and the held core's INP through the drawn tree):

| Code | 0 | 8 | 16 | 24 | 31 | 32 | 40 | 48 | 56 | 63 |
|---|---|---|---|---|---|---|---|---|---|---|
| VREF, mV | 1192.86 | 1199.77 | 1206.70 | 1213.63 | 1219.68 | 1220.54 | 1227.48 | 1234.39 | 1241.32 | 1247.37 |

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Range, code 32 less code 0, 27 C | at least 26 mV | 27.69 mV | 27.35 mV | 28.09 mV | trim bench, core extracted |
| Range, code 63 less code 32, 27 C | at least 26 mV | 26.83 mV | 26.51 mV | 27.22 mV | trim bench, core extracted |
| Step, every code, 27 C and the corner's temperature | 0.6 to 1.1 mV | 0.862 to 0.884 mV | 0.656 to 0.872 mV | 0.874 to 1.076 mV | trim bench, core extracted |
| VREF at code 32, 27 C | | 1220.55 mV | 1226.75 mV | 1216.86 mV | trim bench, core extracted |
| Code nearest the aim (1.2208 V), 27 C, and VREF there | | 32, 1220.55 mV | 25, 1220.78 mV | 36, 1220.37 mV | trim bench, core extracted |
| Trimmed VREF from -40 to 85 C, largest distance from 1.220 V | at most 0.25 % | 0.108 % | 0.080 % | 0.131 % | trim bench, core extracted |

The range is judged at 27 C, where the trim is set: the step is proportional to absolute
temperature (0.656 mV at -40 C, 1.076 mV at 85 C), so no step size meets 26 mV at -40 C and 1.1 mV at
85 C together. Mismatch (30 fixed-seed samples at tt, each trimmed by the procedure; rows trim_sigma
and trim_tempco_mc): trimmed VREF at 27 C 1220.39 to 1221.15 mV, sigma 0.245 mV (at most 0.5); the
check moved the code of 1 of the 30 samples by one; trimmed VREF at -40, 27 and 85 C within 0.065
to 0.207 % of 1.220 V (sample 18 the worst: code 26, 1221.53, 1220.39 and 1217.47 mV at -40, 27
and 85 C). TRIM edge while EN is high (trim_move): VREF moves 0.010, 0.083 and 0.013 mV at
tt, ss_cold and ff_hot. (CI run of commit 687d3cc, 2026-12-27. The mismatch samples are drawn in the
order of the netlist's devices, which the start-up's added capacitors and each build's extraction
of the core change, so they differ from those of earlier runs.)

## PTAT output

IPTAT sinks a copy of the core's leg current, VT ln 8 / R, through a cascoded nMOS mirror, for the
column amplifiers' bias (CI run of commit 687d3cc, whole macro, core extracted, pin at 1.5 V):

| Figure | Limit | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|---|
| IPTAT at 27 C | 2.5 to 3.5 uA at tt | 3.020 uA | | | iptat_typ |
| IPTAT(T)/IPTAT(27 C) against T/300.15 K, -40 to 85 C | within 5 % | -0.367 % | -0.339 % | -0.386 % | iptat_ptat |
| Change with the pin from 0.5 V to VDDA | at most 1 % | 0.0070 % | 0.0007 % | 0.0173 % | iptat_compliance |
| VREF move, pin shorted to VSSA or VDDA or open | within 1 mV | -0.103 to 0.191 mV | -0.085 to 0.166 mV | -0.104 to 0.195 mV | iptat_pin_vref |
| Mismatch, sigma/mean of 30 samples | at most 2 % | 1.28 % | | | iptat_mismatch |
| IPTAT with EN low | at most 1 nA | 0.00005 nA | 0.0015 nA | 0.0066 nA | trim_iptat_pd |
| Active VDDA current, IPTAT sinking | at most 55 uA at tt | 47.36 uA | | | trim_active_current |

![IPTAT against temperature](iptat.png)

`make plot-iptat`: IPTAT against temperature at tt from the model bench's block runs (whole macro,
core extracted) with the model's fit and T / 300.15 K scaled to 27 C.

## Electrical characteristics

Figures from the CI run of 2026-12-27 on a clean clone of commit 687d3cc (`.ci/run`: `signoff run` on signoff/needref.toml, SIGNOFF OPEN with only psrr_min failing, which the pending list holds; on signoff/needref_noise.toml and signoff/nr_core.toml, both SIGNOFF PASS).

| Row | What | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| vref_typ | Vref after wake-up, whole macro, typical corner | at least 1.15 and at most 1.3 V | 1.2206 |  |  | schematic, core extracted |
| vref | Vref after wake-up, whole macro, every corner | at least 1.15 and at most 1.3 V | 1.2206 | 1.2251 | 1.2142 | schematic, core extracted |
| tempco | box-method temperature coefficient of Vref, -40 to 85 C | at most 60 ppm/C | 13.983 | 10.408 | 22.784 | schematic, core extracted |
| vref_sigma | sigma of Vref, fixed-seed mismatch run of core and buffer | at most 10 mV | 5.7877 |  |  | schematic, core extracted |
| supply_step | peak Vref movement for a 100 mV analog-supply step with 1 ns edges | at most 5 mV | 0.29326 | 0.32493 | 0.30996 | schematic, core extracted |
| active_current | active analog supply current | at most 60 uA | 47.356 |  |  | schematic, core extracted |
| pd_current | power-down analog supply current | at most 100 nA |  |  | 3.3424 | schematic, core extracted |
| wake_vref | EN rising to Vref within 0.5 % of final, supply in range | at most 20 us | 7.3675 | 7.8315 | 8.19 | schematic, core extracted |
| wake_ready | EN rising to READY high, supply in range | at most 20 us | 12.35 | 12.35 | 12.35 | schematic, core extracted |
| ready_order | READY rises no earlier than Vref is within 0.5 % (t_ready - t_vref) | at least 0 us | 4.9827 | 4.519 | 4.1602 | schematic, core extracted |
| ramp_startup | EN high, supply ramped from a zero state: supply crossing 3.0 V to Vref within 0.5 % | at most 20 us | 0 to 12.244 | 0 to 15.159 | 0 to 12.385 | schematic, core extracted |
| buffer_pm | buffer loop phase margin with the 10 pF cap_cmim load, normal and boost bias | at least 60 deg | 88.414 to 107.46 | 89.131 to 109.31 | 86.391 to 103.64 | schematic, core extracted |
| model_vref | Verilog-A model against the transistors, Vref from -40 to 85 C (model) | at most 3 mV | 0.011984 |  |  | model against schematic, core extracted |
| seq_bench | self-checking bench of the sequencer around the model: failures | at most 0 | 0 |  |  | RTL, model's wake-up |
| seq_reset | outputs unknown after reset | at most 0 | 0 |  |  | RTL and gate netlist |
| seq_setup | routed sequencer: setup slack at slow and fast corners | at least 0 ns | 24.141 |  |  | routed layout (OpenROAD) |
| seq_hold | routed sequencer: hold slack at slow and fast corners | at least 0 ns | 0.124 |  |  | routed layout (OpenROAD) |
| seq_route | routed sequencer: routing and DRC violations | at most 0 | 0 |  |  | routed layout (OpenROAD) |
| psrr_1k | PSRR at 1 kHz, every corner (stretch) | at least 50 dB (stretch) | 83.823 | 78.879 | 83.366 | schematic, core extracted |
| tempco_typ | box-method temperature coefficient at typical (stretch) | at most 30 ppm/C (stretch) | 13.983 |  |  | schematic, core extracted |
| ls_flip | level shifter follows its input through 1 kOhm with 1 ns edges (1 if it flips both ways) | at least 1 | 1 | 1 | 1 | schematic (no core in the bench) |
| ls_vddd_off | VDDA ramped with VDDD at 0: highest of EN_HV, KICK_HV and BOOST_HV after the ramp | at most 0.1 V | 4.2187e-07 to 0.00042105 | 3.1084e-07 to 0.00031128 | 5.4678e-07 to 0.00051446 | schematic (no core in the bench) |
| ls_vddd_off_current | VDDA ramped with VDDD at 0: level shifters' VDDA current after the ramp | at most 100 nA | 0.0046291 to 0.0067757 | 0.29404 to 0.29405 | 0.781 to 0.81721 | schematic (no core in the bench) |
| ls_vddd_loss | VDDD falls to 0 while EN, KICK and BOOST are high: highest of EN_HV, KICK_HV and BOOST_HV 10 to 20 us after VDDD reaches 0 | at most 0.1 V | 0 to 3.0676e-09 | 0 | 4.3851e-09 to 3.0272e-08 | schematic (no core in the bench) |
| ls_vddd_loss_time | VDDD falls to 0 while EN, KICK and BOOST are high: VDDD at 0 to every output below 10 % of VDDA (0 if earlier) | at most 1 us | 0 | 0 | 0 | schematic (no core in the bench) |
| ls_vddd_loss_current | VDDD falls to 0 while EN, KICK and BOOST are high: level shifters' VDDA current 10 to 20 us after VDDD reaches 0 | at most 100 nA | 0.0052569 to 0.024412 | 0.29651 to 0.31055 | 0.79286 to 0.87078 | schematic (no core in the bench) |
| seq_por | VDDD ramped with EN low, EN raised 1 us after VDDD reaches 90 %: any output early or wrong (gate netlist at transistor level) | at most 0 | 0 | 0 | 0 | schematic (no core in the bench) |
| startup_margin | start-up off after wake-up: the sense current times the kill's size ratio (2) against the pull-up on X | at least 4 | 37.124 | 35.975 | 38.244 | schematic, core extracted |
| startup_margin_op | start-up off at the operating point of the PSRR run: the sense current times the kill's size ratio (2) against the pull-up on X | at least 4 | 37.124 | 35.954 | 38.244 | schematic, core extracted |
| startup_margin_mc | start-up off after a ramp from zero, every mismatch sample: the sense current times the kill's size ratio (2) against the pull-up on X | at least 4 | 30.564 to 48.477 |  |  | schematic, core extracted |
| false_states | macro started from the two false states once reported by an operating point: VREF at the end of each run | at least 1.15 and at most 1.3 V | 1.2187 to 1.2204 | 1.2252 to 1.2262 | 1.2142 to 1.2176 | schematic, core extracted |
| vref_ff_cold | VREF after wake-up at ff, 3.6 V, -40 C, the crossing where the wake run once stopped on the start-up's sense npn | at least 1.15 and at most 1.3 V |  |  | 1.2176 | schematic, core extracted |
| vref_peak_wake | highest VREF after EN rises, whole macro | at most 1.3 V | 1.2208 | 1.2266 | 1.2142 | schematic, core extracted |
| vref_peak_ramp | highest VREF on a supply ramp with EN high, and in its started reference run | at most 1.3 V | 1.2209 | 1.2268 | 1.2142 to 1.2144 | schematic, core extracted |
| dip_recovery | EN high, started macro, VDDA down to vdip in 1 us, held 20 us, back in 1 us: VDDA recrossing 3.0 V to VREF within 0.5 % of its value before the dip | at most 20 us | 11.286 to 11.869 | 15.124 to 15.565 | 10.146 to 10.818 | schematic, core extracted |
| restart_ready_order | EN low for t_low 20 us after a wake-up, back 20 ns before a clock edge: READY at its shortest count (12.25 us after EN's return) less the time at which VREF is within 0.5 % of its value before the fall | at least 0 us | 6.6146 | 2.5587 | 4.3376 | schematic, core extracted |
| pd_clamp_low | EN falls after a wake-up: least value of each clamped node from the fall on (core, pre-regulator and start-up nodes, VREF) | at least -0.1 V | -0.071758 to 3.2782 | -0.073539 to 2.9795 | -0.066205 to 3.5751 | schematic, core extracted |
| pd_clamp_float | EN falls after a wake-up: largest distance of each clamped node from its clamp's rail 7 to 12 us after the fall (above 10 mV counts as floating) | at most 10 mV | 6.8711e-10 to 0.0013541 | 4.6077e-10 to 0.00072254 | 8.7932e-10 to 0.0054761 | schematic, core extracted |
| psrr_min | least rejection from VDDA to VREF from 1 Hz to 10 MHz, 10 pF load (psrr_min_khz prints where) | at least 60 dB | 49.06 | 48.903 | 48.48 | schematic, core extracted |
| model_params_current | committed model parameters against the transistors: largest VREF error, -40 to 85 C every 5 C | at most 3 mV | 0.011984 |  |  | committed model parameters against schematic, core extracted |
| model_params_tc | committed model parameters against the transistors: box TC, -40 to 85 C, model less transistors | at least -2 and at most 2 ppm/C | 0.072989 |  |  | committed model parameters against schematic, core extracted |
| model_params_psrr | committed model parameters against the transistors: PSRR at 1 kHz, model less transistors | at least -1 and at most 1 dB | -0.47403 |  |  | committed model parameters against schematic, core extracted |
| model_params_wake | committed model parameters against the transistors: 0.5 % settling time after EN rises, model less transistors | at least -0.25 and at most 0.25 us | 0.015597 |  |  | committed model parameters against schematic, core extracted |
| model_params_pulse | committed model parameters against the transistors: 0.5 % settling time after EN returns from 0.5 and 2 us low, model less transistors | at least -0.25 and at most 0.25 us | 0.016544 to 0.022477 |  |  | committed model parameters against schematic, core extracted |
| model_pulse | this run's fit against the transistors: 0.5 % settling time after EN returns from 0.5 and 2 us low, model less transistors | at least -0.25 and at most 0.25 us | 4.245e-05 to 0.0059847 |  |  | model against schematic, core extracted |
| trim_active_current | active VDDA current after wake-up at code 32, with IPTAT held at 1.5 V, where nr_ptat sinks its nominal current | at most 55 uA | 47.356 |  |  | schematic, core extracted |
| trim_iptat_pd | IPTAT's pin current at 1.5 V with EN low from the start, 5 to 10 us | at most 1 nA | 4.4947e-05 | 0.0015029 | 0.0065719 | schematic, core extracted |
| trim_move | every TRIM bit flipped (code 32 to 31) 4 us after READY: largest VREF distance over the 8 us after the edge from its mean over the 1 us before | at most 0.1 mV | 0.010033 | 0.082681 | 0.01261 | schematic, core extracted |
| trim_held | held code at the end of the wake run, TRIM at 32 at enable and at 31 from 4 us after READY | at least 32 and at most 32 | 32 | 32 | 32 | schematic, core extracted |
| trim_idle | held code from VDDD at 90 % until a clock edge after EN rises, TRIM half driven and half open (gate netlist at transistor level) | at least 32 and at most 32 | 32 | 32 | 32 | schematic (no core in the bench) |
| trim_open | held code from the synchronizer's edge on, TRIM4, 2 and 0 driven high and TRIM5, 3 and 1 open on the pins' pulls (gate netlist at transistor level) | at least 53 and at most 53 | 53 | 53 | 53 | schematic (no core in the bench) |
| model_trim | this run's fit against the transistors: VREF at trim codes 0 and 63 at the corner's temperature and supply, largest /model - transistors/ | at most 0.5 mV | 0.005 |  |  | model against schematic, core extracted |
| model_iptat | this run's fit against the transistors: current sunk by IPTAT at 1.5 V, -40 to 85 C every 5 C, largest relative error | at most 2 % | 0.096829 |  |  | model against schematic, core extracted |
| model_params_trim | committed model parameters against the transistors: VREF at trim codes 0 and 63, largest /model - transistors/ | at most 0.5 mV | 0.005 |  |  | committed model parameters against schematic, core extracted |
| model_params_iptat | committed model parameters against the transistors: IPTAT at 1.5 V, -40 to 85 C every 5 C, largest relative error | at most 2 % | 0.096829 |  |  | committed model parameters against schematic, core extracted |
| iptat_typ | IPTAT at 27 C, pin at 1.5 V | at least 2.5 and at most 3.5 uA | 3.02 |  |  | schematic, core extracted |
| iptat_ptat | IPTAT(T) / IPTAT(27 C) against T / 300.15 K, -40 to 85 C: largest deviation | at least -5 and at most 5 % | -0.36687 | -0.33858 | -0.3863 | schematic, core extracted |
| iptat_compliance | IPTAT's spread with the pin from 0.5 V to VDDA, against its value at 1.5 V | at most 1 % | 0.0070197 | 0.00065643 | 0.017317 | schematic, core extracted |
| iptat_pin_vref | VREF with the IPTAT pin shorted to VDDA, shorted to VSSA and left open, each against the pin at 1.5 V | at least -1 and at most 1 mV | -0.103 to 0.191 | -0.085 to 0.166 | -0.104 to 0.195 | schematic, core extracted |
| iptat_mismatch | IPTAT mismatch after a start-up from zero, pin at 1.5 V: sigma over mean of the samples | at most 0.02 | 0.012802 |  |  | schematic, core extracted |
| trim_range_low | VREF at code 32 less VREF at code 0, 27 C | at least 26 mV | 27.686 | 27.355 | 28.089 | schematic, core extracted |
| trim_range_high | VREF at code 63 less VREF at code 32, 27 C | at least 26 mV | 26.828 | 26.507 | 27.219 | schematic, core extracted |
| trim_step_min | least step of VREF from one code to the next, all 63 steps, at 27 C and at the corner's temperature | at least 0.6 mV | 0.86193 | 0.65555 | 0.87427 | schematic, core extracted |
| trim_step_max | largest step of VREF from one code to the next, all 63 steps, at 27 C and at the corner's temperature | at most 1.1 mV | 0.88443 | 0.87238 | 1.0758 | schematic, core extracted |
| trim_tempco | VREF at the code nearest the procedure's aim (1.2208 V) at 27 C, from -40 to 85 C: largest distance from 1.220 V | at most 0.25 % | 0.10812 | 0.080443 | 0.13101 | schematic, core extracted |
| trim_tempco_mc | each mismatch sample trimmed by the procedure from its VREF at code 32 at 27 C and one check run: largest distance from 1.220 V at -40, 27 and 85 C | at most 0.25 % | 0.06491 to 0.20707 |  |  | schematic, core extracted |
| trim_sigma | VREF of the 30 mismatch samples, each at the code the procedure picks from its VREF at code 32, 27 C | at most 0.5 mV | 0.24531 |  |  | schematic, core extracted |
| noise_vref_op | VREF at the operating point of the noise analysis | at least 1.15 and at most 1.3 V | 1.2206 | 1.2252 | 1.2142 | schematic |
| noise_rppd_core | core rppd unit's noise density squared over 4kTR, no current | at least 0.98 and at most 1.02 | 1 | 1 | 1 | configured |
| noise_rppd_divider | divider rppd unit's noise density squared over 4kTR, no current | at least 0.98 and at most 1.02 | 1 | 1 | 1 | configured |
| noise_nmos_switch | fully-on hv nMOS switch's noise density squared over 4kT/Ron | at least 0.98 and at most 1.02 | 1.0067 | 1.0059 | 1.0072 | configured |
| noise_pmos_switch | fully-on hv pMOS switch's noise density squared over 4kT/Ron | at least 0.98 and at most 1.02 | 1.0034 | 1.0028 | 1.0037 | configured |
| core_tempco | box-method temperature coefficient of VBG, -40 to 85 C, the extracted core with its start-up, loaded by the buffer's input | at most 60 ppm/C | 13.093 | 10.945 | 21.535 | extracted core, other blocks schematic |

Rows whose limit says "(stretch)" are printed and gate nothing. A row with several values at one
corner (normal and boost bias, ramp times, dip depths, VDDD falls, mismatch samples, the two false
states, the two EN-pulse runs, -40 and 85 C) shows the least and the greatest. A blank cell is a
corner at which the specification, or the project's configuration, does not ask for that row.
"schematic (no core in the bench)" marks benches of the level shifters and the sequencer alone. The
model bench's rows (model_vref, model_params_current, model_params_tc, model_params_psrr,
model_params_wake, model_params_pulse and model_pulse) are judged at tt. The rows from ls_flip on
are the project's own, from the design reviews (doc/design_review.rst); psrr_min (60 dB from 1 Hz
to 10 MHz) is among them and is not met (see Supply rejection). The rows from trim_active_current
on are the trim's and the PTAT output's (sections Trim and PTAT output); model_trim, model_iptat,
model_params_trim and model_params_iptat are judged at tt like the other model rows. The noise configuration,
signoff/needref_noise.toml, adds rows of its own (noise_vref_op and the single-device checks
noise_rppd_core, noise_rppd_divider, noise_nmos_switch and noise_pmos_switch). core_tempco is the
drawn core's own configuration, signoff/nr_core.toml, which also runs its DRC, LVS and layout fault.

## The model

model/needref.va, compiled by OpenVAF (`make model`), has four pins, VDDA, VSSA, EN and VREF. Its
equations:

```
VREF   = max(x, 0)^n_wake * ( VS(T) + VSUP )
VS(T)  = v0 + a1 (T - T0) - a2 (T ln(T/T0) - (T - T0))              T in kelvin, T0 = 27 C
VSUP   = k0 H(s) (VDDA - vdd0)
H(s)   = (1 + s/wz) / (1 + s/wp3) * (1 + s/(qz wz2) + s^2/wz2^2) / (1 + s/(qp wp2) + s^2/wp2^2)
EN high (en = 1):  tau_wake dx/dt = 1 - x
EN low  (en = 0):  tau_pd dx/dt = -pd_depth m - x                    tau_pd = 20 ns, not fitted
tau_recover dm/dt = -m + en max(x - m, 0) tau_recover / tau_pd
I(VDDA) = max(x, 0) idda                                            en = 1 while EN is above 0.6 V
```

x is the wake state. m holds the highest x of the last run and decays with tau_recover; EN low
drives x to -pd_depth m, from which a restart settles tau_wake ln(1 + pd_depth m) later than one
from zero.

Each corner's parameters are fitted by model/fit.py from block runs of nr_analog (schematic, core
extracted) at that corner, made by the model bench (scripts/model_bench.py): VREF at every 5 C from
-40 to 85 C, VREF at 3.0 and 3.6 V, an ac run from VDDA to VREF from 1 Hz to 10 MHz, a wake-up with
KICK and BOOST as the sequencer drives them, and two EN pulses (EN low for 0.5 and 2 us after a
wake-up, benches/model_pulse.sp). VS(T) goes through the points at -40, 25 and 85 C; k0 H(s) is a
least-squares fit to the complex ac response; tau_wake keeps the transistors' 0.5 % settling time
and n_wake fits the waveform after EN; pd_depth and tau_recover are fitted to both pulses' settling
times, as far as the model's form allows (below). The files model/params/CORNER.txt come from
`make model-params` of 2026-12-27 (`signoff sim signoff/needref.toml model --corner CORNER`, runs in
build/model/runs/CORNER); each file equals its run's params.txt but for tt's supply path (k0, fz,
fp3, fz2, qz, fp2, qp), which scripts/model_supply_mean.py then fitted to the mean response of four
model-bench runs at tt, each on its own build of the extraction (83.344 to 83.351 dB at 1 kHz):

| Parameter | What | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vdd0 | supply of the fit | V | 3.3 | 3 | 3.6 |
| t0 | reference temperature | C | 27 | 27 | 27 |
| v0 | VREF at T0 | V | 1.220547 | 1.226753 | 1.216859 |
| a1 | linear temperature term | V/K | -1.757e-05 | 4.414e-06 | -3.087e-05 |
| a2 | curvature term | V/K | 0.0001605 | 0.0001579 | 0.0001632 |
| k0 | supply gain at low frequency | V/V | 5.951e-05 | 0.0001027 | 6.179e-05 |
| fz | real zero | Hz | 1807 | 2105 | 2209 |
| fp3 | real pole | Hz | 2.689e+06 | 2.301e+06 | 1.081e+06 |
| fz2 | zero pair | Hz | 2.157e+06 | 2.089e+06 | 2.364e+06 |
| qz | zero pair quality (bounded at 50) |  | 50 | 12.62 | 50 |
| fp2 | pole pair | Hz | 3.364e+05 | 2.696e+05 | 6.307e+05 |
| qp | pole pair quality |  | 0.3187 | 0.2837 | 0.2504 |
| tau_wake | wake-up time constant | s | 8.407e-07 | 8.373e-07 | 1.042e-06 |
| n_wake | wake-up shape exponent |  | 32.72 | 56.28 | 13.38 |
| pd_depth | depth of the wake state after a power-down, per unit of m |  | -0.6695 | -0.7046 | -0.1715 |
| tau_recover | decay of the held state m (bounded at 1 ms) | s | 0.001 | 0.001 | 0.001 |
| idda | active VDDA current | A | 4.736e-05 | 3.367e-05 | 6.238e-05 |
| s_code | trim step at T0, per code | V | 0.0008653 | 0.0008512 | 0.0008799 |
| i0 | IPTAT at T0 | A | 3.018e-06 | 2.753e-06 | 3.34e-06 |
| c1 | IPTAT's linear temperature term | 1/K | 3.244e-05 | 3.014e-05 | 3.553e-05 |

The model bench then runs the compiled model beside the transistors at the same corner. From the
same `make model-params` runs of 2026-12-27 (build/model/runs/CORNER/sim.log; the model's figures
here are those of each run's own fit):

| Figure | What | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| model.vref_err_mv | VREF error, every 5 C from -40 to 85 C | mV | 0.01198 | 0.01114 | 0.01441 |
| model.vdd_err_mv | VREF error at 3.0 and 3.6 V | mV | 0.003 | 0.028 | 0.001 |
| model.vref_v | model VREF at the corner | V | 1.221 | 1.225 | 1.214 |
| model.tc_ppm | model box TC, -40 to 85 C | ppm/C | 14.06 | 10.4 | 22.86 |
| model.psrr_1k_db | model PSRR at 1 kHz | dB | 83.34 | 78.88 | 83.37 |
| model.psrr_1k_err_db | model less transistors, PSRR at 1 kHz | dB | 0.04559 | 0.005302 | 0.01975 |
| model.psrr_err_1m_db | largest gain error, 1 Hz to 1 MHz | dB | 1.188 | 0.5877 | 1.367 |
| model.t_vref_us | model: EN to VREF within 0.5 % | us | 7.385 | 7.809 | 8.219 |
| model.t_vref_err_us | model less transistors, same | us | -2.393e-05 | 1.558e-05 | -4.373e-05 |
| model.wake_rms_mv | wake waveform error after EN, rms | mV | 33.26 | 29.78 | 45.46 |
| model.pulse_t_vref_us | transistors: EN's return to VREF within 0.5 %, EN low 0.5 and 2 us | us | 6.498 to 6.503 | 6.84 to 6.843 | 8.034 to 8.035 |
| model.pulse_err_us | model less transistors, same | us | -0.0001478 to 0.006177 | 0.0004508 to 0.006668 | -0.0005683 to 0.001401 |
| model.ileg_min_ua | least leg current of the transistor points | uA | 2.333 | 2.129 | 2.581 |

The model follows VREF over temperature and supply to some uV. Its supply path is within 0.05 dB of
the transistors at 1 kHz and within 1.4 dB up to 1 MHz. The wake-up keeps the 0.5 % settling time
and follows the waveform to 30 to 46 mV rms.

The transistors restart after EN low for 0.5 or 2 us during the kick 0.88 us (tt), 0.97 us (ss_cold)
and 0.19 us (ff_hot) sooner than they wake from a cold supply, and alike after both pulses, since a
power-down of any length drains VQ and the mirror's gates together (section EN and READY). The fit
makes pd_depth negative, so the model's state keeps part of the wake-up through the power-down, and
with tau_recover at its 1 ms bound the model restarts alike after both pulses too, within 0.007 us
of the transistors at every corner. Row model_pulse (one 250 ns clock cycle either way) is judged
at tt.

The model has no dc load dependence, no power-down current, no mismatch and no noise.

![VREF against temperature](plots/vref_temp.png)

`make plot-model` of 2026-12-27: VREF at each corner's supply from the `make model-params` runs of
2026-12-27 (nr_analog, core extracted), the transistors every 5 C beside the model, and the model's
sweep past 85 C from `make sweeps` of the same day.

![Wake-up, transistors and model](plots/model_wake.png)

The same `make plot-model`: the three wake-up runs at tt (from a cold supply, and after EN low for
0.5 and 2 us) of the transistors (nr_analog, core extracted) and of the model. The transistors
show a short step near 3 us after EN rises or returns, which the model's single state does not
follow; only the settling time is fitted. After both pulses the transistors' curves lie on each
other, and so do the model's.

### Long sweeps on the model

`make sweeps` runs the model with the committed parameters of each corner from -40 to 125 C and
from 1 Hz to 100 MHz (scripts/model_sweeps.py); run of 2026-12-27, on the parameter files above,
source model:

| corner | VREF -40 to 85 C (V) | VREF -40 to 125 C (V) | box TC -40 to 125 C (ppm/C) | PSRR 1 Hz (dB) | PSRR 1 kHz (dB) | least PSRR to 100 MHz | least PSRR above 10 MHz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 1.21868 to 1.22083 | 1.21650 to 1.22083 | 21.5 | 84.5 | 83.3 | 49.3 at 3.02e+05 Hz | 53.3 |
| ss_cold | 1.22518 to 1.22677 | 1.22490 to 1.22677 | 9.3 | 79.8 | 78.9 | 48.7 at 2.4e+05 Hz | 54.6 |
| ff_hot | 1.21421 to 1.21768 | 1.21147 to 1.21768 | 31.0 | 84.2 | 83.4 | 48.1 at 3.63e+05 Hz | 53.3 |

The fit was made on transistor runs from -40 to 85 C and from 1 Hz to 10 MHz: the figures above
85 C and above 10 MHz are the model's extrapolation, not transistor results. Above about 2 MHz the
transistors' gain from VDDA rises again (-54.00 dB at 10 MHz at tt in the model bench's ac run of
2026-12-27), which the model's fitted poles do not follow, so the model's PSRR there reads higher
than the transistors' (54.1 dB at 10 MHz at tt in the sweep).

## Supply rejection

![PSRR against frequency](plots/psrr.png)

The psrr bench of the CI run of 2026-12-27 (commit 687d3cc), schematic, core extracted; the plot
is drawn from the same runs (`scripts/plot_psrr.py` on their folders).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PSRR at 10 Hz | 85.08 dB | 79.77 dB | 84.21 dB |
| PSRR at 1 kHz (row psrr_1k, stretch, at least 50 dB) | 83.82 dB | 78.88 dB | 83.37 dB |
| PSRR at 100 kHz | 52.77 dB | 50.33 dB | 53.32 dB |
| Least PSRR, 1 Hz to 10 MHz (row psrr_min, at least 60 dB) | 49.06 dB at 447 kHz | 48.90 dB at 316 kHz | 48.48 dB at 501 kHz |
| Start-up kill margin at the operating point (row startup_margin_op) | 37.1 | 36.0 | 38.2 |
| Core leg current at the operating point | 3.02 uA | 2.13 uA | 3.98 uA |

Before the trim the least rejection was 52.5, 51.5 and 52.2 dB near 140 to 220 kHz (CI run of
commit f18d7f4); the design notes place it on the pre-regulated supply VQ, through which VDDA
reaches VBG, and the trim's tap tree, whose switch gates swing to VQ's level, adds a path from VQ
into the string and INP that moves the least value up to 300 to 500 kHz. It is 11.0 to 11.5 dB
short of the project's 60 dB goal (row psrr_min, on the pending list with its best figure);
doc/design-notes.md records the attempts. The figures at 10 Hz to 100 kHz move by up to 1.4 dB
from run to run of the same circuits (the CI run of 5a4443f read 82.87 dB at 1 kHz at tt, on
circuits whose active state is that of the present ones): the
extraction differs from build to build and the transient operating points end in slightly different
states (doc/design-notes.md).

## Wake-up

![Wake-up waveform](plots/wake.png)

The wake bench of the CI run of 2026-12-27 (commit 687d3cc), schematic, core extracted, with the
transistor-level sequencer; the plot is its run at tt (`scripts/plot_wake.py` on the run's folder).
The bench raises the supplies by 0.2 us and EN at 1 us, with a 4 MHz clock:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF after wake-up | 1.2206 V | 1.2252 V | 1.2142 V |
| Highest VREF after EN | 1.2208 V | 1.2266 V | 1.2142 V |
| EN to VREF within 0.5 % | 7.37 us | 7.83 us | 8.19 us |
| EN to READY | 12.35 us | 12.35 us | 12.35 us |
| READY after VREF settles | 4.98 us | 4.52 us | 4.16 us |
| Active VDDA current | 47.36 uA | 33.68 uA | 62.38 uA |
| Start-up kill margin after wake-up | 37.1 | 36.0 | 38.2 |
| VQ at the end, and its least value after it first reaches 90 % | 2.489 V, 2.245 V | 2.713 V, 2.453 V | 2.280 V, 2.098 V |

The six crossings of doc/crossings.md add READY 0.94 to 6.21 us after VREF settles, the least at
ss, 3.0 V, 85 C, where VREF takes 11.41 us.

## Noise

VREF's output noise is an estimate from ngspice's small-signal `.noise` analysis around the
operating point of the active state (EN high, KICK and BOOST low, 10 pF load). ngspice has no
periodic noise analysis, so the sequencer's clock is not part of it. The noise decks run with the
Sparse solver, since ngspice aborts `.noise` under KLU. CI runs the same benches at the three
corners through signoff/needref_noise.toml, whose rows bound the operating point's VREF and the
single-device checks below; the specification sets no bound on the noise itself.

Figures from the noise configuration's runs in the CI run of 2026-12-27 on a clean clone of commit
687d3cc (`signoff run signoff/needref_noise.toml`, run folders
build/signoff/needref_noise/spec/noise/CORNER; the density at 1 kHz and both bands are ngspice's, as
benches/noise.sp prints them), whole macro, schematic, core extracted:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Density at 1 kHz | 683 nV/rtHz | 613 nV/rtHz | 715 nV/rtHz |
| RMS, 0.1 to 10 Hz | 52.6 uV | 45.0 uV | 57.5 uV |
| RMS, 0.1 Hz to 1 MHz | 172 uV | 150 uV | 185 uV |
| VREF at the operating point (row noise_vref_op) | 1.2206 V | 1.2252 V | 1.2142 V |
| Core leg current at the operating point | 3.02 uA | 2.13 uA | 3.98 uA |

scripts/noise.py integrates the density that the deck writes (0.01 Hz to 10 MHz, 20 points a decade)
with a power law between points; ngspice's own integral over each band, in the same runs, agrees
within 0.02 %. Flicker noise of the core's pMOS mirror and nMOS pair sets the density below about
1 kHz. From 0.1 Hz to 1 MHz the core makes 90.8 to 91.8 % of the output power, the buffer 6.9 to
7.7 % and the pre-regulator 1.3 to 1.5 %; by kind, MOS 79.1 to 80.2 %, rppd units 15.2 to 15.8 % and
npn13G2 units 4.4 to 5.0 % (noise.py's shares of the same runs). The extracted core's devices lose
their names; a `make noise` run at tt with the schematic core, made on 2026-12-26 before the trim and
the PTAT output (682.6 nV/rtHz at 1 kHz, 180 uV from 0.1 Hz to 1 MHz), gave 32.4 % to the mirror's
xmp2, 14.2 % to xmp1, 21.8 % to the nMOS pair (xmn1, xmn2), 6.4 % to xmp3, and 11.6 % to the 16 rppd
units of R (0.73 % each). That split has not been run on the present circuits.

Two checks stand behind these figures, from the same CI run. benches/noise_units.sp puts one
rppd unit of the core and one of the divider, and one fully-on hv nMOS and pMOS switch, each alone
on a node with no dc current, and compares the density at 1 kHz with 4kTR, R taken from the ac
transfer: at all three corners the ratio is 1.0000 for both rppd units and 1.003 to 1.007 for the
switches (rows noise_rppd_core, noise_rppd_divider, noise_nmos_switch and noise_pmos_switch, 0.98
to 1.02), and the core's unit with 3 uA shows 6.5 to 11.1 times 4kTR at 1 Hz (its flicker noise).
In the macro, noise.py lists every MOS in its linear region with more than 0.1 V of gate overdrive
at the operating point: 124 devices, the 63 switches of the tap tree that are on at code 32, the
level shifters, the start-up's idle injector supplies, kick-gate clamp and kill, the buffer's boost
sink, the pre-regulator's start pull-down (and its bias copy at tt and ff_hot) and, at ss_cold, one
device of nr_ptat. Together they make 0.30 % (ss_cold) to 0.98 % (ff_hot) of the output
power from 0.1 Hz to 1 MHz, nearly all of it from the six switches on the path from the selected tap
to INP (0.05 to 0.16 % each), which carry no dc current; the noise_units check above covers such a
switch.

![VREF noise density](plots/noise.png)

## The sequencer

The sequencer is rtl/nr_seq.sv, synthesized by Yosys onto sg13g2_stdcell (46 cells in the flow).
Three command benches judge it, each at one corner since no corner of the analog part bears on them:

- seq_bench (benches/seq_bench.sv, Icarus, scripts/seq_sim.py): the RTL around the model's
  wake-up, with each corner's tau_wake, n_wake, pd_depth and tau_recover read from model/params at
  run time. It holds the counts itself (KICK and BOOST for 16 cycles, READY from the 48th) and
  counts READY one cycle early or late, READY later than 20 us of running clock after EN, READY
  high before VREF is within 0.5 % or while EN is low, KICK or BOOST one cycle short or long, and
  any unknown output, over a normal wake, EN pulses shorter than the count, EN falling during the
  count and rising again, a clock stopped and restarted during the count, and 200 fixed-seed random
  EN pulses.
- seq_reset (benches/seq_reset.sv, Icarus): EN held low from power-up with the clock running,
  stopped low, stopped high and undriven; every unknown or floating output, sampled every 10 ns to
  20 us, on the RTL and on the gate netlist with the kit's cell models.
- seq_flow (flow/run.sh, `make flow`): the kit's stock OpenROAD-flow-scripts with no overrides of
  its scripts, CORNERS = slow fast with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
  Liberty, a 5 % derate on cells and nets, CLK at 4 MHz; the routed layout is timed at each corner
  alone with the flow's extracted parasitics, the router's DRC markers, antenna violations and
  unrouted nets are counted, and the die, core and placed cells' area are read from the routed
  database (flow/checks.tcl).

`python3 scripts/seq_sim.py bench` of 2026-12-27 on the present RTL and the parameter files above
(RTL, model's wake-up): 0 failures in 863489 checks at each of the three parameter files. The same
script on a copy of the tree with each planted fault applied (tests/faults/, run the same day):

| Fault | Slip | seq_bench failures |
|---|---|---|
| boost_count_short | N_BOOST = 12: KICK and BOOST end 1 us early | 840 |
| ready_one_early | READY at 47 cycles | 264 |
| ready_count_long | N_READY = 56 | 255 |
| ready_count_slip | the counter sized for N_BOOST, so READY rises as BOOST ends | 740 |

The flow's figures come from the seq_flow run of the CI run of 2026-12-27 (commit 687d3cc, the same
as in those of 9717d91, 5d0955c and 5a4443f; routed layout), read with `python3 scripts/flow_figures.py build/flow/check`: setup slack 24.141 ns (slow)
and 24.642 ns (fast), hold slack 0.364 ns (slow) and 0.124 ns (fast), 0 DRC markers, 0 antenna
violations, 0 unrouted nets; die 9025 um2, core rows 3375 um2, 76 cells of 1366 um2 (with the TRIM
latch; 46 cells of 831 um2 before it).

## Area

| Part | Area | Source |
|---|---|---|
| nr_core | 92164 um2 (337.6 by 273.0 um) | drawn layout (nr_core.area_um2 of signoff/nr_core.toml in the CI run of 2026-12-27; build/gds/nr_core.gds) |
| nr_prereg, nr_startup, nr_buffer, 3 x nr_ls, 6 x nr_lsq, nr_ptat, nr_trimin | 93649 um2 | estimate, scripts/area_estimate.py |
| nr_seq | 9025 um2 die (95 by 95 um), 3375 um2 core (59.5 by 56.7 um), 1366 um2 of cells (76) | routed by the stock flow, read from its final database (build/flow/check/checks.log) |
| whole macro | about 195,000 um2 | sum; an estimate until every block is drawn |

The estimate (`python3 scripts/area_estimate.py --drawn 92164 --block nr_prereg --block nr_startup
--block nr_buffer --block "nr_ls*3" --block "nr_lsq*6" --block nr_ptat --block nr_trimin
circuits/*.sp`, 2026-12-27) sums each device's footprint from its schematic (a MOS finger w/ng + 1 um
by l + 1 um, a cap_cmim or rppd unit its size plus 1 um, an npn13G2 unit at the drawn array's pitch
of 6.3 by 6.71 um) and scales it by the drawn core's ratio of drawn area to its own device sum (92164
against 25291 um2, 3.644): nr_prereg 14845 um2, nr_startup 1802 um2, nr_buffer 66564 um2, the three
nr_ls 2570 um2, the six nr_lsq 2670 um2, nr_ptat 4126 um2 and nr_trimin 1071 um2. Wire loads of the
schematics are not devices and are left out. The 10 pF load is the ADC's and is not counted.

![The drawn core](nr_core_layout.png)

`make layout-plot`: the drawn nr_core, 337.6 by 273.0 um, the layout that the rows simulate.

## Limits of this datasheet

- Every figure is from simulation. The core alone is drawn; every configuration simulates its
  extraction with wire resistance (parasitics "rc") and the npn13G2 feeds added by
  scripts/pex_feeds.py. The buffer, start-up, pre-regulator, level shifters and the sequencer's
  placement in the macro are not drawn, so the macro's area is an estimate.
- The project's goal of 60 dB of supply rejection from 1 Hz to 10 MHz (row psrr_min) is not met:
  48.5 to 49.0 dB near 300 to 500 kHz (51.5 to 52.6 dB before the trim). It stays on the pending
  list.
- Row model_pulse holds the model's restart after EN pulses to 0.25 us either way at tt only;
  `make model-params` of 2026-12-27 read at most 0.007 us at the three corners.
- Corners and mismatch: three locked corners, six crossings outside CI, and 30 fixed-seed mismatch
  samples at tt for the rows that name samples.
- The noise figures are estimates from `.noise`, without the clock.
- The model's wake-up is a shape fitted at each corner, not a simulation of the start-up.
- The Electrical characteristics table, the wake-up, supply-rejection and noise tables and their
  plots, and the trim's and PTAT output's figures are from the CI run of 2026-12-27 on commit
  687d3cc (the code table from a trim run of commit 87bba8e, and the noise device split of the
  schematic core from `make noise` of 2026-12-26, as the Noise section says); the crossings
  (doc/crossings.md) from the crossing runs of 2026-12-26 on commit 5d0955c, and of 2026-12-27 on
  commit c373daf for the restart bench; the model's tables and plots from `make model-params`,
  `make sweeps` and `make plot-model` of 2026-12-27. The sequencer's flow figures are from CI's
  seq_flow run.
