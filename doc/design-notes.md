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
The step limit has since been removed: its cause was the bare EN and CLK nodes (see below).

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

## Power-on bench stopped with the EN pin's level shifter on EN

seq_por and an EN pulse during the count stopped with 'timestep too small' on node EN, on an npn13G2
unit of the core or on the start-up's sense npn. Cause: EN and CLK touched only gates and had no
capacitance to ground. In a scratch rebuild of PSP103 that printed bad values, the first Newton
iterate of a 0.24 ns trial step across a rising CLK edge put a flop's nodes at +-1000 V, PSP103's
gate tunnelling current overflowed to NaN, and ngspice retried every shorter step from that iterate.
The node named was the first in the list, not the cause. Out of 16 runs of 3 us (sequencer and three
shifters, 1 ns step limit), 10 fF on CLK and EN alone gave no failure at tt or at ff, -40 C, 3.6 V.
Fix: the sequencer netlist carries an estimated wire load on every net (1 fF a pin, written by
gate2spice.py), nr_top carries about 40 fF on EN and CLK, and seq_por drives EN and CLK with
four-segment 1 ns edges. seq_por now runs with the EN pin's shifter attached: ready_early 0 and READY
12.50 us after EN at tt, ss_cold and ff_hot (sim).

## Level shifter left high when VDDD was lost

With VDDD falling to 0 while EN was high, both pull-downs of nr_ls turned off and OUT stayed at 3.3 V
on leakage (tt, 1 us fall). Fix: REF keeps VDDD, less a diode drop, on 40 fF through an lv pMOS diode
whose well is REF; once VDDD falls a threshold below REF, XLZ pulls G low through XLB (which conducts
only while OUT is high) and XLP pulls LB up, flipping the latch to OUT low. G is held at VDDA by a weak
always-on pMOS. With VDDD present XLZ sees a negative VGS, so nothing flows in either state. Runs
(ls_vddd_loss, sim): highest output at most 77 nV after VDDD is gone, every output low within 0.09 us
of VDDD reaching 0, shifter current under 0.8 nA, at tt, ss_cold and ff_hot for falls of 1 and 100 us.

Failures on the way: an hv switch cut off by OUT held REF better (a 1 ms fall at ff, 85 C then
tripped too) but left REF with no DC path, and the core's temperature sweep then jumped between
solutions (6023 ppm/C at tt); the lv diode is back, so a 1 ms fall at ff, 85 C leaves the outputs
high (listed). The first LB pull-up drew 149 uA if EN were held high without VDDD; it is now 0.3u/8u,
about 5 uA a shifter in that case.

## Start-up: pull-up barely beaten by the kill, X kicked below ground

The first start-up's kill (four npn13G2 units copying the sense current) sank 0.90 uA at ss, -40 C,
3.0 V against 0.70 uA from the pull-up on X, a margin of 1.29, and the pull-up, a 0.5u/60u pMOS gated
by ENB_HV, took its channel charge from X when EN rose, so X went to about -0.5 V at every enable.
The kick path's middle node K floated between two off devices whenever KICK was low.

Attempts, each run in scratch benches of nr_analog (supplies up, EN at 2 us, KICK low, 25 us):
- Eight kill units and a 0.5u/200u pull-up gated at VSSA with a switch at the supply end: margin 8.5
  to 13, but X still fell to -0.43 V. Cause: the long channel's charge again came from X.
- Two 0.5u/100u devices in series: their middle node floated in power-down and reached -42 V in the
  solver at enable, dragging X down with it.
- Kill units held X at 7 mV in deep saturation, and operating points (psrr, loop) failed to converge.

Fix, in the committed nr_startup: the pull-up is an always-on 0.5u/60u pMOS whose gate is NG, so it
is strong (0.76 uA) while the core is off and weak once NG has risen (50 nA at ss_cold, 166 nA at tt,
305 nA at ff_hot); a small switch gated by ENB_HV sits between it and X. The sense leg runs through an
nMOS diode above its bipolar unit, and the kill is the same stack eight times wider (16u/2u nMOS over
an Nx=8 npn13G2), so X rests near one VBE (0.47 to 0.66 V) with the kill nMOS linear and no device
saturated. The kick injector's gate KX follows X through a pass device while KICK is high and is held
low by KICKB_HV otherwise, so no node floats. Scratch runs: X stays above -1.3 mV at enable, the
injectors carry under 1e-16 A after start, and the kill's sink (eight times the sense current)
against the pull-up is 10.8 (ff_hot) to 36 (ss_cold). Benches wake, mc and psrr print it as
kill_margin under project rows at every corner and in every mismatch sample.

## Temperature sweeps and operating points with a cascoded nMOS pair (PSRR, attempt 1)

VREF moved 2.6 mV per volt of VDDA at 1 kHz at tt, all from the core: with the buffer alone on the
supply and the core on a clean one, VREF's response was -122 dB. The pair's offset (A minus B) moved
0.31 mV/V, and 8.5 times that reaches VBG: xmn2's drain is PG, which follows VDDA.

Attempt 1: both nMOS of the pair cascoded (drains held near 1.07 V), the cascode gate NGC made by
twelve 1u/50u rppd units between leg 1's pMOS cascode and NG. Scratch runs gave PSRR at 1 kHz of
78.3 dB (tt), 76.6 dB (ss_cold) and 79.0 dB (ff_hot), and VREF from transients at -40, 27 and 85 C
within 1.5 mV (about 10 ppm/C). But `.dc temp` sweeps jumped to points with 1 to 3 % more leg current
after their first point (up to 220 ppm/C of false TC), tighter tolerances did not cure it, and plain
operating points failed or returned NaN. Without the start-up the same core swept cleanly. A cascode
on xmn2 alone, biased from the same resistor, left xmn2 at 0.36 to 0.47 V against xmn1's 0.87 V and
its sweep read 205 ppm/C. Not committed: every operating-point bench (psrr, loop, tempco) needs a
converging operating point. The core's PSRR stays as it was; listed in signoff/pending.

## Temperature sweep of the core with the first start-up

With the first start-up, a sweep of the cascoded core read 1.2300 V at 22 C where the transient read
1.2217 V. Cause: the kick path's middle node K was undefined with KICK low, and the sweep found it at
0.04 V where the operating point had 0.83 V. The committed start-up has no such node.

## Wake run: EN stopped the solver

Without the 4 ns step limit the wake run stopped at 2.7 us with 'timestep too small, trouble with node
en'. Cause: EN, behind the bench's 1 kOhm, carried only a few fF of gate, a picosecond time constant
that the sequencer's reset flops kicked at every clock edge. Fix: wire load estimates of about 40 fF
on EN and CLK inside nr_top; the wake and pd runs no longer limit the step (scratch run, 16 us at tt:
223 s without the limit, 255 s with it).

## Wake run: clock after READY

The wake run's cost is device evaluation (199 s of 255 s at tt in a scratch run with rusage), set by
the number of time points, and those cluster at clock edges. The run now lasts to EN + 25 us so that
its final value is no longer its own end, and the clock stops after 56 cycles, past READY's count;
READY staying high to the end shows that the sequencer holds its outputs without a clock.

## Extracted core in the macro's rows

With nr_core's layout key in needref.toml, the wake run at tt (extracted core, 1656 capacitors) passed
16 min of CPU without finishing and was stopped; with the EN and CLK wire loads it passed 7.7 min
(the schematic run takes 3.3 min) and was stopped again.

Cause, found with runs of the wake deck cut to 8 us at tt (scratch, ngspice `rusage`): Magic leaves
the body of each of the 195 rppd units on a node of its own, tied off to ground through 1e15 Ohm, with
about 3 fF to the substrate. With those nodes the run had not finished after 6.5 min of CPU; without
their 1063 capacitors it took 154 s, with them but tied through 1e9 Ohm 157 s, and with the schematic
core 104 s, all with the same 6103 time points. Turning the HBT self-heating off made no difference
(128 s against 154 s on a loaded machine). So the near-floating nodes, not the capacitance, slowed
the solver. Fix: scripts/pex_rbody.py gives each body's capacitance half to each end of its own
resistor (the first-order model of a uniform RC line), which resistor being read from Magic's own .ext
of the same flat layout (mk/pex.mk); needref.toml's rows simulate that netlist
(`extracted = build/extracted/nr_core_rbody.spice`). Of Magic's 2312.7 fF, 170 fF lay between a body
and its own resistor's ends (mostly the 52 dummies' bodies to VSSA) and is dropped; 2142.4 fF remain.

A wake run at tt with the step limit raised from 5 to 20 ns stopped at 11.35 us with 'timestep too
small' on a core npn13G2 unit of this netlist, where Magic had left the kit's self-heating on
(selft=1); the schematic's units have selft=0. At 3 uA a leg a unit dissipates well under 1 uW, so
with the kit's rth of about 11 kK/W its self-heating is below 0.01 K. The netlist now gives the units
the schematic's selft=0 (`--param npn13g2 selft=0`).

A wake run at tt with the step limit raised from 5 to 20 ns, on this netlist with selft=0, stopped
again at 11.35 us with 'timestep too small', now on node en. The step limit stays at 5 ns.

## Operating points at ss, -40 C: level shifter nodes without a DC path

At ss, -40 C the states bench's operating point, with the false state held by `.ic`, failed: Newton,
gmin stepping, source stepping and the transient fallback all failed ('timestep too small' on
xq1_000). The extracted core's temperature sweep lost its branch at -13.2 C, and took more than 400 s
when it had node hints. Cause: in nr_ls, REF is held only by the lv diode XHD, which carries
femtoamps, and M lies between XLZ and XLB, which are both off while OUT is low; neither node has a
real DC path at ss, -40 C. In scratch runs, 1 GOhm from REF to VDDD and from M to VSSA, or ideal
levels in place of the shifters, made both converge: the sweep read 20.14 ppm/C, VBG 1.04681 V at
27 C. The extracted core's dummy npn13G2 units and the kit's selft=1 on extracted units also gave
warnings, but changing them alone, or the solver (KLU), passed or failed from run to run. Fix so far,
in the benches: states holds each false state through 1 S while the supplies ramp from 0 V and lets
it go at 2 us (VREF 1.2201 to 1.2302 V at every corner, -40 and 85 C, schematic core, `signoff sim
signoff/needref.toml states`); the core bench drives EN, KICK and BOOST as static levels (core_tempco
6.65, 20.14 and 12.88 ppm/C at tt, ss_cold and ff_hot, extracted layout, `signoff sim
signoff/nr_core.toml core`). The shifter is mended in the next section.

## Level shifter: REF and M without a DC path, and a 1 ms VDDD fall missed

REF was held by an lv pMOS diode alone, whose conductance at ss, -40 C is about its off-current over
VT (femtoamps), and M floated whenever OUT was low. The whole-macro temperature sweep at ss_cold
failed its operating point (`signoff sim signoff/needref.toml tempco --corner ss_cold`, old shifter).
Tries in scratch runs: an hv switch from VDDD to REF with its well on REF and its gate on VSSA gave a
strong DC path, but once VDDD fell REF followed it down to one pMOS threshold, about 0.7 V, against
XLZ's 0.72 V: at ss, -40 C the latch did not flip after a 1 us fall, and at ff, 85 C a 100 us fall
left REF at 0.32 V. The same switch with its well on VDDA held REF but charged it only to 0.13 V at
ss, -40 C. A first M path with its well on VDDD let the flip draw 486 nA from VDDA at ff, 85 C.
Cause: any single element that holds REF through a slow fall at ff, 85 C is almost off at ss, -40 C.
Fix: XSW (2u/0.45u, gate on VSSA, well on VDDA) is REF's DC path while OUT is high, 89 pS at ss,
-40 C, 3.0 V, and off once VDDD falls; XCH (gate on OUT) charges REF while OUT is low and drains it
after the flip; XMH (gate on OUT) holds M at VDDD while OUT is low. Runs (schematic): the shifter's
`.dc temp` sweep converges at ss, 3.0 V with no gmin stepping (scratch deck); tempco at ss_cold reads
19.34 ppm/C; every output is low before VDDD reaches 0 for falls of 1 us, 100 us and 1 ms at tt,
ss_cold, ff_hot and four crossings (`signoff sim ... ls_vddd_loss --at tfall=1e-6,1e-4,1e-3`); the
shifters draw at most 0.87 nA afterwards, and power-down is 1.69 nA at ff_hot (`pd`). Left: at ss,
-40 C, VDDA 3.6 V, with OUT high, XSW gives about 0.1 pS, and the shifter's sweep needed gmin
stepping at its first point (REF 21 mV above VDDD there). REF now sits at VDDD rather than a diode
drop below it, so a VDDD droop of one nMOS threshold (about 0.45 V at ff_hot) trips the shifters;
that is well outside VDDD's +-10 % range.

## VREF overshoot on supply ramps and at wake-up

On the 1 us supply ramp VREF peaked at 1.608 V at ff_hot and 1.324 V at ss_cold. Scratch runs at
ff_hot found three causes. (1) In the ramp bench's reference run (EN and KICK rising with the supply
up) the core's current rose to 2.7 times its final value and VBG peaked at 1.394 V, 33 % high: the two
start-up injectors put about 65 uA and 7 uA into NG. With the buffer's input pair replaced by an ideal
copy of VBG, VBG still peaked at 1.289 V, so no buffer that follows VBG could meet the row. (2) The
tail node rose about 1.7 V at start-up and coupled through the 900 um2 input pair's gates into VBG, a
node of about 150 kOhm: +8 % on the 1 us ramp. (3) The 10 uA output pMOS could not carry the slew into
10 pF and the Miller capacitor; xm5 shut off, N1 wound down 0.2 V, and VREF overshot by 6 % at
ss_cold. Fixes: each injector draws from its own 1u/30u pMOS with its gate on VSSA (about 2.5 uA at
ss_cold, 3.2 uA at ff_hot, apart from a short burst at enable); a 240 um2 input pair (60u/4u, same
w/l); an output pMOS of eight 2 uA units (16 uA). Each buffer change alone at ss_cold gave 1.489 V
(pair only) and 1.253 V (output stage only). Tried and dropped (reference-run peak at ff_hot): weaker
injectors 1u/16u and 1u/4u, 1.302 V; the kick injector alone at 1/16 strength, 1.343 V; 1.4 pF on X,
no overshoot but the core started 3.5 us late; one shared 1u/60u pMOS for both injectors, 3.8 us late;
one shared 1u/10u pMOS, 1.271 V; separate 1u/20u pMOSs met the rows but the loop operating point at
tt failed. Runs after the fix (`signoff sim signoff/needref.toml ramp --at tramp=...`, schematic
core): peak 1.2399 V at tt, 1.2376 V at ss_cold, 1.2387 V at ff_hot over the four ramp times; wake
peak 1.2350, 1.2303 and 1.2354 V. Costs: EN to VREF within 0.5 % at tt went from 3.97 to 7.27 us, and
the VDDA current at tt from 29.99 to 36.20 uA (limit 60). The tempco bench needed node hints for the
buffer's inner nodes at ss_cold.

## Supply rejection: pre-regulated core supply (PSRR, attempt 2)

