Design review
=============

The plan was reviewed before design work by readers who had no part in it.
They worked cases by hand and ran no simulation. A second reading of the
plan added cases S1 to S5. Findings 16 to 27 came from simulating the
typical build over corners and from one more reading of the revised plan,
and have a table of their own below. Findings 28 to 43 came from a review
of the corners and the drawn core, with simulations of the landed design,
and from one more reading of the revised plan. Each row keeps the finding
with its severity, the fix and the test or run that covers it. Where the
covering bench is not built yet, its row in ``signoff/pending`` says so.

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
     - The trim bench's band ends at every corner (code_range) and
       ``make corners`` at the crossings.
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
     - flow_slack_slow and flow_slack_fast (``flow`` bench).
   * - 6
     - A 3% half-width cannot acquire within 80 ns.
     - moderate
     - A 4.5% minimum half-width in both ratios.
     - ``make core`` for the half-width at tt, and acquire2 and
       acquire3 at every corner.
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
     - ``power`` row. The ``whole`` bench prints the locked power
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
     - code_range (``trim`` bench) at every corner.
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
       ``lock3`` locks all nine points at every corner.
   * - 15
     - The dummy carries the no-LO current, not the current under the LO.
     - serious
     - The dummy is sized for the frequency at hand-over, not only for the
       current.
     - ``make core`` (hand-over shift).
   * - S1
     - The lock, acquisition and power rows can pass on the schematic while
       the drawn core is never judged.
     - serious
     - ilfd_core is drawn by ``layout/ilfd_core.py`` and has its own
       configuration of kind analog. The lock, power and duty benches
       simulate its extracted netlist.
     - ``signoff run signoff/ilfd_core.toml`` (DRC, LVS, extraction, the
       core_swing row and the planted layout fault).
   * - S2
     - Three starting phases cannot show the worst acquisition.
     - serious
     - The lock detector fits Adler's equation to each record and reports
       the worst of 360 starting phases.
     - ``tests/test_lockdet.py`` (47 ns and 56 ns cases of the budget).
   * - S3
     - The bias starts on a supply ramp in the bench but from osc_en in use.
     - moderate
     - The startup bench also toggles osc_en twice with vdd steady. The
       settling time measured up to 338 ns at the ss corners, so the settle
       wait is 24 reference cycles (480 ns at 50 MHz).
     - ``startup`` bench at every corner, ``startup_cut`` fault.
   * - S4
     - A 6-bit range cannot cover the passive crossings with steps below
       1.65%.
     - serious
     - The band bit (finding 16 below) adds 1.38 to 1.5 of reach, so the
       DAC keeps its 1.735:1 range and 1.17% largest step.
     - ``make corners`` prints both bands' ends at every corner and
       crossing, and code_range judges the trim bench's law at every
       corner.
   * - S5
     - A long verify window reads a locked divider as an error when the
       reference is 40 ppm off.
     - moderate
     - The verify accepts 2 + (target >> 13) counts.
     - Logic bench case with a reference 100 ppm slow at W = 2048.

