# NeedRef datasheet

NeedRef is a power-gated bandgap voltage reference hard macro on IHP SG13G2 for the column ADCs of an
image sensor. From a 3.0 to 3.6 V analog supply it drives about 1.22 V into the ADCs' 10 pF
reference load, untrimmed, over -40 to 85 C, and keeps the readout logic's supply noise out of VREF.
A pin, EN, powers it down to a few nA and wakes it to a known state; a small sequencer on the 1.2 V
logic supply kicks the start-up, boosts the buffer while VREF settles, and raises READY a fixed count
of clock cycles later.

Every figure below names the run that made it and its source:

- **schematic, core extracted**: ngspice on the whole macro, with the drawn core's extracted netlist
  (capacitance only) and every other block as its schematic with estimated wire loads. signoff's
  own reports label these runs "schematic", after the blocks that are not drawn.
- **extracted core, other blocks schematic**: the same, from the drawn core's own configuration
  (signoff/nr_core.toml).
- **model**: the Verilog-A model (model/needref.va) with the parameters fitted at that corner.
- **RTL**, **gate netlist**, **routed layout**: the sequencer in Icarus, and through the kit's stock
  OpenROAD flow.

No figure here is measured on silicon.

## Block diagram

```
   VDDD (1.2 V) domain            :  VDDA (3.0 to 3.6 V) domain
                                  :
   EN ----+---------------------> nr_ls ---- EN_HV/ENB_HV ---> every analog block (power-down)
          v                       :
   CLK -> nr_seq -- KICK -------> nr_ls ---- KICK_HV --> nr_startup --(into NG)--+
  (4 MHz)  |    -- BOOST ------> nr_ls ---- BOOST_HV -----------------------+   |
           +--> READY             :                                         v   v
                                  :         nr_core -- VBG (1.04 V) ------> nr_buffer --> VREF
                                  :            ^    -- IBUF (3 uA) -------> (gain 1.175)  |
                                  :            | VQ (about 2.5 V), also to nr_startup  10 pF cap_cmim
                                  :  VDDA -> nr_prereg <-- NG (leg current copy)
```

nr_core is an op-amp-free self-biased bandgap of npn13G2 units and rppd resistors; nr_prereg makes
the quiet supply VQ for the core and its start-up; nr_buffer is a Miller two-stage amplifier with a
gain of 1 + 7/40; nr_ls are three level shifters from VDDD to VDDA; nr_seq is the sequencer
(rtl/nr_seq.sv). README.md describes each block.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 3.0 to 3.6 V; VSSA is the substrate tie |
| VDDD, VSSD | supply | logic | 1.2 V +-10 %; VSSD joins VSSA outside the macro |
| EN | input | logic | high: run; low: power-down, every gate and VREF clamped, sequencer in reset |
| CLK | input | logic | 4 MHz clock |
| READY | output | logic | high 48 clock cycles after EN is synchronized, low whenever EN is low |
| VREF | output | analog | about 1.22 V into a 10 pF cap_cmim load |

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
passives against the MOS corner), and sf and fs for the level shifters, were run once outside CI by
`make crossings`; doc/crossings.md records them.

## EN and READY

- EN may rise only once VDDA is within range, and must be held low until at least 1 us after VDDD
  has reached 90 % of its value (row seq_por checks this on the gate netlist at transistor level).
  EN low is the sequencer's only reset.
- After EN rises, the sequencer synchronizes it in two flops, then holds KICK and BOOST high for 16
  clock cycles (4 us) and raises READY at 48 cycles: 12.35 us after EN at 4 MHz.
- READY counts clock cycles and does not watch VDDA. With VDDA in range before EN rises, VREF is
  within 0.5 % of its final value before READY rises, by 4.2 us or more at every corner (row
  ready_order). If VDDA dips or ramps while EN is high, READY stays high although VREF is not valid:
  drop EN for such events.
- While CLK is stopped the sequencer holds its outputs; READY's count resumes with the clock. EN low
  clears every output at once, with or without a clock.
