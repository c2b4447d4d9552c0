Design notes
============

Each note records a design failure met on the way, its cause and its fix,
and each figure names the run that made it. Runs named ``make core`` are
``benches/core_sweep.py`` at tt (core and buffer with ideal bias lines).
Runs named "core exploration" were made with throw-away decks of the same
core, outside the project, while the sizes were being chosen. Their
figures are kept here as the record of the choice and are not reproduced
by a committed bench.

Core
----

Tank common mode and tuning with code-scaled tails
   With both gyrator tails and the negm tail scaled by i_dac, the resistor
   loads carried a current that moved with the code. The tank common mode
   fell from 1.51 V at code 0 to 1.15 V at code 63 (core exploration), the
   oscillator did not start at i_dac = 15 uA, and the frequency rose only
   as i_dac to the power 0.26. The cause was the amplitude: it grew with
   the negm current and compressed the gyrator, whose effective gm then
   went as tail current over amplitude. The negm tail now mirrors a fixed
   line, i_neg, from the bias block, so the amplitude stays nearly constant
   and the gyrator, run in moderate inversion (W = 8 um), tunes as i_dac to
   about 1.2. The code range 1.75:1 then needs I0 of 84 units, and the
   first step is about 1.4%. This changes the plan, whose negm tail was a
   fraction of i_dac. The pair's share of i_neg (about 104 uA at tt) stays
   below the G2 tail at code 0 (126 uA), so the tank still cannot latch.

Injector bias replica above the supply
   The first replica (W = 0.42 um, L = 1 um at 5 uA) put v_inj 1.84 V
   above ground, past what the bias block's PMOS source can deliver. The
   replica is now an injector unit, so v_inj sits one V_GS above cs.

Injector too wide
   With W = 6 um injectors the 2f current dominated the tank and the
   oscillation at f collapsed (core exploration). W = 2 um keeps the
   divide-by-2 half-width above 8% at tt.

Divide-by-3 injectors starve the pair
   In divide-by-3 both injectors carry about 30 uA each under the LO, out
   of the same tail as the pair. The pair current fell to 23 uA a device
   and the oscillation stopped. The negm tail adds 8 units (44 uA at tt)
   when div3_q is high.

Hand-over shift
   Under a 300 mV LO the injector moved the free-running frequency up by
   about 18% at tt, more than its mean current alone explains (core
   exploration). The dummy pair is therefore sized for the frequency at
   hand-over rather than for the current: 5 units on the p side for
   divide-by-2, and 6 on each side for divide-by-3. Finding 15 of the
   design review asked for the current; the frequency is what the search
   trims.

Slow hand-over through the injector bias
   The first lock bench at tt locked every point but took about 55 ns,
   and the phase slipped about 7 cycles after inj_en rose. The cause was
   the gate bias: the 5 uA of v_inj had to recharge the 130 fF coupling MIM
   by 1.45 V, which takes about 40 ns, while the dummies were already off.
   Two fixes were tried and dropped. Keeping the gates biased with a source
   switch left the injector's source floating and injecting, so the
   oscillator locked to the LO during the search (the free-running runs
   read exactly 900.0 MHz at three currents). Tying source to gate when off
   made the device conduct from the biased gate into outp. The fix that
   was kept is a 1 pF reservoir from v_inj to cs and a 40 fF coupling MIM,
   so the gate recharges in about 1 ns with a 4% droop. The core sweep
   (``make core``) then acquired within 14 to 47 ns across -10% to +10% in
   divide-by-2.

Divide-by-3 ratio from amplitude, not capacitance
   The first divide-by-3 setting lowered the frequency mostly through the
   larger amplitude that the extra tail units gave. Under the LO the
   amplitude fell and the oscillator ran near f_in / 2, and locked there.
   The switched C_x was enlarged to about 170 fF, so the ratio shift now
   comes from capacitance.

Crossings of the tank output
   The differential tank voltage carries a 2f (divide-by-2) or 3f
   (divide-by-3) ripple from the injectors, large enough to add zero
   crossings. Lock is therefore judged on the buffer's CMOS output, never on
   the tank.

Plan changes
------------

The negm tail mirrors a fixed line (i_neg) instead of a fraction of i_dac,
the bias block gains that output, and the injector gates are recharged from
a reservoir. The reasons are in the notes above. The architecture's ports
are otherwise unchanged.

Bias
----

Parallel runs of one bench
   Two ``signoff sim`` runs of the same bench share one output folder, and
   the second stops with an error. Give each its own ``--out``.

Simulation time of the bias
   The first bias had a switch and a mirror for every 0.5 uA unit, about
   640 devices, and 100 ns of the analog top took 60 s of CPU. The fixed
   lines are now single wide devices and each DAC bit has one switch, which
   leaves 120 devices and 20 s. The wide devices carry less current per um
   than a 1 um unit (a 30 um diode against 30 units gave an LSB of 0.92 uA
   instead of 0.5 uA), so the DAC units are W = 1, L = 4 and I0 is one
   78 um device. The DAC bench then gives 38.0 to 66.7 uA, a 1.756:1 range
   with a largest step of 1.20% (``signoff sim signoff/ilfd.toml dac
   --corner tt``).

Settling of the constant-gm cell
   The first start-up device fed current into the ngate diode, so the
   4 pF pgate line slewed at about 15 uA and settled in 869 ns. The kick
   device now pulls pgate to vss and releases once ngate rises. With 10 uA
   branches the loop's positive feedback still gave 339 ns at ss_hot, so
   the branches run at 15 uA.

Settling against the search's wait
   After I0 grew to 84 units and the i_neg line was added, the startup
   bench measured 295 ns at tt and up to 338 ns at ss_cold and ss_hot
   (``signoff sim signoff/ilfd.toml startup``), beyond 16 reference cycles
   at 50 MHz (320 ns). The search now waits 24 reference cycles.

Floating unit sources
   DAC unit sources whose switch was off floated, were kicked above vdd and
   bled into i_dac. Each bit now has an NMOS that holds its source node at
   vss when the bit is off.

Buffer
------

No output at ss_cold
   A minimum first inverter swung only 0.54 to 1.06 V. The stages are now
   larger and the CML swing higher.

Duty cycle
   A plain second inverter did not share the first stage's threshold, which
   gave 52 to 55%. The second stage is a copy of the first with its foot
   held on. Mismatch at ss_cold gave a sigma of 1.5%, reduced to below 1%
   by 1.5 x stages.

Counter chain too slow in the macro
   At ss_cold the buffer's out_p stopped following the tank above about
   1.04 GHz and clk_half above about 1.07 GHz in the macro, while the
   flip-flop's own bench reached 1.6 GHz because it drove 400 mV from
   1 kohm with ideal lines. The buf and tff benches now drive 54 mV peak
   per side, the smallest tank swing measured (108 mV peak differential at
   ff, high passives, -40 C), through the tank's output impedance and into
   the next stage's load, and print the highest frequency that out_p and
   clk_half follow in 50 MHz steps. Two causes showed. The CML stage's pole
   sat near 0.7 GHz (50 uA into 12.5 kohm), and the self-biased inverters
   idled in weak inversion at ss_cold, because the standard thresholds add
   up to about the 1.71 V supply. On the buf bench at ss_cold (working-tree
   variants of commit 0c2fa8e) the CML stage at 100 uA alone reached
   1.00 GHz, the low-threshold nfets alone 1.05 GHz, and both together
   1.15 GHz, which 150 uA did not raise. Low-threshold pfets as well reached
   1.55 GHz (commit eb450c8), but the specification's device list has no low-threshold pfet,
   so they were not kept. The buffer now runs its CML stage at 100 uA into
   6.25 kohm with low-threshold nfets in the self-biased stages, for about
   60 uW more at tt (power bench, 1.604 mW against 1.543 mW). The chain
   must follow 10% above the highest frequency that the search visits, the
   larger of the band-0 floor and 1.05 times 950 MHz, which is 1.10 GHz at
   ss_cold, so the margin there is about 5%.

   On the final buffer (commit 95b34e9) the tff bench gave clk_half
   following to 1.2 GHz at ss_cold and to the top of its sweep, 2 GHz, at
   tt, ss_hot and ff_cold. The buf bench gave out_p following to 1.15 GHz at
   ss_cold, 1.75 GHz or more at ss_hot and 2 GHz at tt and ff_cold (the same
   stages with 150 uA), and at the crossings 1.3 GHz (ss, low passives,
   -40 C), 1.7 GHz (ss, low passives, 105 C) and 2 GHz at both fast
   crossings, with duty 47.7 to 49.2%. The edge skew at the crossing of ss
   transistors, low passives and -40 C was 20.6 ps, just over the 20 ps
   aim. The tff bench was not run at the crossings, and make corners was
   not run on this buffer.

Duty after the faster buffer
   The duty row over 20 mismatch samples gave 45.73 to 47.44% on the
   final buffer (CI run of commit 95b34e9), against 48.02 to 52.32% before,
   so it is met with 0.7 points to spare. The output drivers went from 3:1
   to 2.5:1 to centre the duty behind low-threshold pfet stages, which were
   then replaced by standard pfets, and the ratio was not re-centred for
   them. Re-centring the drivers is the next step, checked on the buf bench
   at the four corners and on the duty row.

Benches
-------

Whole-run waveform path
   The first whole run finished its 2.6 us transient and was then voided,
   because ``wrdata $SIGNOFF_DIR/whole.txt`` is not expanded inside
   ngspice's control block. The deck now writes ``whole.txt`` in its own run
   folder, which is where the post script reads it.

Search state lost between runs
   The first lock bench kept the search's code in ``let`` vectors, which
   each new ``tran`` plot hid, so the final line lost its frequency. The
   search now keeps its state in control-language variables.

Stopped oscillator read as a truncated waveform
   At ss_cold in divide-by-3 the output stopped 5 ns after injection, and
   the lock detector raised its truncation error, which voided the whole
   corner. The lock bench now counts a record that reaches its end with the
   output stopped as not locked.

Adler fit on hand-over transients
   At some points the phase trace after hand-over is no Adler trajectory
   (the fitted offset exceeds the fitted lock range), so no 360-phase worst
   case exists there. The first lock bench then took the measured
   acquisition from one phase. The bench now fits from the end of the
   hand-over transient and samples LO phases where the fit still fails
   (CPU time, below).

Whole run judged across the second verify window
   The search now verifies at the chosen code and then at its neighbour,
   so the whole run's output leaves lock during the second window. The
   first 2.3 us record ended inside that window (a run of the new
   logic on the older core: code 62, ready 0, locked 1). The record is
   now 2.75 us, lock is judged from the rise of ready, when the chosen
   code is restored, and a run in which ready never rises counts as not
   locked.

Initial conditions on the wrong nodes
   The ``.ic`` lines of the lock and corner benches named the tank nodes
   inside ilfd_core, which ngspice ignored with a warning, and the tank
   started from its own asymmetry. The lines were removed, which leaves the
   decks' results unchanged.

Search record settling
   The lock benches count each trial in one transient that steps the code
   between stops, rather than in a fresh record a trial. With 10 ns of
   settling after a code change and 8 clk_half cycles a window, the record
   disagreed with separate records by up to 1.6% at tt, and chose code 0
   instead of 1 for divide-by-2 at 1.70 GHz (``make checks``, record case).
   Records of 400 ns at fixed codes showed the cause. The LO, present with
   injection off, pulls the tank onto the target over a band of about 2.5%
   (codes 6 to 8 all count 3600 at 1.80 GHz), and after a code step the
   frequency overshoots and is pulled back over about 20 ns. Those records
   gave 3349 and 3400 counts at codes 0 and 1 at 1.70 GHz, against 3366
   and 3347 in the stepped record. The settling is now 25 ns and the window
   10 cycles. The same check then gave, at each visited code, counts within
   1.2% of the separate records (most within 0.2%), and the same code for
   five of the six targets. The sixth, divide-by-3 at 1.80 GHz, chose code
   8 against 9, where both counts lie within 0.2% of the target. At the
   codes where the two kinds of record differ, the long records side with
   the stepped one more often than not. Codes 6 and 8 at 1.80 GHz both
   count 3600 in 400 ns records, and code 7 between them counts 3600 in
   the stepped record against 3572 in its separate record (code 7 itself
   was not run for 400 ns).
   Both kinds of record are short against the product's 8 us window, so a
   count near the target can differ from the product's by a few tenths of
   a percent where the tank beats slowly against the LO.

Search with the LO off
   One recorded case (``make checks``, lo_off, tt, commit c987369) searched
   with the LO off and ran the lock points at that code with the LO on.
   The search chose codes 10, 16 and 22 in divide-by-2 at 1.70, 1.80 and
   1.90 GHz, against 1, 6 and 11 with the LO on, and codes 20, 26 and 31 in
   divide-by-3, against 5, 8 and 15. Only the +2% points locked in
   divide-by-2 (3 of 9), and no point locked in divide-by-3 at 0 and
   +/-2% (0 of 9). The LO must therefore be present at its operating level
   while the search runs, as the trim procedure says.

