jerwin datasheet
================

jerwin selects the strongest of eight sensor currents near 20 nA and raises
its flag. Each input is copied into a Lazzaro winner-take-all cell by a
cascoded PMOS mirror behind an NMOS common-gate stage, so the sensor pin
rests near 0.42 V and its capacitance stays off the mirror gate. The cells
share a 40 nA tail on v_c, twice the largest input, so that the loop of a
lone winner stays damped. The winner's M2 carries the tail, a 3x copy of
it is compared with a 40 nA sink to give the flag, and a 1x copy goes to
iwin. While hyst_en is high the flagged cell also receives about 5 nA of
excitatory feedback, so the holder yields only to a challenger about 27%
stronger.

Every cell has a 4-bit trim DAC that sinks about 0.41 nA per LSB (2% of
20 nA) from its input node. The codes come from a start-up calibration by
the controller jerwin_cal, which is delivered as synthesisable
SystemVerilog (rtl/jerwin_cal.sv) and runs on a 5 kHz clock.

Unless a figure says otherwise, it comes from the signoff run of ``make
test`` in a clean clone of commit bb84345, in which every configuration
ended in SIGNOFF PASS, with the WTA core, the trim DACs, the comparators
and the bias generator each drawn and extracted (capacitance only) and
joined by the schematic top. Such figures are marked as extracted. The
figures of the section Integration come from the assembled macro,
extracted whole with the wires between the blocks. Figures marked as model come from the real-number model fed
with transistor-level parameters of the same run. The sections Full
transistor calibration, Offsets before and after trim, Hysteresis against
the holder's level and Dynamics name older runs, from before the lateral
mode was added; the README gives every row of the run of bb84345.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - shared with the readout logic
   * - in0 to in7
     - current drawn out of the pin
     - 0 to 40 nA, 20 nA nominal
     - sensor inputs, resting near 0.42 V
   * - ibias
     - current drawn out of the pin
     - 20 nA
     - bias generator input, sets every current of the IP
   * - iref
     - current into the pin
     - the sensors' operating level
     - calibration reference, copied once for every cell
   * - iwin
     - current out of the pin
     - 40 nA
     - copy of the tail from the winning cell
   * - flag0 to flag7
     - digital out
     - vdd logic
     - winner flags
   * - cal
     - digital in
     - vdd logic
     - each mirror takes its reference sink in place of its pin
   * - wta_rst
     - digital in
     - vdd logic
     - turns the tail off, so the network restarts balanced
   * - thr_low
     - digital in
     - vdd logic
     - lowers the flag threshold from a third of the tail to a tenth
   * - hyst_en
     - digital in
     - vdd logic
     - enables the excitatory feedback of the flagged cell
   * - code0_0 to code7_3
     - digital in
     - vdd logic
     - trim codes, four bits a cell, bit 0 first
   * - ex_sel0, ex_sel1
     - digital in
     - vdd logic
     - lateral excitation strength, 00 off (see Lateral excitation)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - sensor current, each input
     - 0
     - 20
     - 40
     - nA
   * - ibias, drawn out of the pin
     -
     - 20
     -
     - nA
   * - iref, into the pin, at the sensors' drawn level
     -
     - 20.4
     -
     - nA
   * - calibration clock
     -
     - 5
     -
     - kHz
   * - rst_n of jerwin_cal after the supply reaches 90%
     - 2
     -
     -
     - ms

Modes
-----

In normal operation cal, wta_rst and thr_low are low and the codes are
frozen. The network follows its inputs continuously, and the flag of the
strongest input is high. With hyst_en high the holder keeps its flag until a
challenger leads it by the hysteresis. With hyst_en low two inputs closer
than the two-flag band (about 0.6%) both raise their flags.
With ex_sel0 or ex_sel1 high the inputs are spread to their neighbours
(see Lateral excitation). ex_sel must be 00 while cal is high.

.. list-table::
   :header-rows: 1

   * - mode
     - cal
     - wta_rst
     - hyst_en
     - codes
   * - calibration
     - 1
     - while clk is low
     - 0
     - raised by jerwin_cal
   * - normal
     - 0
     - 0
     - hyst_req, from the clock after cal falls
     - frozen
   * - normal, no hysteresis
     - 0
     - 0
     - 0
     - frozen

Characteristics
---------------

