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