- If VDDD is lost while EN is high, the level shifters pull EN_HV, KICK_HV and BOOST_HV low within
  1 us of VDDD reaching 0 V, and the macro returns to its power-down current.

## Electrical characteristics

Figures from the CI run of 2026-12-25 on a clean clone of commit 514add8 (`.ci/run`: `signoff run` on signoff/needref.toml and signoff/nr_core.toml, both SIGNOFF PASS).

| Row | What | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| vref_typ | Vref after wake-up, whole macro, typical corner | at least 1.15 and at most 1.3 V | 1.2215 |  |  | schematic, core extracted |
| vref | Vref after wake-up, whole macro, every corner | at least 1.15 and at most 1.3 V | 1.2215 | 1.2261 | 1.2151 | schematic, core extracted |
| tempco | box-method temperature coefficient of Vref, -40 to 85 C | at most 60 ppm/C | 10.253 | 14.033 | 18.865 | schematic, core extracted |
| vref_sigma | sigma of Vref, fixed-seed mismatch run of core and buffer | at most 10 mV | 4.6689 |  |  | schematic, core extracted |
| supply_step | peak Vref movement for a 100 mV analog-supply step with 1 ns edges | at most 5 mV | 0.21522 | 0.23962 | 0.22581 | schematic, core extracted |
| active_current | active analog supply current | at most 60 uA | 43.979 |  |  | schematic, core extracted |
| pd_current | power-down analog supply current | at most 100 nA |  |  | 4.3575 | schematic, core extracted |
| wake_vref | EN rising to Vref within 0.5 % of final, supply in range | at most 20 us | 6.8839 | 8.1563 | 7.8695 | schematic, core extracted |
| wake_ready | EN rising to READY high, supply in range | at most 20 us | 12.35 | 12.35 | 12.35 | schematic, core extracted |
| ready_order | READY rises no earlier than Vref is within 0.5 % (t_ready - t_vref) | at least 0 us | 5.4664 | 4.1941 | 4.4807 | schematic, core extracted |
| ramp_startup | EN high, supply ramped from a zero state: supply crossing 3.0 V to Vref within 0.5 % | at most 20 us | 0 to 9.823 | 0 to 12.745 | 0 to 10.684 | schematic, core extracted |
| buffer_pm | buffer loop phase margin with the 10 pF cap_cmim load, normal and boost bias | at least 60 deg | 88.586 to 108.09 | 89.239 to 109.74 | 86.623 to 104.42 | schematic, core extracted |
| model_vref | Verilog-A model against the transistors, Vref from -40 to 85 C (model) | at most 3 mV | 0.01092 |  |  | model against schematic, core extracted |
| seq_bench | self-checking bench of the sequencer around the model: failures | at most 0 | 0 |  |  | RTL, model's wake-up |
| seq_reset | outputs unknown after reset | at most 0 | 0 |  |  | RTL and gate netlist |
| seq_setup | routed sequencer: setup slack at slow and fast corners | at least 0 ns | 24.158 |  |  | routed layout (OpenROAD) |
| seq_hold | routed sequencer: hold slack at slow and fast corners | at least 0 ns | 0.131 |  |  | routed layout (OpenROAD) |
| seq_route | routed sequencer: routing and DRC violations | at most 0 | 0 |  |  | routed layout (OpenROAD) |
| psrr_1k | PSRR at 1 kHz, every corner (stretch) | at least 50 dB (stretch) | 87.06 | 82.55 | 85.549 | schematic, core extracted |
| tempco_typ | box-method temperature coefficient at typical (stretch) | at most 30 ppm/C (stretch) | 10.253 |  |  | schematic, core extracted |
| ls_flip | level shifter follows its input through 1 kOhm with 1 ns edges (1 if it flips both ways) | at least 1 | 1 | 1 | 1 | schematic (no core in the bench) |
| ls_vddd_off | VDDA ramped with VDDD at 0: highest of EN_HV, KICK_HV and BOOST_HV after the ramp | at most 0.1 V | 4.2187e-07 to 0.00042105 | 3.1084e-07 to 0.00031128 | 5.4678e-07 to 0.00051446 | schematic (no core in the bench) |
| ls_vddd_off_current | VDDA ramped with VDDD at 0: level shifters' VDDA current after the ramp | at most 100 nA | 0.0046291 to 0.0067757 | 0.29404 to 0.29405 | 0.781 to 0.81721 | schematic (no core in the bench) |
| ls_vddd_loss | VDDD falls to 0 while EN, KICK and BOOST are high: highest of EN_HV, KICK_HV and BOOST_HV 10 to 20 us after VDDD reaches 0 | at most 0.1 V | 0 to 3.0676e-09 | 0 | 4.3851e-09 to 3.0272e-08 | schematic (no core in the bench) |
| ls_vddd_loss_time | VDDD falls to 0 while EN, KICK and BOOST are high: VDDD at 0 to every output below 10 % of VDDA (0 if earlier) | at most 1 us | 0 | 0 | 0 | schematic (no core in the bench) |
| ls_vddd_loss_current | VDDD falls to 0 while EN, KICK and BOOST are high: level shifters' VDDA current 10 to 20 us after VDDD reaches 0 | at most 100 nA | 0.0052569 to 0.024412 | 0.29651 to 0.31055 | 0.79286 to 0.87078 | schematic (no core in the bench) |
| seq_por | VDDD ramped with EN low, EN raised 1 us after VDDD reaches 90 %: any output early or wrong (gate netlist at transistor level) | at most 0 | 0 | 0 | 0 | schematic (no core in the bench) |
| startup_margin | start-up off after wake-up: eight times the sense current against the pull-up on X | at least 4 | 157.15 | 149.54 | 163.48 | schematic, core extracted |
| startup_margin_op | start-up off at the operating point of the PSRR run: eight times the sense current against the pull-up on X | at least 4 | 157.15 | 149.51 | 163.48 | schematic, core extracted |
| startup_margin_mc | start-up off after a ramp from zero, every mismatch sample: eight times the sense current against the pull-up on X | at least 4 | 120.29 to 241.42 |  |  | schematic, core extracted |
| false_states | macro started from the two false states once reported by an operating point: VREF at the end of each run | at least 1.15 and at most 1.3 V | 1.2201 to 1.221 | 1.226 to 1.2279 | 1.2151 to 1.2179 | schematic, core extracted |
| vref_ff_cold | VREF after wake-up at ff, 3.6 V, -40 C, the crossing where the wake run once stopped on the start-up's sense npn | at least 1.15 and at most 1.3 V |  |  | 1.2179 | schematic, core extracted |
| vref_peak_wake | highest VREF after EN rises, whole macro | at most 1.3 V | 1.2244 | 1.2285 | 1.2151 | schematic, core extracted |
| vref_peak_ramp | highest VREF on a supply ramp with EN high, and in its started reference run | at most 1.3 V | 1.2248 | 1.2286 | 1.2151 to 1.2153 | schematic, core extracted |
| model_params_current | 0.5 % settling time of the wake-up in the committed model/params/tt.txt, which seq_bench reads, against this run's fit | at least -5 and at most 5 % | -1.4891e-09 |  |  | model against schematic, core extracted |
| core_tempco | box-method temperature coefficient of VBG, -40 to 85 C, the extracted core with its start-up, loaded by the buffer's input | at most 60 ppm/C | 9.4269 | 14.68 | 17.664 | extracted core, other blocks schematic |