Findings from simulation and the revised plan
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 16
     - The code range cannot cover the spread of 0.85 to 1.32 at code 32.
     - serious
     - A band bit switches a MOS capacitance on xp/xn (one part in both
       ratios, one more in divide-by-3). The search picks the band from the
       floor count at code 0.
     - ``make corners`` (both bands' ends at every corner and crossing),
       lock2 and lock3 at every corner, the logic bench's band cases.
   * - 17
     - v_tar, an I R product, falls to 0.87 V at ss_cold and divide-by-3
       stops.
     - serious
     - The TAR and a MIM sit in series from cs to vss and carry no DC. A
       diode replica from v_tar to cs, fed 5 uA, sets the TAR's V_GS.
     - ``make corners``: divide-by-3 oscillates at every corner and
       crossing. lock3 at ss_cold.
   * - 18
     - Divide-by-3 trims but does not lock at ff, 1.71 V, 105 C.
     - serious
     - Not reproduced on the new core: with the TAR out of the DC path and
       the source hand-over, divide-by-3 locks the target and +/-0.8% at
       1.80 GHz at this crossing and at the other three.
     - ``make crossings`` (lock bench and each block's shortest bench at the
       four crossings) and ``make corners`` (swing, 2f at cs, R_TAR, shift
       and half-width there), recorded in the design notes, Crossings.
   * - 19
     - The hand-over shift of -2.78% eats the divide-by-3 lock range.
     - serious
     - Each side's injector is three half-width devices: A (the side's LO
       phase, always on), B (the other phase, on while the search runs) and
       C (the side's phase, on with injection). A and B draw the injector's
       mean current without injecting; hand-over swaps the source switches
       of B and C, so the mean current follows the injector's, no gate is
       charged, and only one half device's mismatch moves it (design notes,
       Duty sample without lock). The locked
       band's centre is 0.5 to 1% from the trimmed frequency with W = 2
       injectors and 1.4 to 1.7% below it with W = 3, where the half-width
       is 5 to 6.6% (design notes, Hand-over shift, Injector width).
     - ``benches/lockrange.py``; ``make corners`` prints shift and
       half-width at 1.80 GHz per corner and crossing; lock2 and lock3 at
       every corner.
   * - 20
     - The acquisition figure falls back to one phase.
     - serious
     - The Adler fit starts from the end of the hand-over transient, on
       records that start a quarter cycle or more from lock; a target with
       no such record runs one again from half a cycle away, and its fit
       carries to the target's other points. Where none holds, eight LO
       phases with bisection, up to a run cap. A point left without a worst
       case leaves acquire_ns unprinted. Not closed: locking in 2 to 8
       output cycles does not follow Adler's first-order equation (design
       notes, Acquisition figure).
     - lock2 and lock3 (adler_fits, target_fits, far_start_fits,
       phase_sampled, unresolved), ``tests/test_lock_phases.py``.
   * - 21
     - I0 and the DAC units differ in length.
     - moderate
     - I0 is 84 copies of the bits' unit (W = 1, L = 4).
     - ``dac`` bench: range 1.735 at tt and 1.736 at ss_cold.
   * - 22
     - CI takes 42 to 45 minutes and would not land on 2 cores.
     - serious
     - A bracketing search, shorter records, a 30 ps lock step.
     - The README's CPU table from the final CI run.
   * - 23
     - A DC-biased dummy cannot hold the shift to 0.5% over temperature.
     - serious
     - Confirmed: the DC dummies moved the locked band by +3% at -40 C and
       -3% at 105 C. Replaced by LO-driven dummies (finding 19).
     - lockrange at 1.80 GHz before and after (design notes); lock2 and
       lock3 at every corner.
   * - 24
     - Four LO phases under-report the worst acquisition.
     - serious
     - Eight phases at the slowest outer point, the slowest bisected where the
       eight-phase worst reaches 17 ns.
     - ``tests/test_lock_phases.py`` (synthetic Adler traces at the lock
       detector's own tolerance).
   * - 25
     - The CPU budget does not close as first allocated.
     - serious
     - 100 ns of the top measured first (15 s at tt, 20 s with the 84-unit
       I0, about 40 s with the extracted core on a loaded machine), then the
       levers of finding 22.
     - The README's CPU table.
   * - 26
     - A code change kicks the shared gate line.
     - moderate
     - The units always conduct and are steered between i_dac and a dump
       diode.
     - ``dac_step`` bench: the MSB settles to 0.1% in 1.0 ns (tt) and
       2.6 ns (ss_cold), i_neg moves by 0.06%.
   * - 27
     - ready is set without lock at W = 256.
     - moderate
     - A second verify window at the neighbouring code.
     - Logic bench: dead-injection cases and sweeps end in error.

   * - 28
     - The counter chain miscounts above about 1.04 GHz at ss_cold, where the
       search's first trials land.
     - serious
     - The search starts below a code predicted from the floor count and steps up
       by 4 codes, so it visits no code much above the target (choice of
       the trim search, design notes). The buffer was made faster so that
       the chain follows 10% above the highest frequency that the search
       visits (design notes, Buffer).
     - Logic bench cases of a chain that reads 5 to 20% low above 1.05 times the
       target. lock2 and lock3 at every corner with the product's rule.
       The buf and tff benches and ``make corners`` print the highest
       frequency that out_p and clk_half follow.
   * - 29
     - The lock benches do not use the product's search.
     - serious
     - ``ilfd/search.py`` follows ilfd_trim's rule step for step, and the lock
       benches use it on clk_half counts over a stated window of 256
       cycles at 32 MHz.
     - lock2, lock3, duty and power at every corner they run, which print the
       codes they visit. ``tests/test_search_rtl.py`` runs the Python rule
       and the SystemVerilog search in Icarus on the same tables of
       counts.
   * - 30
     - The trim is valid only with the LO on at its operating level.
     - serious
     - The trim procedure says that the LO must be present at its operating level
       during the search.
     - ``make checks`` (lo_off case): a search with the LO off at tt locked 3 of
       9 points in divide-by-2 and 0 of 9 in divide-by-3 (design notes).
       The datasheet's curve of trimmed frequency against LO level
       (``make curves``).
   * - 31
     - The hand-over injector halves B and C are drawn apart.
     - moderate
     - A, B and C of both sides and their source switches share one
       island, swB B A swA swC C C swC swA A B swB on each side, with a
       dummy at each end (design notes, The hand-drawn core).
     - The extracted hand-over shift in ``make corners`` and the mismatch runs of
       finding 32, on the redrawn core: not yet run on it (signoff/pending,
       recorded_runs).
   * - 32
     - Lock under mismatch is measured only at the centre.
     - moderate
     - ``make lock-mismatch``: divide-by-2 at 1.90 GHz +/-2% and divide-by-3
       at 1.80 GHz +/-0.8% over 20 seeds at tt, with each seed's own
       search.
     - That make target, on the redrawn core: ``make lock-mismatch`` exists
       (commit 4f3ca59 on the old core) and has not run on the redrawn one.
   * - 33
     - Acquisition has no figure.
     - serious
     - The worst over eight LO phases at the slowest outer point of each ratio,
       with the guard of finding 39.
     - acquire2 and acquire3 at every corner.
   * - 34
     - The start-up wait has 3 ns of margin.
     - moderate
     - The first wait is 48 reference cycles, twice the worst measured settling
       of 477 ns at 50 MHz.
     - startup bench at every corner. Logic bench case of a bias that starts 20
       ns before the floor window opens.
   * - 35
     - The longest run starts last.
     - moderate
     - The divide_tt row comes first in the locked limits, so the whole run
       starts first.
     - The README's CPU table from the final CI run.
   * - 36
     - The buffer, flip-flop and core benches drive harder than the macro does.
     - moderate
     - The buf and tff benches drive at the smallest measured tank swing through
       the tank's output impedance with the next stage's load, and print
       the highest frequency followed.
     - buf and tff at every corner (``make blocks``) and at the crossings (``make
       crossings``).
   * - 37
     - Mismatch spreads the trimmed code wider than the code range's end margins.
     - serious
     - The DAC's span is widened to 1.96:1 (I0 of 64 units, largest step
       1.54% of i_dac), from a 20-seed measurement of the sigma at a fixed
       code. Most of the spread lies in the core, not in the DAC.
     - ``make code-range``: every band end reaches its target in each of 20
       seeds at its tightest corner, by 3.5 sigma or more (design notes,
       Code range under mismatch).
   * - 38
     - A count-prediction test cannot guard the search against a slow counter
       chain.
     - serious
     - No prediction test. The search starts two codes below the predicted code,
       steps up by at most 4 codes and bisects the last step, and the
       chain follows 10% above the highest frequency visited.
     - As finding 28.
   * - 39
     - The acquisition statistic can pass a divider that does not lock in 80 ns.
     - serious
     - Every phase record runs 80 ns plus 31 output cycles after inj_en, and
       a phase that does not lock fails the row. The guard is 17 ns, not
       27 ns, because at the detector's tolerance (0.4 rad of injection
       phase in divide-by-2, 0.6 rad in divide-by-3) eight phases read as
       little as 0.233 of the 360-phase worst.
     - acquire2 and acquire3, and ``tests/test_lock_phases.py`` (the
       eight-phase bound on synthetic Adler traces).
   * - 40
     - The CPU allocation does not close on the costs it quotes.
     - serious
     - Each search is one record that steps the code inside the transient and
       runs on into its centre lock point. The duty bench runs divide-by-2
       alone, its worst ratio.
     - The README's CPU table from the final CI run: 9,848 CPU-s and 25.4
       minutes on commit 0bf09ed, with the flow, inside the budget of 12,000
       CPU-s and 30 minutes.
   * - 41
     - The planted DAC fault as first planned cannot fail a trim row.
     - moderate
     - Bit 5's switch gate wired to code4, aimed at the trim bench, whose
       model fits a weight to each bit.
     - The dac_bit5_gate fault, caught by trim_residual.
   * - 42
     - The longer first wait moves ready past the end of the whole run.
     - moderate
     - The whole run stops 250 ns after ready, or at 3.25 us if ready never
       rises, and is judged from ready to its end.
     - divide_tt: ready at 2620 ns at tt, locked.
   * - 43
     - The flow's slow corner is not the slowest for the fastest clock.
     - moderate
     - The slow corner's clk_half period is the shortest that the search
       can meet at any corner, 1.808 ns (the band-0 floor of at most
       1005.5 MHz with the chain's 10%), less 8%: 1.664 ns. The datasheet
       states it.
     - flow_slack_slow.
   * - 44
     - The core's layout script routes every net through channels and spines
       of its own.
     - moderate
     - ``layout/ilfd_core.py`` places each device group about x = 0, p side
       on the left, and draws each route itself: cross-coupled quads for
       G2, G1 and the lvt pair, one common-centroid island for the
       injector halves and their switches, mirrored buses, MIMs over the
       side zones and the logic. It reads the schematic for device sizes
       only.
     - ``make pairs`` and the pair_wiring row of the core's configuration:
       outp/outn 0.32%, xp/xn 0.36%, gp/gn 0.32% apart (CI run of commit
       9c745e8). DRC, LVS and the planted layout fault in the same
       configuration.
   * - 45
     - The drawn core's wiring nearly doubles the tank capacitance.
     - serious
     - Redrawn (finding 44), then re-centred as a copy of the old design
       scaled to about 0.62 of its currents, with larger band and ratio
       capacitors. Power at tt fell from 1.61 to 1.46 mW, not to the 1.0
       mW aimed at: the buffer and the output drivers, which were not
       scaled, now draw most of it. Open: div3_lock and acquire3 at
       ss_cold, trim_residual at ff_cold and duty miss on the re-centred
       core (signoff/pending, design notes, Re-centring on the drawn core).
     - ``make freerun`` before and after (design notes, The hand-drawn
       core), and every row of the CI run of commit 9c745e8.
   * - 46
     - Corners, crossings and checks were not run again.
     - moderate
     - ``make crossings`` and ``make checks`` ran on commit 9c745e8 (design
       notes, Crossings and checks on the re-centred core); divide-by-3 at
       ff transistors with high passives at -40 C locks none of its points
       and is on signoff/pending. ``make corners`` ran on the same commit
       as far as the design notes record.
     - The three make targets on the final re-centred core.
   * - 47
     - The duty cycle sits 0.22 points inside its limit.
     - moderate
     - Open: on the re-centred core the duty row misses (43.91 to 46.72%),
       and 9 um output drivers split the samples into two groups rather
       than moving them together (design notes, Duty after the
       re-centring).
     - The duty row.
   * - 48
     - The model's agreement was measured on a tank whose Q is 0.69.
     - moderate
     - Measured again on the re-centred core: the agree bench found the
       transistors' lock band from -10.4% to beyond +12% at code 14 and
       stopped when the upper edge's bisection did not close (signoff run
       of commit c2788c7). No fourth attempt at the law was made.
     - model_agreement, open.
   * - 49
     - The duty miss was given from tt alone, read as the worst case.
     - minor
     - Documents now say the row ran only at tt and also fails, without
       mismatch, at ss_cold and ff_cold in divide-by-2.
     - The duty row, at tt only.
   * - 50
     - The search counted a tank that the LO held with injection off.
     - serious
     - While searching, the pair dumps to vdd and tail mirrors feed the
       outputs; sweeps run with the LO at 0 V.
     - Rows freerun2, freerun3, freerun_ends2, freerun_ends3.