Typical is tt at 1.8 V and 27 C. The worst case is taken over tt, ss_cold
(1.62 V, 0 C, high resistance and capacitance) and ff_hot (1.98 V, 70 C, low
resistance and capacitance), and over ten fixed-seed mismatch samples a
corner where the row has samples.

.. list-table::
   :header-rows: 1

   * - parameter
     - typical
     - worst
     - limit
     - source
   * - challenger lead at which the holder yields
     - 26.9 to 27.0%
     - 26.5 to 28.3%
     - 10 to 40%
     - extracted
   * - selection time, 20 and 30 nA swapped
     - 10.2 to 10.4 us
     - 10.8 us (ss_cold)
     - 20 us
     - extracted
   * - extra flag edges after a swap
     - 0
     - 0
     - 0
     - extracted
   * - peaking of the winner loop, 20 and 40 nA, others 2% below and dark
     - 0 dB
     - 0 dB
     - 2.3 dB
     - extracted
   * - wrong flags, 4% lead after trim
     - 0
     - 0
     - 0
     - extracted
   * - lead needed after trim
     - 1.34 to 2.40%
     - 2.40% (tt)
     - 4%
     - extracted
   * - lead needed untrimmed
     - 4.99 to 12.73%
     - 13.99% (ss_cold)
     - 10%, stretch
     - extracted
   * - input-referred noise of a decision, sigma
     - 0.18%
     - 0.18% (tt, ff_hot)
     - 0.5%
     - extracted, estimate from .noise
   * - flag glitches, 50 mV ripple at 1 and 10 MHz
     - 0
     - 0
     - 0
     - extracted
   * - winner current move, 50 mV ripple
     - 1.19% (1 MHz), 0.62% (10 MHz)
     - 1.38% (ff_hot, 1 MHz)
     - 10%
     - extracted
   * - winner current move, 100 mV ripple
     - 2.27% (1 MHz), 2.10% (10 MHz)
     - 2.63% (ff_hot, 1 MHz)
     - 10%, stretch
     - extracted
   * - start-up, supply at 90% to one correct flag
     - 0.94 us
     - 2.82 us (ss_cold)
     - 100 us
     - extracted
   * - supply current, inputs at 20 nA
     - 0.852 uA
     - typical only
     - 2 uA
     - extracted
   * - calibration clocks
     - 15 to 43
     - 43 (tt)
     - 160
     - model
   * - residual spread after calibration
     - 1.22 to 2.67%
     - 2.67% (tt)
     - 3%
     - model
   * - mean LSB at the pin, per sample
     - 1.95 to 2.06%
     - 1.91 to 2.06%
     -
     - extracted
   * - worst code step error
     -
     - 0.18 LSB (ss_cold)
     -
     - extracted
   * - reference sink spread, peak to peak
     - 0.10 to 0.54%
     - 0.56% (ss_cold)
     -
     - extracted
   * - calibration level over operating level
     - 0.999 to 1.002
     - 0.995 to 1.007
     -
     - extracted
   * - flags' fall after wta_rst rises
     - 2.9 to 3.3 us
     - 2.9 to 3.4 us
     -
     - extracted
   * - DAC LSB of the DAC alone, at the winner's v_i
     - 2.006%
     - 1.961% (ss_cold)
     - 1.8 to 2.2%
     - extracted DAC
   * - comparator errors alone, 16 cases
     - 0
     - 0
     - 0
     - extracted comparator
   * - bias line current move alone, 50 mV ripple
     - 0.45% (1 MHz), 0.27% (10 MHz)
     - 0.45% (ss_cold, 1 MHz)
     - 10%
     - extracted bias generator

The noise figure integrates the output noise at the winner's comparator
input over 10 Hz to 1 GHz and refers it to the input with the gain at
10 Hz, with the winner at 20 nA and the others 2% below. It is an estimate
from .noise, because ngspice has no periodic noise analysis and its devices
are silent in transient. The nfets give 71 to 72% of the output noise
power and the pfets 28 to 29% at every corner, two nfets of the core half
of it, and the resistors of the bench nothing measurable.

The hysteresis bench ramps the challenger from 0.8 to 1.15 of the holder
in 40 us and then at 0.068% of the holder a microsecond up to 1.45, so the
selection delay adds about half a percent to the yield figure. The ripple
bench starts from the operating point, takes its reference from 1 us to
5 us and then runs 20 us or 20 periods of ripple with a step limit of a
tenth of the period. On the blocks of commit 387854b, rerun at tt and
10 MHz with limits of a 25th and a 50th of the period, it gave 0.54% and
0.48% against 0.39% with a tenth.

