# NeedRef

NeedRef is a power-gated bandgap voltage reference hard macro on IHP SG13G2 for the column ADCs of an
image sensor. It runs from a 3.0 to 3.6 V analog supply on sg13_hv MOS over -40 to 85 C, untrimmed,
and drives about 1.22 V into the ADCs' 10 pF reference load. Its main figure is how little of the
readout logic's supply noise reaches VREF. A pin (EN) wakes it to a known state, and a small
sequencer on the 1.2 V logic supply kicks the start-up, boosts the buffer and raises READY.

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

The core is an op-amp-free self-biased bandgap: a cascoded pMOS mirror forces equal currents into a
32-unit and a 256-unit npn13G2 leg, a matched nMOS pair equalizes their upper nodes so that
VT ln 8 stands across R (16 rppd units), and a third leg drives L R (127 units) over a 32-unit diode.
Because the kit's SiGe HBT puts the zero-TC point near 1.04 V, a Miller two-stage buffer with a gain
of 1 + 7/40 from rppd units lifts the bandgap voltage to VREF. The buffer takes it from a tap of the
L R string that a 6-bit trim code picks (section Trim and PTAT output); code 32, the default, is the
127-unit point.

The core and its start-up run from VQ, a quiet supply made by nr_prereg: a pMOS current source from
VDDA, biased by a copy of the core's leg current, feeds six leg currents into a clamp of a pMOS, an
nMOS and an npn diode, which holds VQ near NG plus the mirror's gate-source voltage. A start device
charges VQ from zero and lets go once a copy of the bias outruns a fixed pull-down on its gate. VDDA's ripple
reaches the core only through the source's output resistance; with the core on VDDA, the pair's
unequal drain voltages let VREF move 2.6 mV per volt of VDDA (doc/design-notes.md). With EN low, VQ
drains to VSSA through the clamps of the mirror's gates PG and PC and of the clamp's pMOS gate, so
those nodes follow it down and a restart, however soon after EN falls, finds the mirror off.

The start-up injects into NG through a follower whose gate X is pulled up by a weak pMOS. Its sense
leg copies a tenth of a core leg through a cascode, an nMOS diode and a bipolar unit, and a kill leg
twice as wide pulls X down once the legs conduct, so no device sits in saturation and the injectors
carry no current after start. The kill lets go of the injectors at 15 to 32 % of the leg current, so
after a supply dip the core does not crawl back from a trickle (doc/design-notes.md). The pull-up's gate is NG: strong while
the core is off, weak once it runs. KICK adds a second injector whose gate follows X only while KICK
is high. Each injector draws from its own long pMOS of a few uA, so the core's current does not
overshoot when EN rises with the supply already up.

## Results

