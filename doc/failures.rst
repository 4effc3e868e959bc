Design failures
===============

Each entry gives what was seen, the cause and the fix. Unless an entry says
otherwise, it was met at the typical corner on the schematic.

Reference line at 0 V
---------------------

The calibration reference line sat at 0 V in the first operating point. The
iref pin and the reference diode were separate ports of bias_gen, and nothing
joined them. The diode now sits on the iref pin itself, as the master PMOS
diode sits on ibias.

Reference sink without a model
------------------------------

A 0.5 um by 60 um NMOS found no model bin, because the kit bins nfet_01v8 up
to a length of 20 um. Each reference sink and its diode twin is now six
devices of 1 um by 20 um in series, 120 um2 in all.

DAC weights not binary
----------------------

With bit k drawn as one device of 2^k unit widths, bit 3 weighed ten times
bit 0 instead of eight, because narrow NMOS devices carry less current per
width here. Every bit is now built of repeated 2 um by 20 um units, and the
DAC diode of the same units.

LSB 40% high
------------

The DAC line was first fed by five master devices in series, meant to carry a
fifth of 20 nA. They carried 5.6 nA instead of 4 nA, because the series stack
does not scale as one device five times as long in these models. The line is
now fed by one 5 nA master unit into a diode of thirteen DAC units, for an
LSB of 0.385 nA (1.9% of 20 nA).

Holder kept the flag against a 50% lead
---------------------------------------

With hysteresis on, a holder at 20 nA kept its flag against a challenger at
30 nA. The feedback source, 1 um by 8 um against the 4 um by 8 um master,
carried 15.8 nA instead of 5 nA, because narrow PMOS devices have the lower
threshold. Every PMOS current source is now made of the master's own
4 um by 8 um unit, so the feedback source is one unit of four.

Relaxation oscillation at a change of winner
--------------------------------------------

With hysteresis on, a new winner's flag toggled at about 12 us. The feedback
source drain floated up to vdd while its switch was open, and the charge it
held kicked the new winner's v_i as the switch closed. v_i overshot, M2 sent
a microampere spike into v_c, which has about 1 pF of M1 gates, the winner
collapsed, and the cycle repeated through the hysteresis loop. The feedback
current is now steered to vss while the cell does not hold the flag, so its
drain stays near the v_i level.

Note that the winner's pair of poles on v_i and v_c stays lightly damped,
because C(v_c) is about forty times C(v_i). The steered source removes the
kick that sustained the oscillation, and the selection and ripple benches
watch for chatter.

Mirror current moved 29% under supply ripple
--------------------------------------------

A 50 mV supply step moved every input mirror's current by 29%, and the
winner's current averaged per ripple period moved by 480% at 1 MHz, with
flag glitches. The sensor pin, with its 200 fF to ground, sat on the mirror
diode's gate node, so that node could not follow vdd through the mirror's
own gate capacitance. An NMOS common-gate device from a new ground-referred
line, v_ncas, now sits between the pin and the mirror. The pin rests near
0.42 V and the mirror gate carries only its own capacitance to vdd.

Start-up took 96 us
-------------------

The strongest input was flagged alone only 96 us after the supply ramp, near
the 100 us limit. The cascode line came down from vdd through its own 0.8 pF
bypass on 10 nA, and the threshold line charged 4.6 pF of long comparator
sinks on 10 nA. The cascode line now has no bypass and 40 nA, the threshold
line 20 nA into short 1 um by 2 um units, and the input cascode line a
smaller bypass. The start-up bench then gave 42 us at typical.

Reference sink spread of 1.8%
-----------------------------

The bench copies of the reference sink spread by up to 1.8% peak to peak
over eight cells, against a plan of 0.3% sigma. This error is not trimmed,
so it added straight to the residual spread, which reached 2.7% at ss_cold
against the 3% limit. Six devices of 1 um by 20 um in series ran in moderate
inversion at 20 nA. Twelve in series, 240 um2 at w/l 1/240, brought the
spread to 0.7% and the ss_cold residual to 2.0% in the same two samples.

