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
                                  :                 -- IBUF (3 uA) -------> (gain 1.175)  |
                                  :                                                 10 pF cap_cmim
```

The core is an op-amp-free self-biased bandgap: a cascoded pMOS mirror forces equal currents into a
32-unit and a 256-unit npn13G2 leg, a matched nMOS pair equalizes their upper nodes so that
VT ln 8 stands across R (16 rppd units), and a third leg drives L R (127 units) over a 32-unit diode.
Because the kit's SiGe HBT puts the zero-TC point near 1.04 V, a Miller two-stage buffer with a gain
of 1 + 7/40 from rppd units lifts VBG to VREF.

The start-up injects into NG through a follower whose gate X is pulled up by a weak pMOS. Its sense
leg copies a tenth of a core leg through a cascode, an nMOS diode and a bipolar unit, and a kill leg
eight times wider pulls X down to about one VBE once the legs conduct, so no device sits in
saturation and the injectors carry no current after start. The pull-up's gate is NG: strong while
the core is off, weak once it runs. KICK adds a second injector whose gate follows X only while KICK
is high.

## Results

Figures from the schematic, all from one `signoff run signoff/needref.toml` made by `.ci/run` on a
clean clone on 2026-12-25. The drawn core is not yet placed back in these rows (see Layout below).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VREF (vref_typ, vref) | 1.15 to 1.30 V | 1.2247 V | 1.2273 V | 1.2201 V |
| Active VDDA current | at most 60 uA at tt | 30.6 uA | 21.7 uA (not judged) | 40.4 uA (not judged) |
| EN to VREF within 0.5 % | at most 20 us | 5.36 us | 7.27 us | 5.15 us |
| EN to READY | at most 20 us | 12.35 us | 12.35 us | 12.35 us |
| READY after VREF settles | at least 0 us | 6.99 us | 5.08 us | 7.20 us |
| Box TC, -40 to 85 C | at most 60 ppm/C (30 at tt, stretch) | 6.6 ppm/C | 19.3 ppm/C | 14.0 ppm/C |
| VREF sigma, 30 mismatch samples | at most 10 mV | 5.15 mV | | |
| 100 mV supply step | at most 5 mV | 0.92 mV | 0.96 mV | 0.93 mV |
| Power-down VDDA current | at most 100 nA at ff_hot | | | 2.15 nA |
| Supply ramp, 3.0 V to VREF within 0.5 %, ramps of 1 us / 10 us / 0.1 ms / 1 ms | at most 20 us | 5.15 / 5.13 / 0 / 0 us | 8.06 / 7.17 / 0 / 0 us | 4.72 / 5.43 / 0 / 0 us |
| Buffer phase margin, normal / boost | at least 60 deg | 74.7 / 94.1 deg | 75.4 / 96.2 deg | 72.4 / 89.9 deg |
| PSRR at 1 kHz (stretch) | at least 50 dB | 50.3 dB | 48.3 dB | 49.2 dB |
| Level shifter flips through 1 kOhm, 1 ns edges (own row) | 1 | 1 | 1 | 1 |
| VDDA ramp with VDDD off: highest level-shifter output (own row) | at most 0.1 V | 0.42 mV | 0.31 mV | 0.51 mV |
| Power-on with EN held low 1 us: wrong or early outputs (own row) | 0 | 0 | 0 | 0 |

A ramp figure of 0 us means that VREF was already within 0.5 % of the started value when VDDA crossed
3.0 V. The stretch PSRR row is not met at ss_cold and ff_hot; the core's own supply rejection sets it.
Rows and parts not yet met or built are listed in `signoff/pending`.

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
with the schematic level shifters, start-up and buffer (benches/core.sp). Its run on 2026-12-25 ended
in SIGNOFF PASS, with the lock not compared (no ../shared/lock where it ran). The planted fault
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
ls_vddd_loss, ls_vddd_loss_time and ls_vddd_loss_current, VDDD falling in 1 us and in 0.1 ms).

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
| circuits/ | one SPICE subcircuit a block; nr_qarray, nr_rarray and nr_divider are written by scripts/gen_arrays.py |
| rtl/ | nr_seq.sv, the wake-up sequencer |
| layout/ | nr_core.py, the klayout.db script that draws nr_core |
| benches/ | ngspice decks, one a row or case |
| scripts/ | array generator, synthesis, gate-netlist conversion, settling and timing measurements, layout plot and layout rules |
| tests/ | tests of the scripts; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | the sign-off configurations (the macro's and the drawn core's), the locked limits and the pending list |
| doc/ | the design review, its coverage table, the design notes and the plot of the drawn core |