Corners and the drawn core
--------------------------

TAR out of the DC path
   The TAR carried the pair's tail current, so its drop set the tail's
   headroom and its gate had to be an I R product from ground, which fell
   to 0.87 V at ss_cold and stopped divide-by-3. Of the plan's two
   arrangements the TAR and a 1 pF MIM now sit in series from cs to vss,
   and the tail mirror is on cs. The TAR carries no DC, so its resistance
   depends on V_GS alone, and a diode replica from v_tar to cs, fed 5 uA
   by the bias, sets that V_GS. With the series arrangement divide-by-3
   oscillates at every corner and crossing (``make corners``). At ss_cold
   the replica needs 0.875 V, so v_tar reaches 1.675 V of the 1.71 V
   supply and its PMOS source leaves saturation (``signoff sim
   signoff/ilfd.toml startup --corner ss_cold``). The TAR is then nearly
   fully on there. R_TAR per corner is not printed yet.

Band capacitance
   The first band capacitance (about 120 fF on each inner node, plus 170 fF
   more in divide-by-3) lowered f by only 1.22 and 1.31, because even
   depleted the switched MOS capacitors add load. The band parts were
   enlarged and the fixed C_x part removed, which gave 1.38 to 1.5 in both
   ratios on the extracted core.

Frequency plan on the extracted core
   The drawn core carries about 35 to 40 fF of wiring on outp, outn, xp
   and xn, and 132 fF on cs. At tt band 0 code 63 fell from 1506 MHz on
   the schematic to 1145 MHz extracted in divide-by-2, and ss_hot reached
   only 853 MHz against the 978 MHz that 1.90 GHz needs with 3% margin.
   The tank's own MOS capacitors were removed, which gave 1333 MHz at tt
   and 990 MHz at ss_hot. A gyrator tail of four times i_dac instead of
   three raised f further but compressed the code range to 1.53:1, so it
   was not kept. Figures from throw-away decks of the analog top with the
   extracted core, 70 ns free-running.

DAC unit geometry
   A single wide I0 device does not track the units: at L = 2 a W = 4
   device carried a third of four W = 1 devices at the DAC's low current
   density, and a four-finger device (nf = 4) stops ngspice with a BSIM4
   parameter error in the kit's models. I0 is therefore 84 separate unit
   devices. That raised the CPU time of 100 ns of the analog top by 25%
   (31.6 to 39.6 CPU-s for two runs at tt). The units are steered between
   i_dac and a dump diode, so a code change forms or removes no channel:
   the ``dac_step`` bench shows the MSB step settling to 0.1% in 1.0 ns at
   tt and 2.6 ns at ss_cold, and i_neg moving by 0.06%.

Bias settling with the larger DAC
   The 84-unit I0 and the 20 uA injector line add gate area on pgate. In
   the first full run on the drawn core (``.ci/run`` on commit 307bc39) the
   startup bench measured 423 ns at tt, 476 ns at ss_cold, 457 ns at ss_hot
   and 369 ns at ff_cold, inside the 24 reference cycles (480 ns at 50 MHz)
   that the search waits, with only 4 ns to spare at ss_cold. Before the
   injector line was raised the same bench gave 398 and 449 ns at tt and
   ss_cold. The wait or the pgate line's slew must be given more margin
   before the next change that loads pgate.

Injection on the extracted core
   With the drawn core, divide-by-2 at tt locked only at -2% of 1.80 GHz
   and divide-by-3 at none of its points (lock2 and lock3 at tt, 1.80 GHz
   only). The injector gates carry 35 fF of wiring against a 40 fF
   coupling MIM, which halved the LO at the gate. The coupling MIMs are
   now 128 fF, after which every 1.80 GHz point locked at tt in both
   ratios, but in 70 to 124 ns, about the same at every offset. The cause
   is the reservoir on v_inj: two 128 fF gates take about a fifth of its
   charge at hand-over, and the 5 uA line took some 80 ns to refill it.
   The line is now 20 uA, with a replica four injectors wide so that v_inj
   keeps its level.

Hand-over shift of the DC-biased dummies
   ``benches/lockrange.py`` (search, then both edges of the locked band
   by bisection to 0.2%, lock within 80 ns) at 1.80 GHz on the extracted
   core of commit c2a7382 found divide-by-3 locked from -6.9% to between
   +2% and +4% of the target at tt, from +0.6% to above +5% at ss_cold,
   and from -6.9% to below +2% at ss_hot; divide-by-2 from -3.4% at tt and
   from -1.1% at ss_cold. The locked band moved by about +3% at -40 C
   and -3% at 105 C against the trimmed frequency, which is why only the
   +0.8% points locked in divide-by-3 at ss_cold. The cause is the one the
   plan named: an injector's mean current under the LO goes as K A^2 and
   follows mobility over temperature, while the dummy units carried a
   fixed DC current from v_inj. Each injector's dummy is now two devices of
   half its width, one gated by LO+ and one by LO-, coupled and biased as
   the injector, with both drains on the injector's own side, so that the
   mean current is the injector's at every corner and the LO's
   fundamental cancels between them. Removing the twelve DC units also
   removed their drain capacitance from outp and outn, which raised the
   frequency plan by 5 to 10%.

Hand-over at the gates
   With the new dummies switched as before, at their gates, every point
   took 45 to 66 ns to lock even at zero offset, at every corner
   (lockrange runs at 1.80 GHz, working tree). A record of divide-by-3 at
   ss_cold showed why: the injector gates charged from 0 V to v_inj
   (1.37 V there) from the 1 pF reservoir, v_inj drooped by 0.18 V and took
   about 50 ns to recover at 20 uA, and while the gates were low the
   output ran 10 to 20% slow, losing seven cycles of phase. Hand-over is
   now made at the sources: the gates of the injectors and of the dummies
   are always biased from v_inj and always see the LO, and inj_en swaps a
   source switch (W = 4, about 150 ohm) of each injector for that of its
   dummy. The same runs then locked in 0 to 16 ns at every offset, and the
   locked band's centre lay within 0.5 to 1% of the trimmed frequency in
   divide-by-2 (tt -4.8% to +3.8%, ss_cold -5.8% to +3.8%, ss_hot -3.1%
   to +3.2%, ff_cold -5.9% to above +2%) and divide-by-3 locked from -6.6%
   (tt), -8.1% (ss_cold), -4.4% (ss_hot) and below -10% (ff_cold) to
   +2% and above.

Frequency plan after the new dummies
   ``make corners`` (now ``benches/corners.py``) after the dummy change
   gave a divide-by-2 bottom margin of +1.0% at ff_cold and a divide-by-3
   top margin of +0.1% at ss_hot, against 3%. The band part of C_x grew
   from L = 2.6 to 2.85 um, a fixed 10 fF MOS capacitor went on each inner
   node, and the divide-by-3 part shrank from L = 3.4 to 2.7 um. With
   L = 2.85 for the divide-by-3 part the margins were +4.8% and +3.0%;
   the last step to 2.7 um raises divide-by-3 by about 1% more.

Injector width
   With the source hand-over and W = 2 injectors, lock2 missed one point
   at ss_hot (1.938 GHz, +2% of 1.90 GHz, after a trim to 946.9 MHz), where
   the locked band at 1.80 GHz had reached only +3.2% (lockrange,
   working tree). The injectors are now W = 3, their dummies W = 1.5 a
   device. At 1.90 GHz lockrange then found divide-by-2 locked from -6.4%
   to +3.6% at ss_hot (centre -1.4% from the trimmed frequency, half-width
   5.1%) and from -8.1% to +4.9% at tt (centre -1.7%, half-width 6.6%). The
   centre now lies below the trimmed frequency by more than the 0.5% that
   the plan aims at; this is the injection's own pull, not the hand-over,
   since it grew with the injector and not with the dummies, and the
   half-width grew more. lock2 then locked 9 of 9 points at every corner.
   The larger mean current of the injectors lowered the pair's share and
   the swing, which raised divide-by-3 by about 10%, so the fixed inner-node
   capacitor went to L = 0.9 um, the divide-by-3 part back to 3.05 um and
   the band part to 3.0 um; ``make corners`` then gave divide-by-2 margins
   of +9.8% (top, ss_hot) and +3.0% (bottom, ff_cold, before the band part
   grew from 2.85 to 3.0 um), and divide-by-3 margins of +5.6% (top,
   ss_hot) and +7.2% (bottom, ff_cold).

Acquisition figure
   Three ways were tried to give acquire2 and acquire3 a worst case over
   the LO phase, and none gives one for every point within the CPU budget.
   First (stage 2, commit 68edb37), Adler's equation fitted from the end of
   the hand-over transient held at few points, and four LO phase runs a
   bench left the rest without a worst case. Second, with the source
   hand-over the transient is gone, but every point now locks in 0 to
   16 ns from one phase, so most records start within a quarter cycle of
   lock and move too little for the fit. The lock bench therefore fits only
   records that start a quarter cycle or more from lock, runs the widest
   point of a target again from an LO phase half a cycle from lock where
   none does, and carries the lock range and centre fitted at a target's
   offsets to its other points (``adler_from_target``, tested on known
   laws). Third, with the W = 3 injectors the lock is faster still: in the
   lock2 run of four corners, records started 1.9 to 2.9 rad from lock
   locked in 3.2 to 6.4 ns, yet the fit's residual was 0.25 to 0.5 against
   the 0.2 it must meet, and on the records where it held it gave 7 to
   42 ns. Locking in two to eight output cycles is as fast as the tank's
   amplitude settles, which Adler's first-order equation leaves out, so the
   fit cannot describe it; cutting the fit's record after the lock (tried
   on the same records) moved the worst case by up to 25% and still failed
   the residual at most points. Eight LO phases with bisection at every
   point would take about 24 points by 7 runs by 20 CPU-s a corner, some
   13,000 CPU-s over the four corners, more than the whole budget. The rows
   stayed pending with the single-phase and half-cycle figures until the
   eight-phase figure below replaced the fits.

Acquisition guard on the detector's bound
   The acquisition figure is now the worst of eight LO phases at the outer
   point that locks slowest, with that point's own lock run as phase 0,
   and the slowest phase is bisected where the worst of the eight reaches
   a guard. The guard was first set at 27 ns, because eight phases read at
   least 0.34 of the 360-phase worst on Adler traces. That fraction holds
   only when acquisition ends within 0.1 rad of the injection phase, the
   tolerance of the lock-time budget. The figure is the lock detector's
   acquisition, whose 0.2 rad bound on the output phase is 0.4 rad of
   injection phase in divide-by-2 and 0.6 rad in divide-by-3. On synthetic
   Adler traces the detector's acquisition agrees with Adler's equation at
   those tolerances within 0.05 ns, and there eight phases read as little
   as 0.233 of the 360-phase worst in divide-by-2 (at 98% of the lock
   range) and 0.237 in divide-by-3 (at 95.6%), so a 27 ns worst over eight
   phases bounds the worst phase only at about 116 ns. The guard is
   therefore 17 ns against a fraction of 0.22, which bounds it at 77 ns
   (``tests/test_lock_phases.py``). Bisection stops after 18 runs of the
   point, and a phase that does not lock is printed as its record after
   inj_en, which fails the row. Every outer record runs 80 ns, 30 output
   cycles and one more cycle after inj_en.

   ``signoff sim signoff/ilfd.toml lock2|lock3 --corner X`` on commit
   d0ea7f5 (84-unit DAC, machine loaded by other runs) gave the figures
   below. No run needed bisection and every phase locked.

   ===== ======= =========== ========== =========== =================
   bench corner  acquire, ns point, GHz worst phase phase runs, CPU-s
   ===== ======= =========== ========== =========== =================
   lock2 tt      8.43        1.938      0           247.9
   lock2 ss_hot  8.75        1.666      0           265.4
   lock2 ss_cold 5.77        1.862      0           257.9
   lock3 tt      1.66        1.7136     45          277.4
   lock3 ss_hot  5.73        1.6864     0           349.9
   lock3 ss_cold 4.78        1.9152     225         256.5
   ===== ======= =========== ========== =========== =================

R_TAR over corners and crossings
   ``make corners`` reads R_TAR as 1/gds of the extracted TAR at code 32,
   band 0, in divide-by-3: 3.7 to 4.5 kohm at the four corners but 2.2 to
   7.7 kohm over the crossings, against the plan's factor of 1.5. The
   replica sets V_GS from a bias current that goes as 1/R of the bias
   resistor, so R_TAR follows the res_high_po corner and its temperature
   coefficient. Divide-by-3 still locks at every corner and at the
   crossings (``make crossings``), so the spread is recorded and not
   mended here.

The band-ends table made without ngspice's HSPICE mode
   ``make corners`` ran ngspice without the start-up file that signoff
   gives it (``set ngbehavior=hsa``), which the kit's models need: the
   same deck gave 827 MHz there and 819 MHz under signoff. The table
   below is therefore about 1% off. The script now writes the same
   start-up file into its work folder.