Winner loop peaking of 11 to 13 dB
----------------------------------

The AC response from the winning input to v_c, with the seven other inputs
2% below, peaked 11.3 dB at 473 kHz at tt and 12.3 and 12.9 dB at ss_cold
and ff_hot (stability bench, schematic). The pole pair of the winner's v_i
and v_c loop was lightly damped, because C(v_c) holds eight M1 gates and is
about forty times C(v_i). 1 MHz supply ripple sat near the resonance, and
100 mV of it moved the winner's current by 19.7%. A MIM capacitor of
1.5 um by 1.5 um (about 5 fF) from v_i to v_c in every cell removed the peak
at every corner, at 20 and 40 nA. With the first capacitor tried, 2 um by
2 um, the selection time at ss_cold fell from 8.8 us to 6.8 us, because the
new winner no longer rings.

Holder lost its flag when its input fell
----------------------------------------

With a damping capacitor of 2 um by 2 um, and again with 1.5 um by 1.5 um,
the function bench at tt lost the holder at 30 nA when its input fell to
20 nA within 1 us while a challenger rose to 23 nA, inside the hysteresis.
The holder's M1 keeps sinking the old current until v_c has slewed down on
the 10 nA tail, so the holder's M2 current dips for a microsecond or two.
Its comparator input fell through the inverter threshold, the flag fell,
and the feedback went with it. Without the damping capacitor the same case
had come within 0.1 V of the threshold.

A first fix held the feedback for about 5 us after the flag fell. In a real
swap the old holder then kept its feedback while the new winner climbed,
its flag came back, and the selection bench at ss_cold counted four extra
flag edges. The hold was removed. A MIM capacitor of about 16 fF now
integrates the comparator input, so the flag rides through such a dip. The
holder keeps its flag at all three corners, with its comparator input at
0.84 V or more at ss_cold, and the selection time at ss_cold is 11 us.

Residual spread of 3.07% at ss_cold
-----------------------------------

In the first signoff run on the drawn core, one ss_cold sample ended
calibration with a residual spread of 3.07% against the 3% limit. The
bench's iref source gave 20 nA, of which its 1 GOhm pin load at about
0.96 V took 1 nA, while each 20 nA sensor drew 20.4 nA through its mirror
with its own pin load at 0.42 V. Calibration thus ran at 0.93 of the
operating level, the fixed DAC current weighed 7% more there than in use,
and the strongest cell kept 0.7% too much of its lead. The bench's iref
source now gives 21.4 nA, so that the current into the pin matches the
sensors' operating level as the datasheet requires. The ratio is then
0.995 to 0.997 at ss_cold and the same sample ends at 2.18% or less.

Comparator copy of 2x on the schematic
--------------------------------------

The first comparator bench of the model drove the comparator from a copy of
the cell's output mirror as the schematic drew it, one 12 um device beside
a 4 um diode. At 5 nA in the diode the copy gave 10.1 nA, not 15 nA, because
the two widths fall in different model bins and differ in threshold. The
drawn core has three 4 um devices, which give 2.95x, and LVS had matched
them to the single schematic device. The schematic now holds three 4 um
devices, as drawn.

Model selection time 47% long
-----------------------------