The LSB, sink spread, calibration level and flag fall come from each
sample's resolution run. The core alone, with the bias generator and the
comparators as its neighbours (signoff/wta_core.toml), is given under
Layout, with the blocks signed off alone.

Calibration
-----------

After rst_n is released, jerwin_cal clears the codes, sets cal and holds
hysteresis off. While cal is high each mirror takes its own copy of iref in
place of its pin, so the live sensor currents do not matter. In each clock
the network is held in reset while clk is low and decides while clk is
high. The flags are sampled on the falling edge, at the end of the 100 us
decision window, and on the rising edge the code of the sampled winner is
raised by one, so the reset releases with the new code in place. Several
flags count as the lowest index.

A clock with no flag raises nothing and sets thr_low for the next decision,
because three or more tied cells share the tail below a third of it. Four
flagless clocks in a row raise stall_err. Eight successive distinct winners
end the calibration: cal falls and done rises. A winner whose code is
already 15 raises range_err. Either error stops the calibration with cal
and thr_low low. hyst_en and ex_sel follow hyst_req and ex_req only from
the clock after cal falls, so the last calibration winner is not locked in
while the mirrors move from the reference copies back to the pins, and the
calibration always runs with lateral excitation off.

The DAC line carries the gates of 120 units on 5 nA. From power-up its
full-scale current settles within 1% in 1.51 to 1.69 ms (``make
dac-startup`` at tt and at the slow and fast crossings, on the drawn bias
generator and DACs of commit af83eb3), so rst_n must be released at least
2 ms after the supply reaches 90%.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - meaning
   * - clk
     - in
     - 1
     - 5 kHz calibration clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - flag
     - in
     - 8
     - winner flags, asynchronous to clk
   * - hyst_req
     - in
     - 1
     - hysteresis wanted in normal mode
   * - ex_req
     - in
     - 2
     - lateral excitation strength wanted in normal mode
   * - code
     - out
     - 32
     - four bits a cell, cell i at [4i+3:4i]
   * - cal, thr_low, hyst_en
     - out
     - 1 each
     - network controls, registered
   * - ex_sel
     - out
     - 2
     - ex_req from the clock after cal falls, 00 in calibration and reset
   * - wta_rst
     - out
     - 1
     - cal and not clk, combinational by design
   * - done
     - out
     - 1
     - calibration finished
   * - range_err
     - out
     - 1
     - a winner's code was already 15
   * - stall_err
     - out
     - 1
     - four decisions in a row without a flag

The flag inputs come from the analog network with no clock. The SDC
(flow/jerwin_cal.sdc) bounds their delay into the block and checks no hold
on them, because they are long settled when the falling edge samples them.
wta_rst carries clk itself and is bounded in the same way.

The logic bench (``logic`` in signoff/jerwin.toml, tb/) checks jerwin_cal
around the network model in Icarus. Its cases are a winner that moves after
every raise, so that done follows exactly eight raises, a winner that comes
back, hyst_en held low until the clock after cal falls, tied cells with
thr_low, a stall, thr_low low again after stall_err, range_err at code 15,
a reset in the middle of calibration, the model's flag timing (flags fall a
delay after wta_rst and never in the step of a falling clock edge), ex_sel
held at 00 through a calibration with ex_req at 11 and following it from
the clock after cal falls, ex_sel back at 00 through a reset in the middle,
and the model in the lateral mode on the region stimulus of the excitation
bench. It reports 0 failed checks, and with the planted fault that samples
the flags on the rising edge it reports 155. The reset test runs jerwin_cal
alone from power-up with the flags, hyst_req and ex_req unknown, and finds
no output unknown after reset.

jerwin_cal goes through the stock OpenROAD flow on sky130hd (``flow``,
flow/). It routes with no violation, and its worst slack, each corner alone
with a 5% derate, is as follows.

.. list-table::
   :header-rows: 1

   * - corner
     - setup slack
     - hold slack
   * - slow (ss, 100 C, 1.60 V)
     - 7.892 ns
     - 0.541 ns
   * - fast (ff, -40 C, 1.95 V)
     - 9.315 ns
     - 0.182 ns

The setup figure is the 10 ns bound on wta_rst. The register paths have
about 100 us of slack at 5 kHz.

Full transistor calibration
---------------------------

