Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading of the plan added three
cases. Rows 12 to 18 come from the review of the first whole circuit, row
19 from a failure met while closing them, and rows 20 to 22 from the model
bench, the logic bench and the power-up record. Rows 23 to 28 come from the
review of the plan for the complete macro, the noise estimate and lateral
excitation, and from a run of the signed-off circuit with the other inputs
dark, row 29 from the model bench after the tail was raised, and row 30
from the neighbour bench of the drawn lateral mode. Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - During calibration a cell raised one LSB hands the lead to a
       neighbour 0.3 nA stronger, whose v_i needs about 125 us to climb from
       the loser level. The flags sampled 100 us later still show the old
       winner, which is raised again until range_err.
     - serious
     - The network is held in reset (tail off) while clk is low and decides
       while clk is high (wta_rst = cal & ~clk in jerwin_cal), and C(v_i)
       is kept under 30 fF.
     - handover bench (row calibration_handover) at every corner: cell 2
       leads cell 3 by 0.25 LSB and is raised one LSB, and cell 3 must be
       flagged alone 100 us after the reset releases. make calibration runs
       jerwin_cal in d_cosim against the transistor circuit to done, and
       the function bench does so at every corner.
   * - 2
     - Flags sampled on both clock edges make each raise use the sample from
       before the previous change, so every winner is raised twice.
     - serious
     - The rising edge decides straight from the falling-edge register.
     - logic bench (tb/jerwin_cal_tb.sv, row logic_bench): a winner that
       moves after every raise ends in done after exactly eight raises, and
       every clock checks that only the lowest flagged cell is raised.
       The planted fault flag_rising_edge must fail it.
   * - 3
     - A reference sink added to a live pin gives the cell with the largest
       sensor current several LSB too many.
     - serious
     - cal is a changeover. The mirror diode takes only its reference sink,
       and the pin is parked on a dummy PMOS diode.
     - function bench, calibration phase: in3 carries 30 nA and the others
       10 nA while cal is high, and cell 5, one code lighter than the rest,
       must win.
   * - 4
     - cal falls and hyst_en rises on the same edge, so the last calibration
       winner is locked in against a stronger sensor.
     - moderate
     - hyst_en follows hyst_req only from the clock after cal falls.
     - logic bench, case hysteresis (hyst_en low until the clock after cal
       falls). Function bench at every corner: after the calibration, 24 nA
       on in3 against 20 nA on the last calibration winner, hysteresis
       requested from reset, and in3 must be flagged alone. In this circuit
       the network also comes out of its last reset as cal falls, so that
       case alone would not catch an early hyst_en; the logic bench does.
   * - 5
     - The offset sweep has no crossing for the present winner or for a cell
       beyond a short span, and a failed measure keeps the previous cell's
       value.
     - moderate
     - Sweeps run from -35% to +35%, the winner's offset is 0, and a missing
       crossing or failed measure fails the run.
     - tests/test_measure.tcl (bisect on a cell that wins below nominal,
       flagged at the start of the span, never flagged within it, and a
       probe that returns no number). The resolution bench fails on any
       ngspice error or unparsed figure.
   * - 6
     - DAC weight errors budgeted but left out of the sum give 5.2% against
       the 4% row, because the model used the nominal LSB.
     - serious
     - Each sample's run measures every cell's DAC weights at DC (codes 1,
       2, 4 and 8) and feeds them to the calibration model.
     - resolution rows at all three corners.
   * - 7
     - Three or more tied cells share the tail below the I_b/3 threshold, so
       no flag rises and the calibration never ends.
     - serious
     - A flagless clock raises nothing and sets thr_low for the next
       decision. Four flagless clocks raise stall_err.
     - logic bench, cases tie, stall and stall_threshold; make calibration
       with nominal devices, where all eight cells tie and the calibration
       ends in done after 15 clocks; the function bench, which calibrates
       nominal devices at every corner.
   * - 8
     - Selection time at ss_cold recomputed at 15 to 18 us against 20 us.
     - moderate
     - The comparator takes a 3x copy against a 10 nA sink, C(v_i) stays
       under 30 fF, and the mirror uses pfet_01v8.
     - selection.time_us at every corner.
   * - 9
     - iwin sums all cells' copies, and the tail fixes that sum, so a ripple
       figure taken from iwin cannot see the winner lose current to a
       challenger 2% below.
     - serious
     - The ripple figure is the winning cell's own current, averaged over
       each ripple period, against its average before the ripple. On the
       drawn core it is read from a bench replica of the winner's output
       diode, driven from that diode's net, because extraction renumbers the
       devices.
     - ripple.iwin_dev_pct at every corner, both frequencies.
   * - 10
     - Sweeps from 0 to +35% record the natural winner's switch point as 0,
       so its DAC weights come out short by its lead.
     - serious
     - Sweeps are signed, from -35% to +35%, and each weight is the signed
       switch point at its code less the one at code 0.
     - resolution bench; tests/test_measure.tcl (bisect with a switch
       point below nominal).
   * - 11
     - A DAC step error of 0.25 LSB sigma, which the loop cannot undo, breaks
       the 4% lead and the 3% residual in a run of 240 cells.
     - serious
     - Each DAC bit is built of repeated 2 um by 20 um units of 40 um2, so
       every step, the 3-to-4 and 7-to-8 carries included, has a sigma near
       0.05 LSB. The lead budget is then one LSB (1.9%), the worst step
       (0.14 LSB, 0.27%), the reference sink spread (0.7%) and the two-flag
       band, about 3% against the 4% limit.
     - resolution bench, which prints each sample's worst code step. The
       signoff run in CI gave 0.08 to 0.14 LSB at typical and up to 0.17 LSB
       at ss_cold. These figures
       include the 20 pA bisection step of each switch point, which alone
       can give 0.05 LSB.
   * - 12
     - The winner's v_i and v_c loop, with C(v_c) about forty times C(v_i),
       peaks 11 to 13 dB near 470 kHz from the winning input to v_c, and
       1 MHz supply ripple sits near the resonance.
     - serious
     - A 1.5 um by 1.5 um MIM capacitor (about 5 fF) from v_i to v_c in
       every cell. The peak is gone at every corner, at 20 and 40 nA.
     - stability row (stability.peaking_db) at every corner on the
       extracted core; selection and ripple rows at every corner.
   * - 13
     - The feedback is a fixed 5 nA unit, so a holder at 10 nA yields only
       to a 57% lead, outside 10 to 40%.
     - moderate
     - None in the circuit. The row holds at the 20 nA operating level,
       and every current of the IP scales with ibias, so a system that
       moves its level moves ibias with it.
     - make hysteresis-levels (holder at 10, 20 and 40 nA, ibias fixed and
       scaled), recorded in the datasheet.
   * - 14
     - The residual row has little margin, with the LSB at the pin 2.04 to
       2.28% and a reference sink spread of 0.7%.
     - moderate
     - Reference sinks of forty 1 um by 20 um devices in series, and a DAC
       line of fourteen diode units, which centres the LSB near 2.0% of
       20 nA at the pin at typical.
     - calibration_residual at every corner. The resolution bench prints
       each sample's mean LSB at the pin and sink spread (2.04 and 2.07%,
       0.22 and 0.24% in two typical samples of a single run).
   * - 15
     - A full common-centroid interleave of the eight M1 devices runs each
       v_i 250 to 300 um, which adds about 40 fF and pushes the selection
       time at ss_cold towards 20 us.
     - moderate
     - Cells are interleaved in pairs of neighbours, with M2, the feedback
       switch, the output cascode and the v_i port at M1. Each v_i runs 45
       to 60 um.
     - core bench (C(v_i) printed, 11 to 13 fF of wiring) and
       core_selection; selection_time at ss_cold on the extracted core.
   * - 16
     - Calibration runs at the iref level and operation at the sensor
       level, so a fixed DAC current trims by a different share in use.
     - moderate
     - The resolution bench measures the ratio of each cell's current on
       its reference sink to its mirror current in normal mode, and the
       calibration model scales the DAC weights by it while cal is high.
       iref must match the sensors' operating level.
     - resolution bench, which prints the ratio of each sample. With the
       bench's iref at 20 nA it was about 0.93 and one ss_cold sample
       reached a 3.07% residual. The bench's iref now matches the current
       that the sensors draw, and the ratio is 0.995 to 0.997 at ss_cold.
   * - 17
     - The static model's flags fall in the time step in which wta_rst
       rises at the falling clock edge, where the controller samples them.
     - moderate
     - The model's flags fall a delay after wta_rst, measured on the
       network in each resolution run (about 9 us), and the model stops
       with an error if its flags change in the step of a falling clock
       edge.
     - tests/test_cal.tcl, which applies a patch to a copy of the model so
       that its flags fall in the same step, and expects that error; the
       logic bench, case flag_timing.
   * - 18
     - The clean-clone CI took 389 CPU-minutes against a budget of 200,
       most of it in bisection operating points of the resolution bench.
     - serious
     - Every operating point started from zero, where Newton iteration
       diverges on nodes that only off devices hold, and needed about 110
       gmin steps after 100 failed direct iterations. The resolution bench
       now skips the direct iterations, uses KLU, saves only the probed
       nodes, reads each DAC bit's current at its switch in one operating
       point a cell with the mirror gain measured in the same run, and
       runs the bench copies of the sinks in a small deck of their own,
       apart from the whole circuit. A run took about 2.2 CPU-minutes at
       tt in place of 18.
     - the CI log's time and the CPU-minutes of each bench.
   * - 19
     - A holder at 30 nA whose input falls to 20 nA within 1 us, against a
       challenger at 23 nA, loses its flag while v_c slews down on the
       tail, and loses its feedback with it.
     - serious
     - A MIM capacitor of about 16 fF integrates each comparator input, so
       the flag rides through the dip.
     - function bench (the window of the 23 nA challenger after the holder
       falls from 30 to 20 nA) at every corner.
   * - 20
     - The schematic drew the comparator's 3x copy as one 12 um device,
       which falls in another model bin than the 4 um diode and gives
       about 2x. The layout draws three 4 um devices, and LVS merges
       parallel devices, so it could not see the difference.
     - moderate
     - The schematic now holds three 4 um devices, as drawn.
     - model bench, whose comparator is driven by three copies of the
       drawn device and whose core outputs give 2.95x of the tail; LVS of
       the core.
   * - 21
     - stall_err left thr_low high, so normal operation after a stall ran
       with the lowered threshold and raised two flags for inputs a few
       percent apart.
     - moderate
     - jerwin_cal clears thr_low with stall_err.
     - logic bench, case stall_threshold.
   * - 22
     - The DAC line carries the gates of 120 units on 5 nA, so a
       calibration that starts at power-up trims against DAC currents that
       are still rising.
     - moderate
     - None in the circuit. rst_n of jerwin_cal must be released at least
       2 ms after the supply reaches 90%.
     - make dac-startup: the full-scale DAC current settles within 1% in
       1.45 to 1.61 ms at tt and the slow and fast crossings.
   * - 23
     - A diffusor between neighbouring v_i nodes is off when both contenders
       sit near 1.05 V at a decision, while the holder leaks into its dark
       neighbours. At the strongest setting a distant cell takes over with
       almost no lead, and an end cell beats a stronger interior cell.
     - serious
     - Diffusion on the input side, between the nodes under each mirror's
       output cascode, with v_h from a replica of the cascode whose diode
       and unit ratio are set from the measured shares, and a ghost node
       beyond each end with two cascodes and a feed of 1.6 times the
       second cell's input. The feedback enters the diffusion node.
     - excitation bench (rows excitation_region and excitation_share_01,
       _10 and _11) and neighbour bench (rows excitation_neighbour_lead,
       excitation_distant_lead and excitation_lead_order) at every corner,
       extracted; the model's smoothing against the fitted lambda (model
       bench, logic bench case region).
   * - 24
     - With the mode on, the stability case with the others 2% below leaves
       the new loop path through the neighbours idle; with the neighbours at
       10 nA a model of the first cut overshot 93% or oscillated.
     - serious
     - The input-side network adds no path from v_c back to v_i.
     - stability bench at setting 11 with the others at 10 nA and dark, the
       winner at 20 and 40 nA, at every corner (row stability_excitation):
       0 dB on the extracted blocks.
   * - 25
     - Noise referred to the input device by device and integrated to ten
       times the loop bandwidth reads several times too high, because the
       share and comparator lags never pass that band to the decision.
     - serious
     - The output noise at the winner's comparator input is integrated over
       10 Hz to 1 GHz and referred to the input with the gain at 10 Hz, all
       devices of both contenders and the rest counted.
     - noise bench (benches/noise.sp, project row noise, at most 0.5% of
       20 nA) at every corner, with its largest contributors and the totals
       by device type printed.
   * - 26
     - The clean-clone CI of the signed-off circuit took 331 CPU-minutes on
       one machine, past the 120-minute limit of CI on two cores, and the
       drawn blocks, the macro and the mode add benches.
     - serious
     - The resolution searches are secant steps on the logit of the cell's
       share from shared operating points, the DAC bits of all cells are
       read in four operating points with every DAC held at the winner's
       v_i, the mirror gains come from the searches' ac analyses, the
       placement transient takes 60 us windows with a 4 us step limit, the
       reset transient 12 us, and the ripple bench starts from its
       operating point with a 5 us reference. The whole-circuit transient
       decks use KLU, the core's selection transient 100 ns steps, the
       stability step 50 ns steps and the function bench 2 us steps. No
       row, sample or corner was dropped. The CI of 387854b took 75.1
       CPU-minutes against 144.0 for 193c83e on one machine (52%), 12
       minutes on 8 cores. A resolution run still takes 48% of the
       signed-off one against the 40% planned, which stands in
       signoff/pending (resolution_run_time) with its three recorded
       attempts. With the lateral mode drawn the CI takes 65.6 to 73.3% of
       193c83e in three pairs, and 75.8% with the macro's configuration
       added, past the budget of two thirds, with the
       function bench on the default solver and three attempts on the
       resolution bench recorded; it stands in signoff/pending
       (ci_budget).
     - .ci/run prints its CPU-minutes; side-by-side runs of the resolution
       and ripple benches against the signed-off commit (README, CI time).
   * - 27
     - No leaf extraction holds the wire between each DAC and its v_i, so
       the selection row never sees it; with 12.8 fF of core wiring and up
       to 10 fF more the selection time at ss_cold would reach 19 to 21 us.
     - moderate
     - The DAC's switches sit at its v_i end (1.55 fF of DAC wiring on v_i,
       extracted), and the selection time fell to 10.6 us at ss_cold with
       the 40 nA tail. The macro is assembled and extracted whole: its
       C(v_i) is 18.4 to 26.7 fF and its selection time 12.2 to 13.3 us.
       The inner cells' DAC and wire add 12.7 to 13.9 fF, more than the
       10 fF planned, which stands in signoff/pending (macro_dac_wire).
     - dac bench (c_v_i_ff printed); signoff/jerwin_macro.toml:
       macro_selection and macro_vi_capacitance at every corner.
   * - 28
     - With the seven other inputs dark, the extracted circuit peaked 3.9
       to 8.9 dB and a 2% input step overshot 12 to 27% on v_c, at every
       corner, because no close loser shares the tail and loads v_c.
     - serious
     - A 40 nA tail, twice the largest input, with the threshold units, the
       iwin copy and the cascode line following it, and M1 at half its area
       (two 2 um by 4 um fingers), which removes most of C(v_c).
     - stability bench (row stability) at 20 and 40 nA with the others at
       98% and dark, at every corner: 0 dB on the extracted blocks;
       selection, ripple, hysteresis and resolution rows rerun.
   * - 29
     - With the faster time constants of the 40 nA tail the model never
       handed the flag over, because it stopped advancing while a
       challenger's takeover charge still grew.
     - moderate
     - A charging challenger keeps the model awake.
     - model bench (row model_agreement) at typical, and the resolution
       bench, which runs jerwin_cal around the model at every corner.
   * - 30
     - In an even background the spread feedback does not favour a
       neighbour, because the neighbour's own input reaches the holder as
       much as the holder's feedback reaches the neighbour. A neighbour
       still needs about the lead of the hysteresis, and the second cell
       from an end, whose ghost copies its input, needs less.
     - moderate
     - None in the circuit. The end cell, which its ghost drains, needs
       the larger lead, so a neighbour yields before a cell at the far end.
       The second cell's smaller lead is listed as unmet.
     - neighbour bench at every corner, extracted: rows
       excitation_lead_order (end cell) and the printed interior_gap_pct
       (cell 6); signoff/pending, item excitation_second_cell_order.
