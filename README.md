# jerwin

jerwin is hard IP for an event-based vision sensor on SKY130. It is an
eight-input current-mode hysteretic winner-take-all network: it raises the
flag of the strongest of eight pixel-region currents of about 20 nA, and a
per-cell trim DAC, set by a start-up calibration, cancels the mismatch that
would otherwise limit the resolution. It runs from the 1.8 V rail of the
readout logic. The WTA core, the trim DAC, the winner comparator and the
bias generator are each drawn in Magic and signed off alone, and a top
script assembles them into the macro, which is checked whole and simulated
extracted with the wires between the blocks. A lateral excitation mode (pins ex_sel0 and
ex_sel1) spreads each input to its neighbours through PMOS diffusors on the
input side, so that a region of active inputs can win against a single
stronger input.

```
          vdd ─────────────┬───────────────────────────────┬──────────────┐
                     ┌─────┴──────┐ v_pcas, v_fb, v_h       │              │
 ibias (sunk) ──────►│  bias_gen  │ (to vdd), v_ncas,       │              │
 iref (sourced) ────►│            │ v_tail, v_thr, v_dac,   │              │
 ex_sel0, ex_sel1 ──►│            │ v_ref (to vss)          │              │
                     └─────┬──────┘                         │              │
                           │ bias lines to every cell       │              │
 in[i] (sunk) ──►┌─────────┴─────┐ i_in  ┌──────────┐ i_out ┌┴────────────┐ flag[i]
   x8            │ input_mirror  ├──────►│ wta_cell ├──────►│ winner_comp ├────────►
 cal ───────────►│ common gate,  │  v_i  │ (Lazzaro │       │ + inverter  │◄─ thr_low
                 │ changeover,   │   ▲   │ M1, M2)  │◄──────┤  fb_n       │◄─ hyst_en
                 │ ref sink      │   │   └────┬─────┘  I_fb └─────────────┘
                 └───────┬───────┘   │        └── v_c (40 nA tail, off while wta_rst) ── iwin
 neighbours' ◄─diffusor──┘ dif       │
 dif nodes     (gate v_h)            │
 code[i][3:0] ──────► trim_dac ──────┘
```

Everything in the diagram is the macro jerwin, 479.0 um by 327.2 um, with
every port on its boundary: the sensor inputs on the bottom edge, the
digital pins and the flags on the top edge.

## Results

Every figure comes from the `signoff run` of `make test` in a clean clone of
commit bb84345 (`bash .ci/run` with an empty HOME), in which all six
configurations (jerwin, jerwin_macro, wta_core, trim_dac, winner_comp and
bias_gen) ended in SIGNOFF PASS. The WTA core, the trim DACs, the
comparators and the bias generator are each drawn and extracted
(capacitance only), and the table marks this source as extracted. The
whole-circuit rows simulate the four extracted blocks joined by the
schematic top, and the macro rows the macro extracted whole, with the wires
between the blocks. Typical is tt at 1.8 V and 27 C. The worst case is taken over tt,
ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C), and over ten fixed-seed
mismatch samples a corner where the row has samples. Model figures come
from the real-number model fed with transistor-level parameters of the
same run.