The core and the start-up run from VQ, made by nr_prereg: a pMOS source from VDDA delivers six leg
currents, biased by a copy of half of leg 1 (gate on NG, over npn units) so that it follows the
core's current at every corner, into a clamp stack of a pMOS, an nMOS and an npn diode. VQ sits near
NG plus the mirror's gate-source voltage, where xmn1's and xmn2's drains are at equal voltage: 2.48 V
at tt, 2.71 V at ss, -40 C and 2.27 V at ff, 85 C (scratch runs). Failures on the way, all scratch
runs: an always-on 1 uA charge into VQ left it on the clamp at 2.0 V at tt with the core off, because
the start-up's injector could not lift NG at that supply; fix, a strong start device that a copy of
the bias turns off once the core runs. The first clamp (wide diodes) gave VQ 2.23 V at tt and VREF
fell 7 mV; the stack was resized. Newton, gmin and source stepping failed at every corner, even with
hints on all 1119 nodes; fix, operating points from a start-up from zero (`optran`, 30 us, KICK low)
in psrr, loop, tempco and core. `.dc temp` sweeps still failed (their transient operating point failed
even where psrr's worked, and `.option rshunt=1e12` did not help); tempco and core take 21 separate
start-up operating points from -40 to 85 C instead. The kill margin rose from about 15 to about 157,
because the pull-up now sees VQ minus NG, so the planted kill-size fault read 19.6 and was no longer
caught; it is replaced by a pull-up drawn 0.6 um long instead of 60 um (tests/faults/pullup_short.patch),
which reads 1.73 at tt in psrr on a patched copy. Runs (`signoff sim signoff/needref.toml psrr`,
schematic core): 87.24 dB at tt, 82.81 dB at ss_cold and 86.26 dB at ff_hot at 1 kHz, against 50.2,
48.2 and 49.2 dB before. Cost: the box TC at tt rose from 6.58 to 10.26 ppm/C (`tempco`), because VQ
tracks the diode stack over temperature. A third attempt was not needed.

## CI time: the sparse solver's factorization at tt

The CI run of 2026-12-25 (commit c26c380) took 16 min on 8 cores and 82.6 min of CPU, over the 60 min
asked; its wake run at tt took 570 s against 273 s at ff_hot with the same 13,800 time points. A rerun
of that deck with ngspice's `rusage` (scratch): 439 s at tt, of which the matrix factorization took
232 s, against 27 s at ff_hot (45,300 Newton iterations at both); Sparse 1.3 kept re-pivoting at tt.
The same deck with `.option klu` took 168 s with the same time points and iterations (factorization
13.5 s). Both configurations now run with KLU. The next CI run (commit a019678) took 10.6 min on 8
cores and 50.7 min of CPU, wake at tt 184 s, with every figure as before to four digits.

## The Verilog-A model: wake-up shape, printed digits, parameter names

model/needref.va first had the wake-up as a plain first-order lag from EN, VREF = x VS with
tau dx/dt = en - x, tau fitted so that the 0.5 % settling time equals the transistors'
(tau = t_vref / ln 200). It met that time, but the waveform missed the transistors' by 274 to 345 mV
rms after EN (model bench, three corners): the start-up holds VREF near zero for about 3 us after
EN and then VREF rises within about 2 us, while the lag rises at once. Cascades of N equal lags
matched at the same settling time left 100 mV rms even at N = 8 (scratch fit on the tt wake run).
Fix: one state with a static shape, VREF = x^n VS, with n fitted to the waveform and tau set by the
settling time for each n; 23 to 32 mV rms in a scratch fit of the same runs, n near 210 at tt and
ss_cold and 39 at ff_hot. It stays continuous in time (no delay element), and when EN falls x^n
drops within nanoseconds, as the power-down clamps pull VREF down. seq_bench reads the same two
parameters.

The block deck first echoed VREF directly, and ngspice's echo prints six digits, 10 uV at 1.22 V,
against model errors of about 12 uV at tt. The decks now echo VREF as mV above 1 V (0.1 uV a digit).

seq_bench first read a parameter `tau_wake_s`, which model/fit.py does not write (it writes the
model's own names, `tau_wake`); the bench stopped with a fatal error on the first fitted files.
Fix: the bench reads `tau_wake` and `n_wake`.

When the model first gained n_wake, the model bench stopped at every corner: it compared its fit
with the committed parameter files, which had no n_wake yet, and the read error ended the bench
before it printed any figure. Fix: a committed file that is missing or unreadable now leaves out
only wake_drift_pct (whose row then has no figure and fails), with the reason on stderr; the other
figures are printed.

`make model-params` first failed on signoff's exit status: row model_params_current has no figure
until a committed parameter file exists, so `signoff sim` ended non-zero. The target now requires
the model's printed error in the run's log and the run's params.txt instead.

## The circuit fault that moves the model's figure

The model bench fits VREF(T) through -40, 25 and 85 C and compares it with the transistors every
5 C, so only a slip that bends VREF(T) away from that smooth form moves model.vref_err_mv. Scratch
runs at tt of the block deck's temperature sweep, with one slip each, error of the three-point fit
over the 26 points:

| slip | error | VREF, -40 to 85 C |
|---|---|---|
| start-up pull-up 0.6 um long (the fault pullup_short) | 0.014 mV | 1.2195 to 1.2212 V |
| clamp pMOS diode 50 um long | 0.013 mV | 1.2228 to 1.2238 V |
| clamp nMOS diode 150 um wide, 0.5 um long | 0.013 mV | 1.2184 to 1.2204 V |
| clamp pMOS diode as sg13_lv_pmos | 0.025 mV | 1.2171 to 1.2188 V |
| clamp nMOS diode as sg13_lv_nmos, 15 by 5 um | 2.04 mV | 1.2015 to 1.2160 V |
| clamp npn diode left out | 12.5 mV | 0.679 to 1.008 V |
| both clamp diodes as lv devices | 757 mV | 0 to 0.87 V |
| clamp nMOS diode as sg13_lv_nmos, 15 by 0.5 um | 18.7 mV | 1.1287 to 1.2157 V |

The pre-regulator's VQ and the core's current follow each other, so most slips only shift VREF. A
lower VQ takes headroom from the core's legs as they warm, and VREF then bends down at the hot end.
The npn slip collapsed the core, and the model bench would stop on its wake run (VREF outside 1.15
to 1.30 V) instead of printing a moved figure. The last slip is the planted fault
tests/faults/clamp_lv_nmos.patch: a faults run on the project (`signoff run signoff/needref.toml
--only faults`, stopped once the fault runs had finished) read model_vref at 18.66 mV at tt.

## The sequencer's flow, reset test and Icarus

A 45 um core stopped the stock flow's power grid with PDN-0185 (insufficient width for TopMetal1
straps: a 40 um strap pair at a 13.6 um offset needs at least 53.6 um). Fix: a 60 um core in a
95 um die (flow/config.mk). The platform's default fill (decap_4 and decap_8) routed clean as well;
the flow uses fill cells only, as `signoff help closing` advises.

Icarus 13 rejects the kit's Verilog cell models ("sorry: ifnone with an edge-sensitive path is not
supported", on a21oi, a22oi and o21ai). scripts/seq_sim.py writes a copy without the 68 ifnone
paths into its work folder, after checking that each of them is a zero delay, and fails otherwise.

A reset bench that set EN low by a declaration initializer gave the RTL no edge on EN, so the RTL's
outputs stayed unknown until the first clock edge, and forever with the clock stopped (12,039 of
24,000 samples in a scratch variant); the kit's gate models reset on the level and showed none.
benches/seq_reset.sv drives EN from X to 0 at time 0, which every process sees.

## Wake-up model after a short power-down

The model's wake state first only decayed with tau_wake while EN was low, so a restart soon after
a power-down began part-way up and settled early. The transistors do the opposite. With EN high from
1 to 4 us, low for 0.5 us and high again, and KICK and BOOST as nr_seq drives them
(benches/model_pulse.sp, nr_analog with the core's schematic), VREF settled to 0.5 % later after EN's
return than from a cold supply. The model bench's runs at each corner (`make model-params
MODEL_SIM_FLAGS=--schematic`) gave:

| corner | from a cold supply | after 0.5 us low | after 2 us low | old form after 0.5 us low |
|---|---|---|---|---|
| tt | 6.59 us | 7.33 us | 7.19 us | 6.24 us |
| ss_cold | 7.87 us | 8.49 us | 8.43 us | 7.36 us |
| ff_hot | 7.76 us | 8.46 us | 8.29 us | 7.06 us |

The last column is computed from the old form with each corner's fitted tau_wake and n_wake (a
restart from x0 settles tau_wake ln(1 - x0) after one from zero), not simulated. It is 1.1 to 1.4 us
early, so seq_bench saw READY margin that the circuit does not have.

Fix: power-down drives x to -pd_depth m within tau_pd (20 ns, not fitted), where m holds the highest
x and decays with tau_recover. A restart from -D settles tau_wake ln(1 + D) after one from zero, so
the two EN-pulse runs give D at 0.5 and 2 us low, and from them pd_depth and tau_recover (2.65 and
4.4 us at tt, 1.43 and 9.9 us at ss_cold, 1.45 and 3.8 us at ff_hot). The compiled model then meets
both pulse settling times within 0.4 ns (model.pulse_err_us, row model_pulse, limit one 250 ns
clock cycle either way). seq_bench solves the same equations between EN edges, with tau_pd taken as
zero, and its refall case (EN low for 0.5 us after 9 us high) uses the new form. The two pulse runs
add about 65 s to the model bench at tt, which now takes 181 to 192 s.

The model bench's pulse run drives KICK and BOOST from sources. The whole macro, benches/en_pulse.sp
with the sequencer's gate netlist at transistor level and the core's schematic, run once outside ci
with EN low from 4 to 4.5 us (`--at t_off=4e-6 --at t_on2=4.5e-6 --at t_stop=24e-6`, from a scratch
configuration that lists the deck as a bench), settled 7.34 us after EN returned at tt and 8.49 us
at ss_cold. That is within 10 ns of the nr_analog runs above, and READY rose 12.35 us after EN
returned at both corners. Each run took 3.7 min.

The first seq_bench version of the form updated the held state from the wake state after it had
already overwritten the wake state's start value, so m after a run was wrong (0.99991 where 0.91047
was due, seen by printing both at each EN edge). Both are now computed before either is stored.

## Stale committed model parameters

The committed model/params/CORNER.txt files feed seq_bench and the long sweeps, but only their wake
time constant was compared with a fresh fit, at tt. A buffer gain of 1 + 8/40 instead of 1 + 7/40
(tests/faults/buffer_gain_unit.patch) moves VREF from 1.2215 to 1.2475 V and left the files 26 mV
stale with every row met. The model bench now also runs the compiled model from the committed file
of its corner and compares it with the same transistor runs, at every corner: VREF every 5 C
(row model_params_current, 3 mV, the model's agreement with the schematic), box TC (2 ppm/C, a fifth
of one rppd unit of L R), PSRR at 1 kHz (1 dB) and the settling times of the wake and both EN-pulse
runs (0.25 us, one clock cycle). A file that is missing or lacks a parameter prints none of these
figures, so the rows fail. The bench now runs at ss_cold and ff_hot in ci as well.

## seq_bench and the sequencer's counts

seq_bench took N_BOOST from the design it tested and judged READY only against the model's VREF and
the 20 us limit, so a sequencer with N_BOOST = 12, READY one cycle early or N_READY = 56 passed with
no failure. The bench now holds the counts itself (16 and 48) and requires READY high exactly from
the 50th rising clock edge after EN (two synchronizer edges and 48 counted), as it already did for
the KICK and BOOST window. Each slip is a planted patch on a copy of rtl/nr_seq.sv and a fault on
row seq_bench; scripts/seq_sim.py bench on such copies with the three committed parameter files:

| patch | failures |
|---|---|
| tests/faults/boost_count_short.patch (N_BOOST = 12) | 822 |
| tests/faults/ready_one_early.patch (READY at 47 cycles) | 255 |
| tests/faults/ready_count_long.patch (N_READY = 56) | 246 |
| tests/faults/ready_count_slip.patch (counter sized for N_BOOST) | 725 |

doc/plots/model_wake.png shows the three tt runs beside the model (`python3 scripts/plot_model.py
tt=build/model/runs/tt/spec/model/tt -o VREF_PLOT --wake-output doc/plots/model_wake.png --core
schematic`, after `make model-params MODEL_SIM_FLAGS=--schematic`). After a power-down the
transistors start to rise about as early as from a cold supply and then creep through the last
percent, while the model's restart is the cold curve moved later: only the settling time is fitted,
and the waveform differs by up to 0.51 V on the way up, 3.2 us after EN returns (0.19 V after a
cold wake-up).

## Model bench time: the operating points' start-up run

With the two EN-pulse runs the model bench takes 181 to 192 s at tt, of which the 29 operating
points of benches/model_block.sp take about 100 s, each one found by a start-up transient from zero
(optran to 30 us). Shortening that transient to 15 us saved 11 s of the block deck but moved VREF
by up to 0.64 mV (85 C) and 0.23 mV (3.0 V) at tt, so its operating points had not settled; 60 us
gave the same values as 30 us to the printed 0.1 uV. The transient stays at 30 us. (Scratch runs of
the block deck at tt, schematic core.)

## Drawn core: power-down clamps, resistor links, feeds, wire resistance, latch-up ties

All TC figures in this section are the box TC of VBG from -40 to 85 C of `signoff sim
signoff/nr_core.toml core --corner X` (benches/core.sp) on the extracted layout of nr_core, with the
other blocks as schematics; "rc" is signoff's extraction with wire resistance (parasitics = "rc")
plus the project's steps of mk/pex.mk, "c" the same layout extracted with capacitance only.

**The nMOS power-down clamps.** xmdpgn, xmdpcn, xmda, xmdb and xmde5 of circuits/nr_core.sp were not
drawn, and LVS failed (`signoff extract`: sg13_hv_nmos 5 in the layout, 10 in the schematic). Put at
the end of the nMOS block's lower row, their gates took a third track into the channel under it: the
rows moved up and the middle of the 15 um fingers lay 20.2 um from the block's tap ring (LU.b, `make
rules`: 7 violations). They are now in the upper row, whose channels carry ENB_HV, PG, PC and VSSA
already; there the last one's riser met xmncb's source riser 0.15 um apart (LayoutError from the
script's own riser check), so a row may now space a unit (space={12: 1.0}).

**R against L R (review U1).** With one Via1 cut and 0.3 um Metal2 on each link, Magic's rc
extraction of the earlier layout with the clamps drawn gave R 33.1 Ohm of link a unit against 27.4
for L R (head contacts included; a scratch script that solves Magic's Rw network between each link's
two rppd terminals), and the core bench 23.76 ppm/C at tt (rc, the review's 23.8). Every link is now
a 0.8 um Metal1 stub, a 2 x 2 cut Via1 and 1 um Metal2 (jumpers 1 um Metal3 on 2 x 2 cut Via2), and
R's 16 units sit in 8 adjacent pairs in point symmetry: 16.65 ppm/C at tt (rc, feeds still drawn as
before). R's three links from one row of pairs to the next then ran through the jumper lanes beside
the rows, 21.0, 23.9 and 21.7 Ohm against 10.1 to 12.8 for the others (R 12.2 Ohm of link a unit, L
R 11.0); they now jump straight up over the array in Metal3 at one end's stub, 19.2 to 20.5 Ohm. On
the final layout R has 11.7 Ohm of link a unit and L R 11.0 (Magic's rc extraction; mean links 12.5
and 11.1 Ohm), which lowered the core bench from 10.57 / 13.46 / 19.36 to 10.21 / 13.84 / 18.82
ppm/C at tt / ss_cold / ff_hot.

**Feeds (review U2).** Magic's rc extraction gives no resistance to a net that touches an npn13G2
unit: A, C, D and E5 were single nodes (`grep Rw` finds none on them). layout/nr_core.py now writes
build/gds/nr_core.routes beside the GDS, every wire piece, via and device terminal of A, B, C, D,
VBG and E5 as it draws them, and scripts/pex_feeds.py solves each route's resistor network from the
kit's sheet and cut resistances (magic/ihp-sg13g2-extract.tech, typical and high-end variants) and
puts the units of A, C, D and E5 behind one resistor each, of the feed's current-weighted mean
voltage difference. Checked on B and VBG, which Magic does extract: the routes gave 11.45 and 16.52
Ohm against Magic's 14.36 and 19.89 until the rppd heads' contact bars (pc, 15 Ohm a cut, six cuts
counted on the 1.86 um bar) and the MOS sources' Metal1 strips (a third of their length) went in;
now 14.81 and 20.16 Ohm, within 3 %. Steps, core bench at tt, rc:

| Layout | A | B | C | D | VBG | TC at tt |
|---|---|---|---|---|---|---|
| 2 um feeds, stacks of 2 x 2 cuts, npn feeds left out | | | | | | 12.08 ppm/C |
| the same with the npn feeds added | 15.6 | 23.7 | 14.9 | 18.4 | 27.4 | 11.91 ppm/C |
| 4 um feeds, 2 x 3 cut stacks at the strings' ends | 10.1 | 14.4 | 9.2 | 11.5 | 16.5 | 11.51 ppm/C |
| R's B end in its top row, Q2's bus below the npn13G2 array, A a copy of B and C | 19.1 | 11.5 | 10.2 | 11.4 | 16.5 | 10.89 ppm/C |
| with the heads' contacts in the routes, A's Metal4 making up the rest | 27.5 | 14.8 | 12.7 | 13.9 | 20.2 | 10.57 ppm/C |
| R's jumpers over the array (final) | 27.4 | 14.8 | 12.7 | 13.9 | 20.1 | 10.21 ppm/C |

(Ohm, typical, scripts/pex_feeds.py; the review's mesh of the earlier GDS read 83 to 124 Ohm.) The
pair sees VBE1 - VBE2 = I (R + R_B + R_C - R_A), so A is drawn as a matched copy of B and C rather
than as short as it could be: its two joins to the trunk are Metal2-to-Metal4 stacks of 2 x 2 cuts,
four vias of the resistance of the strings' ends' six of 2 x 3 cuts at every corner (Via1 to Via4
have the same kit value), and its Metal4 holds the squares of B's and C's Metal4 plus 7.5 Ohm for
the heads' contacts and B's and C's further Metal1 and Metal2 (0.75 um wide). R_B + R_C - R_A: 0.0
Ohm typical, 0.3 Ohm at the high-end values (pex_feeds). The feeds are 13 to 28 Ohm, not the few Ohm
aimed at: the 145 um trunks between the blocks and the via stacks set them; a floorplan with the
pair beside the resistor array would shorten them. E5 (the cascode bias, 0.75 uA) reads 144 Ohm, 0.1
mV on PC.

**Wire resistance in the rows (review U3).** signoff/nr_core.toml and the nr_core [[cell]] of
signoff/needref.toml now say parasitics = "rc", and mk/pex.mk adds the npn13G2 feeds. With rc,
signoff writes the rppd lines with postsim=1, which takes rqrc/w (2.25 Ohm an end) out of the
model's end resistance and part of its head capacitance, for the extraction to give. Core bench,
final layout:

| Extraction | tt | ss_cold | ff_hot | CPU at tt |
|---|---|---|---|---|
| rc with the npn13G2 feeds (the rows) | 10.21 ppm/C | 13.84 ppm/C | 18.82 ppm/C | 99 s |
| c (scratch config) | 9.42 ppm/C | 14.68 ppm/C | 17.64 ppm/C | 79 s |
| high-end, Magic's wires x 1.23 (`make pex-max`, build/pex/nr_core_max_metal.spice) | 10.08 ppm/C | 13.98 ppm/C | 18.62 ppm/C | |
| high-end, Magic's wires x 2.22 (build/pex/nr_core_max.spice) | 11.76 ppm/C | 12.33 ppm/C | 21.08 ppm/C | |

(CPU: the runs at tt before R's jumpers went over the array.) At typical metal every corner lies
within 2 ppm/C of the capacitance-only figure (+0.79, -0.84, +1.18). The kit's high-end corner is
bracketed: the feeds of A, C, D and E5 take the high-end sheet and cut values (A 43.9, C 20.6, D
22.9 Ohm), but Magic's own wire resistors mix metal and cuts, so they are scaled once by the metals'
largest ratio (135/110) and once by the cuts' (20/9, which puts every metal above its high end too).
With its resistor mesh of the layout before these changes the review read 39.3 / 19.5 / 54.5 ppm/C
at typical metal and 76 at ff_hot at the high end. At x 2.22, B alone (Magic's) grows to 31.8 Ohm
while its copy A follows the kit's values, and the pair's feeds part by 8.5 Ohm: ff_hot reads 3.4
ppm/C over the capacitance-only figure there, 1.0 at x 1.23.

CPU of `signoff sim signoff/needref.toml wake --corner tt` (two decks, tt and tt at -40 C, 2 of 8
cores, the machine shared; the layout before R's jumpers went over the array): on the c netlist 393
s (194 and 197 s of wall a deck), on the rc netlist 427 s (207 and 219 s), 9 % more; the core bench
took 79 s (c) and 99 s (rc) at tt. The rows stay on rc. Two of needref.toml's rows at tt on the rc
netlist of that layout (`signoff sim signoff/needref.toml tempco` and `psrr`): tempco 11.42 ppm/C
and psrr_1k 86.81 dB (10.25 ppm/C and 87.06 dB in the README, from the capacitance-only netlist of
the earlier layout). The whole CI was not rerun: scaled by 9 to 25 % on the needref benches, which
take most of it, today's 12.7 min and 54.5 min of CPU become at most about 16 min and 68 min, inside
the 30 min and 90 min.

**rppd body capacitance (review U4).** The kit's model, .subckt rppd of
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib, puts on each end of its r3_cmc
element NR1 an area capacitance (ca = cax = 90e-18, a1 = a2 = 0.5 (leff + lhead) w) and a perimeter
one (cp = cpx = 25e-18, p1 = p2 = leff + lhead + w) to its body terminal bn: 2.25 fF a 2 x 8.5 um
unit, 1.37 fF with postsim=1. scripts/pex_rbody.py gave Magic's body-to-substrate capacitance (438.3
fF over the 195 bodies on the final layout) to the ends again. It now drops every capacitor from a
body to the net of its own resistor's body terminal (VSSA) and moves only the body's couplings to
other nets to the ends; on the final layout 438.3 fF of Magic's 2705.1 fF are left to the model and
2255.9 fF remain. Its tests compared femtofarads under pytest.approx's default absolute tolerance of
1e-12, which any value in femtofarads meets; they now give abs=1e-21.

**Latch-up ties in the npn13G2 array (review U5).** scripts/layout_rules.py counted the npn13G2
cells' p+ rings, which carry no contact, as substrate ties. It now counts only p+ Activ in the
substrate that carries a Cont; on the layout before this change that reads 208 of 438 N+ areas
beyond 20 um (worst 64.5 um), the review's count. Each unit's ring now carries one contact on its
left side, under a Metal1 patch with a Via1 to the row's VSSA emitter stripe, so every collector
lies about 3 um from a contacted tie: `make rules` reads 0 violations, worst 19.6 um (the nMOS
block). DRC and LVS stay clean (`signoff run signoff/nr_core.toml --only drc,lvs`).

**Failures on the way.** The strings' ends' 1.3 um via pads met the rppd heads 0.15 um apart (M1.b,
3 places): the heads now keep 0.9 um to the nearest track's centre. A's 0.737 um Metal4 lay off the
5 nm grid (metal4_drw_Offgrid, 8 places): its width is rounded to 10 nm. R's first straight jumpers
over the array took each link's first end: two of them met in one column, and LVS read R as 12 units
(L = 102 um against 136): a jumper now takes the second end's column where the first's holds
another.

On the final layout, rc: the wake bench at tt took 399 s of CPU (195 and 199 s of wall a deck) with
its nine rows met (vref_typ 1.2211 V, wake_vref 6.79 us), and needref.toml's tempco reads 11.03 ppm/C
at tt.

`signoff run signoff/nr_core.toml` on the final layout: SIGNOFF PASS (DRC, LVS, pex with 2255.9 fF
of wiring, core_tempco 10.21 / 13.84 / 18.82 ppm/C, the planted fault layout_track_short caught by
LVS); nr_core.area_um2 68153 against 58312 before these changes.

## Start-up after a supply dip: the kill let go too early

The specification's ramp sentence covers any ramp through 3.0 V, so benches/dip.sp starts the macro
(VDDA up in 1 us, EN with a 4 us KICK), then drops VDDA to vdip (0.9 and 1.2 V) in 1 us, holds it
20 us and returns it in 1 us with EN high and KICK low. scripts/settle.py (mode dip) takes VREF's last
entry into +-0.5 % of its settled value before the dip, from VDDA's last rise through
min(3.0 V, vdd - 1 mV); the row dip_recovery holds it to 20 us at every corner.

With the start-up as it stood, the bench read 18.79 us at ss_cold and 0.9 V (schematic). A scratch
copy of the deck that saved the start-up's currents showed the cause: the kill leg, eight times the
sense, pulled X down when the leg carried 0.22 of its 2.14 uA (10 %), the injector stopped 1 us after
VDDA returned, and the core then climbed on its own loop gain from there for about 10 us. Fix: the
kill is a 1:1 copy of the sense leg (xmkl 2u/2u over one npn unit, was 16u/2u over eight). In the
same scratch deck the injector now lets go at 21 % of the leg current at ss_cold, 46 % at tt and 51 %
at ff_hot; the kill margin at the operating point fell from about 150 to 18.7 to 20.4 (psrr, three
corners), still above the row's 4. A kill half the size of the sense (1u/2u) gave 11.27 us at ss_cold
and 8.29 us at tt against 11.70 and 8.62 us for the copy; the copy was kept for its margin.

Runs after the fix, together with the pre-regulator changes below (`signoff sim signoff/needref.toml
dip --corner C --schematic`, both dip depths, with the last of them, the smaller source):

| corner | 0.9 V | 1.2 V | VQ least after the return (0.9 V, 1.2 V) |
|---|---|---|---|
| tt | 8.74 us | 9.12 us | 2.254, 2.231 V (settles at 2.478 V) |
| ss_cold | 11.86 us | 11.96 us | 2.457, 2.450 V (2.706 V) |
| ff_hot | 8.29 us | 8.40 us | 1.989, 1.884 V (2.265 V) |

## The pre-regulator's start device released early

xmst charges VQ until the copy of the bias (xmr) outruns the fixed pull-down xmpl on its gate. At the
operating point (psrr runs) xmpl carries 1.57, 1.45 and 1.71 uA and the bias 1.52, 1.07 and 2.02 uA
at tt, ss_cold and ff_hot. With xmr at four times the bias, xmst let go when the source carried 26,
34 and 21 % of its final current, while the core and the start-up's injectors still drew more. In the
dip runs with the new kill, VQ then fell to 1.79, 2.31 and 1.48 V after VDDA returned (it settles at
2.48, 2.71 and 2.27 V); at tt xmst switched off within the same 0.2 us in which VQ fell by 0.5 V.

Attempts, each in the scratch dip deck at tt and 0.9 V unless stated:
1. A sense of the clamp's own current (an nMOS copy of the clamp's nMOS against a 0.5 uA pull-up,
   holding xmst's gate low while the clamp is starved): VQ's least value 1.87 V. VQ falls within
   0.3 us while M1 lags it, so the clamp still seemed to conduct through most of the sag. A pMOS copy
   against an nMOS copy of the clamp (1.79 V) and against a sixteenth of a leg copied from NG (1.86 V)
   did no better.
2. 1 pF from xmst's gate to VDDA, to slow the release: 1.12 V, worse, and the start 1.2 us later.
3. A pull-down that follows the core's current, 0.8 of the bias copied from NG over its own 13 npn
   units, with xmpl's source moved to M1 and xmr at 1.2 times the bias: the release point, set by a
   ratio, lay at 68 to 80 % of the source's final current by the currents at the three operating points, and VQ's
   least value was 2.15, 2.18 and 2.02 V (tt, ss_cold, ff_hot). But VQ stayed lower while the start-up
   injected, the injector's follower got less gate drive, and the dip at ss_cold took 19.68 us.
   Dropped.
4. Kept: xmr at twice the bias (40u/5u, was 80u/5u, now 20u/2.5u beside the smaller source). xmst
   lets go when the source carries about 52, 68 and 42 % of its final current, and VQ's least value
   after the return rose to 2.22, 2.46 and 1.85 V in the dip runs of this step (2.25, 2.46 and 1.99 V with the smaller source of the PSRR
   section, table above). At ss_cold xmr can still carry 2.14 uA against xmpl's 1.45 uA, 1.48 times,
   so xmst is off at the operating point (its current 3.5 aA at ss_cold, 2.2 pA at ff_hot). The
   standing current is xmpl's and did not change (active_current 43.98 uA at tt in the wake run).

The release still does not wait for the whole demand: xmpl's current against the bias spreads from
0.85 (ff_hot) to 1.35 (ss_cold), so no single ratio of xmr holds xmst until the source carries the
demand at every corner, and a tracking pull-down (attempt 3) slowed the start-up. The wake, ramp and
dip benches print VQ's least value after it first reaches 90 % of its end value (vq_min_v); no row
holds it.

## Power-down: inner nodes left without drive

A scratch deck that wakes nr_analog and lets EN fall at 20 us printed each node's least value after
the fall and its distance from ground 10 to 15 us after it. With the core's new nMOS clamps, PG still
fell to -0.27 V and PC to -0.13 V at tt: VQ, pulled down by a 1u/0.5u clamp, took PG and PC with it
through the mirror's gate capacitance faster than their clamps could hold them, and slower VQ clamps
left less undershoot. The start-up's S1, S2, S3, DI and DK stayed 0.25 to 0.36 V up, the pre-regulator's M2 74 mV up,
and the pull-up's inner node W1 went to -1.55 V through xmw's well. Fixes: VQ's clamp 1u/10u (VQ
below 0.1 V 0.39 us after EN falls at tt), M1's clamp 1u/5u, and nMOS clamps to VSSA on ENB_HV on M1,
M2 and EB (pre-regulator) and W1, S1, S2, S3, S4, DI and DK (start-up). A 1u/5u VQ clamp left PG at
-0.115 V and a 1u/20u one -0.078 V at tt. With the smaller source of the PSRR section below, the pd
bench read PG at -0.099 V at ff_hot with 1u/10u, so VQ's clamp is now 1u/20u: VQ is below 0.1 V
0.70 us after EN falls at ff_hot and PG stays at -0.087 V or above (scratch).

benches/pd.sp keeps its power-down current run (EN low with the clock running, 5 to 10 us), then
raises EN at 10 us without the clock and lets it fall at 30 us. It prints, for each clamped node of
the core, the pre-regulator and the start-up and for VREF, the least value after the fall (row
pd_clamp_low, at least -0.1 V) and the largest distance from its clamp's rail 10 to 15 us after the
fall (row pd_clamp_float, at most 10 mV; a node further away counts as floating). The buffer's inner
nodes are not in the list.

Its first run at ff_hot read -0.217 V on G, the pre-regulator's start gate: the 0.5u/100u pull-down,
switched by EN_HV at G, put its channel charge on G as EN fell. Behind a short switch it took the
node between them (GL) to -0.83 V instead (scratch pd deck, ff_hot). Fix: the long device's gate is
on VDDA, so it stays on as a resistor, and a 0.5u/0.5u switch on EN_HV joins it to G; G then stays
at VDDA. The active current at tt read 43.97 uA (wake, tt) against 43.98 uA before.

## Supply rejection above 100 kHz (PSRR, attempt 3 and on)

benches/psrr.sp prints the least rejection from 1 Hz to 10 MHz (psrr_min_db) and its frequency
(psrr_min_khz); the project row psrr_min asks for 60 dB at every corner and stays on the pending list
with its best figure. Before the changes below the psrr runs read 52.11 dB at 200 kHz (tt), 51.80 dB
at 158 kHz (ss_cold) and 51.85 dB at 224 kHz (ff_hot). A scratch copy of the deck that also printed
VQ and VBG placed the minimum on VQ: at tt VQ follows VDDA at -43.4 dB at 1 kHz, -25.0 dB at 200 kHz
and -20.3 dB at 1 MHz, and VBG at 200 kHz is -52.6 dB. Fed from a clean supply, the pre-regulator
left VBG at -79 dB at 200 kHz, and the least rejection became 53.9 dB at 10 MHz, which is the
buffer's path and the same at every corner within 0.5 dB; the 60 dB row cannot be met from the
pre-regulator and the start-up alone.

Attempts (scratch psrr deck, least rejection; tt unless stated):
1. VQ's capacitor xcq four times larger (52u by 52u): 51.73 dB, and without it 52.06 dB. The clamp's
   impedance, not xcq, sets VQ at 200 kHz.
2. The source's gate capacitor xcpb four times larger: 52.03 dB; without it 52.20 dB. A 0.15 pF
   capacitor from xmst's gate to VDDA: 52.16 dB.
3. Kept: the source and its diode at half the size with the same w/l (xmps 120u/2.5u, xmpd 10u/2.5u,
   xmr 20u/2.5u), which halves the drain and overlap capacitance from VDDA into VQ: 53.90 dB at
   10 MHz (tt), 53.46 dB at 141 kHz (ss_cold) and 53.42 dB at 10 MHz (ff_hot); VREF at 200 kHz
   -54.6 dB at tt against -52.1 dB. The 1 kHz figure fell from 87.1 to 85.6 dB at tt (80.7 dB at
   ss_cold; 84.5 dB at tt after VQ's clamp became 1u/20u), since the shorter source has the lower
   output resistance.

## The kill at twice the sense leg

The wake bench's run at ff, 3.6 V, -40 C (row vref_ff_cold) printed a kill margin of 3.18 with the
kill as one copy of the sense leg, below the 4 that the start-up rows hold elsewhere: the pull-up
is strongest there. The kill is now two copies (xmkl 4u/2u in two fingers over two npn units). Runs
(`signoff sim ... --schematic`): kill margin 6.35 at that crossing and 41.2 at ff_hot (wake), 39.8,
38.3 and 41.2 at tt, ss_cold and ff_hot (psrr). In scratch dip runs at 0.9 V the injector now lets
go at 30 % (tt), 15 % (ss_cold) and 32 % (ff_hot) of the leg current, and X rests at 0.54, 0.66 and
0.43 V. The dip row reads 9.40 and 11.04 us at tt, 13.28 and 12.65 us at ss_cold and 9.01 and
8.40 us at ff_hot (0.9 and 1.2 V), against 8.74 to 11.96 us with one copy. The least PSRR at
ss_cold read 53.06 dB at 126 kHz (53.46 dB with one copy), 53.90 dB at tt and 53.42 dB at ff_hot.

## The pre-regulator's start device on at ff, 3.6 V, -40 C

With the bias copy on the start gate at twice the bias (above), the model bench's refit at ff_hot
read a box TC of 32.0 ppm/C and the model 1.51 mV off the transistors: VREF stood 1.6 mV high at -40
and -33.3 C. A copy of the tempco deck that printed the start-up's and pre-regulator's currents at
each point showed xmst carrying 14.3 uA at -40 C and 8.1 uA at -33.3 C (VQ 2.95 and 2.79 V against
2.49 V above -27 C): at ff, 3.6 V and -40 C the fixed pull-down on G outran twice the bias, so the
start device never let go. The same deck at fs, 3.6 V, -40 C left xmst on with 5.4 uA. At three
times the bias xmst was off at ff, but the fs and sf decks failed their operating point at -40 C;
at four times (the ratio before) it was off at ff, fs and sf, -40 to 85 C. Fix: back to four times
(xmr 40u/2.5u). Runs: tempco at ff_hot 19.99 ppm/C (`signoff sim signoff/needref.toml tempco
--corner ff_hot`), dip at ss_cold 14.23 us (0.9 V) and 13.72 us (1.2 V) with VQ's least value after
the return 2.41 V (`... dip --corner ss_cold`), both with the drawn core's rc extraction. So the
release point stays at 21 to 34 % of the source's final current: the start path's hand-over that
waits for the whole demand (U7) is not reached, and VQ's sag after a dip is printed (vq_min_v) but
held by no row.

## The wake-up model after the start-up's new kill

`make model-params` on the present circuits (2026-12-26, drawn core with its rc extraction): the
transistors now restart after a short power-down a little faster than from a cold supply (tt: 7.64 us
from cold, 7.48 to 7.66 us after EN low for 0.5 and 2 us; ss_cold: 8.78 us, 8.47 to 8.78 us; ff_hot:
8.20 us, 7.93 to 8.22 us), where before the kill's change they restarted up to 0.7 us slower. The
model's power-down drives its state to zero or below, so it cannot restart faster than from cold:
the fit leaves pd_depth near zero (0.034, 0.0048, 0.013) with tau_recover at its 1 ms bound, and the
model settles up to 0.18 us (tt), 0.31 us (ss_cold) and 0.29 us (ff_hot) after the transistors on the
pulse runs. That error is on the safe side for seq_bench (the model gives READY less margin than the
circuit has). Row model_pulse, judged at tt, reads at most 0.18 us against its 0.25 us; at ss_cold and
ff_hot the same figure is over 0.25 us and is printed only by `make model-params`.

## READY's margin at the hot, low-supply crossing

`make crossings` with the wake bench at every crossing (2026-12-26, drawn core with its rc
extraction) read READY 1.34 us after VREF was within 0.5 % at ss_hot_lo (ss, 3.0 V, 85 C; VREF
settled 11.01 us after EN), against the 2 us kept at every crossing; ff_hot_lo read 2.88 us and
ff_passives_wcs 3.33 us, the cold crossings 5.1 to 5.3 us. A copy of the run's deck that saved the
start-up's nodes showed where the time went: the two injectors (1.3 uA each) took NG from 0.1 to
1.31 V between 1.5 and 4 us after EN, about 6 pF of gates (the pair, the pre-regulator's bias device
and the cascode bias), and the core conducted only from 4.5 us; VREF then rose with the leg current
and VQ together until 11 us. Fix: the kick injector's supply xmlk twice as wide (2u/30u), so KICK's
16 cycles put twice the current into NG. Runs of the same deck with the change: ss_hot_lo 9.54 us,
READY 2.81 us after; ff_cold_hi 7.32 us (7.02 before) with VREF peaking at 1.242 V (1.226 V before;
row vref_peak_wake allows 1.30 V). xmlk carries no current once the kick injector is off, so the
active current does not change. The start device's early release (U7) still slows the tail at this
crossing: VQ fell to 2.02 V after the start device let go, and recovered over about 5 us.

## The wake-up model's restart after the kick injector's change

With the kick injector's supply doubled, the refit at tt (`make model-params`, 2026-12-26) read the
transistors settling 6.16 us after EN from a cold supply, 5.97 us after EN was low for 0.5 us and
6.25 us after 2 us low. The fit kept the slower restart's depth for every EN-low time, so the model
settled 0.28 us after the transistors on the short pulse, over row model_pulse's 0.25 us (one clock
cycle either way). Fix (model/fit.py): where the longer run restarts no faster than the shorter, the
one depth is that of the two runs' mean settling time, not below zero, so neither run's error exceeds
half their spread (tests/test_model_fit.py: known runs in both orders, and a mean below the cold
start). The model then restarts as from zero at tt, 0.19 us after the transistors on the short
pulse and 0.09 us before them on the long one. The earlier design note's figures (up to 0.18, 0.31
and 0.29 us late) are from before the injector's change.

## Supply rejection: scratch attempts on the core's loop, VBG and the buffer

Runs of a copy of the psrr deck at tt with the core's schematic and the pre-regulator as it was
before its source was halved (least 52.3 dB at 200 kHz, 53.9 dB at 10 MHz), each with one change in
the copy's cell netlist:
1. VBG's capacitor xcvbg four times larger (60u by 60u): 55.6 dB at 200 kHz, the least then 53.9 dB
   at 10 MHz. PG's and PC's capacitors four times larger: 53.8 dB. A resistor of 20 k to 300 k in
   series with xcpg (a zero in the core's loop): no change. Together with the halved source and the
   buffer change of attempt 3: 57.4 dB at 100 kHz, 59.9 dB at 200 kHz, 58.0 dB at 10 MHz.
2. With VDDA's ac source moved in series with one block's supply at a time: the core's own supply
   reaches VREF at -44.5 dB at 1 Hz rising to -28.3 dB at 141 kHz and falling again above (the core's
   loop gain falls from a few kHz, and VBG's node, L R with xcvbg and the buffer's input capacitor,
   filters from about 200 kHz); the start-up's supply at -41.8 dB at 250 kHz; the buffer's VDDA only
   near 10 MHz (-53.9 dB); the pre-regulator's VDDA -52.6 dB at 200 kHz. VQ follows VDDA through the
   error of PB against VDDA (-45.5 dB at 200 kHz) times the source's gm and the clamp's impedance
   (about +20 dB); xcq and xcpb barely move it, since xmpd's gm, not xcpb, holds PB below a few MHz.
3. The buffer's pMOS unit at 2u/2u instead of 8u/8u (xmpb, the tail and the output source): 54.7 to
   55.0 dB at 10 MHz, phase margin unchanged (88.6 deg). Not kept: the least value stays near
   200 kHz, and the short units mirror less precisely.
None reaches 60 dB at every frequency; the least value needs both a core whose loop holds VBG
against VQ above 10 kHz and a buffer output stage that couples less of VDDA near 10 MHz. Row
psrr_min stays pending with its best figure.

## CI's CPU time with the repairs

The first whole `.ci/run` on a clean clone with the repairs (commit b7eaf04, 2026-12-26) took 19.4 min
on 8 cores and 91.5 min of CPU (user and system), over the 90 min budget. Its time per run: the
wake bench 221 to 226 s a deck (four decks), pd 211 to 240 s a corner (it now wakes the macro and
powers it down again, 45 us of transient with the transistor-level sequencer), the model bench 258 s
at tt, twice more in the planted faults clamp_lv_nmos and buffer_gain_unit, seq_por 124 s a corner,
mc 14 to 19 s a sample (30 samples), the ramp runs 38 to 48 s each (12), dip 36 to 46 s each (6),
tempco and step about 100 s a corner. Fix: pd lets EN fall at 22 us instead of 30 us and ends at
34 us instead of 45 us, with the floating check 7 to 12 us after the fall instead of 10 to 15 us (a
shorter wait, so no easier to meet); the macro is awake by then (leg current 3.01, 2.09 and
3.97 uA just before the fall). Runs at tt, ss_cold and ff_hot (`signoff sim signoff/needref.toml
pd`): pd_clamp_low -0.078, -0.074 and -0.083 V; pd_clamp_float 0.0036, 0.0022 and 0.098 mV;
pd_current 0.040, 0.56 and 3.06 nA. The model rows were already limited to tt for the same budget.

## The trim drawn into the core: tapped string and tap tree (layout, extraction)

layout/nr_core.py draws what scripts/gen_arrays.py types into circuits/nr_rarray.sp, and imports
its tap_tree(), SEGMENT, SWITCH and LR_BASE. The 63 segments (rppd w=2u l=1.65u) fill five rows of
13 places below L R's eleven unit rows in the same array, on the units' 3 um pitch, with rows of
segment-length dummies below them and at both ends; L R's string runs from VBG up through the
segment rows (each link a tap) and on through the unit rows to D. Of the unit rows' 143 places R
keeps its 16 in the same point-symmetric pairs, L R takes 120, and the first 7 places of the bottom
unit row (beside the dummy column) are dummies, as are the last segment row's last 2, their heads
tied along their top heads to the ring. The 126 switches (sg13_hv_nmos w=1u l=0.5u) stand in nine
rows of 14 beside the array, in a ptap ring of their own joined to the array's: row r < 8 takes
taps 8r to 8r + 7 through levels 0 to 2, the ninth row levels 3 to 5; each pair shares its drain,
Metal2 lanes run between the rows, and every net that leaves a row (the taps, t3_0 to t3_7, the code,
INP) has a Metal3 spine over the rows. Each tap leaves its link's Metal2 on a Metal3 riser to a
Metal4 slot of its own (0.6 um apart, below C's feed) that runs to its spine; VBG's slot leaves its
string end's via stack. INP, T0 to T5 and TB0 to TB5 cross the unit rows on Metal4, clear of the
feeds, to trunks of their own placed after the loop's, so that those keep their places.

Attempts and failures on the way, each seen in a run of `klayout -zz -r layout/nr_core.py` or
`signoff run signoff/nr_core.toml --only drc,lvs`:
1. Risers placed in the order of the links' tracks, each to the next slot: LayoutError "no room for
   tap37's riser" (the turn link at the left end, whose slot fell in VBG's 4 um Metal4 feed). Fix:
   the links with least room go first, each to the free slot nearest its track where its riser meets
   no other Metal3.
2. DRC M3.d (three risers whose slot lay at their own track) and M3.b (notches between two vias on a
   0.2 um riser); after the spines moved over the tree, M2.d on a lane of one pin at its spine. Fix:
   risers 0.29 um wide, as the via pads, and risers and lanes at least 0.5 um long. Then DRC and LVS
   pass (the tree's 126 switches, 199 resistors).
3. A's copy of B's and C's route: A 27.45 Ohm against B + C 14.59 + 13.87 = 28.46 Ohm (make pex), C's
   trunk being 35 um longer since the segment rows lifted R's units. Fix: COPY_EXTRA_OHM 7.5 to 7.9,
   A 28.51 Ohm. With the new ports' trunks first, the loop's trunks had moved 15.6 um too; they now
   come last.
4. The first extraction held 14846 capacitors (2227 before) and 684 devices: `signoff sim
   signoff/needref.toml mc --corner tt --samples 0` took 79 s of CPU against 22 s on the schematic
   (VREF 1221.7 and 1221.5 mV), and a wake deck at tt passed 440 s of CPU unfinished (stopped). Most
   of it is the narrow tap, tree and code wires, split by Magic into many nodes with small couplings.
   Fix: scripts/pex_rbody.py --prune joins each dangling wire of those nets (no port, no rppd end on
   it) to the node it hangs from; the links between segments, which carry leg 3's current, stay. A
   first version that joined every node of the tap nets read VREF 1220.4 mV: it had taken the links'
   resistance out of the string. Pruned: 10796 capacitors, 1881 wire resistors, 980 nodes, mc 47 s,
   VREF 1221.7 mV.

Figures of the drawn trim (make layout, make pex, typical): the cell is 337.6 x 273.5 um, 92,326 um2
in signoff's figure (268.5 x 253.8 um before); DRC, LVS and scripts/layout_rules.py pass (LU.b worst
19.6 um). A scratch deck that forces 3 uA into VBG of nr_core alone (VDDA 3.3 V, the mirror held
off) and reads INP at codes 0, 1, 31, 32, 33, 62 and 63 and node D gives, on the extraction, 254.6 Ohm
a segment and 1140.2 Ohm a unit, links included; on the schematic 247.9 Ohm a segment. So a drawn
segment is 0.2233 of a drawn unit against the 7/32 = 0.2188 meant (+2.1 %; +2.7 % against 7/32 of
a lone unit, 1133.4 Ohm): each segment's link (two heads' contacts, two stubs and vias, 3 um of
Metal2) is about 6.7 Ohm, a larger share of a segment than of a unit. Code 32's tap then lies
127.14 drawn units above D instead of 127, about 0.5 mV higher at VBG at 27 C; a segment about
1.62 um long in scripts/gen_arrays.py would take it back. On the extraction (`signoff sim
signoff/nr_core.toml core --corner X`, run in a copy whose benches/core.sp also includes
circuits/nr_ptat.sp, which nr_analog now needs): core_tempco 10.97 / 13.01 / 18.87 ppm/C at tt /
ss_cold / ff_hot (10.21 / 13.84 / 18.82 before the trim), VBG at 27 C 1.0399 / 1.0452 / 1.0368 V.
`signoff sim signoff/needref.toml mc --corner tt --samples 0`: VREF 1221.7 mV (schematic 1221.5).
The same scratch deck swept over every code 0 to 63 on the extraction: each step of INP is 0.76 to
0.78 mV (six digits printed), mean 0.7638 mV at 3 uA, so each code reaches its own tap.
CPU of the wake bench at tt (two decks, tt and tt at -40 C; run in a copy whose nr_top ties code 32
and sinks IPTAT from 1.5 V as the nr_analog benches do, since nr_top does not have the new ports
yet): 765 s with the pruned extraction (382 s a deck, against about 221 s a deck before the trim),
491 s with the schematic core and its tree (245 s a deck); wake rows met, VREF 1.2217 V, READY at
12.35 us. Dropping every capacitor between two tap, tree or code nets (7426 of 10796) took the mc run
from 47 to 36 s in a scratch copy; not done, since they are drawn couplings.

## PTAT output: nr_ptat and the pre-regulator's larger source

nr_ptat copies one core leg (xmp and xmc sizes, on PG and PC, from VQ) into a wide-swing cascoded
nMOS mirror whose output sinks IPTAT. Its cascode bias is an eighth of a leg into a long diode, so
the current taken from VQ is about 1.125 legs and is set on the diode side only. Runs of the ptat
bench on the schematic (`signoff sim signoff/needref.toml ptat --schematic`):

| corner | IPTAT at 27 C | worst deviation from T / 300.15 K | spread, pin 0.5 V to VDDA | VREF, pin shorted or open | CPU |
|---|---|---|---|---|---|
| tt | 3.035 uA | -0.39 % (at -40 C) | 0.016 % | -0.021 to 0.037 mV | 52 s |
| ss_cold | 2.767 uA | -0.36 % (at -40 C) | 0.014 % | -0.001 to 0.045 mV | 49 s |
| ff_hot | 3.361 uA | -0.41 % (at -40 C) | 0.028 % | -0.034 to 0.062 mV | 53 s |

IPTAT at 27 C follows the rppd sheet of each corner, untrimmed. Its largest deviation from T is at
-40 C, where it lies below T / 300.15 K; at 85 C it lies 0.04 to 0.08 % above. The pin's cases are taken from 40 us on: a first version moved the
pin from 22 us, where VREF at ss_cold was still settling by 0.4 mV in 2 us and the three VREF
figures read 0.16 to 0.21 mV.

First cut with one cascode. With the mirror alone (3 uA into the diode, a scratch sweep of the
output) the current rose by 1.08 % at tt and 2.04 % at ff, 85 C from 0.5 V to VDDA, almost all of it
above 2.3 V: impact ionization in the 2 um cascode, whose drain took nearly the whole pin voltage. A
longer cascode made it worse (1.30 % at tt with 8 um), since its source fell towards the bottom
device's triode edge. Fix: a second cascode xmnt with its gate on VQ (2.2 to 2.7 V), which holds the
lower cascode's drain near VQ less one vgs, so the lower cascode sees about 1.1 V and xmnt at most
2.2 V (ff, 3.6 V); at a low pin voltage it runs in triode and drops 1 to 2 mV at 0.5 V. The same
sweep then moved 0.07 to 0.09 % at the three corners. The bias diode xmnb then went from 12 to 16 um
long, which puts the bottom devices 60 to 75 mV above their vdsat instead of 20 to 30 mV (0.03 to
0.04 % in the same sweep).

The pre-regulator's clamp. With nr_ptat in and the source unchanged, the clamp fell from 5.01 to
1.62 uA at tt (scratch transient runs, 25 us from a zero state), since the copy takes 3.4 uA from VQ.
xmps grew from 120 um (1 to 12 off the bias) to 144 um (1 to 14.4). Clamp current, placeholder
block and old source against nr_ptat and the new source: tt 5.01 and 5.23 uA, ss_cold 3.44 and
3.57 uA, ff_hot 6.73 and 7.05 uA (1.6 to 1.7 leg currents before, 1.7 to 1.8 after). xmr, the start
path's copy of the bias, is unchanged, so the start device lets go at the same fraction of the
source's final current as before. Dip at ss_cold (`signoff sim ... dip --corner ss_cold
--schematic`): 13.84 to 14.21 us, against 13.72 to 14.24 us in the README's CI figures (core
extracted). Ramp at
ss_cold, schematic: the 1 us ramp settles 14.66 us after VDDA crosses 3.0 V, against 13.26 us for
the same run of the circuits before nr_ptat (peak VREF 1.2298 V against 1.2282 V). nr_ptat's copy
adds a fifth 250 um2 gate to PG, which the start-up must charge; the row's limit is 20 us.

Mismatch (`signoff sim ... mc --samples 30`, tt, schematic): IPTAT sigma over mean 1.375 %, of which
the core's own leg current (read at the buffer's copy, 1.23 %) is most; the ratio of IPTAT to that
copy spreads by 0.56 % (a run before the bias diode's change, 1.370 % then). VREF's sigma in the same run is
7.661 mV, against 7.657 mV for the same seeds on the circuits before nr_ptat. With EN low at ff_hot (scratch operating point), the pin at 3.6 V sinks
7 pA.

The bench starts the macro from zero by a transient at every temperature instead of an operating
point: with the tap tree in, `optran` with a 100 ns step stopped at once (trouble with xpre.xqb),
with 20 ns it ran with the pin at 1.5 V but stopped the same way with the pin at 0 V or at VDDA,
and each such point cost about 13 s. A 22 us transient with a 50 ns step cost about 10 s a temperature.

The ptat bench at the crossings, schematic (`signoff sim benches/crossings/needref_crossings.toml
ptat --corner ...`, outside CI): IPTAT at 27 C 2.77 to 3.36 uA, worst deviation from T -0.35 to
-0.41 %, spread with the pin 0.014 to 0.028 %, VREF with the pin shorted or open -0.040 to
0.070 mV, and the clamp 3.70 to 6.92 uA at ss_cold_hi, ss_hot_lo, ff_cold_hi, ff_hot_lo,
ss_passives_bcs and ff_passives_wcs. VDDA current at tt (scratch transient, 25 us from zero, pin at
1.5 V): 47.58 uA, against 43.92 uA with the placeholder block and the old source; the pin's 3.04 uA
comes from the bench's source, not VDDA.
Supply rejection with the larger source (scratch copy of the psrr deck at tt on the schematic, its
`optran` step at 20 ns): 73.02 dB at 1 kHz and a least 31.74 dB at 282 kHz, against 73.19 and
31.75 dB for the circuits before nr_ptat. The least value, far below the last recorded 52.5 dB, is
the same with and without this change.

## The trim code's latch and the TRIM pins

nr_seq takes trim[5:0] at the clock edge where its synchronizer first passes EN, which is the edge
at which KICK and BOOST rise, and holds it on tq[5:0] until EN falls. While EN is low, and from EN's
rise to that edge, tq is 32 (100000), so that the tap tree starts at the untrimmed tap when EN_HV
powers the analog part up. Every output is a flip-flop's output. The kit has reset flip-flops only,
so yosys stores tq[5]'s complement in one and inverts it (51 cells from yosys, 76 placed by the flow);
a lone inverter after a flip-flop cannot glitch. gate2spice.py names bit i of a vector port NAMEi, so
build/nr_seq.sp has the ports TRIM0 to TRIM5 and TQ0 to TQ5. The flow constrains TRIM like EN, with a
bound of a tenth of a period and no hold check, because the code must be steady from EN's rise to
the latch, at least one period later. flow/run.sh: setup slack 24.141 ns (slow), hold slack
0.124 ns (fast), no DRC, antenna or routing violation.

nr_trimin holds an open bus at code 32 with long hv devices on VDDD: TRIM5 up through a
sg13_hv_pmos 0.3/20 and TRIM4 to TRIM0 down through sg13_hv_nmos 0.3/40, gates at the other rail.
A pin driven against its pull draws 75 nA (up) and 109 nA (down) at tt, 27 C, 1.2 V, and at most
121 and 193 nA at ff, -40 and 85 C, 1.32 V; at ss, -40 C, 1.08 V they still give 35 and 42 nA (a
scratch dc deck of the two devices). The lv devices at 0.15/10 drew 0.6 and 2.3 uA at tt, so the hv
devices were kept.

Runs of the latch: seq_bench with failures = 0 over the three model/params files, with the cases
trim_hold (TRIM moved to 58, unknown, open and 17 during a wake: TQ stays 5, is 32 with EN low and
17 after the next enable), trim_unknown (20 us of TRIM unknown and open with EN low: TQ 32) and the
random case, which moves TRIM 2182 times. seq_reset: 0 unknown outputs in RTL and gates with TRIM
unknown throughout. The planted bug tests/faults/trim_follows.patch (the code loaded at every edge)
fails seq_bench, and an idle code of 0 fails it too (tests/test_seq_sim.py).

Runs of the macro (`signoff sim signoff/needref.toml BENCH --corner C --schematic`, the core's
schematic, since the drawn core does not have the tap ports yet):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake.trim_code, TRIM 32 at enable, 31 from 18 us | 32 | 32 | 32 |
| wake.trim_move_mv, VREF after the TRIM edge | 0.0068 | 0.040 | 0.00053 |
| wake.idda_ua, IPTAT at 1.5 V | 43.92 | 31.23 | 57.87 |
| pd.iptat_pd_na, EN low | 1.50 | 1.50 | 1.50 |
| seq_por.trim_idle_code | 32 | 32 | 32 |
| seq_por.trim_code, TRIM4, 2, 0 high, TRIM5, 3, 1 open | 53 | 53 | 53 |

The runs at -40 C beside tt and ff_hot read trim_move_mv 0.017 and 0.0072 with trim_code 32. Every
other wake, pd and seq_por row of those runs was met. IPTAT's 1.5 nA with EN low is nr_ptat's
placeholder, a 1 GOhm resistor at 1.5 V, so row trim_iptat_pd is missed until that block is
designed. The active current does not hold the PTAT leg yet for the same reason.

trim_move_mv is the largest distance of VREF from its mean over 17 to 18 us, taken from 18 to
26 us, so it holds VREF's own settling as well as anything the TRIM edge does. At ss_cold VREF
still falls from +0.007 to -0.033 mV (against 1.2260 V) over that time, smoothly and with no step
at 18 us, which is the whole 0.040 mV. A held code that followed TRIM would move VREF by a trim
step (0.75 to 0.95 mV in the architecture's plan) within the window.

The whole macro with every TRIM pin open (benches/en_pulse.sp, run outside CI from a scratch
configuration that lists the deck as a bench, tt): the code held before EN falls at 3.05 us and
at the end of the run is 32 both times, READY rose 12.30 us after EN returned, and VREF ended at
1.22167 V. The run took 309 s.

VDDD rising with EN already high (review case M5) is not reset by the logic. With EN high from
power-up no edge clears the flip-flops, and no logic can bring a register to a known state when
every one of its states can persist under constant inputs. The port rule that holds EN low until
VDDD is in range stands. seq_reset covers the case that rule allows (EN from unknown to low at
power-up, TRIM unknown throughout), and seq_por covers it at transistor level.

CPU of the changed benches at tt on the core's schematic (`signoff sim ... --schematic`, user time),
against the same benches at commit 8404bd5, before the tap tree, its six shifters and the TRIM pins:

| bench | before, 8404bd5 | 9de78c4, code 32 tied in nr_top | this change |
|---|---|---|---|
| wake, tt and tt at -40 C (two decks) | 361 s | 480 s | 607 s |
| pd | 160 s | 219 s | 296 s |
| seq_por | 115 s | 115 s | 240 s |
| en_pulse, outside CI | not run | not run | 309 s |

The middle column is commit 9de78c4 (the tap tree and its six shifters, whose benches could not run
with the old nr_top) with a scratch nr_top that ties TQ to code 32 and brings out IPTAT, so the step
to the last column is this change alone: the sequencer grows from 36 to 51 cells (six more
flip-flops and the hold multiplexers), the TRIM pins gain their pulls and wire loads, and seq_por
loads TQ with six more level shifters. The extracted core, which CI simulates, was not available
for these runs (its layout has no tap ports yet).

The same wake bench on the drawn core (commit efdb0be, with its pruned rc extraction, and
this change applied in a scratch copy; `signoff sim signoff/needref.toml wake --corner tt`): every
wake row met, VREF 1.22166 V, trim_code 32, trim_move_mv 0.0072 (0.021 at -40 C), idda_ua 43.68,
READY at 12.35 us, 965 s of CPU for the two decks against 765 s for that commit's copy with code 32
tied in nr_top.

## Operating points with the tap tree: the pre-regulator's 100 um pull-down

After the tap tree and its six shifters went in, `optran` operating points (tempco, core, psrr,
loop, noise, the model's block runs) stopped with "timestep too small, trouble with xpre.xqb" at some
temperatures of every corner, on the schematic and on the extraction, and so did supply ramps with
100 ns steps. Scratch runs tried shorter optran steps (30 ns passed at tt, failed at ff_hot),
`rshunt` (worse), other tree switch sizes (passed at one corner, failed at another) and a filtered
gate drive (no change). A supply ramp stopped at 0.905 us (ff_hot process, -26.6 C, 5 us ramp)
printed GL, the node between the pre-regulator's enable switch and its 100 um pull-down, at 6.8 V
with VDDA at 0.65 V: the single 100 um sg13_hv_nmos's model, not the tree. With the pull-down as five
20 um devices in series the ramp ran, and tempco on the extraction passed all 21 temperatures at
tt, ss_cold and ff_hot with 100 ns optran steps (11.8, 12.4 and 20.1 ppm/C; 266, 270 and 255 s of
CPU a corner, against about 96 s before the trim). The tree's inner nodes still make plain Newton
iterations singular when every switch starts off, so every operating point is a transient one.
Later, with the reduced extraction, the model's block run stopped at 60 C at ff_hot (75 C when
each point was preceded by `reset`) while the same deck with four temperatures ran: which point
stops depends on the points run before it in the process and on the step. The model bench and the
trim bench, which are commands, now run each temperature in its own ngspice process and run a point
that stops again with a 30 ns and then a 10 ns, 50 us optran step; the operating point is the first
that converges, and every attempt's log stays in the run folder. The deck benches (tempco, core,
psrr, loop, noise) cannot run a point again, since any error voids a run: they ran at every
corner on the final circuits before CI (`signoff sim`, 2026-12-26).

## Supply rejection with the tap tree

With the trim shifters on VDDA (as architecture.md first drew them) the tree's high gates carried
VDDA into INP through the switches' gate capacitance: least PSRR 31.7 dB at 282 kHz (psrr at tt,
schematic core). Shifters on VQ: 49.2 dB at 398 kHz (tt, extracted core). Shifters on VQT, VQ through
100 kOhm into 5 pF (two rppd lines and a 58 um MIM capacitor): 50.7 dB at 200 kHz, against 52.5 dB
before the trim (CI of f18d7f4). The filter also keeps the shifters' switching charge off VQ. The
gates then swing to VQ's level, not VDDA's; the switches' gate drive is VQ less the tap, 1.2 V or
more at every corner. A 1 MOhm series resistor in each gate line instead gave 48.9 dB. With VQT the
model's block run (`make model-params`, tt, reduced extraction) stopped in the transient operating
point at -5 C, with a singular matrix at the bit-5 shifter's pull-up, and at its first point; the
same deck with the shifters on VQ ran (scratch run of -10 and -5 C). The shifters went back on VQ
(49.2 dB). psrr_min stays pending.

## The trim bench: how the codes are measured

A dc sweep of the code after a good operating point failed in its own transient operating point at
every start code tried (30, 50 and 100 ns optran steps, with and without gmin and source stepping,
and with 103 node sets from the operating point), while `op` at the same code passed. A staircase of
codes in one transient (each held 1.5 us) read steps from -5.9 to +3.6 mV: every code change kicks
the core through the tree's gate charge and the shifters' supply, and the macro takes several us
to settle, so a staircase needs about 10 us a code. The bench therefore runs the macro's operating
point at codes 0, 32 and 63, and the core alone held at the macro's code-32 point (PG, PC, NG, VQ
and IBUF as the macro has them), whose INP at every code comes from one dc sweep through the drawn
tree (the tree carries no dc current). The held core's INP lies about 0.1 mV below the macro's at
every code; its move from code 0 to 63 matches the macro's to 4 uV at tt, and the bench fails above
20 uV. VREF at a code is VREF(0) plus the buffer's gain from the two macro points times INP's move.

The range is judged at 27 C, where the trim is set, with each corner's process, models and supply:
the step is VT ln 8 / 16 of a unit times 7/32 and the buffer's 1.175, proportional to absolute
temperature, so 26 mV over 31 steps at -40 C would need 0.84 mV steps there and 1.29 mV at 85 C,
against the 1.1 mV limit. The steps are judged at 27 C and at the corner's own temperature.

## Trim segment length: three runs

1. l = 1.65 um (7/32 of a schematic unit): trim bench on the extraction, largest step 1.120 mV at
   ff_hot (85 C) against 1.1; least range 27.65 mV at ss_cold. The drawn segment with its link reads
   254.6 Ohm, 2 % over 7/32 of a drawn unit.
2. Scaling both by 0.96 leaves about 2 % of margin on each: l = 1.57 um.
3. l = 1.57 um: range 27.69 / 26.83 mV (tt), 27.36 / 26.51 (ss_cold), 28.09 / 27.22 (ff_hot); steps
   0.862 to 0.884 (tt), 0.656 to 0.872 (ss_cold, -40 C and 27 C), 0.874 to 1.076 mV (ff_hot, 27 C and
   85 C); trimmed VREF within 0.193, 0.164 and 0.131 % of 1.220 V from -40 to 85 C; code 32 gives
   1.2205 V at tt. Two mismatch samples: codes 35 and 24, 1219.6 and 1220.1 mV, within 0.22 %.

## CPU of the trim bench

One operating point of the macro on the extraction takes about 15 s of CPU whatever the optran
step or length (a 30 us optran at 100 or 200 ns steps, 20 or 15 us: 14.5 to 15.1 s; 20 and 15 us
were not settled, 28 uV and 1 mV low): 2542 Newton iterations, 8.3 s of device loading and 5.0 s of
factoring (ngspice's rusage). A corner run takes 10 to 12 of them and a mismatch sample 4, so the
bench as the specification's procedure asks for takes about 40 min of CPU against its 15 min
budget (`signoff sim signoff/needref.toml trim --corner tt --samples 2`: 305 s for the tt corner
and two samples).

## A leaner extracted core: scripts/pex_reduce.py

Every bench simulates build/extracted/nr_core_rbody.spice, and the drawn trim had made it 980 nodes,
10545 capacitors and 1876 wire resistors (as scripts/pex_reduce.py counts them, with the four
feeds' Rfeed_N beside them). make pex now writes pex_feeds.py's output to build/pex/nr_core_feeds.spice
and scripts/pex_reduce.py reduces it (mk/pex.mk, REDUCE): each net's couplings lumped on one node of
it (its port where it fits, else the node with the least product) wherever the net's largest wire
resistance to that node times the capacitance moved stays within 1 ps; then star-mesh elimination of
every wire node left with no charge, no device, no port and at most 10 wire neighbours (exact).
Result: 786 nodes, 4822 capacitors (one a net pair), 1364 wires; NG, PC, PG and VBG stay as drawn
(their products exceed 1 ps), the worst lumped net is ENB_HV (51.7 Ohm, 0.87 ps); 15.8 fF of
capacitors between two nodes of one lumped net dropped.

Rows before (the netlist as make pex wrote it on efdb0be) and after, each run once (CPU from
`/usr/bin/time`, user seconds, on a machine shared with other runs: paired runs were started together):
- `signoff sim signoff/nr_core.toml core --corner X` (run in a copy whose benches/core.sp also
  includes circuits/nr_ptat.sp, with -D core_netlist=): core_tempco 10.9668 / 13.0063 / 18.8727
  ppm/C at tt / ss_cold / ff_hot before, 10.9668 / 13.0062 / 18.8722 after; VBG at 27 C 1.0399 /
  1.0452 / 1.0368 V both; CPU 269 / 271 / 320 s before, 214 / 211 / 216 s after.
- `signoff sim signoff/needref.toml psrr --corner tt` (paired): psrr_min 27.828 dB at 281.84 kHz
  before, 27.819 dB after; psrr_1k 69.209 / 69.189 dB; psrr_10 84.838 / 85.156 dB; CPU 33.2 / 27.1 s.
  The reduction with no option at all (parallel capacitors summed, lines reordered, nothing moved)
  gives the same figures as the full one to the last printed digit (85.156, 69.189, 27.819): the
  0.3 dB at 10 Hz comes from the order of the lines, not from the lumping.
- `signoff sim signoff/needref.toml mc --corner tt --samples 0`: VREF 1221.66 mV before and after
  (the schematic 1221.5 mV). Its deck run straight in ngspice with `rusage all`, two pairs started
  together: 41.8 and 40.8 s before, 32.6 and 32.1 s after; transient factor time 12.9 / 8.0 s, load
  time 21 / 18 s, the same 2758 time points. The schematic core's deck: 22.0 s, factor 2.0 s.
- The wake bench was not rerun (nr_top does not have the trim's ports on this branch). At the mc and
  psrr runs' 18 to 22 % less, the 382 s a wake deck would come near 300 s, not the 250 s aimed at.

Attempts on the way:
1. Lumping every net on the node that held most of its capacitance failed its own check: NG, 150.8
   Ohm to that node times its moved capacitance, 46 ps. Fix: a net whose product exceeds the limit
   keeps its capacitors where they are.
2. Couplings below 1 fF between two tap, tree or code nets given to VSSA at both ends (2936 net pairs,
   1886 capacitors left): mc's deck 24 to 28 s (with elimination up to 3 neighbours), but psrr_min
   read 29.923 dB against 27.819 and psrr_10 86.6 against 85.2 dB. The code nets T0 to T5 and TB0 to
   TB5 come from level shifters on VDDA (nr_analog's xlst0 to xlst5), so the high ones carry its
   ripple; the same grounding without the code nets (2194 pairs) still read psrr_min 28.067 dB and
   psrr_10 86.6 dB, so the couplings among the tap and tree nets are on the supply's path too
   (likely through the tree's nodes behind open switches, which nothing else holds). Fix: none of
   these couplings is grounded; the option was taken out.
3. Elimination alone, without lumping (185 nodes gone): mc's deck 36.5 s, factor time 12.4 s, no
   gain. The deck with every capacitor of the core taken out (a diagnosis, not a netlist) still
   spends 3.5 s factoring, against 8.0 s with the lumped capacitors: what is left of the extraction's
   cost is mostly the dense web of couplings between the tap, tree and code nets, which attempt 2
   shows is not the project's to drop.

## The model's trim code and IPTAT

model/needref.va gained the instance parameter trim_code (0 to 63) and the fitted step s_code, VREF
moving by s_code (T/T0) (trim_code - 32), and pin IPTAT after VREF, sinking i0 (T/T0) (1 + c1 (T - T0))
into VSSA times the wake state. benches/model_block.sp drives the six code bits from their own
sources and runs two more operating points, every bit low and every bit high, at the corner's
temperature and supply, and prints the current the IPTAT pin sinks from its 1.5 V source at every
5 C; model/fit.py takes s_code from codes 0 and 63 referred to 27 C, and i0, c1 from a straight line
through IPTAT T0/T weighted for relative error.

Model bench at tt (`signoff sim signoff/needref.toml model --corner tt`, extracted core, 760 s of
CPU with the two operating points added; the earlier run's time was not measured here): the transistors read 1.192862 V
at code 0, 1.221720 V at code 32 and 1.249684 V at code 63, so s_code = 0.902 mV a code; IPTAT 2.337
uA at -40 C, 3.018 uA fitted at 27 C, 3.605 uA at 85 C, c1 = +32 ppm/K (slightly faster than T/T0).
The model of this run's fit: trim_err_mv 0.005 (row model_trim, at most 0.5), iptat_err_pct 0.097
(row model_iptat, at most 2). The committed model/params/tt.txt has no s_code, i0 or c1, so the
model_params_* rows give no figure until `make model-params` refits; the same comparison run offline
with this run's params.txt as the committed file gave params_trim_err_mv 0.005 and
params_iptat_err_pct 0.097. doc/iptat.png is drawn from this run (`make plot-iptat` draws it from
make model-params' run).

Not fixed: the same run misses row model_pulse, 1.07 us late on both EN pulses. The transistors now
settle 7.02 us after EN from a cold supply but 5.95 us after EN was low for 0.5 or 2 us; the earlier
refit read 6.16 us cold. A restart faster than the cold start has no form in the model (pd_depth is
not below zero, in model/needref.va and in benches/seq_bench.sv's range check), so the fit restarts
it as from zero. Which change slowed the cold start (the trim level shifters on VQ or the tap tree)
was not run apart.

## The trim's shifters on VQ: a well diode from VDDD

The CI run of commit 26bae58 (stopped in its faults stage, 2026-12-26) failed pd_clamp_float at
ff_hot with VQ at 0.653 V 7 to 12 us after EN fell (xpre.M1 24 mV), and the operating points at the
start of four ramp runs and two dip runs at tt, and of one tempco point at ff_hot. nr_ls's VDDD-loss
detector has a pMOS (xsw) with its source on VDDD and its well on the shifter's supply; with that
supply on VQ, which the pre-regulator takes to 0 V in power-down, the source-well diode fed VQ from
VDDD (1.32 - 0.67 V). The trim code needs no loss detector of its own, since EN's shifter powers the
macro down when VDDD is lost, so the six trim shifters are now nr_lsq, nr_ls's latch without the
detector, every well on VQ or VDDD. Runs on commit a90cc71 (`signoff sim signoff/needref.toml
BENCH --corner C`): pd at ff_hot pd_clamp_float 0.262 mV, pd_clamp_low -0.078 V, pd_current
3.34 nA, trim_iptat_pd 0.0066 nA; ramp at tt 0 to 12.21 us, VREF peak 1.2208 V; dip at tt 11.26 and
11.75 us; tempco at ff_hot 22.78 ppm/C; psrr at tt 49.07 dB least, 83.76 dB at 1 kHz.

## Trimmed VREF of the mismatch samples over temperature (attempt 1)

In the same CI run the 30 mismatch samples, each trimmed by the procedure at 27 C, read 1219.18 to
1220.44 mV at 27 C, and 5 of them lie more than 0.25 % from 1.220 V at -40 or 85 C: samples 16
(code 16, 0.360 %), 7 (code 9, 0.311 %), 5 (code 21, 0.277 %) and two more. The worst are those
trimmed furthest from code 32, and their error is largest at 85 C (1215.6 and 1216.2 mV). The trim
moves the PTAT term; an error that is not PTAT, such as the nMOS pair's threshold offset (about
constant in T, multiplied by L), is cancelled at 27 C and comes back as (1 - T/T0) of itself at the
ends: 22 % at -40 C and -19 % at 85 C, on top of the curve's own droop of about 2 mV at 85 C.
Aiming the 27 C point 0.5 or 1 mV above 1.220 V (so that -40 to 85 C centres on it), estimated
from the same runs with each sample's code moved by the step times T/T0, leaves 1 of 21 samples
over 0.25 % (0.275 %). Not yet tried: a larger pair (less offset to trim), and a two-point
procedure. Row trim_tempco_mc is pending.

## CI of commit a90cc71: what failed

`.ci/run` on a clean clone of a90cc71 (2026-12-26): spec 59 of 64 items passed. Failed: tempco at
tt gave no value (the transient operating point at -40 C, the loop's first point, stopped; at
26bae58 the same bench had stopped at one ff_hot point instead and run whole at tt), and
model_params_wake (-0.38 us) and model_params_pulse (-0.72 and -0.34 us), because nr_lsq changed the
wake-up after the committed parameters were fitted. psrr_min and trim_tempco_mc (3 of 30 samples
over 0.25 %, worst 0.314 %) are on the pending list. An operating point at the corner's temperature
before tempco's loop (scratch runs at the three corners) still stopped at tt and put the loop's
vectors in another plot; it was taken out. `make model-params` was run again after the CI run.
The nr_core configuration's core bench had no nr_lsq include; with it (`signoff sim
signoff/nr_core.toml core --corner tt`, after the CI run) it stops at the same -40 C operating point
as tempco at tt, its deck being the same.

## CI's time and CPU with the trim and PTAT output

`.ci/run` on a clean clone of commit a90cc71 took 39.1 min on 8 cores and 220 min of CPU (user;
1.2 min system), against 30 min and 100 min. Per run (the script's table): the mc samples 29 to
34 s each (15.5 s before the trim), dip 70 to 79 s, loop 78 to 88 s; the model bench about 13 min
of CPU at tt and twice more in its faults; the trim bench's corners about 4 min each and its 30
samples about 1 min each. One operating point of the macro on the extraction costs about 15 s of
CPU (tempco 21 of them a corner), against 4.5 s before the trim. Attempts so far: the reduced
extraction (20 % less), the optran step and length (no gain), one process for several points (parse
is 1 s of the 15). Not met; the next attempts are the operating point's cost (the tree's 126
switches and the 321 npn13G2 units dominate the device loading) and the faults that run the model
bench again.

## tempco and core: each temperature alone, with retries (the stopped -40 C point)

Failure: in the CI run of a90cc71 tempco at tt gave no value (the loop's first transient operating
point, at -40 C, stopped), and the nr_core configuration's core bench, the same deck, stopped there
too after its include fix; run again on 2026-12-26 (`signoff sim signoff/needref.toml tempco --corner
tt`, `signoff sim signoff/nr_core.toml core --corner tt`) both ran whole (13.98 and 13.09 ppm/C).

Cause, from scratch runs of the tempco deck's netlist (2026-12-26):
- The extracted netlist differs from one build to the next. The GDS is the same shape for shape
  (compared per cell and layer with KLayout), and scripts/magic_ext.tcl's nr_core.ext is the same
  but for its timestamp, but `signoff extract` (Magic's extraction with wire resistance) wrote, in a
  fresh clone, 13833 capacitors in place of 14236 and other node names; after mk/pex.mk's
  reduction 4835 against 4827 capacitors. VREF at 27 C differs by 30 nV between the two, but the
  transient operating point, which is chaotic, need not stop at the same points.
- ngspice's Newton iteration alone diverges from every start tried (node voltages of 1e7 V, then
  NaN, in the level shifters): gmin and source stepping fail, and only the transient operating
  point (optran) converges. With 9 or 35 `.nodeset` lines of the converged 27 C point it still
  failed; a `.nodeset` on some nodes inside the buffer's divider (xdiv.rf1) stopped ngspice with
  'doAnalyses: out of memory', so a full set of 1840 nodesets could not be tried.
- A `.dc temp` sweep from the converged 27 C point stepped at 20.3 C onto a state with VBG 20 mV
  high (1.0817 against 1.0618 V) and flat in temperature; the trim code's latches kept their state.
- Single operating points in fresh processes converged at -40, 0.2, 27 and 85 C on both netlists
  with the optran step of 100 ns and of 50 ns; with a 5 us supply ramp or without the Newton
  attempt before the transient (`optran 1 ...`) every one stopped within 2 s.
- `option rshunt=1e12` did not make Newton converge; it moved VREF by 37 uV (1e9 Ohm: 34 mV).

Fix: tempco and core are command benches of scripts/tempco_bench.py, which runs benches/tempco.sp
or benches/core.sp once a temperature (21 points, -40 to 85 C) in its own ngspice process, and runs
a point that stops again with the model bench's next optran step (model_bench.run_with_retries), as
the model and trim benches do. Rows and figures are unchanged; at tt on this build: tc 13.98 ppm/C,
1220.6 mV at 27 C (the deck: 13.98 ppm/C), 4 min 9 s of CPU against 3 min 43 s for the deck, the
difference being the 21 parses.

## The model bench on a wake run that does not settle (fault clamp_lv_nmos)

Failure: in the CI run of a90cc71 the planted fault clamp_lv_nmos was not caught. Its transistors'
wake run still drifted by 0.581 mV/us at its end, fit.settle_time raised, and scripts/model_bench.py
exited 1 with no figure, so model_vref had no value instead of failing.

Fix: fit_all fits the static parameters (temperature, trim, IPTAT, supply) first; a wake or
EN-pulse fit that fails leaves them standing and says why (extra["dynamic_error"]). The bench then
writes no params.txt, runs the model's decks with the committed model/params/CORNER.txt's four
dynamic parameters in place of the unfitted ones, prints the static figures and no wake, pulse or
power-down figure (those rows get no value and fail), and says so on stderr. With the fault applied
to a copy (`signoff sim signoff/needref.toml model --corner tt`, 2026-12-26): model_vref 18.38 mV
against its 3 mV, model_trim 1.22 mV, model_iptat 4.90 %; model_wake, model_pulse and the two
committed-parameter rows on them not measured. Tests: tests/test_model_fit.py (fit_all with a
drifting wake, compare with and without the dynamic fit).

## Trimmed VREF of the mismatch samples over temperature (attempt 2: aim and check)

Attempt 2 changes the procedure, not the circuit. (a) The 27 C aim is 1.2208 V, 0.80 mV above the
target, so that the typical curve from -40 to 85 C centres on 1.220 V: at tt, untrimmed (tempco
bench on the extracted core, 2026-12-26) VREF runs from 1218.68 to 1220.81 mV with 1220.55 mV at
27 C. It comes from the typical curve alone, not from the samples. (b) The check run at the chosen
code moves the code by whole nominal steps where it lies more than half a step from the aim. Result
(`signoff sim signoff/needref.toml trim --corner tt --samples 30 -j 3`, 2026-12-26, extracted core):
trim_tempco_mc 0.230 % at worst (sample 28, code 27: 1221.80, 1220.40 and 1217.19 mV at -40, 27 and
85 C), 30 values from 0.056 to 0.230 %; the check moved one sample's code (sample 8, by one);
trim_sigma 0.266 mV; the tt corner's trimmed VREF 0.108 % (0.193 % aimed at 1.220 V). The margin
is 0.24 mV at 85 C for sample 28; a larger nMOS pair (less offset times L to leave as
(1 - T/T0)) stays the next step should it be needed. 28 min of CPU for the 30 samples and the tt
corner.

## CPU of an operating point and of the wake run: attempts of 2026-12-26

All scratch runs on the tempco deck's netlist at tt (one ngspice process each, `rusage`):
- Where the transient operating point spends its time: a `tran 100n 30u uic` of the same circuit
  takes 621 time points and 2695 iterations and ends on the optran's VREF to 30 nV; VREF stays near
  zero to 5 us (KICK low), is 1.189 V at 10 us and 1220.51 mV at 20 us. A 15 us optran ends 0.5 to
  3.4 mV low (so the optran's end is not refined by a later Newton solve), 50 us adds 400
  iterations and moves VREF by 40 nV.
- Device loading: merging the 256, 32 and 32 npn13G2 units that share their feed nodes into one
  device each (m=256, 32, 32) cut an operating point from 12.5 to 8.3 s at the same iteration count,
  so the units are about a third of it and the psp103 MOS most of the rest. Not usable: the kit's
  npn13G2 mismatch draws one area factor (sigma 10 %) per instance whatever its size, so a merged
  device would carry one draw for 256 units; VREF also moved by 31 to 37 uV.
- A `.dc temp` sweep from the converged 27 C point (1 C steps): VREF 1.2244 V at 21 C against
  1.2205 V at 27 C. A single npn13G2 unit at 1 uA swept by `.dc temp` from -40 C reads 0.35 mV
  above an `op` at 22.5 C (0.07 mV at 85 C), while rppd and sg13_hv_nmos agree: ngspice's
  temperature sweep does not bring the bipolar model to the same state as an operating point at
  that temperature. A sweep is no substitute for one operating point a temperature.
- `.nodeset` of the key nodes: the transient operating point stopped at every temperature.
- `option trtol=30`: 1739 to 2083 iterations against 2330 to 2777 (-25 %), VREF the same to 1 nV at
  -40, 27 and 85 C; trtol=100 stopped at 85 C. optran steps of 300 ns and 1 us: -13 and -16 %,
  VREF within 0.1 uV. `option reltol=1e-3`: stopped at -40 and 85 C.
- The wake deck (26 us of the whole macro with the transistor-level sequencer, 4 MHz clock): about
  6.5 min a run, 39000 iterations; `tran 20n 26u` took 5 min 30 s and `tran 5n 26u 0 50n` (a 50 ns
  largest step) 5 min 21 s, -19 and -21 %, ileg 3.0151 uA, kill margin 37.12 and trim_move
  0.00996 mV in both.
None of these halves the CPU; none is taken into the benches yet (each would need every row on its
benches run again at every corner). CI's 100 min of CPU stays unmet.

## CI of commit 5d0955c

`.ci/run` on a clean clone of 5d0955c (2026-12-26): 41.2 min on 8 cores, 224 min of CPU (user; 0.7
min system). signoff/needref.toml SIGNOFF OPEN: spec 63 of 64 items, only psrr_min failing (49.07,
48.93 and 48.51 dB, pending); faults 9 of 9, clamp_lv_nmos among them. signoff/needref_noise.toml
and signoff/nr_core.toml SIGNOFF PASS (core_tempco 13.09, 10.95 and 21.54 ppm/C). tempco ran whole
at every corner (13.98, 10.41 and 22.78 ppm/C; 248 to 257 s a corner, no point rerun). Every trim and
PTAT row met at every corner: trim_tempco 0.108, 0.080 and 0.131 %, trim_tempco_mc 0.056 to
0.230 % (sample 28), trim_sigma 0.266 mV, the check moving 4 of the 30 samples' codes by one.
Per run (the script's table): wake 400 to 414 s a deck, trim 4 to 5 min a corner and about 55 s a
sample, tempco and core about 250 s a corner, step 183 to 191 s, seq_por about 220 s, dip 72 to
80 s, loop 74 to 77 s. The CPU and time budgets stay unmet (the section on CPU attempts above).

## Supply rejection with the tap tree: how much is the gates' path

Scratch runs of the psrr deck of the CI run of 5d0955c at tt (extracted core), by superposition, so
that the operating point stays the circuit's own: a 0 V source in series with each of the twelve
trim lines between its shifter and the core; run 1 with VDDA's ac source (VREF and VQ against VDDA),
run 2 with VDDA's ac source at 0 and 1 V of ac on the six lines that sit at VQ's level at code 32
(T5, TB0 to TB4). The gates' path is VQ/VDDA times VREF per volt on those lines:

| Frequency | Total | VQ/VDDA | VREF per volt on the lines | The gates' path | Total without it |
|---|---|---|---|---|---|
| 10 kHz | 69.7 dB | -39.5 dB | -50.3 dB | 89.8 dB | 70.6 dB |
| 100 kHz | 52.8 dB | -31.5 dB | -32.0 dB | 63.6 dB | 53.9 dB |
| 200 kHz | 50.4 dB | -26.6 dB | -29.3 dB | 55.9 dB | 53.0 dB |
| 447 kHz | 49.1 dB | -21.4 dB | -29.6 dB | 51.1 dB | 57.7 dB |
| 1 MHz | 52.8 dB | -19.3 dB | -33.8 dB | 53.1 dB | 77.4 dB |
| 10 MHz | 54.0 dB | -29.6 dB | -63.4 dB | 93.0 dB | 53.9 dB |

Without the gates' path the least rejection is 52.9 dB at 178 kHz, where it was before the trim:
the whole loss of the trim (52.5 to 49.1 dB) is the high lines carrying VQ's ripple into the string
and INP, from 200 kHz to 3 MHz. Two scratch decks that fed the shifters from a quiet node (an ideal
2.489 V source; VQ through 1 kH into 1 F) were void: the first stopped in its transient operating
point, and in the second the shifters' supply never rose within the 30 us optran, every switch
stayed off, INP floated and VREF read 3.4 mV at the operating point (its 72 dB figure means
nothing). The repair this points to, not built: the shifters on their own supply, VQ through an RC
of a few us (about 20 dB from 200 kHz up) with a pMOS across the resistor while BOOST is high and
while EN is low, so that the gates follow VQ during the wake-up (a plain 8 us RC leaves the tree
off until about 13 us after EN at tt) and the supply falls with VQ in power-down; the 100 kOhm, 5 pF
filter tried before (design notes above) had its corner at 320 kHz and stopped an operating point.

## The crossings with the trim and the PTAT output

`make crossings-runs -j6` on the circuits of commit 5d0955c (2026-12-26), 38 runs (doc/crossings.md):
36 met their rows. Wake at ss_hot_lo (ss, 3.0 V, 85 C): READY 0.94 us after VREF settles (project
row ready_margin_crossings, at least 2 us; 2.81 us before the trim), EN to VREF 11.41 us (9.54 us
before), and trim_move 0.223 mV, which is VREF's own settling after the TRIM edge (held code 32).
A copy of that run with INP, VBG, VQ and NG written out: INP follows VBG 27 mV below it throughout,
so the tree is not in the way; VBG stays near 0.1 V until NG is up at about 4 us and then settles
with a time constant of about 1.7 us, VQ creeping with it. The hot crossings all slowed by 1.5 to
1.9 us (ff_hot_lo 9.62 against 8.10 us, ff_passives_wcs 9.30 against 7.63 us) and so did ff_hot in
CI (8.23 against 6.74 us); the trim's and the PTAT output's loads on the core (the tree on the
string, nr_ptat on PG and PC, the shifters on VQ) are the changes since, but which of them sets
the tail was not run. Wake at ff_hot_lo: VDDA current 61.5 uA, above the 60 and 55 uA that the
specification and the trim plan set at tt. Each stays as a listed miss in signoff/pending.

## Supply rejection: the trim shifters on a filtered supply (nr_vqf, tried and taken out)

The six nr_lsq on VQF, VQ through a low-pass (a block nr_vqf of rhigh, a MIM capacitor and
switches), scratch runs on the circuits of 39c303b at tt (`signoff sim signoff/needref.toml BENCH
--corner tt`, 2026-12-26, extracted core):
1. 1 MOhm into 5 pF (5 us), with pMOS switches across R while EN was low and while BOOST was high:
   psrr min 52.05 dB at 178 kHz; tempco's operating points 0.24 to 0.39 mV high (220.792 against
   220.548 mV at 27 C), since at the end of the 30 us optran VQF still rose; with a 60 us optran
   220.551 mV. The wake: the BOOST switch closed on a VQF still near 0.5 V and shared its charge
   with VQ, which fell from 2.24 to 1.42 V; pd: VQF drained into VQ through R and held VQ 10.8 mV
   off VSSA 7 us after EN fell (row pd_clamp_float, at most 10 mV).
2. 600 kOhm into 5 pF (3 us), the same switches: psrr min 52.02 dB at 178 kHz, 83.89 dB at 1 kHz.
3. 600 kOhm into 2.5 pF (1.5 us), no switch across R, an nMOS clamp from VQF to VSSA while EN is
   low: psrr min 51.30 dB at 178 kHz (49.07 without the filter), pd met (1.6 uV off the rail),
   tempco 13.98 ppm/C, wake at tt VREF 7.44 us after EN. But VREF's last settling slowed: VQF
   lags VQ while VQ creeps after the start-up (36 mV behind at 10 us, 7 mV at 14 us, tt, -40 C),
   the high lines' slope injects into the string (VBG 0.28 mV high at 14 us), and trim_move, which
   holds VREF's own settling after the TRIM edge at 18 us, read 0.053 mV at tt, 0.137 mV at tt,
   -40 C and 0.595 mV at ss_cold (0.083 mV without the filter; at most 0.1). The model's committed
   parameters also went stale (model_params_pulse -0.263 us against 0.25).
Taken out: the filter trades the supply rejection against VREF's settling through the same gate
capacitance. What it would need: the lines at VQ's level through the whole start-up and a filter
only after it, with no charge step into VQ when the filter takes over; a switch across R from EN's
fall to BOOST's end leaves the synchronizer's two cycles between EN's rise and BOOST's open, in
which VQ rises and VQF does not (so the BOOST switch dumps VQF's capacitor into VQ, as in 1), and a
signal over that gap needs the sequencer. psrr_min stays pending at 49.07 dB.

## The committed model's rejection at 1 kHz against runs that differ (model_params_psrr)

Failure: `.ci/run` on a clean clone of commit 537ad44 (2026-12-26), whose circuits are those of
5d0955c, ended SIGNOFF FAIL on signoff/needref.toml: model_params_psrr read 1.015 dB against its
1 dB (0.404 dB in the CI run of 5d0955c); every other figure matched that run to the printed digits
except the rejection (psrr_min 49.21 against 49.07 dB at tt).

Cause: the transistors' rejection at 1 kHz is not the same from one run to the next. The psrr bench
at tt on six builds of one commit read 83.75, 82.48, 83.82, 82.59, 84.07 and 83.82 dB (builds differ
because `signoff extract` writes a different RC network for the same GDS each time: 9387 to 10982
capacitors into scripts/pex_reduce.py; with ASLR off, `setarch -R`, two runs in one environment
matched and a run in another environment did not, so the order comes from memory addresses), and
the model bench's own ac run on the same builds read 83.85, 82.80, 84.03 and 82.60 dB, with the
two benches of one build up to 1.5 dB apart (82.59 and 84.03 dB on one, 84.07 and 82.60 on another):
the operating points, which are transient ones, end in slightly different states, and VREF is the
same to 1 uV in all of them. The committed tt.txt had been fitted on one run at 83.82 dB, the top
of that spread, so two of the four runs read more than 1 dB from it.

Fix: scripts/model_supply_mean.py refits the seven supply-path parameters of model/params/tt.txt to
the complex mean of the four model-bench runs' VREF/VDDA (83.30 dB at 1 kHz; the fit's largest error
to 1 MHz 2.77 dB against about 1 dB for one run) and keeps every other parameter; its header names
the runs' figures. Against the four runs the committed model now reads -0.50, +0.54, -0.69 and
+0.75 dB at 1 kHz (computed from the parameters and each run's block_ac.dat, which reproduces the
bench's figure for the old file: -0.031, +1.015, -0.214, +1.220 dB). The 1 dB row is unchanged.
Tests: tests/test_model_supply_mean.py. The rejection's spread itself is not mended.

## CI of commit 5a4443f

`.ci/run` on a clean clone of 5a4443f (2026-12-26): 40.2 min on 8 cores, 220 min of CPU (user; 0.7
min system). signoff/needref.toml SIGNOFF OPEN: spec 63 of 64 items, only psrr_min failing (49.17,
48.92 and 48.51 dB, pending); model_params_psrr -0.413 dB with tt's supply path from the mean of four
runs; faults 9 of 9. signoff/needref_noise.toml and signoff/nr_core.toml SIGNOFF PASS. Every other
figure as in the CI run of 5d0955c, whose circuits it has. The README, datasheet, review coverage,
the psrr and wake plots and signoff/pending name this run.

## READY before VREF after a short EN low pulse: the mirror's gates left below VQ

Failure: nr_analog at ss, 3.0 V, 85 C (the crossing ss_hot_lo), woken and settled, EN low for a
short time 20 us after EN rose and back 20 ns before a clock edge, READY at its shortest count 12.25
us after EN's return (benches/restart.sp; `signoff sim benches/crossings/needref_crossings.toml
restart --corner ss_hot_lo --at t_low=...` on copies of the circuits, 2026-12-27, core extracted).
VREF entered +-0.5 % of its value before the fall 13.66, 13.54, 13.40, 12.82, 11.24 and 10.61 us
after EN returned from 5 ns, 10 ns, 20 ns, 50 ns, 0.2 us and 1 us low, against 11.40 us after EN
in the same runs' wake from a cold supply: READY rose up to 1.41 us early for every width up to
50 ns. EN low for 20 ns during the kick (back 3.08 us after EN first rose) gave 13.20 us.

Cause, from the same runs with the start-up's and pre-regulator's nodes written out: power-down
clamped NG, X and the start-up's sense within some 10 ns and PG and PC to VSSA through the core's
nMOS clamps, while VQ's own clamp (1u/20u) needed 0.7 us to take VQ to 0.1 V. When EN_HV rose again
after a short pulse, VQ was still at 0.8 to 1.7 V with PG near or below 0 V; the start device then
charged VQ back and PG followed it through the mirror's gate capacitance, about 1 V below VQ. The
mirror conducted at once, its sense copy pulled S2 up (1.3 V 0.4 us after the return) and the kill held X low, so the
injectors stopped before NG was up (0.33 V 0.4 us after the return, 0.93 V after 1.9 us) and the
core crawled up on its own loop. From a cold supply PG rises with VQ and the mirror stays off until
the injectors have started the core. EN_HV falls within a few ns of EN but rises about 0.1 us after
it there, so even 5 ns of EN low powers the analog part down for about 0.1 us.

Attempts, each in the same bench at ss_hot_lo and in benches/pd.sp (row pd_clamp_low, at least
-0.1 V):
1. VQ's clamp 4u/1u (VQ below 0.03 V 50 ns after EN fell): 10.97 and 11.04 us after 20 and 50 ns
   low, but PG fell to -0.36 V (10u/0.5u: -0.46 V). PG, clamped to VSSA first, is dragged below it
   through its capacitance to VQ as VQ falls, as the old comment on xmdq said.
2. pMOS clamps from PG and PC to VQ four times as wide, VQ's clamp as before: 12.14 and 11.73 us;
   the nMOS clamps to VSSA still won and PG returned 0.8 V below VQ.
3. Both (VQ's clamp 2u/1u or 4u/1u, pMOS clamps 4u or 8u wide): 10.76 to 11.05 us from 5 to 50 ns,
   but PG at -0.25 and -0.27 V (pd, ff_hot).
4. Kept: VQ drains through the clamps of the nodes that hang on it. nMOS switches on ENB_HV (2u/0.5u)
   join VQ to PG and PC, whose core clamps take VQ's charge to VSSA, so PG and PC stay between VQ
   and VSSA as all three fall; xmdq is gone. With PG and PC alone, M1, the pre-regulator clamp's
   pMOS gate, fell to -0.30, -0.31 and -0.27 V (pd at tt, ss_cold and ff_hot), so a third switch
   joins VQ to M1. The nMOS switch passes down to 0 V, which the pMOS clamps to VQ cannot.

Runs with the switches (2026-12-27, core extracted): benches/pd.sp read pd_clamp_low -0.0717,
-0.0735 and -0.0662 V at tt, ss_cold and ff_hot (least on the core's A and the start-up's KX and S4,
as before), pd_clamp_float at most 0.0055 mV and pd_current 0.0435, 0.574 and 3.342 nA. At
ss_hot_lo VREF settled 11.11, 11.11, 11.06, 11.03, 11.01, 11.00 and 10.98 us after EN returned from
5 ns, 20 ns, 50 ns, 0.1 us, 0.2 us, 1 us and 2 us low, and 11.41 and 11.34 us after 20 ns and 0.5 us
low during the kick; the whole macro of the failing case (nr_top, EN low for 50 ns 20 us after EN,
back 20 ns before a clock edge) settled 11.07 us after EN returned and READY rose at 12.27 us. The
restart bench at every crossing, EN low for 5 ns to 1 us: READY 1.14 us or more after VREF, least
at ss_hot_lo (on ed1b200; doc/crossings.md has the runs of c373daf). The model bench's pulse runs now settle alike after 0.5 and 2 us
low (6.50, 6.84 and 8.03 us at tt, ss_cold and ff_hot, against 7.38, 7.81 and 8.22 us from a cold
supply), and `make model-params` refitted the three files; tt's supply path is fitted to four runs
on four builds of the extraction, which read 83.344 to 83.351 dB at 1 kHz this time.

The same runs at -40 C restart later than a cold wake-up: 9.69 us after 20 ns low at ss_cold against
7.81 us (9.51 us before the switches), 9.64 to 9.85 us at ss_cold_hi against 6.25 us. The tap tree's
switches open as VQ falls, and the buffer's 3.75 pF on INP (xcin) keeps VBG's level through power-down
and pours it back into the string at the next enable: VBG stood at 0.65 V 0.5 us after EN returned
(0.11 V from cold) and VREF overshot to 1.246 V. An nMOS clamp on INP (1u/0.45u on ENB_HV) gave 7.74 us
at ss_cold and 8.87 us at ss_cold_hi, but 11.48 us at ss_hot_lo, where the kept charge had sped the
restart up (READY 0.77 us after VREF against 1.14 us): taken out, since ss_hot_lo sets READY's margin.

## CI of commit 9717d91

`.ci/run` on a clean clone of 9717d91 (2026-12-27): 54.2 min on 8 cores, 300 min of CPU (user; 1.1
min system). signoff/needref.toml SIGNOFF OPEN: spec 64 of 65 items, only psrr_min failing (49.03,
48.93 and 48.48 dB, pending); restart_ready_order 6.58, 2.56 and 4.30 us; pd_clamp_low -0.0717,
-0.0735 and -0.0662 V; model_params_psrr -0.699 dB (the four model-bench builds of the refit read
83.34 to 83.35 dB at 1 kHz at tt, this build's psrr bench 84.04 dB); faults 9 of 9.
signoff/needref_noise.toml and signoff/nr_core.toml SIGNOFF PASS. The mismatch rows read new
samples: the kit's mismatch draws follow the netlist's devices in order, so nr_prereg's changed
devices moved every draw (samples 1 and 2 of mc at tt: 1.2137 and 1.2175 V before the change, 1.2190
and 1.2238 V after; scratch runs); vref_sigma 6.04 against 5.28 mV, trim_sigma 0.239 against 0.266
mV, iptat_mismatch 1.25 against 0.97 %. The CPU rose by 80 min: the restart bench takes 6.6 min of
it, and benches the change did not touch ran about a quarter longer than in the run of 5a4443f (one
psrr run at tt took 31.6 s on the circuits before the change and 32.9 s after it, in one session),
so the rest is the host. The README, datasheet, review coverage, the psrr, wake and noise plots and
signoff/pending name this run.

## The ptat bench stopped at -40 C: the start-up's inner nodes without wire load

Failure: `.ci/run` on a clean clone of 5d7a620 (2026-12-27) ended SIGNOFF FAIL on
signoff/needref.toml: the ptat bench at tt stopped with "timestep too small, trouble with xpre.xqb"
at 4.797 us of its -40 C start-up from zero (EN with the supplies, KICK low), so iptat_typ,
iptat_ptat, iptat_compliance and iptat_pin_vref got no value. The CI run of 9717d91, whose
circuits are the same, had met all four.

Cause, from scratch runs of 2026-12-27 (tt, core extracted):
- Magic's extraction differs from one build to the next (see "tempco and core" above). Eight
  extractions from `make pex` run eight times on one clone: the ptat bench (`signoff sim
  signoff/needref.toml ptat --corner tt`) stopped on 4 of them. A copy of the bench cut to its -40 C
  start-up (6 us) on the eight extractions with time steps of 49, 50 and 51 ns stopped in 15 of 24
  runs, every one between 4.78 and 4.81 us, where the start-up's X falls (12 V/us) and the
  pre-regulator's G rises to switch its start device off. The circuits before the restart's switches
  (nr_prereg and nr_analog of 1115c93) stopped in 11 of the 24, so the trap is older than that change.
- The named device is only the first bipolar unit that ngspice's convergence test reaches: with xqb's
  line moved below xqc's, the same six stopping runs named xqc. Node voltages had passed their test
  and the bipolar units' currents, which must agree within reltol, had not.
- Trials on the 24 runs: `option cshunt=1e-17` (10 aF on every node, a probe, not a fix) left 1
  stopping; 10 aF on each inner node of nr_prereg left 15; on each inner node of nr_startup 8 (on W1,
  DI, KX and DK alone 4; on S1, S3 and S4 alone 9). In the one stopping run tried, the sparse solver
  in place of KLU and `itl4=100` stopped too. xqb as two Nx=8 units in place of one Nx=16 left 8.
  The start-up's inner nodes carried only their devices' junction charge: the schematic gave X and
  S2 a wire load and no other node.

Fix: the injectors' inner nodes W1, DI, KX and DK each carry a cap_cmim of 1.4 by 1.4 um (about
3 fF), a short wire's load. The 24 runs: none stopped. The whole ptat bench at tt on each of the
eight extractions met all four rows (iptat_ptat -0.367 %). At tt on one extraction on which the
circuits before stopped (`signoff sim signoff/needref.toml BENCH --corner tt`): wake (VREF within
0.5 % at 7.37 us, ready_order 4.98 us, startup_margin 37.1), restart (6.61 us), dip (11.87 us), ramp
(12.24 us), pd (pd_clamp_low -0.0718 V), states, step and tempco (13.98 ppm/C) met every row.

The sense's nodes are left without: the same 3 fF on S1, S3 and S4 too (also none of the 24
stopping) slowed the kill, and the restart bench at ss_cold_hi (`signoff sim
benches/crossings/needref_crossings.toml restart --corner ss_cold_hi --at t_low=2e-8`, one
extraction) then read VREF's overshoot in the cold wake-up at 0.65 % against 0.48 % without them,
so VREF entered the 0.5 % band for good 8.87 us after EN against 6.25 us; with the injectors' four
loads alone, 6.24 us. When the start-up is drawn, the sense's wiring sets this overshoot.

Found on the way, not changed: xqb's Nx=16 lies outside the npn13G2 PCell's range of 1 to 10, and
the kit's substrate network gives it Csub = 23 fF - 16 x 1.5 fF = -1 fF. nr_prereg is not drawn;
drawing it needs xqb as units the kit can draw.

## CI of commit 687d3cc

`.ci/run` on a clean clone of 687d3cc (2026-12-27, with the start-up's injector loads): 88.6 min on
8 cores, 429 min of CPU (user; 1.5 min system). signoff/needref.toml SIGNOFF OPEN: spec 64 of 65
items, only psrr_min failing (49.06, 48.90 and 48.48 dB, pending); the ptat bench ran at every
corner (iptat_ptat -0.367, -0.339 and -0.386 %); restart_ready_order 6.61, 2.56 and 4.34 us;
faults 9 of 9. signoff/needref_noise.toml and signoff/nr_core.toml SIGNOFF PASS. The added
capacitors take mismatch draws and each build's extraction orders the core's devices anew, so the
mismatch rows read new samples: vref_sigma 5.79 against 6.04 mV, trim_sigma 0.245 against 0.239 mV,
iptat_mismatch 1.28 against 1.25 %. The noise at tt and ss_cold moved from the run of 9717d91
(683 against 671 and 613 against 626 nV/rtHz at 1 kHz); ff_hot read the same 715 nV/rtHz. The
committed model's rows moved within their limits (model_params_psrr -0.474 against -0.699 dB,
model_params_wake 0.0156 against -0.0003 us). Every bench took longer than in the run of 9717d91
(restart 271 to 288 against 129 to 137 s a run, the model bench 1510 against 994 s); how much of
that is the host was not measured. The README, datasheet, review coverage and signoff/pending name this run,
and the psrr, wake and noise plots are drawn from its run folders.
