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

## Results

Figures from the schematic (no block is drawn yet). Each comes from the run named beside it:
`sim` is `signoff sim signoff/needref.toml BENCH --corner CORNER`, run once while designing.

RESULTS_TABLE

The stretch PSRR row is not met at ss_cold and ff_hot; the core's own supply rejection sets it.
Rows and parts not yet met or built are listed in `signoff/pending`.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 3.0 to 3.6 V; VSSA is the substrate tie |
| VDDD, VSSD | supply | logic | 1.2 V +-10 %; VSSD joins VSSA outside the macro |
| EN | input | logic | high: run; low: power-down, every gate and VREF clamped, sequencer in reset |
| CLK | input | logic | 4 MHz clock |
| READY | output | logic | high 48 clock cycles after EN is synchronized, low whenever EN is low |
| VREF | output | analog | about 1.22 V into a 10 pF cap_cmim load |

EN may rise only once VDDA is within range, and must be held low until VDDD has been within range
for at least EN_HOLD. EN low is the sequencer's only reset: a sequencer powered up with EN already
high starts from an unknown count and may raise READY early.

READY's contract: READY counts clock cycles from EN and does not watch VDDA. With VDDA in range
before EN rises, VREF is within 0.5 % of its final value before READY rises. If VDDA dips or ramps
while EN is high, READY stays high although VREF is not valid; the user must drop EN for such events.

## Use

Two commands do everything. They need ngspice 45, Yosys, Python 3 with numpy and scipy, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which is required and is
not part of this repository.

```
make wake     # builds, then the wake-up at typical: prints VREF, its settling time and READY's
make check    # builds, runs the measurement tests, then `signoff run signoff/needref.toml`
```

`make check` is the test command that CI (`.ci/run`) runs, before printing `signoff/pending` and the
wall time of each bench run. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; nr_qarray, nr_rarray and nr_divider are written by scripts/gen_arrays.py |
| rtl/ | nr_seq.sv, the wake-up sequencer |
| benches/ | ngspice decks, one a row or case |
| scripts/ | array generator, synthesis, gate-netlist conversion, settling and timing measurements |
| tests/ | tests of the scripts; tests/cases holds inputs written here |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/ | design notes and the review coverage table |
| doc/ | the design review |