Corners and crossings of the W = 3 injector core
   ``make corners`` (``benches/corners.py 6 --lock``) on the extracted core
   of commit 7ef57d2 gave, per corner and crossing and ratio N: both bands'
   ends (code 0 to 63, LO present, injection off), the margins of band 0 at
   code 63 over 1.90 GHz / N and of band 1 at code 0 under 1.70 GHz / N
   (each needs 3%), at band 0 code 32 the tank swing (peak differential),
   the 2f swing at cs and R_TAR (divide-by-3; in divide-by-2 the TAR gate
   is at vdd), and the locked band of f_in around 1.80 GHz after the search
   (lockrange, lock within 80 ns). Its outward steps stopped at 10%, so
   "below -10%" means still locked at -10%; the script now prints such an
   edge as the last locked offset, flagged as a bound.

   ================================ = ================ =============== ========= ========= ======== ======== ========= ===================
   corner                           N band 0, MHz      band 1, MHz     top       bottom    swing mV 2f cs mV R_TAR ohm locked at 1.80 GHz 
   ================================ = ================ =============== ========= ========= ======== ======== ========= ===================
   tt                               2 848.8 to 1400.6  607.4 to 1009.5 +47.4%    +28.5%    251      6.3      vdd       -8.3% to +4.8%     
   tt                               3 536.4 to 908.9   383.0 to 653.0  +43.5%    +32.4%    402      14.7     3933      below -10% to +7.7%
   ss_cold                          2 871.8 to none    621.6 to 1014.8 see below +26.9%    -        -        -         below -10% to +5.6%
   ss_cold                          3 597.5 to 980.2   422.1 to 700.6  +54.8%    +25.5%    205      5.5      4036      below -10% to +3.1%
   ss_hot                           2 649.9 to 1038.3  469.1 to 749.9  +9.3%     +44.8%    297      7.4      vdd       -6.2% to +3.8%     
   ss_hot                           3 407.4 to 667.0   none to 475.1   +5.3%     see below 484      17.5     3687      -7.8% to +4.6%     
   ff_cold                          2 1143.2 to 1835.6 812.7 to 1356.8 +93.2%    +4.4%     210      4.4      vdd       below -10% to +5.6%
   ff_cold                          3 737.4 to 1264.4  521.7 to 900.1  +99.6%    +7.9%     327      10.5     4534      below -10% to +9.6%
   ss, low passives, 1.71 V, 105 C  2 769.7 to 1158.5  568.5 to 835.9  +22.0%    +33.1%    439      12.3     vdd       -6.2% to +4.9%     
   ss, low passives, 1.71 V, 105 C  3 464.7 to 754.3   329.0 to 525.4  +19.1%    +41.9%    629      21.4     2205      below -10% to +7.1%
   ss, low passives, 1.71 V, -40 C  2 1005.5 to none   725.7 to 1182.1 see below +14.6%    232      5.8      vdd       -9.2% to +4.6%     
   ss, low passives, 1.71 V, -40 C  3 653.6 to 1081.7  466.2 to 772.3  +70.8%    +17.7%    331      11.9     2568      below -10% to +7.4%
   ff, high passives, 1.89 V, -40 C 2 999.3 to 1647.6  698.0 to 1166.2 +73.4%    +17.9%    108      1.5      vdd       below -10% to +5.1%
   ff, high passives, 1.89 V, -40 C 3 674.4 to 1140.6  473.3 to 808.4  +80.1%    +16.5%    181      3.9      7703      below -10% to +2.7%
   ff, low passives, 1.71 V, 105 C  2 840.2 to 1311.7  612.6 to 949.6  +38.1%    +27.9%    383      9.9      vdd       -7.3% to +4.4%     
   ff, low passives, 1.71 V, 105 C  3 489.4 to 830.2   347.3 to 579.6  +31.1%    +38.7%    579      19.4     2815      below -10% to +8.3%
   ================================ = ================ =============== ========= ========= ======== ======== ========= ===================

   Every margin is 3% or more. Where the table says none, the buffer's
   output did not toggle: band 0 at code 63 in divide-by-2 at -40 C with
   ss transistors (about 1.4 GHz and above), and band 1 at code 0 in
   divide-by-3 at ss_hot, where the oscillator does not start at the
   lowest current with the largest C_x. Neither lies on a target's search
   path: at ss_hot divide-by-3 always stays in band 0, and the search's
   floor and monotonic checks treat a slow count as too fast. At ss_cold in
   divide-by-2 the run at code 32 (about 1.15 GHz) gave no buffer output
   either, so its swing is not printed; the lock bench's searches there
   visit that code and drop the bit as too fast. The locked
   band lies below the trimmed frequency: its centre is 0.7 to 2.3% below
   in divide-by-2 (3.5% with fast transistors and high passives) and its
   upper edge is +2.7% (ff, high passives, divide-by-3) to +9.6%, against
   the +2% and +0.8% of the lock rows. The hand-over shift aimed at 0.5% in
   the plan is therefore not met as such; the shift now comes from the
   injection's own pull and the half-width grew with it.

Crossings
   ``make crossings`` (``benches/crossings.toml``, the extracted core of the
   working tree after the band part went to L = 3.0 um) ran each block's
   shortest bench and the lock bench at 1.80 GHz, both ratios, at the target
   and +/-0.8%, at the four crossings:

   ====================== ========= ============ =========== ============= ======== ========= ==========
   crossing               started,  DAC range,   MSB settle  buffer duty   tff top  lock      band, code
                          settle    largest step                                    points    (2, 3)
   ====================== ========= ============ =========== ============= ======== ========= ==========
   ff, low passives,      yes,      1.730,       3.0 ns      52.0%         1.8 GHz  6 of 6    0/5, 0/15
   1.71 V, 105 C          215 ns    1.17%
   ss, low passives,      yes,      1.736,       2.4 ns      51.5%         1.6 GHz  6 of 6    1/21, 1/23
   1.71 V, -40 C          350 ns    1.17%
   ss, low passives,      yes,      1.729,       3.3 ns      51.7%         1.8 GHz  6 of 6    0/15, 0/23
   1.71 V, 105 C          233 ns    1.17%
   ff, high passives,     yes,      1.736,       0.9 ns      49.4%         1.8 GHz  6 of 6    1/25, 1/22
   1.89 V, -40 C          477 ns    1.17%
   ====================== ========= ============ =========== ============= ======== ========= ==========

   Every crossing passes, so none is kept as a row of its own. The fast,
   hot, low-supply crossing where divide-by-3 once trimmed but did not lock
   (finding 18) now locks all three points; its divide-by-3 tank swing is
   579 mV and its 2f at cs 19.4 mV (``make corners``). The bias settles in
   477 ns at ff with high passives and -40 C, as at ss_cold, inside the
   480 ns wait with little to spare.

   ``make crossings`` again on the split-injector core (commit 70641d2,
   lock window of 40 ns): the block benches gave the same figures as in
   the table, and the lock bench locked 6 of 6 points at every crossing,
   at band/code 0/6 and 0/14 (ff, low passives, 105 C), 1/22 and 1/24
   (ss, low passives, -40 C), 0/17 and 0/24 (ss, low passives, 105 C) and
   1/25 and 1/24 (ff, high passives, -40 C) in divide-by-2 and
   divide-by-3.

Whole-run time step
   The whole-divider run is the longest single run of CI (2.75 us of the
   top) and starts last, because signoff starts runs in the order of the
   specification's rows. At 20 ps it took 19 to 20 minutes on one core. A
   30 ps step alone (``signoff sim`` of the deck, tt, W = 3 injectors)
   chose code 4 where 20 ps chose code 3, both in band 0, both ready and
   locked; at W = 4 one count is 2.8% of the target and a code step 1.2%,
   so the choice between neighbouring codes lies inside one count, and
   the step was at first kept at 20 ps for the same code. Runs of 700 ns of
   the deck (``rusage all``, tt, one process each on an otherwise idle
   machine except where said) then showed where the time goes:

   ================================== ========= ========== ===========
   setting                            CPU-s     accepted   rejected
   ================================== ========= ========== ===========
   as built, 20 ps                    226       39,991     7,521
   20 ps, clk_half not bridged        255 [1]_  39,992     7,507
   Gear integration                   279 [1]_  48,617     13,476
   30 ps                              213 [1]_  33,257     9,666
   reltol 2e-3                        187 [1]_  36,155     3,204
   30 ps and reltol 2e-3              163       28,156     6,360
   ================================== ========= ========== ===========

   .. [1] with three to five other runs on the machine; the as-built run
      at the same load took 368 CPU-s, so clk_half's events cost about
      30% of the deck (113 of 368 CPU-s), all of it inside ngspice's event
      handling (``perf``: 0.02% in the Verilated model).

   A pulse source for the reference cut the step at every corner: 300 ns
   of the deck took 33% more CPU than with the reference held (53.4 against
   71.5 CPU-s without the logic); the reference now is a sine, which the
   bridge turns into the same edges at vdd/2. The deck now runs at 30 ps
   and reltol 2e-3: it is a functional run (the search's counts and the
   lock), and its figures are the code, ready and lock. On the
   split-injector core the whole run at 20 ps and reltol 1e-3 (in the
   sign-off run of 0cb1810) chose band 0, code 4, set ready at 2560.0 ns and
   was locked, in 959 s with other runs on the machine; at 30 ps and
   reltol 2e-3 (``signoff sim``, tt) it chose band 0, code 5, set ready at
   the same time and was locked, in 759 s with four to seven other runs on
   the machine. Codes 4 and 5 lie within one count of each other at W = 4.

Duty sample without lock
   In the ``.ci/run`` of commit 7ef57d2, duty sample 10 (tt, mismatch
   seed 10) trimmed divide-by-2 at 1.90 GHz to band 0, code 15,
   950.3 MHz, and did not lock at the target: the output slipped a cycle
   about every 27 ns for the whole record. The same happened in the
   ``.ci/run`` of commit e06e8fd. Runs of lockbench's classes on that
   sample's netlist and seed (extracted core of e06e8fd, tt) showed two
   causes, both from mismatch of the injector and its dummies
   (W = 3 and 1.5 um, L = 0.15 um):

   - with injection off, codes 15 and 17 both ran at 950.1 MHz, where code
     13 ran at 921.8 MHz and the nominal step is about 1% a code: the
     dummies' LO+ and LO- halves no longer cancelled, and their residue
     locked the oscillator over at least +/-1% during the search;
   - at hand-over the injector's mean current was 12.7 uA against the
     dummies' 20.4 uA (nominal 16.4 and 18.4 uA, 0 V sources in series
     with the source switches, LO at 1.90 GHz, code 15), and the locked
     band at 1.90 GHz ran from below -9% to between -1% and 0% (lockrange),
     where the nominal core locks from -7.8% to +4.9%.

   The shift of the mean current is gm times the V_T difference, and the
   injection is gm times the LO, so their ratio is set by the V_T spread
   alone, and device area is the first lever. Attempt 1: injectors
   W = 6, L = 0.3 um, each dummy W = 3, L = 0.3 um and the replica
   W = 16, L = 0.3 um (four times the area, half the V_T spread, the same
   W/L; commit 96571f6). On the same seed the search then chose code 18 in
   divide-by-2 and code 17 in divide-by-3, both locked (7.2 and 2.6 ns),
   duty 49.32% (lockbench --duty on the netlist of ``signoff sim`` power
   at tt). But ``benches/corners.py`` gave no toggling output at ss_cold
   from band 0, code 0 upwards in divide-by-2, and 1.80 GHz (the LO
   itself) at code 63 with ff transistors, high passives and -40 C. At
   ss_cold, band 0, code 0, the tank swung 87 mV peak to peak against 184
   mV before (schematic core, LO present, injection off). The same run
   with only the injectors resized gave 197 mV, with only the dummies
   146 mV, with the dummies at W = 1.5, L = 0.3 um 226 mV, and with the
   LO off 253 mV: at L = 0.3 um the LO-driven dummies follow the square
   law more closely than at 0.15 um, where velocity saturation limits
   them, and their LO-driven current (mean and 2 f_LO) takes the swing.
   The resize was withdrawn.

   Attempt 2, the split injector: each side is now three half-width
   devices (W = 1.5, L = 0.15 um, as the old dummies) with their drains on
   that side's output: A, gated by the side's own LO phase and on in its
   ratio; B, gated by the other phase, on while injection is off; C, gated
   by the side's own phase, on while injection is on. Off, A and B are the
   old dummy pair; on, A and C are the old injector. Hand-over swaps B for
   C only, so the mean-current step at hand-over has the spread of two
   half devices, 1/sqrt(2) of that of a full injector against two half
   dummies, with no device larger and 1.5 W instead of 2 W of drain on
   each output. At tt the locked band after the search was -8.44% to
   +5.31% at 1.90 GHz in divide-by-2 and -11.69% to +8.31% at 1.80 GHz in
   divide-by-3 (lockrange on the netlist of ``signoff sim`` power, split
   core before the frequency plan below), against -7.8% to +4.9% and below
   -10% to +7.7% before. The drawn layout of the new devices moved 4.2 fF
   of wiring onto the inner node xp (extraction: 31.6 against 27.6 fF), so
   the bands fell by about 4% and the divide-by-3 top margin at ss_hot
   came to +1.0%; the fixed inner-node capacitor went from L = 0.9 to
   0.65 um and the divide-by-3 part of C_x from L = 3.05 to 2.75 um
   (Frequency plan after the split injector). In the sign-off run of
   commit 0cb1810 (working tree, the lock record of 742cb21) every one of
   the 20 duty samples trimmed and locked in both ratios, at 48.02 to
   52.32%, lock2 and lock3 locked 9 of 9 points at every corner, and
   div3_lock_wide 9 of 9 at every corner. A new layout draws new mismatch
   values, so sample 10 of this core is not the draw that failed; the
   spread that moves the band at hand-over is 1/sqrt(2) of the old one.

