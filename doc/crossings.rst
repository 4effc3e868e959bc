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

Lateral excitation at the crossings
-----------------------------------

The excitation bench, which takes the operating points of the mode in one
session, was run once at the same crossings with the blocks of commit
295429d drawn and extracted, by ``make excitation-crossings``.

.. list-table::
   :header-rows: 1

   * - corner
     - first neighbour's share at 01, 10 and 11
     - region errors
   * - ss_high_supply
     - 0.181, 0.282, 0.410
     - 0
   * - ff_low_supply
     - 0.170, 0.264, 0.382
     - 0
   * - sf_low_supply
     - 0.169, 0.262, 0.379
     - 0
   * - fs_low_supply
     - 0.173, 0.267, 0.386
     - 0
   * - ss_fast_passives
     - 0.175, 0.271, 0.393
     - 0
   * - ff_slow_passives
     - 0.175, 0.272, 0.396
     - 0

Every share lies within 30% of the unbounded line's 0.172, 0.268 and
0.382, and the region case flags the isolated cell alone with the mode off
and one cell of the pair alone at 11 in every placement. The neighbour
and stability benches of the mode were not run at the crossings.