``make calibration`` runs jerwin_cal in ngspice through d_cosim against the
whole transistor circuit at typical until done, once with nominal devices
and once for each of mismatch samples 1 and 2 of the resolution bench, and
then finds each trimmed cell's switch point by bisection on operating points. signoff runs no
single mismatch sample, so the record takes two. The figures below come
from one run of the record on the drawn blocks of commit af83eb3. With
nominal devices all eight cells tie, every decision first comes out
flagless, thr_low resolves it, and the calibration ends in done after 15
clocks with every code at 1. Each cell then needs 0.58% of lead to raise
its flag against the seven others, as the share curve of the tied cells
sets.

.. list-table::
   :header-rows: 1

   * - run
     - clocks
     - codes, cells 0 to 7
     - largest lead after trim
   * - nominal
     - 15
     - 1 1 1 1 1 1 1 1
     - 0.58%
   * - sample 1
     - 17
     - 1 1 2 4 2 1 2 3
     - 1.95%
   * - sample 2
     - 33
     - 2 4 5 1 3 3 3 2
     - 2.43%

For the same samples the model in the resolution bench (tt samples 1 and 2
of the signoff run of commit 387854b) gives the codes 1 1 2 4 2 1 2 4 in 21
clocks and 2 4 6 1 4 4 3 3 in 31 clocks, and largest trimmed leads of 1.75%
and 1.43%. The model thus raises one cell of sample 1 and four cells of
sample 2 by one LSB more than the transistors do. Both calibrations stay
well inside the resolution row, but the model's codes no longer match the
transistors' exactly, as they did with the 10 nA tail. The function bench
calibrates nominal devices through d_cosim at every corner, with in3 at
30 nA and the other sensors at 10 nA, and ends in done after 15 clocks
with every code at 1 at each.

Offsets before and after trim
-----------------------------

A cell's switch point is the extra input, in percent of 20 nA, that it
needs to take the flag from the other seven at 20 nA. Untrimmed, it is the
cell's offset, negative for the cell that wins untrimmed. After trim it is
the lead the cell needs against the strongest other cell, which the
resolution row holds under 4%.

.. image:: offsets_trim.png

The plot shows every cell of the ten samples at each corner, from the
resolution runs of the signoff run of commit 387854b (extracted, codes
from the model). The table gives their ranges.

.. list-table::
   :header-rows: 1

   * - corner
     - untrimmed
     - trimmed
     - codes
   * - tt
     - -3.41 to 10.19%
     - -0.76 to 2.48%
     - 1 to 6
   * - ss_cold
     - -3.75 to 11.16%
     - -0.23 to 2.17%
     - 1 to 6
   * - ff_hot
     - -2.92 to 8.99%
     - -0.38 to 2.49%
     - 1 to 5

Hysteresis against the holder's level
-------------------------------------

The feedback is a fixed 5 nA unit of the bias master, so the lead at which
the holder yields depends on the holder's level. Every current of the IP
scales with ibias, so a system that moves its operating level should move
ibias with it. The figures below come from ``make hysteresis-levels`` at
typical, on the drawn blocks of commit af83eb3. Each is the mean of the two
orders of the bench, which agree within 0.5%.

.. list-table::
   :header-rows: 1

   * - holder level
     - ibias 20 nA
     - ibias at the holder level
   * - 10 nA
     - 77.8%
     - 29.3%
   * - 20 nA
     - 27.1%
     - 27.1%
   * - 40 nA
     - 15.6%
     - 25.9%

.. image:: hysteresis_loop.png

The hysteresis loop at tt (extracted, the signoff run of commit 387854b):
the flags of cell 2 and cell 5 against the lead of in5 over in2. The
branch on the right is cell 2 holding while in5 rises, the branch on the
left cell 5 holding while in2 rises.

Calibration level
-----------------

The reference sinks copy iref, and the DAC removes a fixed current, so a
trim set at the iref level acts by a different share at the sensors' level.
iref must therefore match the current that the sensors draw through their
mirrors at the operating level, pin loads included. In the bench each
20 nA sensor draws 20.4 nA with its 1 GOhm pin load, and the iref pin load
takes about 1 nA, so the bench's iref source gives 21.4 nA. A source of
20 nA would put calibration at 0.93 of the operating level, and the worst
residual spread over the mismatch run would reach 3.07%. The calibration
model takes the measured ratio from each sample's resolution run.

Dynamics
--------

The plots of this section come from the signoff run of commit 387854b
(extracted).

