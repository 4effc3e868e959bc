Crossings of the corner ranges
==============================

The signed-off corners pair slow devices with low supply and cold, and fast
devices with high supply and hot. The shortest bench of each block was also
run once at the crossings that the specification's ranges allow, on the
extracted WTA core with the other blocks schematic. The corners are in
records/records.toml, and every figure below comes from one run of
``make -j 6 crossings``, which runs

``signoff sim records/records.toml startup stability selection handover hysteresis --corner CORNER -j 1``

for each corner. The stability bench ran with the winner at 20 nA, and the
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
     - 23.6
     - 0
     - 16.1, 16.2
     - 0, 11.3
     - 31.2, 31.3
   * - ff_low_supply
     - ff, 1.62 V, 70 C, low
     - 18.0
     - 0
     - 13.2, 14.1
     - 0, 10.9
     - 30.8, 30.9
   * - sf_low_supply
     - sf, 1.62 V, 70 C, typical
     - 21.6
     - 0
     - 13.8, 14.7
     - 0, 11.7
     - 30.9, 31.1
   * - fs_low_supply
     - fs, 1.62 V, 70 C, typical
     - 22.1
     - 0
     - 14.8, 15.0
     - 0, 10.8
     - 31.1, 31.3
   * - ss_fast_passives
     - ss, 1.62 V, 0 C, low
     - 21.8
     - 0
     - 14.2, 14.3
     - 0, 8.4
     - 30.2, 30.3
   * - ff_slow_passives
     - ff, 1.98 V, 70 C, high
     - 18.0
     - 0
     - 15.8, 16.1
     - 0, 14.5
     - 31.9, 32.0

Every block works at every crossing and every figure meets its row's limit
(start-up 100 us, peaking 2.3 dB, selection 20 us, handover without error,
hysteresis 10 to 40%). The slowest selection, 16.2 us, is at ss with the
high supply. No block needed mending, so no crossing became a row. The
resolution, ripple and function benches were not run at the crossings.
