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
  (4 MHz)  |    -- BOOST ------> nr_ls ---- BOOST_HV -----------------------+   |
           +--> READY             :                                         v   v
                                  :         nr_core -- VBG (1.04 V) ------> nr_buffer --> VREF
                                  :            ^    -- IBUF (3 uA) -------> (gain 1.175)  |
                                  :            | VQ (about 2.5 V), also to nr_startup  10 pF cap_cmim
                                  :  VDDA -> nr_prereg <-- NG (leg current copy)
```

The core is an op-amp-free self-biased bandgap: a cascoded pMOS mirror forces equal currents into a
32-unit and a 256-unit npn13G2 leg, a matched nMOS pair equalizes their upper nodes so that
VT ln 8 stands across R (16 rppd units), and a third leg drives L R (127 units) over a 32-unit diode.
Because the kit's SiGe HBT puts the zero-TC point near 1.04 V, a Miller two-stage buffer with a gain
of 1 + 7/40 from rppd units lifts VBG to VREF.

The core and its start-up run from VQ, a quiet supply made by nr_prereg: a pMOS current source from
VDDA, biased by a copy of the core's leg current, feeds six leg currents into a clamp of a pMOS, an
nMOS and an npn diode, which holds VQ near NG plus the mirror's gate-source voltage. VDDA's ripple
reaches the core only through the source's output resistance; with the core on VDDA, the pair's
unequal drain voltages let VREF move 2.6 mV per volt of VDDA (doc/design-notes.md).

The start-up injects into NG through a follower whose gate X is pulled up by a weak pMOS. Its sense
leg copies a tenth of a core leg through a cascode, an nMOS diode and a bipolar unit, and a kill leg
eight times wider pulls X down to about one VBE once the legs conduct, so no device sits in
saturation and the injectors carry no current after start. The pull-up's gate is NG: strong while
the core is off, weak once it runs. KICK adds a second injector whose gate follows X only while KICK
is high. Each injector draws from its own long pMOS of about 3 uA, so the core's current does not
overshoot when EN rises with the supply already up.

## Results

Figures from the schematic (the drawn core is signed off alone, see Layout), from the CI run of
2026-12-25 on a clean clone, except where a row names a `signoff sim` run. Rows marked (sim) are
from `signoff sim` runs of 2026-12-25 on the resized buffer and the limited start-up injectors.
signoff/pending lists every row and part that is not met or not built.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VREF (vref_typ, vref) | 1.15 to 1.30 V | 1.2247 V | 1.2273 V | 1.2201 V |
| Active VDDA current (sim) | at most 60 uA at tt | 36.20 uA | 25.39 uA (not judged) | 48.08 uA (not judged) |
| EN to VREF within 0.5 % (sim) | at most 20 us | 7.27 us | 6.61 us | 6.01 us |
| EN to READY | at most 20 us | 12.35 us | 12.35 us | 12.35 us |
| READY after VREF settles (sim) | at least 0 us | 5.08 us | 5.74 us | 6.34 us |
| Box TC, -40 to 85 C (sim) | at most 60 ppm/C (30 at tt, stretch) | 6.57 ppm/C | 19.28 ppm/C | 13.96 ppm/C |
| VREF sigma, 30 mismatch samples (sim) | at most 10 mV | 5.89 mV | | |
| 100 mV supply step (sim) | at most 5 mV | 2.40 mV | | 2.46 mV |
| Power-down VDDA current (sim) | at most 100 nA at ff_hot | | | 2.48 nA |
| Supply ramp, 3.0 V to VREF within 0.5 % (sim) | at most 20 us | 6.59 us | 9.57 us (worst, 1 us ramp) | 6.45 us |
| Buffer phase margin, normal / boost (sim) | at least 60 deg | 88.6 / 108.2 deg | 89.2 / 109.8 deg | 86.7 / 104.5 deg |
| PSRR at 1 kHz (stretch, sim) | at least 50 dB | 50.2 dB | 47.4 dB | 48.6 dB |
| Start-up kill margin after wake (own row) | at least 4 | 15.2 | 36.2 | 10.9 |
| Start-up kill margin, 30 mismatch samples (own row, sim) | at least 4 | 14.8 (least) | | |
| Highest VREF after EN (own row, sim) | at most 1.30 V | 1.235 V | 1.230 V | 1.235 V |
| Highest VREF on supply ramps and their started runs (own row, sim) | at most 1.30 V | 1.240 V | 1.238 V (1 ms ramp) | 1.239 V |
| Level shifter outputs low after VDDD is lost (own row) | within 1 us | 0 us | 0.09 us | 0 us |

PSRR figures are from `signoff sim signoff/needref.toml psrr` runs; the CI run that made the other
figures stopped on the PSRR operating point at ss_cold, which the committed node hints mend. The
stretch PSRR row is missed at ss_cold and ff_hot; a run with the buffer on a clean supply shows that
the core sets it (doc/design-notes.md).

## Layout

The core is drawn by `layout/nr_core.py`, a klayout.db script on the kit's PCells (library SG13_dev)
and the kit's own npn13G2 cell from sg13g2_pr.gds. `make layout` writes build/gds/nr_core.gds. The
mirror's fingers are placed ABCD DCBA between dummies, with the cascodes above them. The nMOS pair is
a cross-quad of two rows with dummies at the row ends. The 320 npn13G2 units of Q1, Q2 and Q3 are
tiled with point symmetry inside a ring of dummy units, and the eight units of the cascode bias have
a row of their own inside that ring. The 16 rppd units of R are spread through the 127 of L R, with
dummy units all round. Each block has its own tap ring, and the blocks are joined by Metal3 trunks
between two columns.

`signoff run signoff/nr_core.toml` checks the drawn core alone. It runs the kit's DRC deck, LVS
against circuits/nr_core.sp, a capacitance extraction, and the row core_tempco on the extracted core
with the schematic start-up and buffer, EN, KICK and BOOST as static levels (benches/core.sp). Its run on 2026-12-25 ended
in SIGNOFF PASS, with the lock not compared (no ../shared/lock where it ran). Row core_tempco at all three corners
is from `signoff sim signoff/nr_core.toml core --corner CORNER` runs of the present bench. The planted fault
tests/faults/layout_track_short.patch was caught by LVS. Figures, all from the extracted layout:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBG box TC, -40 to 85 C (row core_tempco; the specification's limit is 60) | 6.65 ppm/C | 20.14 ppm/C | 12.88 ppm/C |
| VBG at 27 C | 1.0425 V | 1.0468 V | 1.0402 V |
| Least leg current over the sweep (IBUF leg) | 2.36 uA | 2.15 uA | 2.62 uA |

`make rules` measures two of the kit's rules on the same GDS with the project's own script
(scripts/layout_rules.py): every N+ area outside a well lies within 20 um of a substrate tie (LU.b,
worst 19.6 um) and no wide line has a neighbour closer than its spacing rule (no violation on any
metal), both from a run on 2026-12-25.

Both configurations simulate the drawn core from the project's own netlist
(build/extracted/nr_core_rbody.spice, `make pex`): Magic's extraction by signoff, with each rppd
body's capacitance, which Magic leaves on a node tied off through 1e15 Ohm, given half to each end of
its own resistor, the devices with every terminal on one net (dummies) left out, and the npn13G2
units given the schematic's selft=0 (scripts/pex_rbody.py). Which resistor a body belongs to is read from Magic's .ext of the same flat
layout. The tied-off bodies made the wake run about five times slower (doc/design-notes.md).

The core measures 248.9 by 234.3 um (nr_core.area_um2 = 58312) and carries 2.31 pF of extracted
wiring capacitance. `doc/nr_core_layout.png` shows the drawn core (`make layout-plot`).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 3.0 to 3.6 V; VSSA is the substrate tie |
| VDDD, VSSD | supply | logic | 1.2 V +-10 %; VSSD joins VSSA outside the macro |
| EN | input | logic | high: run; low: power-down, every gate and VREF clamped, sequencer in reset |
| CLK | input | logic | 4 MHz clock |
| READY | output | logic | high 48 clock cycles after EN is synchronized, low whenever EN is low |
| VREF | output | analog | about 1.22 V into a 10 pF cap_cmim load |

EN may rise only once VDDA is within range, and must be held low until at least 1 us after VDDD
has reached 90 % of its value. EN low is the sequencer's only reset: a sequencer powered up with EN already
high starts from an unknown count and may raise READY early.

If VDDD is lost while EN is high, the level shifters pull EN_HV, KICK_HV and BOOST_HV low within
1 us of VDDD reaching 0 V, and the macro returns to its power-down current (project rows
ls_vddd_loss, ls_vddd_loss_time and ls_vddd_loss_current, VDDD falling in 1 us, 0.1 ms and 1 ms).

READY's contract: READY counts clock cycles from EN and does not watch VDDA. With VDDA in range
before EN rises, VREF is within 0.5 % of its final value before READY rises. If VDDA dips or ramps
while EN is high, READY stays high although VREF is not valid; the user must drop EN for such events.

## Use

Two commands do everything. They need ngspice 45, Yosys, KLayout, Python 3 with numpy, scipy, pytest
and klayout (requirements.txt), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool, which is required and is not part of this repository.

```
make wake     # builds, then the wake-up at typical: prints VREF, its settling time and READY's
make check    # builds, runs the measurement tests and the layout rules, then `signoff run` on
              # needref.toml and nr_core.toml
```

`make check` is the test command that CI (`.ci/run`) runs, before printing `signoff/pending` and the
wall time of each bench run. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (nr_core, nr_prereg, nr_startup, nr_buffer, nr_ls, nr_analog, nr_top); nr_qarray, nr_rarray and nr_divider are written by scripts/gen_arrays.py |
| rtl/ | nr_seq.sv, the wake-up sequencer |
| layout/ | nr_core.py, the klayout.db script that draws nr_core |
| benches/ | ngspice decks, one a row or case |
| scripts/ | array generator, synthesis, gate-netlist conversion, settling and timing measurements, layout plot and layout rules |
| tests/ | tests of the scripts; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | the sign-off configurations (the macro's and the drawn core's), the locked limits and the pending list |
| doc/ | the design review, its coverage table, the design notes and the plot of the drawn core |