Rows whose limit says "(stretch)" are printed and gate nothing. A row with several values at one
corner (normal and boost bias, ramp times, VDDD falls, mismatch samples, the two false states, -40
and 85 C) shows the least and the greatest. A blank cell is a corner at which the specification does
not ask for that row. "schematic (no core in the bench)" marks benches of the level shifters and the
sequencer alone. Rows model_vref and model_params_current come from the model bench at tt; the rows
from ls_flip on are the project's own, from the design reviews (doc/design_review.rst). core_tempco
is the drawn core's own configuration, signoff/nr_core.toml, whose DRC, LVS and layout fault also
passed in that run.

## The model

model/needref.va, compiled by OpenVAF (`make model`), has four pins, VDDA, VSSA, EN and VREF. Its
equations:

```
VREF   = x^n_wake * ( VS(T) + VSUP )
VS(T)  = v0 + a1 (T - T0) - a2 (T ln(T/T0) - (T - T0))              T in kelvin, T0 = 27 C
VSUP   = k0 H(s) (VDDA - vdd0)
H(s)   = (1 + s/wz) / (1 + s/wp3) * (1 + s/(qz wz2) + s^2/wz2^2) / (1 + s/(qp wp2) + s^2/wp2^2)
tau_wake dx/dt = en - x        en = 1 while EN is above 0.6 V, else 0
I(VDDA) = x idda
```