.. image:: selection_transient.png

Selection transient: the flags of cells 1 and 6 at the three corners as
30 nA moves from cell 1 to cell 6 within 1 us, the other inputs at 20 and
10 nA, hysteresis on. The new winner's flag rises 8 to 9 us after the swap
and the old one's falls about 1.5 us later, so both are high together for
a short time. The selection time counts until both have changed.

.. image:: stability_response.png

Winner loop response: v_c against the winning input current at 20 and
40 nA at the three corners, the other inputs dark and hysteresis off,
normalised to its low-frequency value. No curve rises above its
low-frequency level. The resonance near 1 MHz stays 1.5 dB or more below
it, and a 2% step of the winning input overshoots v_c by 0.45 to 0.53% of
the step at 40 nA with the others dark (ss_cold the most), and not at all
with the others 2% below or at 20 nA. The step runs in 50 ns time steps;
with 20 ns steps (the signoff run of commit 5ffcfba) the same step gave
0.45% at tt against 0.52% here, so about 0.07% of the step is the time
step's.

.. image:: ripple_current.png

Winner current under 50 mV of square supply ripple at 1 and 10 MHz (tt),
raw and averaged over each ripple period, against its mean before the
ripple, with the challenger 2% below.

Lateral excitation
------------------

With lateral excitation on, each cell's input is spread to its neighbours
before it reaches v_i, so that a region of several active inputs can beat a
single stronger input (after the hysteretic WTA paper, Section 3 and its
Fig. 6(b)). A PMOS diffusor joins the diffusion nodes of neighbouring cells,
the nodes between each input mirror's output device and its output cascode.
These nodes stay near vdd whatever the network decides, so a diffusor
conducts the same way for a winner and for a loser. The output cascodes are
the vertical elements of the line, and a lone input reaches its k-th
neighbour's v_i reduced about a1^k, where a1 + 1/a1 = 2 + 1/lambda and lambda
is the ratio of a diffusor's strength to a cascode's. A ghost node beyond
each end cell is fed by 1.6 times the second cell's input and drained by two
cascodes, so that each end reflects about the end cell. The sum of the eight
inputs is conserved, apart from what the ghosts drain.

The diffusor gate line v_h comes from a replica of the output cascode in
the bias generator, so lambda is a ratio of currents and holds over
corners. ex_sel0 and ex_sel1 select the strength, and at 00 v_h is held at
vdd and every diffusor is off. The feedback current of the flagged cell
enters its diffusion node, so it is spread with the input. With the mode
off the feedback reaches v_i through the output cascode, which carries it
to v_i unchanged.

.. list-table::
   :header-rows: 1

   * - ex_sel1, ex_sel0
     - lambda, nominal
     - first neighbour's share a1
     - second neighbour's share
     - lambda from a1
   * - 00
     - 0 (off)
     - 0
     - 0
     -
   * - 01
     - 0.25
     - 0.175 to 0.176
     - 0.049 to 0.051
     - 0.257 to 0.259
   * - 10
     - 0.5
     - 0.271 to 0.274
     - 0.089 to 0.092
     - 0.511 to 0.519
   * - 11
     - 1
     - 0.393 to 0.397
     - 0.170 to 0.172
     - 1.068 to 1.091

The shares are the currents that reach the v_i of cells 2 and 4, and of
cells 1 and 5, over the current that reaches cell 3, with a lone 20 nA
input at cell 3 and every v_i held at 0.2 V, the level of a losing cell
(excitation bench, extracted core and bias generator, ranges over tt,
ss_cold and ff_hot). The rows excitation_share_01, _10 and _11 hold a1
within 30% of the share of an unbounded line with the nominal lambda
(0.172, 0.268 and 0.382). The second neighbour's share lies above a1
squared, because every dark input still carries the 0.42 nA of its pin
load.

.. image:: spreading_profile.png

Spreading of a lone 20 nA input at cell 3, the current that reaches each
v_i over the centre's, at the three settings and corners (excitation
bench, extracted, the signoff run of commit 357af3a; the run of bb84345,
whose diffusion line is drawn apart from the comparator inputs, gives the
shares of the table within 0.001).

With hysteresis off, an isolated input at 22 nA against two neighbouring
inputs at 20 nA, the other five at 10 nA, flags the isolated cell alone
with the mode off, and one cell of the pair alone at 11. This holds with
the isolated input at cell 0, 7, 3 and 4 (row excitation_region, 0 errors
at every corner, extracted).

