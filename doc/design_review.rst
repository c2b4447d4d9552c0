Design review
=============

The plan was reviewed before design work by readers who had no part in it.
They worked cases by hand and ran no simulation. A second reading of the
plan added cases 16 to 20. The table keeps each finding with its severity,
the fix and the test or run that covers it. A run named "stage 2" or
"stage 3" does not exist yet, and its row in ``signoff/pending`` says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - A resistor-biased tank with MIM capacitance spreads 1.87:1 at a
       fixed code, wider than the code range.
     - serious
     - No MIM in the tank. The capacitance is device capacitance, which
       follows tox against the resistor.
     - The fixed-code spread over corners and crossings comes with
       stage 2 (``trim`` bench, pending).
   * - 2
     - Both injectors driven at 2f put the divide-by-2 product in common
       mode.
     - serious
     - Divide-by-2 biases only the inj_p injector.
     - ``make core`` (core sweep at tt) and the ``whole`` bench.
   * - 3
     - The gyrator cannot carry the swing, and a tail-less pair latches.
     - serious
     - The negm pair has a tail. Its share stays below the G2 tail at
       code 0.
     - ``make core`` prints the lock range and the tank swing at tt. The
       swing and tail margin at every corner come with stage 2.
   * - 4
     - The toggle flip-flop misses edges above about 1 GHz and the search
       runs away.
     - serious
     - dfxtp_1 with an inverter from Q to D, a floor window and a
       monotonic check in the search.
     - ``tff`` bench (1.10 GHz at ss_cold and ss_hot), and the logic bench's
       missed-edge cases.
   * - 5
     - A binary counter misses 1.5 ns at the slow corner.
     - serious
     - Johnson low stage and a 14-bit upper counter on a derived clock.
     - Flow slack rows, stage 3 (pending).
   * - 6
     - A 3% half-width cannot acquire within 80 ns.
     - moderate
     - A 4.5% minimum half-width in both ratios.
     - ``make core`` for the half-width at tt. ``acquire2`` and
       ``acquire3`` come with the lock benches (pending).
   * - 7
     - The injectors take no DC with injection off, so the trimmed point
       moves at hand-over.
     - moderate
     - A dummy pair of injector units carries current while inj_en is low,
       and a reservoir on v_inj recharges the injector gates in about 1 ns.
     - ``make core`` trims with the dummy on and locks with the injector on.
   * - 8
     - W = 4 cannot trim finely enough for divide-by-3.
     - moderate
     - The whole run is divide-by-2 at 1.80 GHz.
     - ``whole`` bench (``divide_tt``).
   * - 9
     - CI time was undercounted.
     - serious
     - A run table with measured times.
     - The README's CI timing.
   * - 10
     - The counter's clock was missing from the power table.
     - moderate
     - Clock gating by a kit cell.
     - ``power`` row, pending. The ``whole`` bench prints the locked power
       of the analog blocks.
   * - 11
     - A switched-capacitor bias resistor is unstable and slow.
     - serious
     - Dropped. The bias keeps its res_high_po resistor.
     - ``startup`` bench, which also prints the settling time.
   * - 12
     - A 1.40:1 code range misses band, spread and margin.
     - serious
     - At least 1.75:1 in each ratio.
     - ``trim`` bench, stage 2 (pending).
   * - 13
     - A fixed negm tail beats a scaled-down G2 tail.
     - serious
     - The DAC current is the same in both ratios. The negm tail is a fixed
       line that stays below the G2 tail at code 0.
     - ``make core``. The margin at every corner comes with stage 2.
   * - 14
     - Too little 2f swing at cs for divide-by-3.
     - serious
     - Tank swing set for divide-by-3 first. The half-width at tt came out
       above 10%.
     - ``make core RATIO=3`` prints the tank swing and the 2f swing at cs.
       ``lock3`` locks all nine points at tt and is pending for the
       other corners.
   * - 15
     - The dummy carries the no-LO current, not the current under the LO.
     - serious
     - The dummy is sized for the frequency at hand-over, not only for the
       current.
     - ``make core`` (hand-over shift).
   * - 16
     - The lock, acquisition and power rows can pass on the schematic while
       the drawn core is never judged.
     - serious
     - A configuration of kind analog for ilfd_core once it is drawn.
     - Stage 2. The layout and its configuration are pending.
   * - 17
     - Three starting phases cannot show the worst acquisition.
     - serious
     - The lock detector fits Adler's equation to each record and reports
       the worst of 360 starting phases.
     - ``tests/test_lockdet.py`` (47 ns and 56 ns cases of the budget).
   * - 18
     - The bias starts on a supply ramp in the bench but from osc_en in use.
     - moderate
     - The startup bench also toggles osc_en twice with vdd steady. The
       settling time measured up to 338 ns at the ss corners, so the settle
       wait is 24 reference cycles (480 ns at 50 MHz).
     - ``startup`` bench at every corner, ``startup_cut`` fault.
   * - 19
     - A 6-bit range cannot cover the passive crossings with steps below
       1.65%.
     - serious
     - Still open. The frequency now goes nearly as i_dac, so a 1.75:1
       range needs I0 of 84 units and the first step is about 1.4%.
     - The crossings run, stage 2 (pending).
   * - 20
     - A long verify window reads a locked divider as an error when the
       reference is 40 ppm off.
     - moderate
     - The verify accepts 2 + (target >> 13) counts.
     - Logic bench case with a reference 100 ppm slow at W = 2048.