Each corner's parameters are fitted by model/fit.py from block runs of the whole analog part
(nr_analog, core extracted) at that corner, made by the model bench (scripts/model_bench.py): VREF
at every 5 C from -40 to 85 C, VREF at 3.0 and 3.6 V, an ac run from VDDA to VREF from 1 Hz to
10 MHz, and a wake-up with KICK and BOOST as the sequencer drives them. VS(T) goes through the
points at -40, 25 and 85 C; k0 H(s) is a least-squares fit to the complex ac response; tau_wake
keeps the transistors' 0.5 % settling time and n_wake fits the waveform after EN. The committed
files model/params/CORNER.txt come from `make model-params` of 2026-12-25 (runs in
build/model/runs/CORNER).

| Parameter | What | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vdd0 | supply of the fit | V | 3.3 | 3 | 3.6 |
| t0 | reference temperature | C | 27 | 27 | 27 |
| v0 | VREF at T0 | V | 1.221508 | 1.228021 | 1.21745 |
| a1 | linear temperature term | V/K | -1.108e-05 | 1.17e-05 | -2.538e-05 |
| a2 | curvature term | V/K | 0.0001538 | 0.0001517 | 0.0001561 |
| k0 | supply gain at low frequency | V/V | 3.596e-05 | 6.544e-05 | 4.677e-05 |
| fz | real zero | Hz | 1400 | 1862 | 1889 |
| fp3 | real pole | Hz | 1.829e+06 | 1.325e+06 | 2.402e+06 |
| fz2 | zero pair | Hz | 9.551e+05 | 8.525e+05 | 1.19e+06 |
| qz | zero pair quality (bounded at 50) |  | 50 | 50 | 50 |
| fp2 | pole pair | Hz | 1.871e+05 | 1.57e+05 | 2.163e+05 |
| qp | pole pair quality |  | 0.734 | 0.6622 | 0.741 |
| tau_wake | wake-up time constant | s | 6.458e-07 | 7.668e-07 | 8.776e-07 |
| n_wake | wake-up shape exponent |  | 212.6 | 208.2 | 39.11 |
| idda | active VDDA current | A | 4.398e-05 | 3.129e-05 | 5.792e-05 |

The model bench then runs the compiled model beside the transistors at the same corner. The table is
from the `make model-params` runs of 2026-12-25; the CI run above printed the same figures at tt
(row model_vref), and CI runs no other corner of the model bench:

| Figure | What | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| model.vref_err_mv | VREF error, every 5 C from -40 to 85 C | mV | 0.01092 | 0.00994 | 0.01333 |
| model.vdd_err_mv | VREF error at 3.0 and 3.6 V | mV | 0.001 | 0.017 | 0.004 |
| model.vref_v | model VREF at the corner | V | 1.2215 | 1.2260 | 1.2151 |
| model.tc_ppm | model box TC, -40 to 85 C | ppm/C | 10.29 | 14.03 | 18.94 |
| model.psrr_1k_db | model PSRR at 1 kHz | dB | 87.09 | 82.58 | 85.53 |
| model.psrr_1k_err_db | model less transistors, PSRR at 1 kHz | dB | 0.03479 | 0.03272 | -0.02007 |
| model.psrr_err_1m_db | largest gain error, 1 Hz to 1 MHz | dB | 6.958 | 2.995 | 1.996 |
| model.t_vref_us | model: EN to VREF within 0.5 % | us | 6.88 | 8.155 | 7.866 |
| model.t_vref_err_us | model less transistors, same | us | -3.441e-05 | 9.18e-06 | -4.888e-05 |
| model.wake_rms_mv | wake waveform error after EN, rms | mV | 23.16 | 32.14 | 30.59 |
| model.ileg_min_ua | least leg current of the transistor points | uA | 2.348 | 2.141 | 2.599 |