With hysteresis on and the mode at 11, a holder at cell 3 (20 nA, the
others at 10 nA) yields to its neighbour, cell 4, at a lead of 25.3 to
28.6%, about the lead of the hysteresis with the mode off, and to the end
cell 7 at 42.2 to 43.9% (neighbour bench, extracted, over the three
corners). In an even background a spread feedback helps a neighbour little,
because the neighbour's own input reaches the holder as much as the
holder's feedback reaches the neighbour. The end cell needs more because
its ghost drains it. Cell 6, the second cell from the end, yields at 23.0
to 24.9%, 2.3 to 3.6 points below the neighbour, because the ghost beyond
cell 7 copies cell 6's own input, so
a neighbour does not always need the smaller lead. This case is listed as
unmet in signoff/pending.

With the mode at 11 the loop peaking stays 0 dB with the others at 10 nA
and dark, the winner at 20 and 40 nA, at every corner (row
stability_excitation, extracted).

Resolution is not specified with the mode on, because a cell's effective
input then includes its neighbours' inputs and the diffusors' mismatch.
Calibration always runs with the mode off, because jerwin_cal holds ex_sel
at 00 until the clock after cal falls, and every locked row is measured
with it off. The spreading does not narrow as the input grows, unlike the
paper's diffusor, because lambda is a ratio of currents set by the bias
generator. The v_h line draws 25, 30 and 40 nA at 01, 10 and 11, and
the two ghost feeds draw about 1.6 times the mirror copies of cells 1 and
6 at every setting, so the supply current with every input at 20 nA is
0.852 uA against 0.809 uA before the mode was added.

The diffusion line is drawn apart from the comparator inputs: each
diffusion node couples 0.14 fF to its cell's cmp and 0.10 fF to its fb_n,
and 10.4 fF to vdd through the m2 floor under its track. That coupling to
vdd is why the winner current moves a little more under supply ripple than
before the mode (1.38% against 1.15% at worst with 50 mV).

Network model
-------------

model/jerwin_model.sv is a real-number model of the network. Each input
passes a first-order mirror lag. The net drive of a cell is its mirror
current less its trim DAC current, plus the feedback current while its flag
and hyst_en are high. The tail is shared by a softmax of the drives, whose
width follows from the two-flag band at the comparator's threshold. A
challenger takes part in that share only after its v_i has charged to the
holder's level on its lead (takeover_fc), and a rising or falling share
follows its own time constant. Each comparator is a lag on its share with a
threshold of a fixed share of the tail, lowered by thr_low, and the flags
fall a measured delay after wta_rst rises.

The model bench (``model`` in signoff/jerwin.toml) fits the parameters at
the corner it runs at, from block benches through the same netlists: the
core with its comparator inputs held (tail, output copy, DAC LSB, two-flag
band, feedback current, the takeover after a swap with the holder's
feedback on, the decision after a reset and the fall at a reset), and the
comparator driven by three copies of the drawn output device (thresholds
and delays). It then runs the selection stimulus on the whole transistor
circuit and on the model. model/typical.params holds the parameters at tt
(``make model-params``), which the resolution bench uses for the time
constants and thresholds while it measures each sample's offsets, DAC
weights, sink errors, calibration level, band and flag fall.

The parameters fitted at tt in the signoff run of bb84345 are these.
model/typical.params was written by ``make model-params`` on the blocks of
commit 357af3a, and agrees with them within 0.7%.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - from
   * - tau_mirror_us
     - 0.24
     - pin of the new winner after the swap
   * - band_pct
     - 0.576
     - two-flag band of the core, holder at 30 nA
   * - tau_share_us
     - 3.20
     - decision after a reset, 1.38 us to the trip
   * - tau_fall_us
     - 1.24
     - old winner's output, down 8.15 us after the swap
   * - takeover_fc
     - 35.0
     - new winner's output, up 8.23 us after the swap
   * - thr_share
     - 0.351
     - comparator trip of 44.0 nA against a full output of 125.4 nA
   * - thr_low_share
     - 0.106
     - comparator trip of 13.3 nA with thr_low
   * - tau_comp_us
     - 1.64
     - comparator delays of 0.69 us up and 1.77 us down
   * - fb_na
     - 5.18
     - takeover of the challenger moved from 30.00 to 35.18 nA
   * - flag_fall_ns
     - 2284
     - core's fall at a reset and the comparator's fall
   * - lambda_01, lambda_10, lambda_11
     - 0.259, 0.519, 1.091
     - first neighbour's share in the spreading bench, a1 + 1/a1 = 2 + 1/lambda
   * - DAC LSB
     - 2.014% of 20 nA
     - DAC current at code 15 (row dac_lsb, 1.8 to 2.2%)