Figures from the CI run of 2026-12-27 on a clean clone of commit 687d3cc (`.ci/run`, 88.6 min on 8
cores, 429 min of CPU against the budget of 30 min and 100 min, which is not met; doc/design-notes.md
records what was tried), in which `signoff run` ended SIGNOFF OPEN on signoff/needref.toml, with only
row psrr_min failing, which the pending list holds (spec 64 of 65 items, faults 9 of 9), and SIGNOFF
PASS on signoff/needref_noise.toml and signoff/nr_core.toml. The mismatch samples are drawn in the
order of the netlist's devices, which the start-up's added capacitors and each build's extraction
of the core change, so all 30 are new draws: VREF's sigma reads 5.79 mV against 6.04 mV in the run
of commit 9717d91 and 5.28 mV in that of 5a4443f.
The Source column says what each figure
comes from: "schematic, core extracted" runs the whole macro (or nr_analog) with the drawn core's
extracted netlist (with wire resistance, see Layout) and the other blocks as schematics, which
signoff's row lines call "met on the schematic"; "schematic" alone marks benches without the core.
doc/datasheet.md lists every row at every corner; signoff/pending lists what is not met or not
built.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| VREF (vref_typ, vref) | 1.15 to 1.30 V | 1.221 V | 1.225 V | 1.214 V | schematic, core extracted |
| Active VDDA current | at most 60 uA at tt | 47.36 uA |  |  | schematic, core extracted |
| EN to VREF within 0.5 % | at most 20 us | 7.368 us | 7.832 us | 8.190 us | schematic, core extracted |
| EN to READY | at most 20 us | 12.35 us | 12.35 us | 12.35 us | schematic, core extracted |
| READY after VREF settles | at least 0 us | 4.983 us | 4.519 us | 4.160 us | schematic, core extracted |
| READY at its shortest count after VREF settles, EN low for 20 ns after a wake-up (own row) | at least 0 us | 6.615 us | 2.559 us | 4.338 us | schematic, core extracted |
| Box TC, -40 to 85 C | at most 60 ppm/C (30 at tt, stretch) | 13.98 ppm/C | 10.41 ppm/C | 22.78 ppm/C | schematic, core extracted |
| VREF sigma, 30 mismatch samples | at most 10 mV | 5.788 mV |  |  | schematic, core extracted |
| 100 mV supply step | at most 5 mV | 0.2933 mV | 0.3249 mV | 0.3100 mV | schematic, core extracted |
| Power-down VDDA current | at most 100 nA at ff_hot |  |  | 3.342 nA | schematic, core extracted |
| Supply ramp, 3.0 V to VREF within 0.5 % (1 us to 1 ms ramps) | at most 20 us | 0 to 12.24 us | 0 to 15.16 us | 0 to 12.39 us | schematic, core extracted |
| Buffer phase margin, normal and boost | at least 60 deg | 88.41 to 107.5 deg | 89.13 to 109.3 deg | 86.39 to 103.6 deg | schematic, core extracted |
| PSRR at 1 kHz (stretch) | at least 50 dB | 83.82 dB | 78.88 dB | 83.37 dB | schematic, core extracted |
| Least PSRR, 1 Hz to 10 MHz (own row, pending) | at least 60 dB | 49.06 dB | 48.90 dB | 48.48 dB | schematic, core extracted |
| Supply dip to 0.9 and 1.2 V for 20 us, 3.0 V to VREF within 0.5 % (own row) | at most 20 us | 11.29 to 11.87 us | 15.12 to 15.57 us | 10.15 to 10.82 us | schematic, core extracted |
| Power-down after a wake: least clamped node (own row) | at least -0.1 V | -0.0718 V | -0.0735 V | -0.0662 V | schematic, core extracted |
| Power-down after a wake: clamped node off its rail 7 to 12 us after (own row) | at most 10 mV | 0.0014 mV | 0.0007 mV | 0.0055 mV | schematic, core extracted |
| Start-up kill margin after wake (own row) | at least 4 | 37.12 | 35.97 | 38.24 | schematic, core extracted |
| Start-up kill margin, 30 mismatch samples (own row) | at least 4 | 30.56 to 48.48 |  |  | schematic, core extracted |
| VREF after starting from the false states, -40 and 85 C (own row) | 1.15 to 1.30 V | 1.219 to 1.220 V | 1.225 to 1.226 V | 1.214 to 1.218 V | schematic, core extracted |
| VREF after wake at ff, 3.6 V, -40 C (own row) | 1.15 to 1.30 V |  |  | 1.218 V | schematic, core extracted |
| Highest VREF after EN (own row) | at most 1.30 V | 1.221 V | 1.227 V | 1.214 V | schematic, core extracted |
| Highest VREF on supply ramps, four ramp times (own row) | at most 1.30 V | 1.221 V | 1.227 V | 1.214 V | schematic, core extracted |
| Level shifter outputs low after VDDD is lost, falls of 1 us to 1 ms (own row) | within 1 us | 0 us | 0 us | 0 us | schematic (level shifters alone) |
| Model against the transistors, VREF every 5 C (model_vref) | at most 3 mV at tt | 0.01198 mV |  |  | model beside schematic, core extracted |
| Model after EN pulses, settling time (own row) | within 0.25 us at tt | 0.0000 to 0.0060 us |  |  | model beside schematic, core extracted |
| Model against the transistors at trim codes 0 and 63, and IPTAT every 5 C (own rows) | 0.5 mV, 2 % at tt | 0.005 mV, 0.097 % |  |  | model beside schematic, core extracted |
| Committed tt parameters against the transistors: VREF (own row) | at most 3 mV | 0.01198 mV |  |  | committed model beside schematic, core extracted |
| Committed tt parameters: box TC, PSRR at 1 kHz, settling after EN and after pulses (own rows) | 2 ppm/C, 1 dB, 0.25 us | 0.0730 ppm/C, -0.474 dB, 0.0156 us, 0.0165 to 0.0225 us |  |  | committed model beside schematic, core extracted |
| Sequencer bench failures (seq_bench) | 0 | 0 |  |  | RTL with the model's wake-up |
| Unknown outputs after reset (seq_reset) | 0 | 0 |  |  | RTL and gate netlist |
| Setup and hold slack, slow and fast, 5 % derate (seq_setup, seq_hold) | at least 0 ns | 24.14 / 0.124 ns |  |  | routed layout |
| Routing and DRC violations (seq_route) | 0 | 0 |  |  | routed layout |

The trim's and the PTAT output's rows, all met in the same run, are in the section Trim and PTAT
output below.

