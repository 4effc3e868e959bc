# jerwin

jerwin is hard IP for an event-based vision sensor on SKY130. It is an
eight-input current-mode hysteretic winner-take-all network: it raises the
flag of the strongest of eight pixel-region currents of about 20 nA, and a
per-cell trim DAC, set by a start-up calibration, cancels the mismatch that
would otherwise limit the resolution. It runs from the 1.8 V rail of the
readout logic.

```
          vdd ─────────────┬───────────────────────────────┬──────────────┐
                     ┌─────┴──────┐ v_pcas, v_fb (to vdd)   │              │
 ibias (sunk) ──────►│  bias_gen  │ v_ncas, v_tail, v_thr,  │              │
 iref (sourced) ────►│            │ v_dac, v_ref (to vss)   │              │
                     └─────┬──────┘                         │              │
                           │ bias lines to every cell       │              │
 in[i] (sunk) ──►┌─────────┴─────┐ i_in  ┌──────────┐ i_out ┌┴────────────┐ flag[i]
   x8            │ input_mirror  ├──────►│ wta_cell ├──────►│ winner_comp ├────────►
 cal ───────────►│ common gate,  │  v_i  │ (Lazzaro │       │ + inverter  │◄─ thr_low
                 │ changeover,   │   ▲   │ M1, M2)  │◄──────┤  fb_n       │◄─ hyst_en
                 │ ref sink      │   │   └────┬─────┘  I_fb └─────────────┘
                 └───────────────┘   │        └── v_c (tail I_b, off while wta_rst) ── iwin
 code[i][3:0] ──────► trim_dac ──────┘
```

## Results

All figures come from the schematic (no layout is drawn yet) in the
`signoff run` of `make test` on a clean clone of commit 6038f2e. Later commits
changed documents, comments and the Tcl post-processing, whose figures
were read again from that run's waveforms and came out the same. Typical is tt at 1.8 V and 27 C. The
worst case is taken over tt, ss_cold (1.62 V, 0 C) and ff_hot (1.98 V,
70 C), and over ten fixed-seed mismatch samples a corner where the row has
samples. Calibration figures come from
the calibration model fed with each sample's transistor-level offsets.

| row | limit | typical | worst | source | status |
|---|---|---|---|---|---|
| function errors | 0 | 0 | 0 | schematic | met |
| wrong flags, 4% lead after trim | 0 | 0 (10 samples) | 0 | schematic | met |
| lead needed after trim | at most 4% | 1.77 to 2.52% | 2.75% (ff_hot) | schematic | met |
| lead needed after trim, stretch | at most 2% | 1.77 to 2.52% | 2.75% (ff_hot) | schematic | missed, stretch |
| lead needed untrimmed, stretch | at most 10% | 3.5 to 11.6% | 12.6% (ss_cold) | schematic | missed, stretch |
| calibration clocks | at most 160 | 10 to 30 | 34 (ss_cold) | model | met |
| residual spread after calibration | at most 3% | 1.67 to 2.37% | 2.71% (ff_hot) | model | met |
| hysteresis, challenger lead to yield | 10 to 40% | 28.3% | 27.96 to 28.77% | schematic | met |
| selection time, 20 and 30 nA swapped | at most 20 us | 7.77 us | 8.79 us (ss_cold) | schematic | met |
| extra flag edges after a swap | 0 | 0 | 0 | schematic | met |
| flag glitches, 50 mV ripple | 0 | 0 | 0 | schematic | met |
| winner current move, 50 mV ripple | at most 10% | 3.11% (1 MHz), 0.97% (10 MHz) | 3.59% (ss_cold, 1 MHz) | schematic | met |
| flag glitches, 100 mV ripple, stretch | 0 | 0 | 0 | schematic | met |
| winner current move, 100 mV ripple, stretch | at most 10% | 19.7% (1 MHz), 3.1% (10 MHz) | 19.7% (tt, 1 MHz) | schematic | missed, stretch |
| start-up, supply at 90% to one correct flag | at most 100 us | 34.9 us | 35.2 us (ss_cold) | schematic | met |
| supply current, inputs at 20 nA | at most 2 uA | 0.618 uA | typical only | schematic | met |
| model agreement | at most 20% | | | | not built |
| logic bench, reset test, flow | | | | | not built |

The `make test` run took 52 minutes on 8 cores, most of it in the thirty
resolution samples. The rows not built yet, and every part of the
specification not built yet, are listed in signoff/pending.

## Use

Two commands do all the set-up and work on a machine with the tools below.
Both draw the WTA core first, because every bench simulates its extracted
netlist.

| command | what it does |
|---|---|
| `make` | runs the whole circuit at typical (the function bench) and prints its result |
| `make test` | runs the Tcl procedure tests, then `signoff run` on every configuration in signoff/ |

Records that CI does not run are make targets as well.