The tail measures 42.4 nA. On the selection stimulus the four extracted
blocks joined by the schematic top change both flags 10.41 and 10.22 us
after the two swaps, and the model 10.57 us after each, so the model's
selection time is 1.5% and 3.5% long (row model_agreement, at most 20%,
with an aim of 10%). The assembled macro changes them 12.8 and 12.6 us
after the same two swaps, because its wires slow a decision (Limitations),
so against the macro the model is 17.5% and 16.2% fast. The planted fault
with DAC units of half length, drawn and in the schematic, moves the fitted
LSB out of the row dac_lsb, and the DAC's own row dac_lsb_drawn.

Limitations
-----------

Every block and the macro are extracted with capacitance only. The
whole-circuit rows run on the four extracted blocks joined by the
schematic top, and only the macro's selection row sees the wires between
the blocks, which slow a decision by about 2.5 us. The six inner cells'
DAC and its wire add 12.7 to 13.9 fF to v_i, more than the 10 fF planned
(signoff/pending).

The model's share follows the fitted takeover of a swap with the holder's
feedback on, so the model's selection time is meant for the hysteresis case
of the selection stimulus.

Integration
-----------

jerwin is delivered as one hard macro of 479.0 um by 327.2 um (156,729
um2), with every pin on its boundary. ``make layout`` builds the four
blocks and the macro (build/layout/jerwin.gds) and writes the abstract
build/layout/jerwin.lef with Magic's ``lef write -hide``, which covers all
metal but the pins. rtl/jerwin.v is a Verilog black box with the same
ports, vdd and vss included, for the chip's netlist, and
spice/jerwin.spice is the netlist that the layout matches. Neither GDS nor
LEF is kept in the repository.

The core sits at the bottom of the macro and the bias generator at its
left end. The sensor inputs enter on the bottom edge at the cell pitch, the
flags, the codes and the other digital pins leave on the top edge, and vdd
and vss are 2 um met4 straps at the right edge, reached from the bottom.
Positions are pin centres in um from the macro's lower left corner.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - edge
     - position
   * - in0 to in7
     - met4
     - bottom
     - x 187.64, 225.36, 241.64, 279.36, 295.64, 333.36, 349.64, 387.36
   * - iref, ibias
     - met4
     - bottom
     - x 158.40, 159.20
   * - vss, vdd
     - met4, 2 um wide
     - bottom
     - x 474.0, 478.0
   * - iwin
     - met5
     - left
     - y 140.2
   * - flag0 to flag7
     - met3
     - top
     - x 173.4, 215.1, 240.3, 267.1, 307.9, 334.7, 359.9, 401.6
   * - code0_0 to code0_3
     - met3
     - top
     - x 154.34, 152.14, 149.94, 147.74
   * - code1_0 to code1_3
     - met3
     - top
     - x 209.15, 208.45, 207.75, 207.05
   * - code2_0 to code2_3
     - met3
     - top
     - x 248.05, 247.35, 246.65, 245.95
   * - code3_0 to code3_3
     - met3
     - top
     - x 248.75, 249.45, 250.15, 250.85
   * - code4_0 to code4_3
     - met3
     - top
     - x 326.25, 325.55, 324.85, 324.15
   * - code5_0 to code5_3
     - met3
     - top
     - x 326.95, 327.65, 328.35, 329.05
   * - code6_0 to code6_3
     - met3
     - top
     - x 365.85, 366.55, 367.25, 367.95
   * - code7_0 to code7_3
     - met3
     - top
     - x 421.16, 423.36, 425.56, 427.76
   * - thr_low, hyst_en
     - met4
     - top
     - x 123.0, 124.6
   * - ex_sel0, ex_sel1
     - met2
     - top
     - x 91.9, 92.6
   * - wta_rst
     - met4
     - top
     - x 287.5
   * - cal
     - met4
     - top
     - x 471.6