The model follows VREF over temperature and supply to some uV. Its supply path is within 0.04 dB of
the transistors at 1 kHz and within 7 dB up to 1 MHz; the largest miss is at the notch near 1 MHz,
whose depth the fit bounds (quality factor at most 50). The wake-up keeps the 0.5 % settling time and
follows the waveform to 23 to 32 mV rms; the transistors' overshoot of about 2.5 mV near 10 us
after EN (tt) is not in the model. The model has no dc load dependence, no power-down current, no mismatch and no noise.

![VREF against temperature](plots/vref_temp.png)

`make plot-model`: VREF at each corner's supply from the model bench's runs of 2026-12-25, the
transistors every 5 C beside the model, and the model's sweep past 85 C.

### Long sweeps on the model

`make sweeps` runs the model with the committed parameters of each corner from -40 to 125 C and
from 1 Hz to 100 MHz (scripts/model_sweeps.py); run of 2026-12-25:

| corner | VREF -40 to 85 C (V) | VREF -40 to 125 C (V) | box TC -40 to 125 C (ppm/C) | PSRR 1 Hz (dB) | PSRR 1 kHz (dB) | least PSRR to 100 MHz | least PSRR above 10 MHz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 1.22005 to 1.22162 | 1.21819 to 1.22162 | 17.1 | 88.9 | 87.1 | 49.4 at 1.82e+05 Hz | 54.9 |
| ss_cold | 1.22601 to 1.22816 | 1.22601 to 1.22816 | 10.6 | 83.7 | 82.6 | 49.1 at 1.51e+05 Hz | 56.0 |
| ff_hot | 1.21515 to 1.21804 | 1.21270 to 1.21804 | 26.6 | 86.6 | 85.5 | 48.3 at 2.09e+05 Hz | 54.1 |

The fit was made on transistor runs from -40 to 85 C and from 1 Hz to 10 MHz: the figures above
85 C and above 10 MHz are the model's extrapolation, not transistor results. Above about 2 MHz the
transistors' gain from VDDA rises again (-53.9 dB at 10 MHz at tt in the model bench's ac run), which
the model's fitted poles do not follow, so the model's PSRR there reads higher than the transistors'.

## Supply rejection

![PSRR against frequency](plots/psrr.png)

`make plot-runs plots`: the psrr bench at the three corners, 2026-12-25, schematic, core extracted.
PSRR is at least 82.5 dB at 1 kHz at every corner (row psrr_1k), and least, 50.0 dB at tt, 49.6 dB
at ss_cold and 49.6 dB at ff_hot, between 1 Hz and 10 MHz (psrr_min_db of the psrr bench in the same
CI run), near the model's fitted pole pair (fp2, 157 to 216 kHz).

## Wake-up

![Wake-up waveform](plots/wake.png)

`make plot-runs plots`: the wake bench at tt, 2026-12-25, schematic, core extracted, with the
transistor-level sequencer.

## Noise

VREF's output noise is an estimate from ngspice's small-signal `.noise` analysis around the operating
point of the active state (EN high, KICK and BOOST low, 10 pF load), run by `make noise` on
2026-12-25, schematic, core extracted. ngspice has no periodic noise analysis, so the sequencer's
clock is not part of it. The noise decks run with the Sparse solver, since ngspice aborts `.noise`
under KLU.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Density at 1 kHz | 673 nV/rtHz | 619 nV/rtHz | 749 nV/rtHz |
| RMS, 0.1 to 10 Hz | 52.0 uV | 45.5 uV | 60.2 uV |
| RMS, 0.1 Hz to 1 MHz | 176 uV | 155 uV | 199 uV |