| command | what it does |
|---|---|
| `make layout` | draws the WTA core in Magic into build/layout/ |
| `make layout-plot` | draws doc/wta_core_layout.png from that layout |
| `make hysteresis-levels` | hysteresis with the holder at 10, 20 and 40 nA, with ibias fixed and scaled |
| `make crossings` | the shortest bench of each block at the crossings of the corner ranges (doc/crossings.rst) |

The project needs ngspice (45), Icarus Verilog (13), Magic, Netgen and
KLayout, Tcl 8.6, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`,
the sign-off tool that judges every figure against the specification's
locked limits. Only a run that ends in SIGNOFF PASS is signed off. Today's
run of signoff/jerwin.toml ends in SIGNOFF OPEN, because the rows and parts
in signoff/pending are not met or not built yet.

## Blocks

| block | file | contents |
|---|---|---|
| bias generator | spice/bias_gen.spice | master PMOS diode on ibias, 5 nA units for every PMOS source, NMOS lines for the tail, threshold, DAC and input cascode, the cascode line, and the reference diode on iref |
| input mirror | spice/input_mirror.spice | common-gate NMOS below the pin, wide-swing cascoded pfet_01v8 mirror, changeover to a reference sink of forty 1 um by 20 um devices in series while cal is high, dummy diode for the sensor current |
| WTA cell | spice/wta_cell.spice | Lazzaro pair M1 and M2, a 5 fF MIM capacitor from v_i to v_c that damps the winner loop, output mirror with a 3x copy to the comparator and a 1x copy to iwin, steered 5 nA excitatory feedback |
| WTA core | spice/wta_core.spice, layout/wta_core.tcl | eight cells and eight mirrors, the 10 nA tail with its wta_rst switch, mode inverters, end dummies; drawn in Magic from the kit's generators |
| trim DAC | spice/trim_dac.spice | 15 units of about 0.41 nA (2% of 20 nA at the pin) in binary groups, steered into v_i or to vdd |
| winner comparator | spice/winner_comp.spice | 3x copy against a 10 nA sink (3 nA with thr_low) on a 16 fF integrating capacitor, inverter chain to the flag, nand of flag and hyst_en for the feedback switch |
| top | spice/jerwin.spice | the blocks above, no devices of its own |
| calibration logic | rtl/jerwin_cal.sv | reset and decide phases, winner from the falling-edge register, thr_low, stall_err, range_err, done after eight distinct winners |

The WTA core is drawn as four groups of two neighbouring cells. Each group
interleaves its own M1 devices (a b b a) and mirror pairs (a1 a2 b1 b2 b2
b1 a2 a1) between rows of dummies, so that every v_i stays within about
60 um. v_c runs the array once and is fed by the tail at its centre. The
core measures 243 um by 185 um. `make layout-plot` draws
doc/wta_core_layout.png from the built GDS.

![WTA core layout](doc/wta_core_layout.png)

## Ports

| port | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | shared with the readout logic |
| in0 to in7 | current drawn out of the pin | 0 to 40 nA, 20 nA nominal | sensor inputs, resting near 0.42 V |
| ibias | current drawn out of the pin | 20 nA | bias generator input |
| iref | current into the pin | 20 nA | calibration reference |
| iwin | current out of the pin | 10 nA | sum of the cells' output copies |
| flag0 to flag7 | digital out | vdd logic | winner flags |
| cal | digital in | vdd logic | calibration: each mirror takes its reference sink in place of its pin |
| wta_rst | digital in | vdd logic | turns the tail off |
| thr_low | digital in | vdd logic | lowers the flag threshold from I_b/3 to I_b/10 |
| hyst_en | digital in | vdd logic | enables the excitatory feedback |
| code0_0 to code7_3 | digital in | vdd logic | trim codes, bit 0 first |

## Verification

The benches are plain ngspice decks in benches/, each with a Tcl
post-processor that reads its waveforms through the procedures in tcl/ and
prints its figures. The resolution bench is a Tcl command bench that drives
ngspice sessions for one mismatch sample. It finds each cell's offset by
bisection on operating points, reads each DAC bit's current at its steering
switch with the cell winning and refers it to the pin through the mirror
gain of the same run, takes the reference sink errors from bench copies of
the sink, and measures the ratio of the calibration level to the operating
level and the delay of the flags after wta_rst. The calibration logic then
runs in Icarus around a static model of the network to give the codes, and
the bench measures the trimmed switch points and eight placements of a 4%
lead.

The ripple bench reads the winner's current from a bench replica of the
winner's output diode, driven from that diode's net through two sensing
sources, because extraction renumbers the devices of the core. The core
bench (signoff/wta_core.toml) simulates the extracted core alone with the
bias generator and the comparators as its neighbours, and prints the
wiring capacitance of v_c and of every v_i.

doc/design_review.rst holds the review of the plan and of the first
circuit, with the test or run that covers each finding, and
doc/failures.rst the design failures met on the way.