The noise configuration (`signoff run signoff/needref_noise.toml`, same CI run): VREF at the noise
analysis's operating point 1.221, 1.225 and 1.214 V; 683, 613 and 715 nV/rtHz at 1 kHz and 52.6, 45.0
and 57.5 uV from 0.1 to 10 Hz (doc/datasheet.md, Noise); ngspice's
thermal noise of the rppd units and fully-on switches within 1 to 1.007 of 4kTR
(rows noise_vref_op, noise_rppd_core, noise_rppd_divider, noise_nmos_switch, noise_pmos_switch).

Planted faults, each a patch that signoff applies to a copy (tests/faults/), all caught in the same
CI run:

| Fault | Slip | Caught by |
|---|---|---|
| pullup_short | the start-up's pull-up on X drawn 0.6 um long instead of 60 um | startup_margin_op |
| clamp_lv_nmos | the pre-regulator clamp's nMOS diode drawn as the low-voltage device at 0.5 um | model_vref: VREF bends down as the core loses headroom when warm |
| buffer_gain_unit | one more rppd unit in the buffer's gain (VREF about 1.2475 V) | model_params_current: the committed model is stale |
| ready_count_slip | the sequencer's counter sized for N_BOOST, so READY rises as BOOST ends | seq_bench |
| boost_count_short | N_BOOST = 12 | seq_bench |
| ready_one_early | READY at 47 cycles | seq_bench |
| ready_count_long | N_READY = 56 | seq_bench |
| trim_follows | the held trim code loaded at every clock edge once EN is synchronized, so it follows TRIM | seq_bench |
| tree_levels_reversed | the tap tree's levels wired in reverse order (drawn and extracted so, LVS passes) | trim_step_min |
| layout_track_short (nr_core.toml) | a track of the drawn core shorted | LVS |

clamp_lv_nmos: its transistors' wake run still drifts at its end, so the model bench gives no wake
figure; it prints the static ones, and model_vref fails (18.4 mV against 3 mV in a copy run of
2026-12-26, `signoff sim signoff/needref.toml model --corner tt`).

The extracted core alone (`signoff run signoff/nr_core.toml`, same CI run): VBG's box TC over -40 to
85 C is 13.09 ppm/C at tt, 10.95 at ss_cold and 21.53 at ff_hot (row core_tempco, limit 60).