Frequency plan after the split injector
   ``benches/corners.py`` on the extracted split core with the fixed
   inner-node capacitor at L = 0.65 um and the divide-by-3 part at
   L = 2.75 um gave, against 1.90 GHz / N at band 0, code 63 and
   1.70 GHz / N at band 1, code 0: divide-by-2 top +6.2% (ss_hot) and
   bottom +4.8% (ff_cold), divide-by-3 top +4.7% (ss_hot) and bottom
   +8.8% (ff_cold); every crossing's margin was +15.9% or more where its
   end toggled. Band 1 at code 0 gave no output in divide-by-3 at ss_hot
   and at ss with low passives at 105 C, and band 0 at code 63 none in
   divide-by-2 at -40 C with ss transistors, as before (Corners and
   crossings of the W = 3 injector core). ``make corners``
   (``benches/corners.py 8 --lock``, commit 70641d2, outward steps to 12%)
   then gave, per corner and crossing, the locked band of f_in at 1.80 GHz
   after the search (lock within 80 ns): upper edges +3.9% (ss_hot,
   divide-by-2) to +11.4%, lower edges -6.7% (ss_hot, divide-by-3) or
   lower, centres 3.5% below (ss_cold, divide-by-3, a bound) to 0.1% above
   the trimmed frequency, half-widths 5.5% or more. Tank swing at band 0,
   code 32: 114 to 638 mV (ss_cold in divide-by-2 gave no buffer output at
   that code, as before); 2f at cs 1.4 to 22.4 mV; R_TAR 3.7 to 4.5 kohm at
   the corners and 2.2 to 7.6 kohm with the crossings. The band-0 end of
   1800.0 MHz at ff_cold in divide-by-2 is the LO itself: at code 63 the
   oscillator runs near 1.8 GHz and the LO, present with injection off,
   pulls it.

   The first layout with those sizes also failed DRC in two places. The
   replica, 16 um wide in one finger, left diffusion more than 15 um from
   the row's tap (LU.2), which four fingers mended. The tap rail under the
   pairs row put its last contact 0.07 um from the rail's end, under the
   0.08 um of li and 0.12 um of tap that li.5 and licon.7 ask: the rail's
   contact count did not keep the end enclosure, which the row widths of
   the present core meet by chance. The count now keeps it, which leaves
   the present core's layout unchanged.

Datasheet curves
   ``make curves`` on commit 7b68598 drew the datasheet's six curves from
   the extracted core, for 5,713 CPU-s and 51 minutes on two ngspice
   processes. At tt with the nominal LO the product's search and a
   bisection of both lock edges gave -10.0 to +5.7%, -9.7 to +5.1% and
   -7.2 to +6.8% of 1.70, 1.80 and 1.90 GHz in divide-by-2, and -10.5 to
   +11.3%, -9.8 to +10.2% and -9.4 to +9.2% in divide-by-3. At 1.80 GHz
   the half-width grows faster than the LO amplitude: from 1.3% at 0.1 V
   to 16.1% at 0.45 V in divide-by-2, and from 2.4% to 12.5% in
   divide-by-3, where the search took band 1 at 0.45 V. The LO's pull sets
   the trimmed code. With the LO off, the code found with 0.3 V present
   runs 10.3% (divide-by-2) and 15.5% (divide-by-3) below the target, and
   the divide-by-2 code falls from 19 to 4 as the LO rises from 0.1 to
   0.45 V. At band 0, code 32, with the LO off, the supply pushes the
   free-running frequency by 173 MHz/V in divide-by-2 and 72 MHz/V in
   divide-by-3 at 1.80 V. Against the transistors' nearer lock edge at tt,
   less the worst search residual of ss_cold and ss_hot, the model's drift
   at the searched codes allows 28 to 39 K (divide-by-2) and 41 to 48 K
   (divide-by-3) of temperature change after trim, more than the 24 and
   19 K that ``make model`` gives from the model's own half-width.

   The first full run stopped in divide-by-3 at +12.5% of 1.70 GHz. Past an
   upper lock edge the output runs slower than f_in / N, the record, sized
   for a locked output, held 59 output cycles after injection, and the
   lock detector refused it for want of 60. The curves bench now counts
   such a record as not locked and logs it (twice in the final run, at
   +12.5% of 1.70 GHz and +11.0% of 1.90 GHz, both in divide-by-3). The
   lock benches of CI never go that far from lock.

Code range under mismatch
   Twenty mismatch seeds on the extracted core (``make code-range``, with
   I0 of 84 units, commit 5769bb2) gave the free-running frequency at
   band 0, code 32, a sigma of 2.47% in divide-by-2 and 2.80% in
   divide-by-3 at tt. The band ends were looser at the top and wider at
   the bottom. At ss_hot band 0, code 63 spread by 1.84% and 2.07% and
   cleared 1.90 GHz / N by 4.97% and 3.83% on average (2.7 and 1.9
   sigma), the lowest seed by 0.25% in divide-by-3. At ff_cold band 1,
   code 0 spread by 3.46% and 4.38% and cleared 1.70 GHz / N by 5.63% and
   9.38% (1.6 and 2.1 sigma). Two seeds read exactly the target there,
   because their free-running frequency sat within the LO's pull.

   The spread comes mostly from the core. Each seed's i_dac gate line
   explains 0.8% (divide-by-2) and 1.2% (divide-by-3) of the 2.5 to 2.8% at
   tt, which covers the DAC units, I0, the DAC diode and the constant-gm
   cell, and the remaining 2.3 to 2.5% lies in the core (gyrator tails and
   pairs, the lvt pair, the injectors and their dummies). The spread grows
   at low DAC current, where the fixed-current devices of the core (the
   lvt pair on i_neg, the injectors and dummies on v_inj) carry a larger
   share of the tank's current. Splitting the core's part further by
   enlarging one device group at a time was tried on the core's schematic,
   but the schematic carries no wire loads since the core was drawn. At
   code 32 at tt with the LO at 0 V it runs at 1.55 GHz in divide-by-2,
   against 1.02 GHz extracted (``make freerun``, commit 1192795; the
   1.12 GHz once given here is what the extraction reads with the LO on at
   1.80 GHz), and with the LO on the schematic is pulled onto the 1.80 GHz
   LO itself, so that split was not made.

   The DAC's span was widened instead. I0 is now 64 units rather than 84,
   so the range is 1.96:1 against 1.76:1, and the largest step is 1.54% of
   i_dac against 1.19%. A first try with the unit 1.22 times wider (W =
   1.22 um) left the top current 2% lower, because the unit's current grows
   more slowly than its width (narrow-width effect). At W = 1.38 um the top
   gained 3% and the bottom lost 12% in frequency, and the divide-by-3 top
   at ss_hot still cleared by only 2.84 sigma. At W = 1.46 um (0.57 uA a
   unit, i_dac 36.3 to 71.3 uA at tt) 20 seeds give at ss_hot a top margin
   of 9.81% at 2.18% sigma (4.5 sigma) in divide-by-2 and 9.01% at 2.36%
   (3.8 sigma) in divide-by-3, the lowest seeds at +5.21% and +3.61%, and
   at ff_cold a bottom margin of 15.22% at 4.34% sigma (3.5 sigma) and
   19.07% at 5.17% (3.7 sigma), the lowest seeds at +7.51% and +11.65%.
   Every seed reaches every target at those corners. Both bands still
   oscillate at code 0 at the four corners (nominal), the band-0 floor
   reaching 992.7 MHz at ff_cold in divide-by-2. The search's linear
   prediction now uses 64 units, and the logic bench's ss_cold table keeps
   the 84-unit law that it was recorded with.

Lock under mismatch at the outer points
   ``make lock-mismatch`` runs seeds 1 to 20 at tt on the extracted core.
   Each seed runs the product's search on clk_half counts with the LO on
   (W = 256, 32 MHz) and then locks divide-by-2 at 1.90 GHz and +/-2%, and
   divide-by-3 at 1.80 GHz and +/-0.8%, at its own code. A lost outer
   point has its edge bisected towards the centre with five lock runs at
   that seed's code. In the run of commit 4f3ca59 every seed locked all
   three points in both ratios, so no edge was bisected and no run
   failed. Every search kept band 0, and the codes spread from 10 to 23 in
   divide-by-2 (mean 16.3, sigma 2.6) and from 8 to 21 in divide-by-3
   (mean 14.7, sigma 2.8). The slowest outer point settled in 12.2 ns in
   divide-by-2 (seed 2, -2%) and 5.0 ns in divide-by-3, against a lock
   window of about 42 ns. The run took 4,802 CPU-s and 41 minutes with
   two ngspice processes. The bisection was tried once on a copy of the
   bench with +8% in place of +2%: seed 2 lost +8% at code 14, and five
   runs put the edge between +5.25% (locked) and +5.50%.

Model agreement
   The lock-range law, half-width = eta f0 / (2 Q) (A Dual-Modulus
   Injection-Locked Frequency Divider with Large Locking Range, Section 2),
   is compared at tt with the divide-by-2 band that the transistors lock
   at 1.80 GHz (agree bench, extracted core, bias and buffer as
   schematics). The bench searches as the product does (band 0, code 6 on
   the 84-unit DAC), bisects the LO offset at that code to the band's
   edges with the lock bench's detector, and then measures the tank at the
   same code.

   eta is the largest LO-synchronous differential current at the output
   frequency in quadrature with the tank voltage, over the cross-coupled
   pair's current in phase with it. It is taken from a record that holds
   each output's fundamental at the locked record's value (a series L-C
   tuned to it, 10 uH, with 10 kohm across) and turns the LO through four
   phases. It came to 7.34 uA over 56.79 uA, so 0.129. Only the inj_p side
   injects in divide-by-2, so the current is taken differentially. With the
   harmonics also held at the locked values by ideal sources, eta was
   0.062, so about half of the injection reaches the tank through the 2f
   voltage that the injector's own current raises on outp, which the pair
   mixes down.

   Three attempts, each against the transistors' width of 7.65 to 7.72%
   (edges -9.97% and +5.09% of 1.80 GHz in the committed run):

   ======================================== ========== ===== ===== ======
   tank                                     f0         Q     model error
   ======================================== ========== ===== ===== ======
   small-signal AC, pair gm taken out       1214.2 MHz 1.335 4.84% 36.7%
   held at the locked swing, 3 points       839.8 MHz  0.690 9.38% 21.45%
   as above, 20 kohm hold, freer harmonics  837.9 MHz  0.704 9.29% 20.3%
   ======================================== ========== ===== ===== ======

   The third attempt with longer settling gave eta 0.139, Q 0.732, a 9.52%
   model and 23.3% error, so its 20.3% is a record that had not settled.
   The small-signal tank resonates at 1214 MHz, where the divider never
   runs, because the gyrator's transconductors compress at the 250 mV peak
   differential swing. Held at that swing, the tank resonates at 840 MHz
   with a susceptance slope of 63 fF instead of 93 fF, and its Q falls to
   0.69. The law's first-order form still overestimates the width. It
   places the band's centre at the tank's resonance, while the transistors'
   band is centred at 878 MHz, 4.6% higher, and it leaves out the in-phase
   part of the LO-synchronous current (up to 3.0 uA), which moves the swing
   and with it the active inductor's frequency. The lock runs judge lock
   within the lock bench's 40 ns window, which by Adler's equation at this
   width trims the edges by about 1.7% of the width (an estimate, not a
   run). The row stays pending at 21.45%.

Duty in one ratio
   The duty bench ran both ratios at 1.90 GHz in each of its 20 samples.
   Read again from the same samples' centre records (CI run of commit
   0d53606), divide-by-2 (950 MHz) gave 45.73 to 51.60% on out_p and out_n
   and divide-by-3 (633 MHz) 47.41 to 49.88%, inside divide-by-2's spread,
   as expected where the buffer's edge asymmetry is a smaller share of a
   longer period. The bench now runs divide-by-2 alone, which halves its
   cost (83 of 149 CPU-s a sample went to divide-by-3) and leaves room for
   the acquisition, trim and agreement benches in the CPU budget.