Before trusting these figures, benches/noise_units.sp checked that a lone rppd unit of the core and of
the divider gives 1.0000 times 4kTR at 1 kHz at each corner, and that a fully-on hv nMOS and pMOS
switch alone gives 1.003 to 1.007 times 4kT/Ron. In the macro, the 27 or 28 MOS devices in their
linear region at the operating point (level shifters, the start-up's idle injector supplies and kill
device, the buffer's boost sink and the pre-regulator's start lift) together make at most 2.1e-6 of
the output power: none is in VREF's path. Flicker noise of the core's pMOS mirror and nMOS pair sets
the density below about 1 kHz; the core makes 93 % of the output power from 0.1 Hz to 1 MHz.

![VREF noise density](plots/noise.png)

## The sequencer

The sequencer is rtl/nr_seq.sv, synthesized by Yosys onto sg13g2_stdcell (46 cells in the flow).
Three command benches judge it, each at one corner since no corner of the analog part bears on them:

- seq_bench (benches/seq_bench.sv, Icarus): the RTL around a real-valued model of the wake-up with
  each corner's fitted tau_wake and n_wake, read from model/params at run time. It counts READY
  rising later than 20 us of running clock after EN, READY high before VREF is within 0.5 % or while
  EN is low, KICK and BOOST wrong for their 16 cycles, and any unknown output, over a normal wake, EN
  pulses shorter than the count, EN falling during the count and rising again, a clock stopped and
  restarted during the count, and 200 fixed-seed random EN pulses.
- seq_reset (benches/seq_reset.sv, Icarus): EN held low from power-up with the clock running,
  stopped low, stopped high and undriven; every unknown or floating output, on the RTL and on the
  gate netlist with the kit's cell models.
- seq_flow (flow/run.sh): the kit's stock OpenROAD-flow-scripts, CORNERS = slow fast with the kit's
  slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 5 % derate on cells and nets, CLK at
  4 MHz; the routed layout is timed at each corner alone with the flow's extracted parasitics, and
  the router's DRC markers, antenna violations and unrouted nets are counted.

Their figures are in the table above (rows seq_bench, seq_reset, seq_setup, seq_hold, seq_route).

## Area

| Part | Area | Source |
|---|---|---|
| nr_core | 58312 um2 (248.9 by 234.3 um) | drawn layout (nr_core.area_um2) |
| nr_prereg, nr_startup, nr_buffer, 3 x nr_ls | 60096 um2 | estimate, scripts/area_estimate.py |
| nr_seq | 9025 um2 (95 by 95 um die, 60 um core) | routed by the stock flow (flow/config.mk) |
| whole macro | about 127,400 um2 | sum; an estimate until every block is drawn |

The estimate sums each device's footprint from its schematic (a MOS finger w/ng + 1 um by l + 1 um, a
cap_cmim or rppd unit its size plus 1 um, an npn13G2 unit at the drawn array's pitch of 6.3 by
6.71 um) and scales it by the drawn core's ratio of drawn area to its own device sum (2.39).
Wire loads of the schematics are not devices and are left out. The 10 pF load is the ADC's and is
not counted.

![The drawn core](nr_core_layout.png)

`make layout-plot`: the drawn nr_core, 248.9 by 234.3 um.

## Limits of this datasheet

- Every figure is from simulation; the core alone is drawn and extracted (capacitance only). The
  buffer, start-up, pre-regulator, level shifters and the sequencer's placement in the macro are
  not drawn.
- Corners and mismatch: three locked corners, six crossings outside CI, and 30 fixed-seed mismatch
  samples at tt for the rows that name samples.
- The noise figures are estimates from `.noise`, without the clock.
- The model's wake-up is a shape fitted at each corner, not a simulation of the start-up.