The benches tempco, loop, psrr and core take their operating points from a start-up from zero
(ngspice's transient operating point, `optran`), because Newton, gmin and source stepping fail on
the macro with its pre-regulated supply; signoff notes this for each of them, and each prints the
core's leg current beside its figures. The whole-macro box TC is taken from 21 such points from -40
to 85 C, each in its own ngspice run, and a point whose transient stops runs again with a shorter
step (scripts/tempco_bench.py, as the model and trim benches do): which points stop changes with the
step, with the points run before in the same process and with the extracted netlist's order, which
Magic's wire extraction does not keep from one build to the next (doc/design-notes.md). A `.dc temp`
sweep is not used: it leaves the npn13G2 model 0.35 mV off an operating point at the same
temperature.

## Layout

The core is drawn by `layout/nr_core.py`, a klayout.db script on the kit's PCells (library SG13_dev)
and the kit's own npn13G2 cell from sg13g2_pr.gds. `make layout` writes build/gds/nr_core.gds. The
mirror's fingers are placed ABCD DCBA between dummies, with the cascodes above them. The nMOS pair is
a cross-quad of two rows with dummies at the row ends. The 320 npn13G2 units of Q1, Q2 and Q3 are
tiled with point symmetry inside a ring of dummy units, and the eight units of the cascode bias have
a row of their own inside that ring; every unit's p+ ring carries a contact to its row's VSSA
emitter stripe, so each collector lies within a few um of a contacted substrate tie. R's 16 rppd
units sit in eight adjacent pairs spread through the 127 of L R, with dummy units all round; every
link between units is a 2 x 2 cut via and 1 um Metal2, so R and L R carry alike link resistance
(11.7 and 11.0 Ohm a unit, Magic's rc extraction). The loop's feeds A, B, C, D and VBG run on 4 um
metal with via arrays and via stacks at the strings' ends, and A is drawn as a matched copy of B and
C, since the pair sees VBE1 - VBE2 = I (R + R_B + R_C - R_A) (scripts/pex_feeds.py: 0.0 Ohm of
difference at typical values, 0.3 Ohm at the kit's high-end values). Each block has its own tap
ring, and the blocks are joined by Metal3 and Metal4 trunks.

`signoff run signoff/nr_core.toml` checks the drawn core alone. It runs the kit's DRC deck, LVS
against circuits/nr_core.sp, an extraction with wire resistance, and the row core_tempco on the
extracted core with the schematic pre-regulator, level shifters, start-up and buffer
(benches/core.sp, one operating point a temperature run by scripts/tempco_bench.py). In the CI run named under Results it ended in SIGNOFF PASS, and the planted fault
tests/faults/layout_track_short.patch was caught by LVS. Figures, all from the extracted layout:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBG box TC, -40 to 85 C (row core_tempco; the specification's limit is 60) | 13.09 ppm/C | 10.95 ppm/C | 21.53 ppm/C |

These are with the trim's tapped string and tap tree (INP at code 32); before the trim the same row
read 10.18, 13.87 and 18.79 ppm/C, and the bench on the capacitance-only extraction of that layout
9.42, 14.68 and 17.64 ppm/C (design notes, scratch configuration): the wires moved the box TC by
less than 2 ppm/C.

`make rules` measures two of the kit's rules on the same GDS with the project's own script
(scripts/layout_rules.py): every N+ area outside a well lies within 20 um of a contacted substrate
tie (LU.b; a p+ ring without a contact does not count; worst 19.6 um) and no wide line has a
neighbour closer than its spacing rule (no violation on any metal).

Every configuration simulates the drawn core from the project's own netlist
(build/extracted/nr_core_rbody.spice, `make pex`): signoff's extraction by Magic with wire resistance
(`parasitics = "rc"`), then three steps of the project's. scripts/pex_feeds.py adds the resistance of
the npn13G2 feeds A, C, D and E5, which Magic's extraction leaves as single nodes: layout/nr_core.py
writes every wire piece, via and device terminal of those nets as it draws them
(build/gds/nr_core.routes), and the script solves each route's resistor network with the kit's sheet
and cut resistances (typed in from the kit's magic/ihp-sg13g2-extract.tech) and puts one resistor in
each feed. scripts/pex_rbody.py leaves each rppd body's capacitance to the substrate to the kit's
model, which already holds it, moves the body's couplings to other nets to its resistor's ends,
drops the devices with every terminal on one net (dummies), and gives the npn13G2 units the
schematic's selft=0; with --prune it merges the trim's dangling tap, tree and code wires into the
nodes they hang from, keeping the links between the segments, which carry leg 3's current.
scripts/pex_reduce.py then moves each net's capacitors to one node of the net where the wire
resistance to it times the moved capacitance stays below 1 ps, sums them per pair of nets, and
removes wire nodes that hold nothing but wires by star-mesh elimination, which is exact: 786 nodes
and 4,822 capacitors against 980 and 10,545, with the core bench's TC the same to 0.0005 ppm/C and
20 % less CPU (design notes). Magic's bodies, tied off through 1e15 Ohm, made the wake run about five times
slower (doc/design-notes.md). The rc netlist costs about 9 % more CPU than the capacitance-only one
on the wake bench at tt (427 against 393 s, design notes). `make pex-max` writes two netlists at the
kit's high-end resistance for a run outside CI; the core bench on them stays within 3.3 ppm/C of
the typical figure at every corner (design notes).

The core measures 337.6 by 273.0 um (nr_core.area_um2 = 92164 in the CI run).
`doc/nr_core_layout.png` shows the drawn core (`make layout-plot`).

## Noise

VREF's output noise is an estimate from ngspice's small-signal `.noise` analysis around the
operating point of the active state. ngspice has no periodic noise analysis, so the sequencer's
clock and switching are not part of it. CI runs it at the three locked corners through
signoff/needref_noise.toml, which simulates the cells and netlists of needref.toml
(tests/test_configs.py compares them) and holds the noise benches with rows of the project's own: the
noise analysis runs at a started operating point, and ngspice gives the kit's rppd units and fully-on
switches 4kTR within 2 %. Its noise figures are printed in each run's log and carry no row, as the
specification sets no bound on them. `make noise` adds a run with the schematic core and the summary with each device's share.
benches/noise.sp sets the macro up as the PSRR bench does (EN high, KICK and BOOST low through
1 kOhm, the 10 pF cap_cmim load, the operating point of a start-up from zero) and writes VREF's
density from 0.01 Hz to 10 MHz at 20 points a decade. scripts/noise.py integrates its square with a
power law between points. ngspice's own integral over each band, from a separate run, agrees within
0.02 % and is listed beside it in build/noise/summary.md.

The project's options turn on ngspice's KLU solver for every run, and ngspice aborts `.noise` under
KLU. The noise decks therefore start their control block with `option sparse`, and their logs show
"Using SPARSE 1.3 as Direct Linear Solver" before every analysis. The summary fails on a run whose
log shows KLU.

Figures from the noise configuration in the CI run of 2026-12-27 on commit 687d3cc (ngspice's density
and integrals as benches/noise.sp prints them), whole macro with the drawn core's extraction with
wire resistance and the other blocks as schematics:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Density at 1 kHz | 683 nV/rtHz | 613 nV/rtHz | 715 nV/rtHz |
| RMS, 0.1 to 10 Hz | 52.6 uV | 45.0 uV | 57.5 uV |
| RMS, 0.1 Hz to 1 MHz | 172 uV | 150 uV | 185 uV |
| Leg current at the operating point | 3.02 uA | 2.13 uA | 3.98 uA |

Flicker noise sets the density below about 1 kHz. From 0.1 Hz to 1 MHz the core makes 91 % of the
output power and the buffer 7 % (tt); all rppd units together make 16 %, the npn13G2 units 5 %. A
`make noise` run at tt with the schematic core, whose devices keep their names, made before the trim
and the PTAT output, gave 32 % to the mirror's xmp2, 14 % to xmp1, 21 % to the nMOS pair and 11 % to
the 16 rppd units of R; it has not been run on the present circuits.

Two checks stand behind these figures. benches/noise_units.sp puts one rppd unit of the core and
one of the divider, and one fully-on hv nMOS and pMOS switch, each alone on a node with no dc
current, and compares the density at 1 kHz with 4kTR, R taken from the ac transfer. At all three
corners the ratio is 1.0000 for both rppd units and 1.003 to 1.007 for the switches, and the core's
unit with 3 uA shows 6.5 to 11.1 times 4kTR at 1 Hz (its flicker noise). In the macro, noise.py lists
every MOS in its linear region with more than 0.1 V of gate overdrive at the operating point: 124
devices: the 63 switches of the tap tree that are on at code 32, the level shifters, the start-up's
idle injector supplies, kick-gate clamp and kill, the buffer's boost sink, the pre-regulator's start
pull-down (and its bias copy at tt and ff_hot) and, at ss_cold, one device of nr_ptat.
Together they make 0.30 to 0.98 % of the output power, nearly all of it from the six switches on the
path from the selected tap to INP, which carry no dc current (CI run above).

`make plot-runs` runs the PSRR bench at the three corners, the wake bench at tt (with the extra
-40 C run of row vref_ff_cold) and the noise runs, two at a time. `make plots` draws
doc/plots/psrr.png, doc/plots/wake.png and doc/plots/noise.png from those run folders, all from the
extracted core. The PSRR bench writes its gain for this with `wrdata` (psrr.dat), which adds no
printed line and no measurable time.

## Model

model/needref.va is the macro's Verilog-A model, compiled by OpenVAF (`make model`), with pins VDDA,
VSSA, EN, VREF and IPTAT and an instance parameter trim_code (0 to 63, default 32):

```
VREF   = en max(x, 0)^n_wake (VS(T) + VTRIM + VSUP)
VS(T)  = v0 + a1 (T - T0) - a2 (T ln(T/T0) - (T - T0))                 T in kelvin, T0 = 27 C
VTRIM  = s_code (T/T0) (trim_code - 32)
IPTAT  = en max(x, 0) i0 (T/T0) (1 + c1 (T - T0))                      sunk from the pin into VSSA
VSUP   = k0 H(s) (VDDA - vdd0),   H(s) = (1 + s/wz)/(1 + s/wp3) (1 + s/(qz wz2) + s^2/wz2^2)/(1 + s/(qp wp2) + s^2/wp2^2)
EN high (en = 1):  tau_wake dx/dt = 1 - x
EN low  (en = 0):  tau_pd dx/dt = -pd_depth m - x
tau_recover dm/dt = -m + en max(x - m, 0) tau_recover/tau_pd
```

It is continuous in time: OpenVAF compiles cross, timer, transition, idtmod and absdelay wrongly, so
the wake-up is one state with a fitted shape, x^n_wake, which stays near zero while the start-up
works and then rises fast, as the transistors do. m holds the highest x of the last run and decays
with tau_recover, and EN low drives x to -pd_depth m, from which the restart settles
tau_wake ln(1 + pd_depth m) later than a start from a cold supply. With the trim and nr_ptat in the
macro a restart after 0.5 or 2 us of EN low is faster than the cold start (6.50 against 7.38 us at
tt, model bench on the extracted core, 2026-12-27), so pd_depth is negative: the state keeps part of the
wake-up while EN is low, and the factor en holds VREF, the supply current and IPTAT at zero then.
The trim's step s_code comes from VREF at codes 0 and 63, i0 and c1 from IPTAT every 5 C.

The model bench (`model`, a command bench, scripts/model_bench.py) runs nr_analog with the extracted
core at one corner: VREF every 5 C from -40 to 85 C, at 3.0 and 3.6 V, an ac run from VDDA, a
wake-up, and two EN pulses (EN low for 0.5 and 2 us after a wake-up, benches/model_pulse.sp).
model/fit.py fits the parameters (VS(T) through -40, 25 and 85 C, H(s) by least squares on the
complex response, tau_wake keeping the 0.5 % settling time and n_wake fitted to the waveform,
pd_depth and tau_recover keeping both pulses' settling times); then the compiled model runs beside
the transistors and the bench prints its errors: row model_vref (at most 3 mV, the specification's),
row model_pulse (the settling time after the pulses within one 250 ns clock cycle), row model_trim
(VREF at codes 0 and 63 within 0.5 mV) and row model_iptat (IPTAT within 2 % from -40 to 85 C). It also runs
the compiled model with the committed model/params/tt.txt, which seq_bench and the sweeps use,
against the same transistor runs: rows model_params_current (VREF every 5 C within 3 mV),
model_params_tc (box TC within 2 ppm/C), model_params_psrr (PSRR at 1 kHz within 1 dB),
model_params_wake and model_params_pulse (settling times within one clock cycle),
model_params_trim and model_params_iptat fail on a stale file; the planted fault buffer_gain_unit (one more rppd unit in the buffer's gain) is caught by
model_params_current. These rows run at tt, as the specification's model row does: the bench takes
about 13 min of CPU a corner on the present extraction. `make model-params` runs it at the three corners and writes each
corner's file. The transistors' rejection at 1 kHz differs by up to 1.4 dB from run to run (the
extraction differs from build to build, and the transient operating points end in slightly
different states), so tt.txt's supply path is then refitted to the mean response of four runs at tt
(scripts/model_supply_mean.py, 83.30 dB at 1 kHz; doc/design-notes.md). `make sweeps` runs the model from -40 to 125 C and from 1 Hz to 100 MHz;
doc/datasheet.md records those sweeps and marks what lies past the transistor runs the fit was made
on.

## Sequencer

rtl/nr_seq.sv has three command benches, each at one corner, since no corner of the analog part
bears on them:

- seq_bench (benches/seq_bench.sv, Icarus, scripts/seq_sim.py): the RTL around the model's wake-up,
  with each corner's tau_wake, n_wake, pd_depth and tau_recover read from model/params at run time.
  It holds the counts itself (BOOST for 16 cycles, READY from the 48th) and counts READY one cycle
  early or late, READY later than 20 us of running clock after EN, READY high before VREF is within
  0.5 % or while EN is low, KICK or BOOST one cycle short or long, and any unknown output, over a normal wake, EN pulses
  shorter than the count, EN falling during the count and rising again, a clock stopped and
  restarted during the count, and 200 fixed-seed random EN pulses. While CLK is stopped the outputs
  hold and only EN low clears them.
- seq_reset (benches/seq_reset.sv): EN held low from power-up with the clock running, stopped low,
  stopped high and undriven; it counts every unknown or floating output, sampled every 10 ns to
  20 us, on the RTL and on the gate netlist with the kit's cell models.
- seq_flow (flow/run.sh, `make flow`): the kit's stock OpenROAD-flow-scripts with no overrides of its
  scripts (flow/config.mk sets only the design, the kit's Liberty, the areas and a few of the flow's
  variables), platform ihp-sg13g2,
  CORNERS = slow fast with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 5 %
  derate on cells and nets, CLK at 4 MHz, outputs within a fifth of the period, and EN's release, the
  asynchronous reset, bounded to 25 ns at every register (flow/nr_seq.sdc). The die is 95 by 95 um,
  the smallest core that takes the platform's power grid being 60 um. The script times the routed
  layout at each corner alone with the flow's extracted parasitics and counts the router's DRC
  markers, antenna violations and unrouted nets, and reads the die, core and placed cells' area from
  the routed database, 6_final.odb (flow/checks.tcl, scripts/flow_figures.py).

## Trim and PTAT output

**Trim.** Most of VREF's untrimmed error grows with absolute temperature (the npn13G2 saturation
currents, the ratio of R to L R, the mirror), so the trim moves the PTAT term, not the buffer's gain:
the buffer's input INP is a tap of the L R string, VBE3 + k I R. L R is 120 rppd units from Q3's
diode to tap 0 and 63 segments (rppd 2 by 1.57 um, about 7/32 of a unit each, in the same array)
from tap 0 up to tap 63, which is leg 3's cascode drain. A binary tree of 126 sg13_hv nMOS switches,
one level a bit, joins the tap that the code names to INP; it feeds only INP's gate, so no dc current
flows in it and its resistance does not enter VREF. Six level shifters on VQ (nr_lsq: nr_ls's latch
without its VDDD-loss detector, whose VDDD-sourced pMOS would sit over a well on VQ, which is 0 V in
power-down) carry the held code TQ[5:0] to the tree's gates: on VDDA the gates carried VDDA's ripple into INP through the switches'
gate capacitance (least PSRR 31.7 dB against 52.5 dB before the trim), on VQ it is 48.5 to 49.1 dB
(CI run of commit 687d3cc; doc/design-notes.md; psrr_min stays pending).

The sequencer takes TRIM[5:0] at the clock edge at which EN's synchronizer first passes EN (the edge
that raises KICK and BOOST) and holds the code until EN falls; while EN is low the held code is 32.
A TRIM pin that moves or floats while EN is high changes nothing until the next enable (row
trim_move: all six bits flipped 18 us after EN rises, with READY high, move VREF by 0.010, 0.083 and
0.013 mV at tt, ss_cold and ff_hot, an upper bound that holds VREF's own last settling; CI run of
commit 687d3cc, core extracted). An open TRIM bus reads
code 32 at the next enable: TRIM5 has a weak pull-up and TRIM0 to TRIM4 weak pull-downs (nr_trimin,
about 0.1 uA against a driver); rows trim_idle and trim_open (seq_por, gate netlist at transistor
level: TRIM4, 2 and 0 driven high and the rest open are held as code 53) and the en_pulse bench with
every TRIM pin open (code 32 at both enables) show it.

Procedure: with the macro awake at 27 C and the code at 32, measure VREF; set
code = 32 + round((1.2208 V - VREF) / 0.865 mV), clipped to 0 to 63; enable again and measure VREF
(the check): where it lies more than half a step (0.43 mV) from 1.2208 V, move the code by
round((1.2208 V - VREF) / 0.865 mV). The 27 C aim, 1.2208 V, lies 0.80 mV above 1.220 V so that the
typical curve from -40 to 85 C centres on 1.220 V (untrimmed at tt, 1218.68 to 1220.81 mV with
1220.55 mV at 27 C; tempco bench on the extracted core, 2026-12-26); it is taken from that typical
curve alone.
The trim bench (scripts/trim_bench.py; `signoff sim signoff/needref.toml trim`) runs it on 30
mismatch samples at tt and checks each corner, all on the extracted core (CI run of commit 687d3cc;
the samples are new draws, see Results):

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Range, code 32 less code 0 (27 C) | at least 26 mV | 27.69 mV | 27.35 mV | 28.09 mV |
| Range, code 63 less code 32 (27 C) | at least 26 mV | 26.83 mV | 26.51 mV | 27.22 mV |
| Least step, 27 C and the corner's temperature | at least 0.6 mV | 0.862 mV | 0.656 mV | 0.874 mV |
| Largest step, 27 C and the corner's temperature | at most 1.1 mV | 0.884 mV | 0.872 mV | 1.076 mV |
| VREF at code 32, 27 C | | 1.2206 V | 1.2268 V | 1.2169 V |
| Code nearest the aim, 1.2208 V, at 27 C | | 32 | 25 | 36 |
| Trimmed VREF, largest distance from 1.220 V, -40 to 85 C | at most 0.25 % | 0.108 % | 0.080 % | 0.131 % |
| 30 mismatch samples by the procedure: largest distance from 1.220 V at -40, 27 and 85 C | at most 0.25 % | 0.065 to 0.207 % | | |
| 30 mismatch samples by the procedure: sigma of VREF at 27 C | at most 0.5 mV | 0.245 mV | | |

The range is judged at 27 C, where the trim is set: the step is proportional to absolute
temperature, so no step size meets 26 mV at -40 C and 1.1 mV at 85 C together (doc/design-notes.md).
The steps are judged at 27 C and at the corner's own temperature. Every code's VREF comes from the
macro's operating points at codes 0, 32 and 63 and the core held at the code-32 point, whose INP at
each code is swept through the drawn tree; a planted slip that wires the tree's levels in reverse
order (tests/faults/tree_levels_reversed.patch, drawn and extracted as the schematic says, so LVS
passes) is caught by the step row.

**PTAT output.** nr_ptat copies one core leg: a pMOS pair of the mirror's and cascode's sizes on PG
and PC from VQ into an nMOS diode, and a cascoded nMOS mirror (with a second cascode on VQ against
impact ionization) sinks IPTAT from its pin: about 3 uA at 27 C, proportional to T / R(T). The
current taken from VQ is set on the diode side, so a shorted or open pin moves neither the core nor
VREF. The pre-regulator's source grew from 12 to 14.4 times its bias so that its clamp keeps its
share. With EN low the core's clamps hold PG and PC and nr_ptat's clamps its nMOS gates, and IPTAT
stops. CI run of commit 687d3cc (core extracted): IPTAT 3.020 uA at 27 C, tt; IPTAT(T)/IPTAT(27 C)
within -0.37, -0.34 and -0.39 % of T/300.15 K from -40 to 85 C at tt, ss_cold and ff_hot; 0.0007 to
0.017 % change with the pin from 0.5 V to VDDA; VREF moves -0.104 to +0.195 mV with the pin shorted
to VSSA, shorted to VDDA or open; mismatch sigma/mean 1.28 % (30 samples); 0.0066 nA with EN low at
ff_hot; active VDDA current at tt 47.36 uA with the pin sinking from 1.5 V (row trim_active_current,
at most 55 uA).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 3.0 to 3.6 V; VSSA is the substrate tie |
| VDDD, VSSD | supply | logic | 1.2 V +-10 %; VSSD joins VSSA outside the macro |
| EN | input | logic | high: run; low: power-down, every gate and VREF clamped, sequencer in reset |
| CLK | input | logic | 4 MHz clock |
| READY | output | logic | high 48 clock cycles after EN is synchronized, low whenever EN is low |
| VREF | output | analog | about 1.22 V into a 10 pF cap_cmim load |
| TRIM0 to TRIM5 | input | logic | the trim code (TRIM5 its most significant bit), taken at EN's synchronized rise and held until EN falls; open pins read as code 32 (TRIM5 pulled up, TRIM0 to TRIM4 pulled down, about 0.1 uA against a driver) |
| IPTAT | output | analog | sinks a current proportional to absolute temperature, about 3 uA at 27 C, from 0.5 V to VDDA; none with EN low |

EN may rise only once VDDA is within range, and must be held low until at least 1 us after VDDD
has reached 90 % of its value. EN low is the sequencer's only reset: a sequencer powered up with EN already
high starts from an unknown count and may raise READY early.

Power-down draws a few nA only with VDDA in range. With VDDD up and VDDA off, the VDDD-loss
detector of each VDDA level shifter (nr_ls) conducts from VDDD into VDDA through its pMOS's
source-well diode and lifts an unpowered VDDA rail.

If VDDD is lost while EN is high, the level shifters pull EN_HV, KICK_HV and BOOST_HV low within
1 us of VDDD reaching 0 V, and the macro returns to its power-down current (project rows
ls_vddd_loss, ls_vddd_loss_time and ls_vddd_loss_current, VDDD falling in 1 us, 0.1 ms and 1 ms).

READY's contract: READY counts clock cycles from EN and does not watch VDDA. With VDDA in range
before EN rises, VREF is within 0.5 % of its final value before READY rises. If VDDA dips or ramps
while EN is high, READY stays high although VREF is not valid; the user must drop EN for such events.

## Use

Two commands do everything. They need ngspice 45, OpenVAF, Icarus Verilog, Yosys, OpenROAD-flow-scripts
(`$FLOW_HOME`, with openroad), KLayout, Magic, Python 3 with numpy, scipy, pytest, klayout and
matplotlib (requirements.txt), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool, which is required and is not part of this repository.

```
make wake     # builds, then the wake-up at typical: prints VREF, its settling time and READY's
make check    # builds, runs the measurement tests and the layout rules, then `signoff run` on
              # every configuration in signoff/ (needref, needref_noise, nr_core)
```

`make check` is the test command that CI (`.ci/run`) runs, before printing `signoff/pending` and the
wall time of each bench run. Outside CI: `make model-params` (the model's parameters at the three
corners), `make sweeps` (the model's long sweeps), `make noise`, `make crossings`, `make flow`, and
`make plot-runs plots plot-model` (the datasheet's plots). The last line of `signoff run` is its verdict. Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (nr_core, nr_prereg, nr_startup, nr_buffer, nr_ls, nr_lsq, nr_ptat, nr_trimin, nr_analog, nr_top); nr_qarray, nr_rarray (with the trim's segments and tap tree) and nr_divider are written by scripts/gen_arrays.py |
| rtl/ | nr_seq.sv, the wake-up sequencer |
| model/ | needref.va, the Verilog-A model; fit.py, its fit; params/, each corner's fitted parameters (written by `make model-params`) |
| flow/ | run.sh, the sequencer's stock OpenROAD flow, with its config.mk, SDC and timing scripts |
| layout/ | nr_core.py, the klayout.db script that draws nr_core |
| benches/ | ngspice decks, one a row or case; the model bench's decks; seq_bench.sv and seq_reset.sv, the sequencer's Icarus benches |
| scripts/ | array generator, synthesis, gate-netlist conversion, settling, timing and noise measurements, the model bench and sweeps, the sequencer's runner and flow figures, layout plot, layout rules, area estimate, the datasheet's table and plots (plotpng.py draws them) |
| tests/ | tests of the scripts; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | the sign-off configurations that CI runs (the macro's, its noise and the drawn core's), the locked limits and the pending list; the crossings' configuration, run outside CI, is benches/crossings/needref_crossings.toml |
| doc/ | the datasheet, the design review, its coverage table, the design notes, the plot of the drawn core and doc/plots, the datasheet's plots |