Trim model from code sweeps
   The trim bench sweeps the code of each ratio and band in one record of
   the analog top with the LO at 1.80 GHz and injection off. The first
   code settles for 40 ns from its operating point, a one-unit carry step
   for 12 ns and every other step for 25 ns, and the tank is read from
   about 10 cycles of outp - outn.

   With the LO present the crossings of outp - outn move at the beat
   |k f - f_LO| by up to 4% of a period (schematic core, divide-by-2,
   band 1, code 8, 950 MHz: periods of 0.99 to 1.08 ns in a 300 ns
   record). The time from first to last crossing of 10 cycles read the
   mean of that record within 0.15 to 0.17% rms and 0.37% at worst, so the
   frequency is fitted to the 11 crossings together with a sine at the
   beat, which reads within 0.04 to 0.06% rms. Codes within 2% of a
   low-order fraction of the LO (1.80 GHz, 1.20 GHz, 900, 600 or 450 MHz)
   are pulled by it and left out of the fit, and a pulled carry pair is
   measured again higher up its record or, failing that, in the sweeps
   that follow.

   A code step of 27 units (extracted core, tt, divide-by-2, band 0) made
   the tank overshoot by 10%, and it was still 0.2% high 25 ns later.
   Bit weights taken from single-bit codes after such steps came out 0.6
   units for the carry into bit 5 and 1.6 into bit 2, against every step
   within 0.5% of a unit in the DAC deck's operating points. Each carry is
   therefore measured as two neighbouring codes (2^b - 1 and 2^b), which
   differ by one unit of current. Settling a carry step for 12 ns rather
   than 25 ns moved the fitted weights at tt by 0.01 units or less and the
   residual from 0.820 to 0.812% (trim bench, tt, 64-unit DAC).

   One power law for each band and ratio did not fit. On the extracted
   core at tt the local exponent falls from about 1.1 at code 0 to 0.76
   near code 63, and with free weights the fit scaled every weight by about
   1.9 and lowered the exponent to 0.57, which is the same law with another
   I0. The weights are fitted with their sum held at 63 units, a curvature
   term in ln I is shared by all four bands, and both bands of a ratio
   share one exponent (fitted apart, they differed by 0.015).

   The specification asks for the model from schematic code sweeps, but the
   core's schematic has carried no wire loads since the core was drawn,
   while the extracted core carries 28 to 33 fF on outp, outn, xp and xn
   and 126 fF on cs. At tt the schematic runs 1.58 times faster (1303
   against 826 MHz, divide-by-2, band 0, code 0), so its bands cross
   1.80 GHz, 1.20 GHz, 900 and 600 MHz, where the LO locks the tank: the
   LO locked 12 of 24 codes at tt and 8 of 20 at ff_cold, too few for the
   fit, and at ss_hot it locked the bit-5 carry and left a residual of
   2.46%. The bench therefore sweeps the extracted core. On the 84-unit
   DAC it gave a range margin of +29.71, +5.18 and +5.57% and a residual
   of 0.606, 0.390 and 0.583% at tt, ss_hot and ff_cold, and with bit 5's
   switch gates on code4 (dac_bit5_gate) bit weights of 46.69 and 2.00
   units for bits 4 and 5 and a residual of 11.24% at ss_hot. On the
   64-unit DAC the fault gave a residual of 16.3% at ss_hot.

   At ss_cold in divide-by-2 the tank stops at code 63 in both bands, as
   it did on the stage 2 core, and the crossings of outp - outn then
   follow the LO (1798 and 1981 MHz were read). The search there never
   comes near code 63 (it chose codes 6 to 12 and band 1 code 36), but the
   fit took the stray reading and its weights went negative. The stopped
   tank swings 36 to 90 mV peak to peak against 350 mV or more while it
   runs, so a window under 150 mV is now left out with the pulled ones.
   The law's band-0 top at ss_cold is therefore an extrapolation above the
   highest code that oscillates. A first try left out readings more than
   30% from the nominal law instead, and it left the planted DAC fault,
   whose bit-5 carry is a 48-unit step, with no clean carry pair, so the
   faulted bench ended with an error rather than a failing residual (CI
   run of commit ca4b1a8). A fitted law that leaves a code with no DAC
   current now gives that code no tank, rather than stopping the bench.
   At ff_cold the faulted DAC put both bands' bit-4 carry pairs of
   divide-by-2 inside the LO's pull zones, and the bench stopped for want
   of a clean pair (CI run of commit 567eed9). A bit without a clean pair
   is now fitted from the other points, since the weights sum to 63 units.

Tank stopped by a large step at ss_cold
   At ss_cold the tank stops for 20 to 30 ns after the step from code 4
   to code 63 (divide-by-3, band 0) or from code 8 to 63 (band 1), then
   starts again from the simulator's own noise. How soon it starts
   depends on the arithmetic: with the KLU solver the 10 cycles after the
   25 ns settling caught the swing growing from 42 to 206 mV and read
   1055.6 MHz, and the law's fit error rose to 3.08% and the residual to
   1.35% (trim bench, ss_cold, working tree of commit 8887e7e). With the
   default solver the same window read 941.95 MHz, which was the worst
   point of that fit (1.10% off, CI run of commit 12a05d2), so it too was
   taken before the tank had settled. A window whose peak-to-peak swing
   changes by more than 15% from its first to its last third is now
   taken again after another 25 ns, up to three times, and a code that
   does not settle is left out of the fit. The same sweep then read
   953.58 MHz at band 0 and 678.64 MHz at band 1 (against 701.90 MHz
   before), the fit error fell to 0.57% and the residual to 0.72%. The
   product's search steps by 4 codes at most and never makes such a step.

Lock benches side by side
   The clean-clone CI run of commit ca4b1a8 took 39.2 minutes on 8 cores
   for 11,679 CPU-s, because each lock bench ran its three targets and
   then its seven acquisition phases one after another in one process:
   lock3 at ff_cold, started when the first lock2 ended, ran to the 28th
   minute, and the DAC fault's four trim reruns came after it. In the next
   run (commit 567eed9) the lock benches ran their targets side by side,
   one ngspice process a target, and the acquisition phases on every
   process of the ratio at once, and the trim bench its two ratios. lock2
   at tt gave the same codes, points and acquisition as before (3.32 ns at
   1.734 GHz, LO phase 315), but with 22 ngspice processes on 8 cores the
   CPU time of each run rose by about a quarter (lock2 2,785 to 3,365,
   lock3 3,347 to 4,224, trim 756 to 947 CPU-s), the run took 12,816 CPU-s,
   over its budget of 12,000, and the starved whole-divider run kept it to
   34.7 minutes. The lock benches are sequential again. The trim bench
   keeps its two ratios side by side, and the command benches' ngspice
   processes run at nice 5, so that the whole-divider run keeps its core.
   The clean-clone run of commit 12a05d2 then took 12,014 CPU-s and 34.1
   minutes: lock3 at ff_cold still ends at about the 28th minute and the
   fault's trim reruns, now two processes each, follow it.
   Raising ngspice's relative tolerance from 1e-3 to 2e-3 in the lock
   benches, also tried, saved about 8% but moved the divide-by-2 code at
   1.90 GHz from 17 to 16 and the acquisition point, so it was not kept.

Matrix solver and the whole run's end
   ngspice factors its matrix with Sparse 1.3 unless told otherwise. With
   KLU (``[spice] options = "klu"`` in the divider's configuration) the
   power bench at tt chose the same codes and read the same 1.6084 mW for
   121 CPU-s against 140, and lock3 at ff_cold locked the same 9 and 9
   wide points with the same 1.07 ns acquisition for 839 CPU-s against
   1053 in the CI run of commit 12a05d2, on a machine loaded with other
   runs. Counts agreed to the fifth digit. The whole-divider deck, whose
   record ran to 3.25 us although ready rose at 2620 ns, now stops 250 ns
   after ready, which the lock detector's 60 held cycles need, and runs to
   3.25 us only where ready never rises. With both changes it chose band 0
   and code 11, set ready at 2620 ns and locked, for 749 CPU-s against
   about 1,130 (working tree of commit 8887e7e). The trim bench now runs
   all four of its records side by side, each in its own ngspice process,
   so the DAC fault's reruns, which signoff runs two at a time, take about
   half as long. The unit tests no longer rerun the logic bench and its
   planted bug, which are the logic_bench row and the trim_no_fast_check
   fault of every sign-off run (85 s of the 139 s of the tests).
   Sign-off also starts one job more than the machine's cores, so that
   lock3 at ff_cold starts with the other lock benches. The clean-clone
   CI run of commit 0bf09ed then took 9,848 CPU-s and 25.4 minutes with
   the flow bench (545 CPU-s) added, against 12,014 and 34.1 before. It
   set the codes of the run of 12a05d2 everywhere except divide-by-2 at
   1.90 GHz at ff_cold: codes 21 and 22 both count within 2 of the
   target there (3799 and 3801 against 3800 with Sparse, 3798 and 3801
   with KLU), and the nearer one is now 22. Both lock.

Temperature after trim
   ``make model`` on the trim laws of the CI run of commit 567eed9 (ss_cold
   and ss_hot, which differ only in temperature) gives, at band 0,
   code 32, a drift of -1551 ppm/K in divide-by-2 and -1998 ppm/K in
   divide-by-3, most of it from the gyrator's transconductance falling
   with mobility. Against the model's lock half-width at tt (4.65%) less
   the worst search residual of those corners (0.93%), a temperature
   change of 24 K in divide-by-2 and 19 K in divide-by-3 after trim takes
   the divider out of lock (26.8 and 20.8 K against the transistors'
   nearer edge, +5.09%). The trim procedure therefore asks for a new
   search after the temperature has moved by about 20 K. The figures are
   the model's, taken between -40 and 105 C in straight lines.

The hand-drawn core
-------------------

Drawing and its wiring
   The earlier script placed rows of islands and gave every net a track in
   a channel and a spine of its own. Its wiring added about 40 fF to each
   tank node and 132 fF to cs, and xp/xn and the LO gate nodes differed by
   5%. ``layout/ilfd_core.py`` now draws each group about the axis x = 0,
   p side on the left. The G2, G1 and lvt pairs are cross-coupled quads:
   each row holds the p device on one side and the n device on the other,
   the second row the other way round, with end dummies, so each device's
   centroid sits on the axis. The injector halves A, B and C of each side
   and their source switches share one island, in the order
   swB B A swA swC C C swC swA A B swB, which puts every group's centroid
   at the side's centre, with a dummy at each end. Tank nodes run in met3
   buses beside the axis, every other net in met1 risers and met2 tracks
   placed by hand, and the MIMs sit over the side zones and the control
   logic. ``make pairs`` (commit 34f2330) reads the extraction: outp/outn
   16.27/16.32 fF (0.29% apart), xp/xn 17.07/17.13 fF (0.38%), gp/gn
   11.07/11.11 fF (0.31%), 526 fF of wiring in all against 780 fF, and
   104 fF on cs. The core is 41.62 by 62.59 um, 2605 um2 against 3658 um2,
   over the 2000 um2 aimed at: the 1350 um2 of MIM cannot cover the tank
   buses by the axis, which must stay 1.2 um from any bottom plate. On the
   re-centred core (CI run of commit 9c745e8) the pairs are 16.02/16.07 fF
   (0.32%), 19.18/19.25 fF (0.36%) and 11.05/11.09 fF (0.32%), and the
   core is 51.14 by 62.92 um, 3218 um2: its larger MOS capacitors widen the
   side zones.

Free-running frequency at code 32
   ``make freerun`` (band 0, code 32, tt, LO at 0 V, injection off) gave
   1545.1 MHz (divide-by-2) and 910.6 MHz (divide-by-3) on the schematic
   and 1022.4 and 629.2 MHz on the old drawing (commit 1192795), and
   1544.5 and 908.8 MHz on the schematic and 1355.2 and 821.7 MHz on the
   new drawing (commit 34f2330). The wiring raised the tank's LC product
   by 2.28 and 2.09 before and by 1.30 and 1.22 after. On the re-centred
   core (commit 9c745e8) the same run gave 1155.9 and 647.9 MHz on the
   schematic and 1002.3 and 579.6 MHz on the extraction, 2.0% and 7.9%
   under the old extraction's, with the wiring raising the LC product by
   1.33 and 1.25.

Tail rows shorted in the shared channel
   The first LVS of the gyrator tails found tail1 and tail2 as one net.
   The two tail rows face one channel, and at the middle strip the upper
   row went down to tail2 while the lower row came up to tail1, so their
   met1 risers overlapped between the two tracks. The lower row's middle
   strip now has a tail1 track of its own below vss, joined to tail1 at
   the row's end.

Gate nodes shorted on the way to their capacitors
   LVS found gp on v_inj and then gp on dpa. The first was a via pad of
   gp's link 0.03 um into the v_inj track below the bias resistors, the
   second gp's riser running over the dpa resistor's head. The coupling
   columns now start lower and gp's riser passes left of the heads. The
   right side's columns had also been strapped as the left side's mirror,
   which puts dnb on inj_p: the mirror of dpa is dnb, which the
   schematic's LO phases put on inj_n, so the straps follow the schematic
   and not the geometry.

No via2 under a MIM
   Magic's rules keep via2 0.1 um off capm, so a bottom plate cannot be
   reached from below under its own capacitor. Every bottom plate has a
   tab outside its capm, and the coupling capacitors' bottom plates, now on
   the LO, meet their straps in tabs below the columns.

Pairs apart by crossings and by the logic
   The first complete drawing had outp/outn 2.7%, xp/xn 2.7% and gp/gn
   1.24% apart. In each quad's channel the two crossing tracks lay next to
   each other, so one of them ran beside the tail track and the other
   beside nothing, and in the gate channels one crossing ran beside the
   other pair's track. The tail or cs track now lies between a quad's two
   crossings, and vss shields line both sides of each pair of gate-channel
   crossings. gp and gn were apart by what lies under their capacitors'
   bottom plates, which is the unsymmetric control logic, so the gate nodes
   moved to the top plates (which also takes the bottom plate's parasitic
   off them) and the LO to the bottom plates.

Inner-node loads folded
   Re-centring lengthened the xp/xn loads to 17.5 um at one stage, which
   made the load rows the widest part of the core (49.7 um, 3229 um2). Each
   load is now two equal halves in series on two rows, joined at their
   outer heads, the half 0.56 um shorter than half the single length to
   make up for its second pair of heads (8.77 against 8.77 kohm at tt, one
   resistor against two halves, ngspice operating point). The pairs stayed
   within 0.11 to 0.32%.

Re-centring on the drawn core
-----------------------------

Runs here are the committed benches (``signoff sim`` of the trim, ends
and lock benches) on the sizes that each note gives, before they were
committed; margins are the trim law's unless a note names the ends bench.

A re-centring checked on the wrong figures
   A first set of sizes (DAC unit 1.14 um, negm line 14.54 um, injector
   line 26.35 um, G1 and G2 10 um, longer loads, smaller inner-node
   capacitors) had been taken from margins that the drawn core does not
   give. On the extraction the trim bench put divide-by-2, band 0, code 0
   at 1130 MHz at tt, above every divide-by-2 target, and at ff_cold band
   1, code 0 sat on the LO's 900 MHz, so the bottoms failed there (ends
   bench: bottom2 -9.8%, bottom3 -31.6%) while the tops at ss_hot cleared
   by 42 and 52%. The search residual at tt was 2.02%. Fix: the sizes
   below, each set judged by the trim bench at ss_hot and ff_cold, the
   corners of the tops and the bottoms.