The chip must sink 20 nA from ibias and source into iref the current that
the sensors draw through their mirrors at the operating level, pin loads
included (21.4 nA for 20 nA sensors behind 1 GOhm, see Calibration level).
rst_n of jerwin_cal must be released at least 2 ms after the supply
reaches 90%, so that the DAC line has settled before the calibration
trims against it. The digital pins take vdd levels from the readout logic
on the same supply.

.. list-table::
   :header-rows: 1

   * - row of the macro
     - typical
     - worst
     - limit
   * - selection time, 20 and 30 nA swapped
     - 12.6 to 12.8 us
     - 13.3 us (ss_cold)
     - 20 us
   * - largest C(v_i) wiring, DAC and its wire included
     - 26.7 fF
     - 26.7 fF
     - 30 fF
   * - DRC, LVS, LEF
     - clean, match, valid
     -
     -

C(v_i) is the wiring capacitance of each v_i net in the extracted macro,
coupling included. It is 18.4 to 26.7 fF over the eight cells against
11.7 to 13.1 fF in the core alone. The junctions of the DAC's switch
drains are in the device models. Each comparator input carries 34.9 to
38.0 fF of wiring beside its integrating MIM, against about 27 fF in the
core and one comparator alone. The macro's planted fault, the
pins of bit 0 of cells 1 and 2 labelled on each other's code lines, fails
its LVS.

.. image:: jerwin_layout.png

The macro: the core at the bottom with the reference sink stacks under its
cells, the bias generator at the lower left, the end cells' DACs beside
the core, the six inner DACs in a row on its top edge and the comparators
standing above them.

Layout
------

Each block is drawn by its own Magic script (layout/) from the kit's
device generators and signed off alone: DRC clean, LVS matching, and one
row on a bench of the block with a real neighbour. The figures come from
the signoff runs of the clean clone of commit bb84345.

.. list-table::
   :header-rows: 1

   * - block
     - size
     - its own row, typical
     - worst
   * - WTA core
     - 243 um by 185 um
     - core_selection 9.1 us, with the bias generator and comparators
     - 9.4 us (ss_cold)
   * - trim DAC
     - 60.3 um by 35.5 um
     - dac_lsb_drawn 2.006%
     - 1.961% (ss_cold)
   * - winner comparator
     - 67.4 um by 10.8 um
     - comp_function, 0 errors
     - 0
   * - bias generator
     - 155 um by 99 um
     - bias_ripple 0.45% (1 MHz), 0.27% (10 MHz)
     - 0.45% (ss_cold, 1 MHz)
   * - macro
     - 479.0 um by 327.2 um
     - macro_selection 12.6 to 12.8 us, extracted whole
     - 13.3 us (ss_cold)

The core's largest v_i wiring is 13.1 fF (row core_vi_capacitance, at
most 30 fF, with the lateral network drawn) and v_c carries 79.8 fF, down from 108.8 fF with the longer M1. The planted
layout fault (a v_c strap cut short) fails the core's LVS.

.. image:: wta_core_layout.png

The WTA core: four groups of two neighbouring cells, each interleaving its
M1 fingers and its mirror pairs between rows of dummies, with v_c fed from
the tail at the centre. The nine diffusors sit in the output-mirror row,
each halfway between the output cascodes of its two cells, under the v_h
line, and the ghost feeds and cascodes sit at the ends of that row.

.. image:: trim_dac_layout.png

The trim DAC: 15 units in one row (3 2 3 1 3 2 3 0 3 2 3 1 3 2 3) with a
dummy at each end, the steering switches and bit inverters at the v_i end.

.. image:: winner_comp_layout.png

The winner comparator: the threshold units in one row with dummies, the
integrating MIM at the cmp end and the gates at the flag end.

.. image:: bias_gen_layout.png

The bias generator: the master units interleaved with the units of every
line point-symmetric about the DAC unit, dummies on every side, the line
diodes above, the reference stack at the left and the bypass MIMs over the
array. The feed units of the v_h replica fill three more columns of the
array, the replica cascode sits between the two diode devices, and the
strength decoder sits at the left under the ex_sel pins.

Verification time
-----------------

The whole sign-off of ``make test``, as .ci/run runs it in a clean clone
with an empty HOME, took 18 minutes and 113.5 CPU-minutes (user and
system, .ci/run's own figure) on a machine with 8 cores, for commit
b1b7b82, and 21 minutes and 120.0 CPU-minutes for 84e5f12, with the
macro's configuration. The figure moves with the machine. The README
compares it with the signed-off commit 193c83e on the same machine,
against which it misses its budget of two thirds.