| row | limit | typical | worst | source | status |
|---|---|---|---|---|---|
| function errors, typical and every corner | 0 | 0 | 0 | extracted, logic in d_cosim | met |
| wrong flags, 4% lead after trim | 0 | 0 (10 samples) | 0 | extracted | met |
| lead needed after trim | at most 4% | 1.34 to 2.40% | 2.40% (tt) | extracted | met |
| lead needed after trim, stretch | at most 2% | 1.34 to 2.40% | 2.40% | extracted | missed, stretch |
| lead needed untrimmed, stretch | at most 10% | 4.99 to 12.73% | 13.99% (ss_cold) | extracted | missed, stretch |
| input-referred noise of a decision, sigma | at most 0.5% | 0.18% | 0.18% (tt, ff_hot) | extracted, estimate from .noise | met |
| calibration clocks | at most 160 | 15 to 43 | 43 (tt) | model | met |
| residual spread after calibration | at most 3% | 1.22 to 2.67% | 2.67% (tt) | model | met |
| calibration handover, one LSB raise | 0 errors | 0 | 0 | extracted | met |
| hysteresis, challenger lead to yield | 10 to 40% | 26.9 to 27.0% | 26.5 to 28.3% | extracted | met |
| selection time, 20 and 30 nA swapped | at most 20 us | 10.2 to 10.4 us | 10.8 us (ss_cold) | extracted | met |
| extra flag edges after a swap | 0 | 0 | 0 | extracted | met |
| loop peaking, winner at 20 and 40 nA, others 2% below and dark | at most 2.3 dB | 0 dB | 0 dB | extracted | met |
| flag glitches, 50 mV ripple | 0 | 0 | 0 | extracted | met |
| winner current move, 50 mV ripple | at most 10% | 1.19% (1 MHz), 0.62% (10 MHz) | 1.38% (ff_hot, 1 MHz) | extracted | met |
| flag glitches, 100 mV ripple, stretch | 0 | 0 | 0 | extracted | met |
| winner current move, 100 mV ripple, stretch | at most 10% | 2.27% (1 MHz), 2.10% (10 MHz) | 2.63% (ff_hot, 1 MHz) | extracted | met |
| start-up, supply at 90% to one correct flag | at most 100 us | 0.94 us | 2.82 us (ss_cold) | extracted | met |
| supply current, inputs at 20 nA | at most 2 uA | 0.852 uA | typical only | extracted | met |
| model agreement, selection time | at most 20% | 3.47% | typical only | model against the four extracted blocks joined by the schematic top | met |
| DAC LSB fitted for the model | 1.8 to 2.2% | 2.014% | typical only | extracted DAC | met |
| logic bench, failed checks | 0 | 0 | no corner | logic around the model | met |
| reset test, unknown outputs | 0 | 0 | no corner | logic | met |
| flow, routing and DRC violations | 0 | 0 | | OpenROAD, sky130hd | met |
| flow, setup slack, slow and fast, 5% derate | at least 0 | | 7.892 ns | OpenROAD, sky130hd | met |
| flow, hold slack, slow and fast, 5% derate | at least 0 | | 0.182 ns (fast) | OpenROAD, sky130hd | met |
| planted faults (DAC units, bias master, flag edge, v_h on the cascode line) | caught | | | | met |
| core alone, selection time | at most 20 us | 8.9 to 9.1 us | 9.4 us (ss_cold) | extracted | met |
| core alone, largest C(v_i) wiring | at most 30 fF | 13.1 fF | 13.1 fF | extracted | met |
| DAC alone, LSB at the winner's v_i | 1.8 to 2.2% | 2.006% | 1.961% (ss_cold) | extracted | met |
| comparator alone, wrong flag or fb_n | 0 | 0 | 0 | extracted | met |
| bias generator alone, line current move, 50 mV ripple | at most 10% | 0.45% (1 MHz), 0.27% (10 MHz) | 0.45% (ss_cold, 1 MHz) | extracted | met |
| DRC and LVS of the four blocks, the core's layout fault, the DAC alone's fault | clean, match, caught | | | layout | met |
| macro, selection time, 20 and 30 nA swapped | at most 20 us | 12.6 to 12.8 us | 13.3 us (ss_cold) | extracted macro | met |
| macro, largest C(v_i) wiring with the DAC and its wire | at most 30 fF | 26.7 fF | 26.7 fF | extracted macro | met |
| macro, DAC and its wire on v_i | at most 10 fF | 6.7 to 13.9 fF | 13.9 fF (cell 1) | extracted macro | missed, listed |
| DRC and LVS of the macro, its LEF, its layout fault (code lines swapped) | clean, match, valid, caught | | | layout | met |
| lateral excitation, region case at 00 and at 11, isolated input at cell 0, 7, 3 and 4 | 0 errors | 0 | 0 | extracted | met |
| lateral excitation, first neighbour's share at 01, 10 and 11 | within 30% of 0.172, 0.268 and 0.382 | 0.176, 0.274, 0.397 | 0.175, 0.271, 0.393 to 0.397 | extracted | met |
| lateral excitation at 11, loop peaking, others at 10 nA and dark | at most 2.3 dB | 0 dB | 0 dB | extracted | met |
| lateral excitation at 11, lead to yield to the neighbour and to the end cell | both above 0, the neighbour's smaller | 28.3%, 43.2% | 25.3 to 28.6%, 42.2 to 43.9% | extracted | met |
| lateral excitation at 11, lead to yield to cell 6, second from the end | above the neighbour's | 24.7% | 23.0 to 24.9% | extracted | missed, listed |
| CI time against 193c83e on the same machine | at most two thirds | 65.2 to 75.8% | 75.8% (84e5f12, with the macro) | .ci/run | missed, listed |