Lower current in wide pairs spreads the corners
   Cutting the DAC current to about 0.6 of the old with G1 and G2 kept at
   10 um gave tops of 12.7 and 15.4% at ss_hot but a divide-by-3 bottom of
   only 4.0% at ff_cold, which more divide-by-3 capacitance did not move
   (3.2 to 4.6% over four tries). Band 1, code 0 in divide-by-3 ran 2.15
   times faster at ff_cold than at ss_hot, against 1.70 on the old core:
   at the lower current density the pairs ran nearer weak inversion, where
   gm follows I / (n kT/q) rather than the constant-gm bias, so the
   temperature corners pulled further apart. At ss_cold band 0 of
   divide-by-2 also stopped above code 15. Fix: a copy of the old design
   scaled as a whole, the currents and the device widths together.

The negative-gm current sets the frequency too
   Raising the negm line back from 14.54 to 22 um at the lower DAC current
   lowered the divide-by-2 top at ss_hot from 1026 to 746 MHz (ends
   bench). The tank's frequency falls as its swing grows, so the negm
   current is scaled with the others rather than used to start the tank
   harder.

The scaled copy
   The DAC unit (0.90 um), the negm and injector lines (17.5 and 31 um) and
   the lvt pair (9.6 um) are scaled to about 0.62 of the old currents, and
   the loads raised to keep the old voltage drops (xrlp 9.7 um, 5.1 kohm;
   xrxp two halves of 6.53 um, 7.2 kohm). G1 and G2 stay at 8 um: at
   5.44 um, the fully scaled width, the G2 quad's row ran into the load
   row above it (22 DRC rules and LVS). With the capacitors scaled by the
   same factor the core ran about 1.35 times too fast (tops +56% at
   ss_hot, bottoms -17 and -24% at ff_cold); they are now xcop 0.82,
   xcsp 3.6, xcbp 4.5 and xc3p 4.8 um long. The trim law then gives tops
   of 12.6 and 12.0% at ss_hot and bottoms of 17.0 and 16.1% at ff_cold,
   against 10.7 and 9.1%, and 16.2 and 20.2% on the old core; the band
   overlap is 26 to 43%. Divide-by-2 at tt locked all nine points at codes
   9, 12 and 17 of band 0 (lock2), and divide-by-3 all nine and the wide
   points.

Side corridors and the vdd track moved with the sizes
   The longer capacitors ran the side row past the chan, chb and ch3
   corridors at 18.9 to 19.9 um from the axis (LVS: ch3 split in three),
   and shorter loads ended the top vdd track short of the right corridor's
   riser at 17 um (LVS: the logic's n-well off vdd). The corridors now
   start 0.5 um outside the capacitor row, and the vdd track reaches 17 um
   whatever the loads' length.

Carry pairs under the LO's pull
   The trim bench measured the low carries in divide-by-3, band 0, codes 0
   to 4, which on the re-centred core hold the 1.80 GHz target at ss_cold:
   codes 1 to 4 read 600 MHz there, and the fit gave bit 0 a weight of
   0.38 and a residual of 2.38%. The low bits and bit 3 now go to
   divide-by-3, band 1 (about 235 to 560 MHz over the corners), which
   brought every corner's weights within 0.1 unit of binary at ss_hot and
   ss_cold. At ff_cold the LO still stretched the bit-3 step 1.7 times at
   7 to 9% below 600 MHz, far outside the 2% zone that leaves a point out
   of the fit, so a planned pair whose guessed codes lie within 15% of a
   pull now gives way to the pair of that carry furthest from one, after a
   lead-in code that takes up the larger step's settling.

Divide-by-3 floor pulled onto its target at ss_cold
   With xcsp at 3.6 and then 3.95 um, lock3 at ss_cold stopped at
   1.70 GHz. Band 0's floor in divide-by-3 (555.6 MHz in the trim bench
   with the LO at 1.80 GHz) was pulled by the 1.70 GHz LO onto 567.3 MHz,
   2 counts over the target, so the search went to band 1. There the LO
   pulled codes 29 to 31 up to the target as well, and with injection on
   the tank fell to 524 MHz, outside the lock range. The record after
   injection then held 57 output cycles, fewer than the 60 that the
   detector needs, and the bench stopped with an error rather than a
   verdict. Fix: xcsp 4.4 um puts the floor at 535.3 MHz at ss_cold (trim
   bench), and the search locked 1.70 GHz at band 0, code 3; the divide-by-3
   top at ss_hot then clears 1.90 GHz / 3 by 5.2% only (trim law), against
   9.1% on the old core. The lock bench now records at least 2.5 held spans
   after injection, so that an output up to a sixth slow is judged
   unlocked instead of stopping the bench.

Duty after the re-centring
   The duty bench (20 samples, divide-by-2 at 1.90 GHz) read 42.07 to
   46.66% on the re-centred core with xcsp 3.6 um (signoff run of the
   re-centring), against 45.22 to 47.81% on the old core: 19 samples lay
   at 44.80 to 46.66% and one at 42.07%. Output drivers of 9 um for the
   6 um pfets split the samples in two groups, 43.59 to 47.96% and 52.14
   to 54.66% (duty bench, same core), so the drivers' ratio does not move
   the duty as one: the tank's waveform at the smaller swing is what
   changed. The duty row is open; the drivers stay at 6 um.

Injector current and the LO's pull
   With the tank at about 0.62 of its old currents and the injector line
   at 0.78 of its old one, the injection is relatively stronger: at tt the
   transistors lock divide-by-2 at code 14 from -10.4% to beyond +12% of
   1.80 GHz (agree bench, CI run of commit 9c745e8), and the LO pulls the
   tank with injection off over several codes. A fourth attempt on
   div3_lock, trim_residual and duty lowered the injector line from 31 to
   20 um on the sizes of commit a7d992d (trim, lock3 and duty benches). It
   also lowered the whole plan by about 5%: with the DAC unit at 0.90 um
   the divide-by-3 top at ss_hot fell to -0.65% (the code range missed),
   and with the unit at 0.97 um to +2.95%, while the search residual at
   ss_cold rose to 1.54%. The residual at ff_cold came to 0.87 and 0.73%,
   divide-by-3 at ss_cold locked 1.70 GHz +/-0.8% at band 0, code 8, and
   the duty read 45.90 to 46.73% over the 7 samples that ran before the
   run was stopped. The injector line stays at 31 um; the attempt is
   recorded, not adopted.

A fresh clone
   ``make whole``, the README's first command, stopped on a fresh clone
   with an empty HOME because its target did not draw the core. Every make
   target of the README now has the prerequisites it needs (setup, cosim,
   layout). On a fresh clone of commit 9c745e8 with an empty HOME, ``make
   whole`` exited 0 after 16.6 minutes, 822 CPU-s, beside other runs: it
   installed the Python packages, built the d_cosim model, drew the core
   and ran the whole divider, which chose band 0, code 9, set ready at
   2620 ns and stayed locked, with 1.45 mW from the supply.

Code range under mismatch on the re-centred core
   ``make code-range`` on commit 9c745e8 (20 seeds, extracted) spreads the
   free-running frequency at band 0, code 32, tt, by a sigma of 3.63%
   (divide-by-2) and 4.15% (divide-by-3), against 2.5 and 2.8% on the old
   core: the devices scaled with the currents match worse. At ss_hot the
   divide-by-2 top reaches 1.90 GHz / 2 in all 20 seeds (mean margin
   7.56%, 2.77 sigma, lowest 2.63%), but the divide-by-3 top in 16 only
   (mean 2.30%, 0.83 sigma, lowest -2.03%). At ff_cold the bottoms reach
   1.70 GHz / N in 19 of 20 seeds each (means 16.27 and 18.08%, 2.57 and
   2.25 sigma); the seed that misses each reads the target itself (-0.02
   and -0.01%), pulled onto it by the LO. The lowest codes start the tank
   at every corner (``lowest`` bench, nominal). The divide-by-3 top at
   ss_hot is the first thing to mend: xcsp 4.4 um moved it down to keep
   ss_cold's floor off the 1.70 GHz target.

Crossings and checks on the re-centred core
   ``make crossings`` on commit 9c745e8: the bias started at all four
   crossings (136.9 to 400.3 ns, the slowest ff transistors with high
   passives at -40 C), the DAC was monotonic with a 1.959 to 1.965:1 range and a
   largest step of 1.54%, the MSB settled in 1.35 to 2.61 ns, the buffer's
   duty read 47.35 to 49.35%, and clk_half followed to 1.35 GHz at ss
   transistors with low passives at -40 C and to 2 GHz elsewhere. Lock at
   1.80 GHz and 0.8% either side held 6 of 6 points at three crossings,
   but at ff transistors with high passives at -40 C divide-by-3 locked
   none of its three points (band 1, code 21) while divide-by-2 held its
   three (band 1, code 26). That crossing is listed on signoff/pending.
   ``make checks`` on the same commit: the search record's centre points
   locked 6 of 6, but separate counts at each visited code chose codes 1
   to 5 lower than the record did (divide-by-2 at 1.70 GHz: 5 against 10),
   because the LO's pull on the tank depends on the codes visited before;
   the old core's records and separate counts agreed within a code. With
   the LO off during the search, 7 of 18 points locked (all divide-by-3
   points failed).

