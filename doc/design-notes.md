# Design notes

Each entry is a design failure seen in simulation, with its cause and the fix. Figures are from the
schematic (ngspice 45, IHP SG13G2 kit models) unless an entry says otherwise.

## Kit numbers against the plan

A unit npn13G2 at 94 nA (hbt_typ, selft=0) gives VBE = 0.6027 V at 27 C, as the plan's sweep did.
In the core the legs settle at 3.05 uA (95 nA a unit) with 55.3 mV across R (plan: 55.0 mV).
The least box temperature coefficient of VBG at tt falls at L R = 127 units (6.7 ppm/C, VBG 1.042 V),
one unit below the plan's 128 (13.8 ppm/C); 125 and 126 units give 22.6 and 13.0 ppm/C. Runs: scratch
sweeps of nr_core with nr_startup, `.dc temp` at tt.

## Temperature sweep landed on a wrong branch

Cause: the self-biased core has more than one DC solution. An operating point solved from a zero guess
at -40 C settled at VBG = 2.0 V, and the sweep then followed a branch near 0.9 V with 38 mV across R;
with 126 or 127 units the operating point at 27 C failed outright ('timestep too small' in the
transient fallback). Fix: the tempco bench starts both sweeps at 27 C from node hints of the started
point (`.nodeset` on PG, PC, NG, VBG, VREF and the start-up's X) and runs one sweep down to -40 C and
one up to 85 C, each continuing from the last point. It prints the least leg current of both sweeps
(ileg_min_ua), so a sweep that drops to the zero-current point shows. Start-up itself is judged by the
transient benches (wake, mc, ramp), which start from zero supplies.

## Wake bench operating point failed with the supplies already up

Cause: with VDDA and VDDD at their full values at t = 0 the operating point of the gate-level sequencer
and the level-shifter latches has no unique solution; ngspice's gmin and source stepping and its
transient fallback all failed and left NaN on the flop nodes. Fix: every transient bench that powers
the macro ramps VDDA and VDDD from 0 V in 200 ns with EN low, so the operating point at t = 0 is the
all-zero state and the latches and flops power up through their own dynamics.

## Buffer: first cut short of phase margin

The first buffer gave 47.5 deg at tt with the 10 pF load. Cause: the nMOS mirror load (400 um2) put a
pole near 1.2 MHz and the 80u/2u second stage (122 uS) its output pole at 1.9 MHz, both too close to
the unity-gain frequency. Fix: mirror load 10u/20u, second stage 160u/1u in weak inversion (about
200 uS), Miller capacitor 6.3 pF with a 15.6 kOhm nulling resistor (zero in the left half plane) and
4.5 pF across Rf; Cf adds about 8 deg in normal and 20 deg in boost bias. Run: scratch buffer with an
ideal 1.04 V input and 3 uA bias, then the loop bench on nr_analog (74.7 deg normal, 94.1 deg boost at tt).

## Buffer: margin lost to the source impedance of VBG

On the whole macro the margin fell from 75.3 deg (ideal input) to 64.6 deg at tt. Cause: VBG is
driven from about 150 kOhm with 1.35 pF; the tail node follows INN and couples through the input
pair's gate-source capacitance, moving INP by about a third of INN near the unity-gain frequency.
A tail capacitor did not help and tying the pair's well to VDDA helped only in part. Fix: 3.75 pF
cap_cmim from INP to VSSA inside the buffer, 74.7 deg at tt on the loop bench.

## Buffer: output stage starved by the divider

The divider's 2 uA comes out of the output pMOS, so an 8 uA source left 6 uA in the nMOS and moved
its pole down. Fix: five 2 uA units (10 uA), which keeps the buffer within its 16 uA budget.

## Buffer: offset of the divider

Divider units of 0.5u x 25u alone gave 0.5 mV sigma at VREF. Fix: 1u x 50u units (same resistance,
about half the ratio error) and a 900 um2 input pair, 0.54 mV sigma of the buffer alone over 30 fixed
seeds at tt (scratch run with an ideal input).

## Wake bench stalled on a clock edge at ff_hot

At ff_hot the wake run stopped at 3.35 us, on a clock edge, with 'timestep too small' (the device
named moved between the start-up's sense npn and a core unit as the options changed). Gear with
reltol 1e-3 failed earlier still; trapezoidal integration or a 4 ns step limit both ran through. Fix:
the wake and pd benches, the two with the clocked gate-level sequencer, limit the step to 4 ns. The
10 fF wire loads now on the start-up's X and sense nodes were added first and did not cure it alone.

## Level shifter came up with OUT high while VDDD was off

First cut: on a 1 ms VDDA ramp at -40 C (ss and sf) with VDDD at 0, OUT latched high (3.0 and 3.6 V).
Cause: the OUT-side pull-down was five times narrower than the other, so below threshold the leakage
ratio favoured OUT. Fix: equal pull-downs and an 8x W/L ratio between the two pMOS loads.

## Level shifter came up with OUT high when OUT had no load

With OUT bare and OUTB heavily loaded, OUT rose with VDDA even on slow ramps. Cause: below threshold
only capacitance divides VDDA onto the latch, and the wide pMOS, whose gate is OUT, couples OUT toward
VDDA (OUT at 0.55 VDDA, LB at 0.38 VDDA before the latch decided). Fix: OUTB is buffered from OUT by
an hv inverter, so no outside load sits on the latch, and 30 fF cap_cmim presets pull LB up and OUT
down. OUT's rise slowed from 13 to 18 ns at ss, -40 C. Runs: scratch ls_vddd_off over ss, ff, sf, fs,
tt, -40 and 85 C, 3.0 and 3.6 V, ramps of 1 us to 1 ms; every OUT stayed under 0.6 mV.

## Power-on bench aborted with the EN pin's level shifter on EN (open)

seq_por stopped in about half of some 14 scratch runs with 'timestep too small' on node EN, at a
clock edge, when the EN pin's nr_ls was attached. rshunt, gmin, abstol, KLU, trapezoidal integration,
itl4, bypass, trtol, chgtol and a 0.5 ns step limit moved the failure without removing it; all five
runs without that shifter passed. Cause not found. The committed seq_por bench leaves the EN pin's
shifter out, so EN is not loaded as in the macro; the wake bench, which has it, runs at every corner
with its 4 ns step limit.
