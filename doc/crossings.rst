Crossings of the corner ranges
==============================

The signed-off corners pair slow devices with low supply and cold, and fast
devices with high supply and hot. The shortest bench of each block was also
run once at the crossings that the specification's ranges allow, with the
WTA core, the trim DACs, the comparators and the bias generator of commit
af83eb3 drawn and extracted. The corners are in
records/records.toml, and every figure below comes from one run of
``make -j 5 crossings``, which runs

``signoff sim records/records.toml startup stability selection handover hysteresis --corner CORNER -j 1``

for each corner. The stability bench ran with the winner at 20 nA and the
others 2% below, and the
sf and fs corners use typical resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - corner
     - process, supply, temperature, passives
     - start-up, us
     - peaking, dB
     - selection, us
     - handover errors, time in us
     - hysteresis, %
   * - ss_high_supply
     - ss, 1.98 V, 0 C, high
     - 0.84
     - 0
     - 10.5, 10.8
     - 0, 8.7
     - 27.2, 27.3
   * - ff_low_supply
     - ff, 1.62 V, 70 C, low
     - -0.31
     - 0
     - 9.3, 9.6
     - 0, 9.2
     - 26.9, 27.0
   * - sf_low_supply
     - sf, 1.62 V, 70 C, typical
     - 0.24
     - 0
     - 9.5, 9.8
     - 0, 9.9
     - 26.9, 27.0
   * - fs_low_supply
     - fs, 1.62 V, 70 C, typical
     - 0.59
     - 0
     - 10.1, 10.4
     - 0, 7.1
     - 27.1, 27.1
   * - ss_fast_passives
     - ss, 1.62 V, 0 C, low
     - 0.79
     - 0
     - 9.7, 10.0
     - 0, 5.2
     - 26.6, 26.6
   * - ff_slow_passives
     - ff, 1.98 V, 70 C, high
     - -0.11
     - 0
     - 10.2, 10.4
     - 0, 14.3
     - 27.6, 27.7

Every block works at every crossing and every figure meets its row's limit
(start-up 100 us, peaking 2.3 dB, selection 20 us, handover without error,
hysteresis 10 to 40%). The slowest selection, 10.8 us, is at ss with the
high supply. A negative start-up time means that the strongest input was
flagged alone before the supply reached 90%. No block needed mending, so no
crossing became a row. The resolution, ripple and function benches were not
run at the crossings.