The first fitted model let every share relax with one time constant, taken
from the decision after a reset (6.5 us). In a swap the old winner's share
then fell as slowly as the new one's rose, and the model's selection took
22.2 us against 15.1 us on the transistors. The core bench shows the old
winner's output gone 1.6 us after the swap and the new one up after 8.3 us,
because the new winner's v_i must first charge up to the holder's level on
its lead. The model now lets a challenger take part only after that charge
(takeover_fc, fitted from the same swap with the holder's feedback on) and
lets a falling share follow its own time constant. The error fell to 15.5%.

Slow sweeps under the sign-off simulator settings
-------------------------------------------------

The model bench first found the two-flag band and the feedback with DC
sweeps of the challenger in 0.02 nA steps. Under the settings that signoff
gives ngspice (HSPICE compatibility among them) one sweep of 1000 points
took 2.5 to 6 minutes, against 25 seconds without them. The band and the
feedback now come from bisections on operating points in one session, and
the whole bench takes about 2 CPU-minutes.

Lowered threshold left on after a stall
---------------------------------------

jerwin_cal set thr_low after each flagless clock and cleared it only on a
clock with a winner. After the fourth flagless clock raised stall_err, cal
fell with thr_low still high, so normal operation ran with a threshold of a
tenth of the tail and raised two flags for inputs a few percent apart. The
logic bench's stall_threshold case failed on it. jerwin_cal now clears
thr_low together with stall_err.

Two-flag band counted twice in the static model
-----------------------------------------------

The static network model flagged every cell within the measured band of
the strongest one. The resolution bench measures the band as the whole
region in which both flags are high, so the static model's two-flag region
was twice as wide as the network's. The real-number model takes the band as
that whole region, and its share curve then also widens the region under
the lowered threshold, as the network does. Two calibration test cases
changed by one clock (near_band, level_double), each explained beside it in
tests/test_cal.tcl.

Lone winner's loop underdamped
------------------------------

With the seven other inputs dark, the extracted circuit peaked 7.1 dB at a
20 nA winner and 8.5 dB at 40 nA (stability bench, tt), although it showed
0 dB with the others 2% below, where the close losers share the tail and
damp the loop. A 40 nA tail alone left 4.1 and 6.3 dB, and M1 at half its
area with the 10 nA tail 0.6 and 2.3 dB on the schematic at tt. The dark
losers' M1 gates are most of C(v_c), and the damping follows
sqrt(I_b C(v_i) / (I_in C(v_c))). The tail is now 40 nA, twice the largest
input, and M1 is two 2 um by 4 um fingers (16 um2 in place of 32 um2).
The schematic then peaked 0 dB at 20 and 40 nA at tt, ss_cold and ff_hot,
and the selection time at ss_cold fell from 11.0 to 7.0 us. The threshold
units, the iwin copy and the cascode line follow the tail through the bias
generator, so the comparator thresholds stay a third and a tenth of the
tail. The smaller M1 widens the untrimmed offsets (worst lead 11.2% in two
samples a corner against 10.5% in thirty), well inside the trim range.

Model asleep while a challenger charges
---------------------------------------

With the parameters of the 40 nA tail, the model bench's model never
handed the flag over in the selection stimulus. The model advances only
while its shares, lags or flags still move, and a challenger's takeover
charge does not count as movement. With the faster share and comparator
time constants every lag settled before the charge reached takeover_fc,
and the model stopped. A challenger that is still charging now keeps the
model awake. The old parameters give the same flags as before.

Bit currents read at the DAC's supply pin
-----------------------------------------

A drawn DAC renumbers its devices, so the resolution bench can no longer
read the bit currents at the steering switches. Reading each bit at the
vdd pin of all eight DACs at once, with that bit steered to vdd, gave bit
weights of 3.95, 4.97, 7.77 and 13.17% in place of about 2, 4, 8 and 16%.
Each bit inverter's off pfet (0.84 um by 0.15 um) leaks about 0.34 nA from
vdd at tt, almost an LSB, and the leakage of the four inverters varies with
the code. The bench now reads the DAC current at a 0 V probe on its v_i
pin, with the cell winning at codes 15, 14, 13 and 11.

Dc sweeps in the resolution bench
---------------------------------

Replacing the bisections of the resolution bench by dc sweeps (0.2 nA steps
over the span, then 10 pA steps over the step that holds the switch) made
a run slower: it had not finished after ten minutes, where the bisections
took four. At tt a cold operating point took 0.7 s, a sweep of 71 coarse
points 6.3 s and one of 21 fine points across the switch 5.5 s, and a
sweep of the code sources several seconds a point. The searches are now
secant steps on operating points.

Simulator ringing in the block benches
--------------------------------------

The DAC and bias generator benches first read up to 7% of false current.
The trapezoidal rule rang on the load and switch currents after each code
or ripple edge, on nodes with almost no capacitance. Both decks use the
gear method. The bias bench also averages each half period from 3 ns after
its edge, since the first steps after an edge lose part of its charge.

DAC line after a code step
--------------------------

Each code step of the drawn DAC disturbs v_dac, which recovers with a time
constant of about 35 us at ff_hot, so bit currents read 20 us after the
step were about 1% low. The DAC bench holds every code for 200 us and
reads the last 20 us.

Layout rule failures of the drawn blocks
----------------------------------------

The first layouts of the DAC, comparator and bias generator failed Magic's
latch-up rules (LU.2, LU.3: devices too far from a substrate or well tie)
and the MIM rules (capm.2b, capm.8, capm.11: a metal3 track within 1.34 um
of a capacitor, a via2 under a bottom plate). Tie strips and rails were
added, the comparator's capacitor moved 0.5 um from its track, and the
bias generator's bottom-plate via moved onto a tab. In the bias generator
the reference stack's ties reached vss only through the substrate, which
LVS reads as an open, and its gate spine first ended at the wrong end of
the stack. Both are now joined in metal.


Sweep points as costly as cold operating points
-----------------------------------------------

A dc sweep in the resolution bench's session, over eleven points of a
source that no device sees, took 1518 Newton iterations, about as many a
point as one cold operating point (138). Newton iteration on this netlist
does not converge from the previous point, and each point falls back to
gmin stepping, so a sweep saves nothing over separate operating points.
The resolution bench now saves operating points instead: the eight
searches of a step start from one shared point, the bits of all eight DACs
come from four points with every DAC held at the winner's v_i, and the
mirror gains come from the ac analyses that serve as the offset searches'
points.

A third try swept a short window of the challenger's current instead of
searching: 21 points 20 pA apart, centred where the share's logit put the
switch. The switch points came out within the bench's tolerance, but tt
sample 1 took 233 s against 42 s for the shared-point searches, since
every one of the 357 points of its 17 windows falls back to gmin stepping
as above. Nodesets written from a converged point did not help either:
KLU rejects a nodeset on some of the netlist's internal nodes, and with the
core's nodes alone Newton iteration took 23 to 34 iterations at about 25 ms
each, more time than gmin stepping from cold. The bench keeps the shared
operating points; side by side at tt a run takes 48% of a 193c83e run on
this machine (63% in one pair before the machine was restarted), against
the 40% that the architecture's CI budget asks for, and the limit stays
open in signoff/pending.

Shares misread from the diffusion nodes
---------------------------------------

The first spreading bench read the current ratios from the voltages of the
diffusion nodes, with the lone input's cell winning. It gave a first
neighbour's share of 0.32 where the cascode currents gave 0.49. The winner's
output cascode sees about 0.5 V of drain voltage and a loser's about 1.4 V,
and at l = 1 um the drain voltage moves the current by half as much again,
so the node voltages do not follow the currents alone. The bench now holds
every v_i of the core at 0.2 V and reads the currents that reach each v_i
from the holding sources, with every cascode at the drain voltage of a
losing cell.

Diffusor stronger than its replica
----------------------------------

With the diode of the v_h replica one diffusor wide and four units in the
replica cascode, the first neighbour's share was 0.23, 0.35 and 0.49 at the
three settings, about 1.3 times the shares of lambda 0.25, 0.5 and 1 (a
lambda of 1.6 to 1.9 times the current ratio). A diffusor between two nodes
a few tens of mV apart passes more current than the saturated replica
predicts. The diode is now two diffusors wide and the replica cascode
carries three units, and the shares are 0.17, 0.27 and 0.39 at tt, ss_cold
and ff_hot on the schematic, within 2.5% of the nominal values.

Isolated end cell won the region case
-------------------------------------

With a ghost node of one cascode fed by one mirror-ratio copy of the second
cell's input, an isolated 22 nA input at cell 0 still beat the 20 nA pair at
cells 4 and 5 at setting 11. A ghost has no diffusor beyond it, so its
voltage rises further than the second cell's would, and less of the end
cell's current leaks into it. Two cascodes now drain each ghost, as the line
beyond would, and the feed is raised to about 1.6 copies of the second
cell's input.

Ghost copies over-fed
---------------------

The ghost feed was first drawn as two quarter-area devices (w = 3 um,
l = 6 um), meant as two mirror-ratio copies. Each carries about 1.6 times
the mirror's own w = 6 um, l = 12 um copy in these models, so the ghost got
3.3 copies and the isolated end cell still won. One quarter-area device now
makes the 1.6 copies, which holds within 3% over tt, ss and ff.

Capacitive loop around the comparator, and KLU
----------------------------------------------

On the first drawn core with the diffusors, the function bench took 9 to 12
minutes a corner at tt and ff_hot and did not finish in 60 at ss_cold,
against two and a half before. The drain strap of the feedback switch,
which had carried v_i, now carries the diffusion node, so each diffusion
node coupled 0.55 fF to its fb_n and 0.9 fF to its cmp: a loop of
capacitors from cmp through the comparator and fb_n back to cmp. The layout
now keeps them apart. fb_n runs on m2 away from the diffusion track, with
the crossings screened (0.10 fF), and the diffusion line climbs to the
mirror drains outside the output mirror, runs over a vdd floor on m2 in
the mirror row and drops to m2 under each cmp column (0.14 fF, from 0.9).
That did not bring the time back. Runs of the tt function deck to 480 us
after calibration, on a core extracted with 0.20 fF between each diffusion
node and its cmp: with KLU, as extracted, not ended after 20 minutes; with
those capacitors at a half, a quarter or 1e-21 F, not ended after 10;
with them, or the fb_n ones, moved to vdd, 134 and 109 s; with the default
sparse solver and every capacitor in place, 100 s. A capacitor of 1e-21 F
changes no waveform, so the time went to KLU's solution of a matrix in
which that loop stands, not to the circuit. KLU with a relative pivot
threshold of 0.1 (option pivrel) ended the same run in 122 s, so its choice
of pivots was the cause. The function bench now uses the default solver.
The other benches keep KLU, which is two to three times faster on them, and
a resolution run at tt, samples 1 and 2, took the same CPU time with the
pivot threshold as without (200 and 196 s, side by side) and gave the same
figures.

CI time with the lateral mode drawn
-----------------------------------

With the mode drawn, the clean-clone CI of 6d5dbad took 116.0 and 118.2
CPU-minutes against 176.8 and 161.9 for 193c83e on the same machine, one
pair on each of two days: 65.6% and 73.0% against a budget of two thirds.
The resolution bench, 45% of the whole, took about 1.5 times its time of
387854b, and its operating points about 30% more Newton iterations. What
was tried on it, side by side at tt on samples 1 and 2, whole process,
medians of two pairs:

- KLU with a relative pivot threshold of 0.1, as in the function deck:
  the same CPU time and figures (200 against 196 s, one pair run
  together).
- The bench copies of the reference sinks, which had a session of their
  own beside the whole circuit, in a small deck of their own: 0.95 of the
  CPU time. Kept.
- The v_h sink mirror's gate line v_exn, which floats near 0.13 V at 00
  because its feed is off, held at vss by an nfet on ex_off: three
  operating points of a copy of the deck took 1.2 s of analysis in place
  of 2.6, but the whole bench took 1.03 of the CPU time of 6d5dbad, on
  mismatch samples that the added device draws afresh. Not kept.

Trim DACs of the macro too far from v_i
---------------------------------------

v_i sits at mid-height of the core, about 65 um below its top edge, under
the cmp and fb_n columns. The first floorplan stood all eight DACs in one
row on the core's top edge. They are wider than the cell pitch, so the
outer DACs sat about 36 um aside, and the extracted C(v_i) of the macro
reached 29.9 fF (cell 0) against 30 fF. The end cells' DACs now stand
beside the core at the height of v_i, and only the six inner ones on the
top edge, which gives 18.4 to 26.7 fF. The m5 run over the core still
costs 8.5 to 8.7 fF a cell, so the inner cells' DAC and wire add 12.7 to
13.9 fF against the 10 fF planned. On m4 the same run cost about 2 fF less
but coupled about 1 fF each to cmp and fb_n, so it stays on m5.