The two missed stretch rows stand in signoff/pending with their best
figures, as do the second-cell handover case of the lateral mode, the
DAC wire of the macro and the CI time. The smaller M1 that damps the lone winner's loop widens the
untrimmed offsets, well inside the trim range.

.ci/run prints its own CPU time. The budget is two thirds of the CPU
time of the signed-off commit 193c83e on the same machine, and 35 minutes
on 8 cores. It is met in two of the five pairs below and missed in three.
Each pair ran on this machine's 8 cores from clean clones with an empty
HOME, one CI after the other, and the figures are the user and system time
of the whole .ci/run process. In the pair of ac176a9, 193c83e ran first,
and both ran slower than in the earlier pairs.

| commit | wall | CPU-minutes | 193c83e in the pair | ratio |
|---|---|---|---|---|
| 6d5dbad, first day | 19 min | 116.0 | 27 min, 176.8 | 65.6% |
| 6d5dbad, second day | 19 min | 118.2 | 23 min, 161.9 | 73.0% |
| b1b7b82 | 18 min | 113.5 | 24 min, 154.9 | 73.3% |
| 84e5f12, with the macro | 21 min | 120.0 | 23 min, 158.4 | 75.8% |
| ac176a9, with the macro | 32 min | 172.4 | 39 min, 264.3 | 65.2% |

Layout and extraction runs of one job at a time ran beside the pair of
b1b7b82. The macro's configuration adds about 3 minutes of wall time, its
selection bench 2.0 CPU-minutes of spans; 84e5f12 changes only
signoff/pending from bb84345, whose CI took 20 minutes and 115.7
CPU-minutes.
Before the lateral mode the CI of 387854b took 75.1 CPU-minutes against
144.0 (52%). The mode added the excitation, neighbour and second stability
benches and a fault, and its extracted netlist made every resolution run
about 1.4 times as long and every function run about 1.6 times. The
function bench had to leave KLU (doc/failures.rst, Capacitive loop around
the comparator, and KLU), and three attempts on the resolution bench are
recorded in doc/failures.rst (CI time with the lateral mode drawn). The
budget stands in signoff/pending. The spans of the run folders, in
minutes, give each bench's share of the runs of b1b7b82 and of 193c83e in
the last pair; they are wall times of runs that share the cores, so a
bench's span grows with what runs beside it.

| bench | runs | span, b1b7b82 | span, 193c83e |
|---|---|---|---|
| resolution | 30 | 48.5 | 89.3 |
| ripple | 12 | 15.8 | 35.6 |
| function | 3 | 11.2 | 10.3 |
| stability | 24 (6 in 193c83e) | 6.6 | 3.0 |
| neighbour | 3 | 4.0 | |
| model | 1 | 3.5 | 2.0 |
| selection | 3 | 2.5 | 2.7 |
| flow | 1 | 2.5 | 2.4 |
| hysteresis | 3 | 2.4 | 2.6 |
| excitation | 3 | 2.4 | |
| startup | 3 | 2.3 | 2.8 |
| handover | 3 | 2.1 | 2.3 |
| core (wta_core.toml) | 3 | 1.1 | 5.4 |
| noise | 3 | 0.6 | |
| supply | 1 | 0.4 | 0.3 |
| bias generator, DAC, comparator alone | 12 | 0.7 | |
| logic | 1 | 0.2 | 0.1 |
| planted faults | 6 (4 in 193c83e) | 6.0 | 3.3 |

