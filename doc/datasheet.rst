jerwin datasheet
================

jerwin selects the strongest of eight sensor currents near 20 nA and raises
its flag. Each input is copied into a Lazzaro winner-take-all cell by a
cascoded PMOS mirror behind an NMOS common-gate stage, so the sensor pin
rests near 0.42 V and its capacitance stays off the mirror gate. The cells
share a 10 nA tail on v_c. The winner's M2 carries the tail, a 3x copy of
it is compared with a 10 nA sink to give the flag, and a 1x copy goes to
iwin. While hyst_en is high the flagged cell also receives 5 nA of
excitatory feedback, so the holder yields only to a challenger about 31%
stronger (hysteresis bench at typical, in the signoff run of ``make test``).

Every cell has a 4-bit trim DAC that sinks about 0.41 nA per LSB (2% of
20 nA, referred to the pin) from its input node. The codes come from a
start-up calibration by jerwin_cal. While cal is high each mirror takes a copy of iref in place of
its pin, the network is reset while the clock is low and decides while it
is high, and the winner's code is raised by one. After eight successive
distinct winners cal falls and done rises.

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

Characteristics
---------------

From the same signoff run as the table in the README, on the extracted WTA
core with the other blocks schematic. LSB, sink spread and calibration
level come from the resolution bench's report of each sample.

.. list-table::
   :header-rows: 1

   * - parameter
     - typical
     - worst over corners
     - limit
   * - challenger lead at which the holder yields
     - 30.9 to 31.1%
     - 30.6 to 31.6%
     - 10 to 40%
   * - selection time, 20 and 30 nA swapped
     - 15.1 us
     - 15.5 us
     - 20 us
   * - peaking of the winner loop, 20 and 40 nA
     - 0 dB
     - 0 dB
     - 2.3 dB
   * - lead needed after trim
     - 1.09 to 2.57%
     - 2.59%
     - 4%
   * - lead needed untrimmed
     - 4.41 to 9.60%
     - 10.49%
     - 10%, stretch
   * - winner current move, 50 mV ripple
     - 1.29%
     - 1.81%
     - 10%
   * - start-up to one correct flag
     - 20.6 us
     - 27.7 us
     - 100 us
   * - supply current, inputs at 20 nA
     - 0.629 uA
     - typical only
     - 2 uA
   * - calibration clocks
     - 13 to 26
     - 34
     - 160
   * - residual spread after calibration
     - 0.96 to 2.66%
     - 2.66%
     - 3%
   * - mean LSB at the pin, per sample
     - 1.96 to 2.11% of 20 nA
     - 1.92 to 2.11%
     -
   * - reference sink spread, peak to peak
     - 0.19 to 0.33%
     - 0.35%
     -
   * - calibration level over operating level
     - 0.999 to 1.002
     - 0.995 to 1.006
     -
   * - flags' fall after wta_rst rises
     - 8.5 to 9.9 us
     - 8.4 to 9.9 us
     -
   * - wiring capacitance of v_i, extracted
     - 11.1 to 12.8 fF
     -
     - 30 fF
   * - wiring capacitance of v_c, extracted
     - 108.8 fF
     -
     -

Offsets before and after trim
-----------------------------

Switch points of one mismatch sample (typical corner, sample 1 of the
resolution bench in the same signoff run). A switch point is the extra
input, in percent of 20 nA, that a cell needs to take the flag from the
other seven at 20 nA. It is negative for the cell that wins untrimmed.

.. list-table::
   :header-rows: 1

   * - cell
     - before trim, %
     - code
     - after trim, %
   * - 0
     - 2.84
     - 2
     - 2.16
   * - 1
     - 0.65
     - 3
     - 2.36
   * - 2
     - 4.61
     - 1
     - 1.94
   * - 3
     - -0.92
     - 3
     - 1.04
   * - 4
     - 1.67
     - 2
     - 1.04
   * - 5
     - 0.85
     - 2
     - 0.31
   * - 6
     - 2.70
     - 1
     - -0.39
   * - 7
     - 1.20
     - 2
     - 0.55

Modes
-----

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

Calibration logic
-----------------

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
     - winner flags
   * - hyst_req
     - in
     - 1
     - hysteresis wanted in normal mode
   * - code
     - out
     - 32
     - four bits a cell, cell i at [4i+3:4i]
   * - cal, wta_rst, thr_low, hyst_en
     - out
     - 1 each
     - network controls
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

A decision with several flags counts as the lowest index. A decision with
no flag raises nothing and sets thr_low for the next one, because three or
more tied cells share the tail below the I_b/3 threshold.

Hysteresis against the holder's level
-------------------------------------

The feedback is a fixed 5 nA unit of the bias master, so the lead at which
the holder yields depends on the holder's level. Every current of the IP
scales with ibias, so a system that moves its operating level should move
ibias with it. The figures below come from ``make hysteresis-levels`` at
typical, on the extracted core. Each is the mean of the two orders of the
bench, which agree within 0.2%.

.. list-table::
   :header-rows: 1

   * - holder level
     - ibias 20 nA
     - ibias at the holder level
   * - 10 nA
     - 58.8%
     - 35.8%
   * - 20 nA
     - 31.0%
     - 31.0%
   * - 40 nA
     - 16.8%
     - 28.3%

Calibration level
-----------------

The reference sinks copy iref, and the DAC removes a fixed current, so a
trim set at the iref level acts by a different share at the sensors' level.
iref must therefore match the current that the sensors draw through their
mirrors at the operating level, pin loads included. In the bench each
20 nA sensor draws 20.4 nA with its 1 GOhm pin load, and the iref pin load
takes about 1 nA, so the bench's iref source gives 21.4 nA. A source of
20 nA would put calibration at 0.93 of the operating level, and the
worst residual spread over the mismatch run would reach 3.07%. The
calibration model takes the measured ratio from each sample's resolution
run.

Limitations
-----------

The DAC line carries about 30 pF of unit gates on 5 nA. By that estimate it
needs about 2 ms after power-up to settle, and calibration must not start
before then. This has not been simulated yet.

The WTA core is drawn and extracted (capacitance only). The bias
generator, trim DACs and comparators stay schematic, with junction areas
and estimated wire loads.