Corners on the re-centred core
   ``make corners`` on commit 9c745e8 stopped in its lock phase: at ss_cold
   in divide-by-2 the lock-range bench's detector found the output's edges
   ending 2.4 ns before the end of a record and refused the truncated
   waveform, so the run printed no summary table (no band ends, swing, 2f
   at cs or R_TAR). Before it stopped it found that the tank does not
   oscillate in divide-by-3, band 1, code 0 with the LO present and
   injection off at ss_hot and at the two hot crossings, although the
   ``lowest`` bench (LO on at the band end's target) reads it running at
   ss_hot. The locked band at 1.80 GHz after the search, as far as it ran
   (lock-range sweep limited to +/-12%): hand-over shift +0.66 and -0.09%
   at tt (divide-by-2, divide-by-3), -0.62 and -3.34% at ss_hot, -0.72 and
   +0.17% at ff_cold, 0.00% at ss transistors with low passives at -40 C,
   +1.47 and +0.04% at 105 C, and -5.53% in divide-by-3 at ss_cold, where
   the band reaches only +0.94% above 1.80 GHz (half-width 6.85%); the
   other half-widths were 8.11 to 12%. The ss_cold divide-by-3 shift is the
   div3_lock miss at +0.8%.

The LO's pull with injection off
--------------------------------

Runs here are ``signoff sim`` of the named bench on the extracted core at
tt unless another corner is named, exploratory decks of the injector alone
(a static test: outp and outn driven by ideal sine sources, the LO at its
level, the LO-dependent output current at f_LO read by Fourier analysis
against a copy with the LO at 0 V), and the committed lock bench with
``--free-run``.

The search counted a tank that the LO held
   The injector's B halves (LO-) and A halves (LO+) both conducted from
   outp to cs while the search ran. Their fundamentals cancelled only in
   part and their even-order current did not cancel at all, so the LO
   raised the tank by about 10% with injection off and locked it within a
   few codes of the target. The search therefore counted the LO, and the
   free-running frequency at the code that it set lay 8 to 34% below the
   target. The trim bench fitted the model to the same pulled sweeps, so
   trim_residual and code_range described the pulled tank. The fix has
   three parts: an injector whose outputs carry no LO with injection off,
   a frequency plan re-centred on the free-running tank, and rows on that
   tank (freerun2, freerun3, freerun_ends2, freerun_ends3), with the trim
   bench's sweeps now run with the LO source at 0 V.

A tail-fixed pair steered at its drains
   First attempt: a differential pair on a tail current source, each side
   split in halves, with injection off one LO+ half and one LO- half on
   outp, whose sum the tail holds constant. With the halves steered by
   p switches and the tail on cs, the LO still raised divide-by-3 by 5.3
   to 7.1% and divide-by-2 by 0.9 to 1.4% with injection off (probe at
   codes 0 to 20, schematic core). The tail on cs moved with the LO; with
   the tail on vss (second attempt) the mean shift fell to 0.2 to 0.6%,
   but divide-by-3 still read exactly 600.00 MHz at code 20 with the LO on
   and 585.5 MHz with it at 0 V. A static test found 15% of the on-state
   injection left in the off state: the p switches put unequal drain loads
   on the halves. Giving every half its own drain with a switch to each
   side removed that (0.2 nA with still outputs), but with the outputs
   swinging the halves still shared the LO unequally. Third attempt: n
   cascodes as the steering switches, which hold every drain of the pair at
   one level. The static test then left 0.5% (first order in the LO) and
   0.6% (second order) at a 0.3 V swing, rising to 2.1% and 4.7% of the
   second order at 0.4 and 0.5 V. On the extracted core this still locked
   divide-by-2 at code 10 (905.3 MHz free-running, 900.06 MHz with the LO)
   and divide-by-3 at code 18 (597.1 and 600.0 MHz). Removing every
   capacitor between the LO nets and other nets from that netlist changed
   neither figure, so the lock came from the circuit and not the wiring.

Outputs fed by tail mirrors while the search runs
   The injector now sends both drains of the pair to vdd through their
   cascodes with injection off, and mirrors of the tail (half its current
   each, to vss) supply outp and, in divide-by-3, outn. No device that sees
   the LO then connects to a tank node while the search runs, and each
   drain keeps an idle cascode to the other output so that what the LO
   couples through the off cascodes reaches outp and dx from both drains
   and cancels. The static test leaves no first-order term and 0.09% of
   the second order at a 0.3 V swing (0.49% at 0.5 V), the mean current on
   outp moves by 0.05% with the LO, and hand-over changes it by 0.6%. On
   the extracted core the LO moves divide-by-2 at codes 9 and 10 by
   -0.06% (887.8 and 900.4 MHz free-running); divide-by-3 at code 17
   (598.3 MHz free-running) is pulled 0.24% towards 600 MHz without
   locking, a residual lock range of about +/-0.3%.

Tank wiring over the LO
   In the first drawing of the new injector the outp and outn buses
   crossed the pair's gate tracks, and the logic's tracks ran under one
   LO coupling column only, which put up to 0.32 fF more of LO+ than LO-
   on the negm tail's gate lines (i_neg, gx) and on v_tar. The switch band
   now lies above the pair, so that the buses end before the gate nodes,
   and every logic track spans both columns. The largest remaining
   difference is 0.21 fF on v_tar, which in divide-by-3 is joined to the
   TAR's gate (0.16 fF the other way), and the LO-off probes above did not
   change when these capacitors were removed.

Band ends counted through the counter chain
   The first lock bench with the band-end rows counted clk_half, as the
   search does. At ss_cold in divide-by-2, band 0 at code 63 runs near
   1.44 GHz, faster than the toggle flip-flop follows when cold, so the
   bench found no clk_half edge and stopped with an error (signoff run of
   the new injector, lock2 at ss_cold). The free-running reads now count
   the zero crossings of outp - outn at the tank itself.

Drawing the new injector
   Four slips were found by the match and the rule deck while drawing, each
   mended in the script: the level resistor's two halves were joined by a
   met1 link across the inj_en riser (inj_en shorted to a resistor end),
   so the risers of en_pb and inj_en swapped gaps; the side zone's gx and
   i_neg tracks, shortened with the 16-unit tail rows, no longer reached
   the corridor tracks, and now start at least 16 um out; the cascode
   chains sat 0.05 um apart in nsdm, and share one implant box now; and the
   TAR replica row, 12.6 um lower than before, lay more than 15 um from any
   p tap (LU.2), so a second tap row runs above the logic's well, on the
   vss risers. The pairs first read 4.1% (outp/outn) and 3.5% (gp/gn)
   apart: outn's track now runs as long as outp's, gp's track runs 3 um
   past its riser, and the v_tail riser moved from 0.5 um beside gn's riser
   to 3 um away, which brought every pair within 0.43%.

Frequency plan on the free-running tank
   Free-running, the tank runs about 10% below what the pulled sweeps
   showed. With the new injector and the divide-by-3 part of C_x at
   4.4 um, band 0, code 63 in divide-by-3 at ss_hot reached 548.3 MHz,
   13.4% under 1.90 GHz / 3 (band-end probe, LO at 0 V). A divide-by-3
   part of 2.4 um (about 120 fF inverted) put that end at 663.0 MHz
   (+4.7%), with every other band end clear of its target by 11.9% or more
   (see Search residual on the free-running tank for the last step). The injector's tail moved from cs to vss, so the negm tail on cs
   went from 24 to 16 units of the i_neg line to keep the pair's current.

Search residual on the free-running tank
   The signoff run of the new injector (divide-by-3 part of C_x at 2.4 um)
   gave a search residual of 1.035% at ff_cold, 0.56 to 0.89% elsewhere.
   Two causes added up. The law shared one exponent between a ratio's two
   bands, and free-running, the divide-by-3 bands span 2.14:1 and 2.24:1
   over the codes at ff_cold, so the law missed the band-0 ends by 1.27%
   (1.48% at ss_cold). Each band now has its own exponent, which brings
   the worst sweep point within 0.22 to 0.58% at every corner (refit of the
   same sweeps). The residual itself came from divide-by-3 at ff_cold,
   where band 0's floor (604 MHz) lay just under 1.84 to 1.90 GHz / 3, so
   the search worked at codes 1 and 2, whose steps are about 2%. With the
   refit it was still 1.004%. The divide-by-3 part of C_x is now 1.8 um,
   which raises divide-by-3 by about 8%, so that at ff_cold every target
   falls in band 1 at its upper codes.

CI time with the present injector
   The clean-clone ``.ci/run`` of commit e1c92ad exited 0 but took 53.7
   minutes and 22,259 CPU-s on 8 cores, against 26.9 minutes and 9,434
   CPU-s for commit 9c745e8 and the budget of 30 minutes and 12,000 CPU-s.
   Two causes were measured. The flow bench, whose work is unchanged, took
   859 CPU-s against 471, so this machine spends about 1.8 times the CPU
   time on the same work. A 200 ns record at code 16 costs the same on the
   old and the present core (61 and 62 CPU-s with the LO at 0 V, 73 and 76
   with it on, side by side), so the lock benches' growth from 4,984 to
   13,150 CPU-s beyond that factor comes from what they now run: a
   free-running record at each target and two band-end records per ratio
   and corner, and at ff_cold divide-by-3 searches in band 1 with up to
   9 windows. Not fixed; the overrun is on signoff/pending (ci_budget).

Logic
-----

Simulation hang before reset
   The bench's oscillator model looped on a zero delay while osc_en was x.
   The model now holds its clock until every control is known.

vlnggen library name
   vlnggen names the library after the first source ending in .v, so the
   build links the wrapper in as ``ilfd_trim_cosim.v``. ngspice exits 0 when
   Verilator fails, so the build script checks the log and the library.

Flow timing at the slow corner
   The stock OpenROAD flow (``make flow``, ``flow`` bench) first timed
   clk_half at 1.070 ns at ss_100C_1v60, which is the chain's 860 MHz at
   the fast corner less 8%. It routed with no violation and met the fast
   corner, but missed the slow one by 0.464 ns (signoff sim of commit
   f4fce11). Two one-cycle clk_half paths between reset flip-flops
   (dfrtp_1) failed: gate_sync[1] to the clock gate's GATE by 0.464 ns and
   johnson[3] through its inverter to johnson[0] by 0.163 ns. At that
   corner, with the late derate, dfrtp_1's clock-to-Q is 0.79 to 0.83 ns
   and its setup 0.28 to 0.31 ns (the gate's 0.30 ns), so such a path
   takes 1.10 to 1.14 ns before any skew, and the clock tree clocked the
   gate 0.2 ns ahead of its registers. Nine flow runs with other
   utilisation (30 to 40%), placement density (0.45 to 0.6), padding,
   area synthesis, cell sets and hold repair gave -0.31 to -0.47 ns on the
   gate's path and -0.13 to -0.27 ns on the ring. A copy of the logic with
   a reset-free enable flip-flop and a separate flip-flop for the divided
   clock gave -0.20 and -0.10 ns.

   The 860 MHz is the highest clk_half that the chain follows at the fast
   corner, not one that the search meets. The search visits no tank
   frequency above the band-0 floor (at most 1005.5 MHz, at the crossing
   of ss transistors, low passives and -40 C) or about 5% above a 950 MHz
   target, and the chain follows 10% above that, so clk_half stays under
   553 MHz (1.808 ns) at every corner. The slow corner is now timed at
   1.808 ns less 8%, 1.664 ns, and the fast corner keeps 1.163 ns. The flow
   then met both: slack +0.163 ns at the slow corner (setup, predict_bit[0]
   to code[4], in the reference domain) and +0.154 ns at the fast one
   (hold, reset_sync[1] to timer[7]), with no routing or antenna violation
   (signoff sim on the working tree of commit 3275cde, 633 CPU-s and 6.3
   minutes). The upper counter's clock comes from a kit clock buffer after
   johnson[3], because a clock created on the register's own output stops
   the clock tree builder.

Flow under make -j2
   The clean-clone CI run of commit 9902536 failed: ORFS stopped at once
   with "No rule to make target 2_1_floorplan.sdc", so the three flow rows
   were not measured. ``.ci/run`` calls ``make test``, which runs the unit
   tests and sign-off side by side with ``make -j2``, and its jobserver
   reached ORFS's own make through MAKEFLAGS, which then ran the
   floorplan's rules in parallel. The flow bench had passed under
   ``signoff sim``, which no make calls. The flow script now clears
   MAKEFLAGS, MFLAGS and MAKELEVEL before it calls ORFS, and ``make -j2
   flow`` then ran clean. The rest of that run met every other row as
   before, caught all three planted faults, and took 9,881 CPU-s and
   26.8 minutes without the flow.

Choice of the trim search
   The search starts from a code predicted from the floor count and steps
   upward. The prediction is the largest code p at which the linear law
   floor x (84 + p) / 84 stays at or under the target. The frequency grows
   as i_dac to the 0.68 to 0.97 at every corner and crossing, more slowly
   than the current, so the prediction can only fall short. The first trial
   is at p - 2 (code 1 at least). Each kept trial is followed by one 4 codes
   higher until a count reaches the target, and that last step is bisected.
   The last kept code and the code above it have then both been counted,
   and the nearer one is kept, so no separate neighbour window is needed.

   The successive approximation from code 32 was dropped because its first
   trial is code 32, about 1.14 GHz at ss_cold in divide-by-2, and later
   trials reach band 0's top at 1.4 GHz or more. The counter chain would
   have had to follow about 1.5 to 1.8 GHz at the slow corners and
   crossings, against about 1.04 GHz (out_p) and 1.07 GHz (clk_half) at
   ss_cold in the stage 2 macro. The new rule visits no code more than
   about 5% above the target, besides the band-0 floor. In the logic bench
   the highest trial over the 24 cases of a chain reading 5 to 20% low
   above 1.05 times the target was 1.019 times the target
   (``python3 benches/logic.py``, commit a638476).

   The floor and kept-count tests stay. In the ss_cold table of finding 28
   at a 1100 MHz target, code 29 reads 1068 MHz for a true 1116 MHz and is
   rejected as too fast. Without the tests (the planted fault
   trim_no_fast_check) that case ends at code 63.

   The prediction is a 6-cycle successive approximation with one 17 x 8
   multiplier, so it needs no divider and costs 6 reference cycles. A
   search takes at most 18 trials. The logic bench's searches took 4 to 10,
   and the lock benches' 4 to 8 windows with the floors. Each trial costs
   2 + W + 3 reference cycles. A search of six trials takes 2417 reference
   cycles at W = 256 (48 us at 50 MHz), against 2648 before, although the
   first wait is now 48 cycles instead of 24.

Measurements at tt
------------------

Core lock range
   ``make core`` and ``make core RATIO=3``, run before the tank's initial
   condition was set on the right nodes, trim the core, with ideal bias
   lines and the buffer as its load, to a free-running 900 MHz (i_dac
   59.9 uA) and 599 MHz (52.9 uA) with the LO present and injection off,
   then sweep the LO from -10% to +10% of 1.80 GHz. Every point locked in
   both ratios, so both half-widths are at least 10% against the 4.5%
   minimum. The acquisition measured from one starting phase was 14 to
   47 ns in divide-by-2 and 29 to 49 ns in divide-by-3, and 85 ns at +10%
   in divide-by-3.

Swing
   ``benches/core_sweep.py --steps 0`` (locked
   at 1.80 GHz) gave a tank swing of 284 mV peak differential in
   divide-by-2 and 298 mV in divide-by-3, and 16.8 mV and 20.0 mV of 2f at
   cs. That is below the plan's 400 mV, yet both half-widths exceed 10%,
   so the swing was not raised.

Free-running frequency at code 32
   ``make corners`` (``benches/freerun_corners.py``, the analog top with
   the bias block, LO present, injection off) gave:

   ================== ============= ======= ============= =======
   corner             divide-by-2   to tt   divide-by-3   to tt
   ================== ============= ======= ============= =======
   tt                 794.4 MHz     1.000   605.9 MHz     1.000
   ss_cold            705.3 MHz     0.888   no output     .
   ss_hot             678.5 MHz     0.854   501.6 MHz     0.828
   ff_cold            1018.7 MHz    1.282   910.9 MHz     1.503
   ss, passives low   1045.8 MHz    1.317   873.1 MHz     1.441
   ff, passives high  786.6 MHz     0.990   no output     .
   ff, 105 C, 1.71 V  981.5 MHz     1.235   765.1 MHz     1.263
   ================== ============= ======= ============= =======

   The plan's 0.83 to 1.22 does not close. Divide-by-2 spreads 0.85 to
   1.32 and divide-by-3 0.83 to 1.50, and divide-by-3 does not oscillate
   at ss_cold or with fast transistors and high passives. The cause at
   ss_cold is v_tar, an I R product of the bias that falls to about
   0.87 V there and starves the TAR. This is the main work of stage 2.

Tuning law and code step
   The core sweep's trim steps give f going as i_dac to the power 1.04 in
   divide-by-2 (848 MHz at 56.6 uA, 1015 MHz at 67.3 uA) and 1.00 in
   divide-by-3 (539 MHz at 47.6 uA, 641 MHz at 56.6 uA). With the DAC's
   largest step of 1.20% the largest frequency step is about 1.25%.

TAR share of the ratio shift
   At the divide-by-3 trim point the free-running frequency was 787.6 MHz
   in divide-by-2, 599.7 MHz in divide-by-3 and 538.2 MHz in divide-by-3
   with the TAR gate at vdd (``benches/core_sweep.py --ratio 3 --steps 0``).
   The TAR's share of the shift is therefore -32.7%: at v_tar = 1.3 V it
   raises the frequency, and the switched C_x gives the whole shift. The
   TAR is kept for the 2f swing at cs.

Shift at hand-over
   With the LO at 1.35 times the target, far from lock, raising inj_en
   moved the free-running frequency by +0.09% in divide-by-2 and -2.78% in
   divide-by-3 (``benches/core_sweep.py --steps 0``).

Toggle flip-flop
   The tff bench toggled at 1.10 GHz at tt, ss_cold and ss_hot, and its
   sweep found the highest working input at 1.6 GHz or more at ss_cold
   and 1.8 GHz or more at ss_hot and tt (the top of the sweep), against the
   plan's 1.10 GHz (``signoff sim signoff/ilfd.toml tff``).

CPU time
   The sign-off run is budgeted at 12,000 CPU-s. Stage 1 took about
   19,000 CPU-s, most of it in the lock benches (lock2 4410 s, lock3 5947 s,
   duty 7641 s, power 354 s). The lock bench now keeps one ngspice process
   a target and drives it through a pipe, so that the search runs in Python
   while ngspice keeps the circuit across alterparam and reset. The levers
   were each checked once against the slower setting, at tt on the circuit
   of commit d8f501f:

   ==================== ======================= ======================= ==========================================
   lever                before                  now                     check on the same points
   ==================== ======================= ======================= ==========================================
   search               six trials and the      floor, prediction from  same band and code at 1.70, 1.80, 1.90 GHz
                        neighbour, 7 to 9 runs  I0 = 83 units, secant,  in divide-by-3 (34, 41, 49) and at 1.70,
                                                neighbour, 2 or 3 runs  1.90 GHz in divide-by-2 (62, 63)
   free-running record  80 ns, 20 cycles        60 ns, counted from     -0.024% (divide-by-2, code 32) and
                        counted from 40 ns      40 to 60 ns             +0.022% (divide-by-3, code 41) from a
                                                                        200 ns record, where the old window read
                                                                        +0.055% in divide-by-3
   free-running step    20 ps                   20 ps, kept             -0.037% from 10 ps at code 32, where 30 ps
                                                                        gave -0.096% and 40 ps -0.16%
   lock record          injection at 100 ns,    injection at 40 ns,     the old 1.80 GHz records cut to the new
                        340 ns                  then 80 ns and 60       length: acquisition (32.44 and 33.14 ns)
                                                output cycles           and final phase unchanged, power within
                                                                        0.2%
   lock step            10 ps                   30 ps                   divide-by-2 at +1%: acquisition 15.66 to
                                                                        16.00 ns, final phase 0.509 to 0.492 rad,
                                                                        duty 52.00 to 51.92%, power within 0.05%,
                                                                        and 21.4 CPU-s against 47.9 for 200 ns
   ==================== ======================= ======================= ==========================================

   The search comparison was run with the bench's own classes (six-trial
   search on the same ngspice process, sharing the runs that both made),
   the record cut on the waveforms of the old bench's power run, and the
   step and settling checks with throw-away decks of the bench's analog
   top at code 32 (LO at 1.80 GHz, and 1.3597 GHz for the lock). The
   free-running frequency settles to within 0.03% of its final value in
   40 ns at tt, which is why injection can start there. With the LO
   present and injection off the oscillator is weakly pulled by the LO, so
   the floor moves by about 0.003% with the LO frequency.

   The benches at tt then took:

   ========== ================================ ======================== =================
   bench      runs at tt                       CPU time before          CPU time, now
   ========== ================================ ======================== =================
   power      2 targets, 1 point each          336 s                    82 s
   duty       2 targets, 1 point each, one     382 s (stage 1)          85 s
              sample
   lock2      3 targets, 3 points each, 14 LO  1,100 s (stage 1)        543 s
              phase runs
   lock3      3 targets, 5 points each, 10 LO  1,490 s (stage 1)        603 s
              phase runs
   ========== ================================ ======================== =================

   The power figure before is the old bench on the same circuit. The stage 1
   figures are the CI run's totals divided by its corners or samples.

   A search run costs about 10 CPU-s and a lock run about 21 CPU-s in
   divide-by-2 and 26 CPU-s in divide-by-3.

   LO phase runs are the largest remaining cost. Adler's equation is
   fitted to the injection phase (N times the output phase) from the last
   output cycle that lies a quarter cycle or more from the final phase, and
   it holds when its relative residual is at most 0.2 and its worst case is
   not shorter than the acquisition that the record shows. At tt the
   output period grows at hand-over (from 1.67 ns to 2.2 to 2.9 ns for
   about 10 ns in divide-by-3 at 1.80 GHz, and from 1.49 ns to 1.88 ns for
   about 5 ns in divide-by-2), the injection phase slips by up to ten
   cycles, and it then creeps to its final value over about 40 ns. The
   fit therefore held at one of 21 locked points (residuals 0.17 to 0.99),
   and every other point needs LO phase runs. On a synthetic Adler trace
   at 562 MHz with a 4.5% half-width and a 3.5% offset, eight phases with
   both gaps beside the slowest halved need 18 runs to come within 10% of
   the worst of 360 phases, where four phases read as little as 42% of it.
   The bench therefore takes a number of LO phase runs for the whole bench
   (``--phase-runs``), 14 for lock2 and 10 for lock3, and spends them on
   the slowest points first. A locked point left without a worst case
   leaves acquire_ns unprinted, so the acquisition row fails rather than
   pass on one phase. At tt this left 5 of 6 points in lock2 and 13 of 15
   in lock3 without a worst case. Measuring all of them would add about
   1,800 CPU-s a corner in lock2 and 3,000 to 4,700 CPU-s in lock3,
   depending on how soon the bisection agrees.

   The first full sign-off run on the drawn core (``.ci/run`` on a clean
   clone of commit 307bc39) took 774 to 1,020 CPU-s a corner in lock2 and
   1,064 to 1,283 CPU-s in lock3 with 14 and 10 LO phase runs, and still
   left points without a worst case at seven of the eight corners. The
   target that spent the phase runs cost 465 to 714 CPU-s against 146 to
   295 CPU-s for the others. The cap is now 4 LO phase runs a bench, so
   that the run fits its budget, and the acquisition rows stay pending
   until the hand-over transient is mended. The duty bench took 155 to
   197 CPU-s a sample.

   The clean-clone run of 7ef57d2 still took 13,529 CPU-s and 45.8
   minutes, and a sign-off run of the split-injector core (commit 0cb1810
   with the levers of 742cb21 below, ``signoff run`` in the working tree,
   with two or three other runs on the machine for part of it) 9,621 CPU-s
   and 37.0 minutes: lock2 448 to 667 CPU-s a corner, lock3 641 to 887,
   duty 142 to 211 a sample, and the whole-divider run started 20.7
   minutes in, after 32 runs that the specification's rows put before it.
   Its start is set by the CPU of those runs over the cores, so the levers
   went into them and into the whole run itself, each checked once at tt:

   ======================= ================================ ======================== ===============================
   lever                   before                           now                      check
   ======================= ================================ ======================== ===============================
   lock record             80 ns window and two hold        one hold window after    same points locked; the lock
                           windows after injection          the lock window          detector's 60 cycles kept
   far-start runs          a target with no fit ran its     only with --far-start    they gave no acquisition
                           widest point again, 1 or 2 runs                           figure in any run
   lock window             80 ns                            40 ns, stricter; every   lock2 tt 9 of 9 (254 against
                                                            point locked in 10.4 ns  448 CPU-s), lock3 tt 9 of 9 and
                                                            or less                  wide 9 of 9 (417 against 641)
   free-running step       20 ps                            30 ps                    -0.12%, -0.28%, +0.12% at codes
                                                                                     0, 20, 40 (1.80 GHz, divide-by-2,
                                                                                     tt), 23% less CPU
   duty                    both of the above                                         3 samples at tt: 104 CPU-s a
                                                                                     sample against 142 to 211,
                                                                                     duty 51.00 to 52.00%
   ======================= ================================ ======================== ===============================

   The first record with one hold window after a 40 ns lock window
   stopped lock3 at tt with "59 output cycles after injection, need at
   least 60": at 1.666 GHz in divide-by-3 a hold window of 30 output cycles
   is 54 ns, so max(window, hold) + hold gave exactly the detector's 60
   cycles and the first edge after injection fell outside. The record now
   keeps two output cycles spare; lock3 at tt then locked 9 of 9 and the
   wide 9 of 9.

   ``.ci/run`` on a clean clone of commit 658865e with an empty HOME then
   took 26.3 minutes and 7,088 CPU-s: lock2 1,380 CPU-s (281 to 479 a
   corner), lock3 2,107 (472 to 664), duty 2,453 (100 to 145 a sample),
   power 101, the whole run about 774 s from 11.9 minutes into the
   sign-off, and both configurations ended as listed (ilfd OPEN on its
   pending rows, ilfd_core PASS).