## Use

Two commands do all the set-up and work on a machine with the tools below.
Both draw the four blocks first, because every bench simulates their
extracted netlists, and `make test` the macro as well, whose LEF the views
test reads and whose configuration signs it off.

| command | what it does |
|---|---|
| `make` | runs the whole circuit at typical (the function bench) and prints its result |
| `make test` | runs the Tcl procedure tests, then `signoff run` on every configuration in signoff/ |

Records that CI does not run are make targets as well.

| command | what it does |
|---|---|
| `make layout` | draws the WTA core, trim DAC, winner comparator and bias generator in Magic into build/layout/ (`make layout-NAME` draws one), then the macro jerwin.gds and its LEF abstract jerwin.lef |
| `make layout-plot` | draws doc/NAME_layout.png of every block and of the macro from those layouts |
| `make hysteresis-levels` | hysteresis with the holder at 10, 20 and 40 nA, with ibias fixed and scaled |
| `make crossings` | the shortest bench of each block at the crossings of the corner ranges (doc/crossings.rst) |
| `make excitation-crossings` | the operating points of the lateral mode at the same crossings (doc/crossings.rst) |
| `make calibration` | full calibration by jerwin_cal in d_cosim on the transistors at typical, nominal and two mismatch samples |
| `make dac-startup` | settling of the DAC line from power-up at typical and the slow and fast crossings |
| `make model-params` | model/typical.params from the model bench at typical |
| `make plots RUN=...` | the datasheet's plots from the spec folder of a signoff run (needs gnuplot) |

The project needs ngspice (45), Icarus Verilog (13), Magic, Netgen,
KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under
`$FLOW_HOME`, Tcl 8.6, GNU make and patch, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure
against the specification's locked limits. Only a run that ends in SIGNOFF
PASS is signed off. gnuplot is needed only for `make plots`.

## Blocks

| block | file | contents |
|---|---|---|
| bias generator | spice/bias_gen.spice, layout/bias_gen.tcl | master PMOS diode on ibias, 5 nA units for every PMOS source, NMOS lines for the 40 nA tail, the 4 nA threshold units, the DAC and the input cascode, the cascode line, the reference diode on iref, the diffusor gate line v_h from a replica of the output cascode with its strength decoder on ex_sel0 and ex_sel1, MIM bypass over the array |
| input mirror | spice/input_mirror.spice | common-gate NMOS below the pin, wide-swing cascoded pfet_01v8 mirror, changeover to a reference sink of forty 1 um by 20 um devices in series while cal is high, dummy diode for the sensor current, the diffusion node under the output cascode |
| WTA cell | spice/wta_cell.spice | Lazzaro pair M1 (two 2 um by 4 um fingers) and M2, a 5 fF MIM capacitor from v_i to v_c, output mirror with a 3x copy to the comparator and a 1x copy to iwin, steered 5 nA excitatory feedback into the diffusion node |
| WTA core | spice/wta_core.spice, layout/wta_core.tcl | eight cells and eight mirrors, nine PMOS diffusors between the diffusion nodes on v_h, a ghost node beyond each end, the 40 nA tail with its wta_rst switch, mode inverters, end dummies |
| trim DAC | spice/trim_dac.spice, layout/trim_dac.tcl | 15 units of about 0.41 nA (2% of 20 nA at the pin) in binary groups, steered into v_i or to vdd |
| winner comparator | spice/winner_comp.spice, layout/winner_comp.tcl | 3x copy against a 40 nA sink (12 nA with thr_low) of 4 nA units on a 16 fF integrating capacitor, inverter chain to the flag, nand of flag and hyst_en for the feedback switch |
| layout primitives | layout/primitives.tcl | rectangles, via stacks, devices and MIMs from the kit's generators, device pins and dummy rings, written-out wires, labelled ports, sourced by every block script |
| top | spice/jerwin.spice | the blocks above, no devices of its own |
| macro | layout/jerwin.tcl, rtl/jerwin.v | the blocks placed with every wire between them and the pins on the boundary, the LEF abstract, and a Verilog black box for the chip's netlist |
| calibration logic | rtl/jerwin_cal.sv | reset and decide phases, winner from the falling-edge register, thr_low, stall_err, range_err, done after eight distinct winners, hyst_en and ex_sel only from the clock after cal falls |
| network model | model/jerwin_model.sv | real-number model: mirror lag, trim DACs, softmax share with takeover charge, feedback, comparator lag and threshold, flag fall after wta_rst, lateral smoothing of the inputs and the feedback on a ten-node line |
| logic flow | flow/ | ORFS configuration, SDC and run script for jerwin_cal on sky130hd |

Every block is drawn by its own Magic script from the kit's device
generators. The WTA core is drawn as four groups of two neighbouring cells.
Each group interleaves its own M1 fingers (a b b a) and mirror pairs (a1 a2
b1 b2 b2 b1 a2 a1) between rows of dummies, so that every v_i stays within
about 60 um. v_c runs the array once and is fed by the tail at its centre.
The trim DAC draws its 15 units in one row, bits interleaved about the
centre (3 2 3 1 3 2 3 0 3 2 3 1 3 2 3) with a dummy at each end and the
switches at the v_i end. The comparator draws its ten threshold units in
one row with dummies, the three always-on and seven switched units about
one centroid, with the integrating MIM at the cmp end. The bias generator
interleaves the master units with the units of every line they set, point
symmetric about the DAC unit, with dummies on every side, the reference
stack beside them and the bypass MIMs over the array. The diffusors sit in
the core's output-mirror row, each halfway between the output cascodes of
its two cells.

In the macro the core sits at the bottom with in0 to in7 on the bottom
edge at the cell pitch, and the bias generator at its left end, so that
every bias line runs the array once from there. The trim DACs of the six
inner cells stand in a row on the core's top edge and take v_i straight up
on m5. The end cells' DACs stand beside the core at the height of v_i. The
comparators stand above the DAC row with their cmp ends down, and the
flags, the codes and the other digital pins leave on the top edge. vdd and
vss run as 2 um m4 straps at the right edge.

| block | size | area |
|---|---|---|
| WTA core | 243 um by 185 um | 45,004 um2 |
| trim DAC | 60.3 um by 35.5 um | 2,137 um2 |
| winner comparator | 67.4 um by 10.8 um | 727 um2 |
| bias generator | 155 um by 99 um | 15,254 um2 |
| macro | 479.0 um by 327.2 um | 156,729 um2 |

![jerwin macro layout](doc/jerwin_layout.png)

![WTA core layout](doc/wta_core_layout.png)

![trim DAC layout](doc/trim_dac_layout.png)
![winner comparator layout](doc/winner_comp_layout.png)
![bias generator layout](doc/bias_gen_layout.png)

## Ports

| port | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | shared with the readout logic |
| in0 to in7 | current drawn out of the pin | 0 to 40 nA, 20 nA nominal | sensor inputs, resting near 0.42 V |
| ibias | current drawn out of the pin | 20 nA | bias generator input |
| iref | current into the pin | 20 nA | calibration reference |
| iwin | current out of the pin | 40 nA | sum of the cells' output copies |
| flag0 to flag7 | digital out | vdd logic | winner flags |
| cal | digital in | vdd logic | calibration: each mirror takes its reference sink in place of its pin |
| wta_rst | digital in | vdd logic | turns the tail off |
| thr_low | digital in | vdd logic | lowers the flag threshold from a third of the tail to a tenth |
| hyst_en | digital in | vdd logic | enables the excitatory feedback |
| code0_0 to code7_3 | digital in | vdd logic | trim codes, bit 0 first |
| ex_sel0, ex_sel1 | digital in | vdd logic | lateral excitation strength: 00 off, 01, 10 and 11 for lambda of about 0.25, 0.5 and 1 |

## Verification

The benches are plain ngspice decks in benches/, each with a Tcl
post-processor that reads its waveforms through the procedures in tcl/ and
prints its figures. The function bench runs jerwin_cal in ngspice through
d_cosim (Icarus) against the whole transistor circuit at every corner: a
calibration with unequal live sensor currents until done, then the
strongest input through every cell, a lead under the hysteresis right after
cal falls, and a holder with hysteresis against a weaker challenger.

The resolution bench is a Tcl command bench that drives ngspice sessions for
one mismatch sample. It finds each cell's switch points by secant steps on
operating points, on the logit of the cell's share of the tail computed
from every v_i, until a flagged and an unflagged point lie within 20 pA.
The eight searches of a step start from one shared operating point with
every input at 20 nA, and each cell's comparator offset, learned in its
first search, moves the logit's target in the later ones. The DAC current
is read at a 0 V probe on each DAC's v_i pin, with a bench source behind
the probe holding every DAC's pin at the winner's v_i, so that four
operating points (all cells at codes 15, 14, 13 and 11) give every bit.
The input mirror's gain, which refers those currents to the pin, is the
ratio of the small-signal responses of v_c to an ac current drawn from the
pin and to one drawn from v_i, read in the ac analyses that serve as the
operating points of the offset searches. The bench also takes the
reference sink errors from bench copies of the sink, and measures the
ratio of the calibration level to the operating level, the two-flag band
and the delay of the flags after wta_rst. jerwin_cal then runs in
Icarus around the real-number model of the network (model/) to give the
codes, and the bench measures the trimmed switch points and eight
placements of a 4% lead. The model bench fits the model's parameters from
block benches at the same corner and compares its selection time with the
transistors' (doc/datasheet.rst, Network model).

The ripple bench starts from the operating point, takes the ripple-free
reference from 1 us to 5 us and then 20 us or 20 periods of ripple. It
reads the winner's current from a bench replica of the winner's output
diode, driven from that diode's net through one sensing source, because
extraction renumbers the devices of the core. The noise bench (an ngspice
.noise deck) integrates the output noise at the winner's comparator input
over 10 Hz to 1 GHz and refers it to the input with the gain at 10 Hz. It
is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. Each drawn block also has a configuration
of its own (signoff/trim_dac.toml, signoff/winner_comp.toml and
signoff/bias_gen.toml) with its DRC, LVS and one row on a bench of the
block alone with a real neighbour. The core bench (signoff/wta_core.toml)
simulates the extracted core alone with the
bias generator and the comparators as its neighbours, and prints the
wiring capacitance of v_c and of every v_i.

The logic bench (tb/) is a self-checking SystemVerilog testbench of
jerwin_cal around the model, with a reset test of jerwin_cal alone from
power-up with unknown inputs. The flow bench (flow/) takes jerwin_cal
through the stock OpenROAD flow on sky130hd and judges the routed block at
the slow and fast corners with a 5% derate. Four planted faults of the whole
circuit, each a patch applied to a copy, must each fail its row: a DAC whose units are 10 um
long in the schematic and the layout (dac_lsb, a fitted parameter of the
model, and dac_lsb_drawn of the DAC alone), a bias master that keeps two of
its four units in the schematic and draws the other two as dummies
(hysteresis), flags sampled on the wrong clock edge (logic_bench) and a v_c
strap cut short in the layout (LVS of the core). signoff/jerwin_macro.toml
takes the assembled macro through DRC, LVS against spice/jerwin.spice, the
LEF check and extraction, and runs the selection bench on the macro
extracted whole at every corner (macro_selection), with the largest C(v_i)
of the macro printed and held at 30 fF. Its planted fault labels the pins
of bit 0 of cells 1 and 2 on each other's code lines, which LVS of the
macro must catch. tests/test_views.tcl checks that rtl/jerwin.v, the LEF
and spice/jerwin.spice list the same ports with the same directions.

doc/design_review.rst holds the review of the plan, of the first circuit
and of the plan for the complete macro, with the test or run that covers
each finding, and doc/failures.rst the design failures met on the way.
