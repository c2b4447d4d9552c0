ILFD23 datasheet
================

ILFD23 divides a 1.70 to 1.90 GHz LO by 2 or by 3 for the LO chain of a
sub-GHz transceiver, on SKY130 at 1.8 V. It is an injection-locked
oscillator without an inductor. A gyrator active inductor resonates with
device capacitance, and a cross-coupled low-threshold pair cancels its
loss. A switched triode active resistance (TAR) at the pair's common
source and a switched MOS capacitance in the gyrator move the tank for
divide-by-3, so both ratios share one input band. A 6-bit current DAC and a
band bit set the free-running frequency, and the search logic ilfd_trim
finds both at every enable by counting the divided clock against a
reference. The LO drives a differential pair on a tail current source,
which is steered onto the tank only once the search is done; until then
the pair's current goes to vdd and mirrors of its tail carry the same mean
current in the outputs, so the search counts the free-running tank and
hand-over moves no operating point. The outputs are complementary CMOS at
f_in / 2 or f_in / 3.

The technique follows W. Zhang, L. Zhang, X. Zhang and Y. Liu, "A
Dual-Modulus Injection-Locked Frequency Divider with Large Locking Range"
(Microwave and Optical Technology Letters, 2013), Sections 2 and 3.

Every figure below names where it comes from. "Extracted" is a simulation
of the drawn core ilfd_core as extracted by Magic, with the bias, the
buffer and the kit cells as schematics. "Schematic" is a simulation of
schematics only, and "model" is the Python frequency model of
``ilfd/model.py``, fitted to the extracted core's code sweeps. Unless a
figure names another run, it comes from the clean-clone CI run of commit
9c745e8 (``.ci/run``, ``signoff run signoff/ilfd.toml``), the first on the
core as redrawn and re-centred. Figures that name an earlier commit (the
curves of ``make curves``, ``make corners``, ``make code-range``, ``make
lock-mismatch`` and ``make model``) were made on the old core and have not
been made again on this one.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Value
   * - Supply, vdd
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 105 C
   * - Input (inj_p, inj_n)
     - 1.70 to 1.90 GHz, 300 mV peak per side behind 50 ohm, AC-coupled on
       chip
   * - Ratio
     - 2 (div3 low) or 3 (div3 high)
   * - Outputs (out_p, out_n)
     - f_in / 2 or f_in / 3, complementary CMOS, each for one
       sky130_fd_sc_hd__inv_4 and 20 fF
   * - Reference (ref_clk)
     - CMOS, 10 to 50 MHz

Ports
-----

The analog top ilfd_analog and the search logic ilfd_trim are placed side
by side, and the logic's outputs drive the analog top's control pins.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - inj_p, inj_n
     - in
     - LO, 300 mV peak per side behind 50 ohm
   * - out_p, out_n
     - out
     - f_in / N, complementary CMOS
   * - clk_half
     - out
     - f_out / 2 from the toggle flip-flop, which clocks the logic's counter
   * - ref_clk
     - in
     - reference clock of the logic, 10 to 50 MHz
   * - en
     - in
     - high runs the divider; each rising edge starts a search
   * - div3
     - in
     - low divides by 2, high by 3; a change starts a new search
   * - target[17:0]
     - in
     - round(f_in / (2 N) x W / f_ref), the clk_half count expected in one
       window
   * - win[1:0]
     - in
     - window W of 4, 32, 256 or 2048 reference cycles
   * - band
     - out
     - high when the band capacitance is switched in, which lowers the
       free-running frequency by 1.35 to 1.43
   * - code[5:0]
     - out
     - DAC code in use
   * - ready
     - out
     - search done, injection on, and both verify windows within
       2 + (target >> 13) counts of the target
   * - error
     - out
     - search done but a verify window missed the target (target out of
       range, stalled oscillator or no lock)

Trim procedure
--------------

The drift and timing figures in this procedure were measured on the old
core by the runs that each names, and have not been measured again on the
present injector.

You set div3, win and target for the channel, then raise en. The LO may be
present at its level or absent during the search. With injection off the
injector's pair sends its current to vdd, and mirrors of its tail give the
outputs the same mean current, so the LO reaches no node of the tank. At
tt, 1.80 GHz, the LO moves the count by -0.06% in divide-by-2 and by at
most +0.24% in divide-by-3, where a code 0.3% from the target is drawn
towards it without locking (extracted, design notes, Outputs fed by tail
mirrors while the search runs).

The logic starts the oscillator in band 0 at code 0, waits 48 reference
cycles for the bias and counts one window, the floor. If the floor count
exceeds the target, the target lies below band 0, so band is set and the
floor is counted again after 8 cycles. The code is then searched within
the band with injection off. The logic predicts the code at which the
target would be reached if the frequency grew in proportion to the DAC
current (64 + code units), tries two codes below it, and steps up by 4
codes until a count reaches the target. That last step is bisected, and
the nearer of the last two codes counted is kept. No trial runs more than
about 5% above the target, and a trial that counts less than the floor or
the last kept count is treated as too fast, because a toggle flip-flop
that misses edges reads slow.

Injection is then turned on. After 8 cycles a verify window is counted at
the chosen code and, after 8 more, a second one at its neighbour (code + 1,
or 62 at code 63), and the chosen code is restored. ready is asserted when
both windows count within 2 + (target >> 13) of the target. A divider that
has not locked moves by a code step (about 1.5%) between them and asserts
error. Use W = 256 or more, because at W = 4 a code step is less than one
count. With six trials a search takes 2417 reference cycles at W = 256
(48 us at 50 MHz), and each further trial adds 261.

Run the search again (lower and raise en) after the die temperature has
moved by more than about 20 K, because the free-running frequency drifts
at a fixed code (see Temperature after trim).

The logic is timed by the stock OpenROAD flow at ss_100C_1v60 and
ff_n40C_1v95 with a 5% derate, with ref_clk at 20 ns. clk_half stays under
553 MHz at every corner, because the search visits no tank frequency above
the band-0 floor (at most 1005.5 MHz) or about 5% above a 950 MHz target,
and the counter chain follows 10% above that. clk_half runs fastest when
cold, where cells are about 8% slower than at ss_100C_1v60, so the slow
corner is timed at 1.808 ns less 8%, 1.664 ns. The fast corner is timed at
1.163 ns (860 MHz). In the CI run the routed logic had no routing or
antenna violation, and its worst slack was +0.163 ns at the slow corner
(setup, predict_bit[0] to code[4], reference domain) and +0.154 ns at the
fast corner (hold, reset_sync[1] to timer[7]).

Results
-------

The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, resistors and
capacitors high), ss_hot (1.71 V, 105 C, high) and ff_cold (1.89 V, -40 C,
low). A row judged at every corner gives the worst of the four, and Where
names the corner of that worst figure. The duty row has been measured
only at tt, over 20 mismatch samples, and without mismatch the duty cycle
also falls outside 45 to 55% in divide-by-2 at ss_cold and ff_cold. The code range and residual rows speak of schematic code
sweeps, but the sweeps run on the extracted core, because the core's
schematic carries no wire loads since the core was drawn (design notes,
Trim model from code sweeps). The drawn core itself is DRC clean, LVS
matched and extracted in its own configuration, which signed off with
SIGNOFF PASS in the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 6 10 9 9 11

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status, from
   * - Whole divider with its search logic in d_cosim: search converges and the output locks, divide-by-2 at 1.80 GHz
     - at least 1
     - 1
     -
     - tt
     - 1
     - 1
     - met, extracted
   * - Divide-by-2 holds lock at 1.70, 1.80, 1.90 GHz and 2% either side, 300 mV peak per side
     - at least 9
     - 9
     - points
     - tt
     - 9
     - 9
     - met, extracted
   * - Divide-by-3 holds lock at 1.70, 1.80, 1.90 GHz and 0.8% either side, 300 mV peak per side
     - at least 9
     - 8
     - points
     - ss_cold
     - 8
     - 9
     - missed, extracted
   * - Divide-by-3 holds lock at 1.70, 1.80, 1.90 GHz and 2% either side
     - at least 9
     - 7
     - points
     - ss_cold
     - 7
     - 9
     - missed (stretch), extracted
   * - Code range covers every target in both ratios (model, from schematic code sweeps)
     - at least 0
     - 5.176
     - %
     - ss_hot
     - 5.176
     - 39.712
     - met, extracted
   * - Search leaves free-running frequency within 1% of target (model, from schematic code sweeps)
     - at most 1
     - 1.3259
     - %
     - ff_cold
     - 0.4562
     - 1.3259
     - missed, extracted
   * - Output duty cycle over 20 mismatch seeds (schematic)
     - at least 45, at most 55
     - 43.911
     - %
     - tt sample 18
     - 43.911
     - 46.715
     - missed, extracted
   * - Divide-by-2 lock acquired after injection is enabled
     - at most 80
     - 9.34
     - ns
     - ss_cold
     - 2.7
     - 9.34
     - met, extracted
   * - Divide-by-3 lock acquired after injection is enabled
     - at most 80
     - 128.19
     - ns
     - ss_cold
     - 0
     - 128.19
     - missed, extracted
   * - Constant-gm bias starts up after a slow supply ramp, at every corner
     - at least 1
     - 1
     -
     - tt
     - 1
     - 1
     - met, extracted
   * - Supply power, locked, at typical
     - at most 3.6
     - 1.4597
     - mW
     - tt
     - 1.4597
     - 1.4597
     - met, extracted
   * - Supply power, locked, at typical
     - at most 2.5
     - 1.4597
     - mW
     - tt
     - 1.4597
     - 1.4597
     - met (stretch), extracted
   * - Model's divide-by-2 lock width against transistors
     - at most 20
     -
     - %
     -
     -
     -
     - not measured
   * - Self-checking bench of the search logic around the model
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
   * - Outputs with an unknown value after reset, in Icarus
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
   * - Routing and DRC violations after the stock OpenROAD flow
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
   * - Worst setup and hold slack at the slow corner, 5% derate
     - at least 0
     - 0.1627
     - ns
     - tt
     - 0.1627
     - 0.1627
     - met
   * - Worst setup and hold slack at the fast corner, 5% derate
     - at least 0
     - 0.1539
     - ns
     - tt
     - 0.1539
     - 0.1539
     - met
   * - Core area, blocks 1 to 3, drawn
     - no limit
     - 3218
     - um2
     - the bounding box of ilfd_core
     - 3218
     - 3218
     - measured (stretch)

In that run ``signoff/ilfd.toml`` ended SIGNOFF OPEN, every failing item
being on the pending list (see Not yet met): divide-by-3 lock and
acquisition at ss_cold, the search residual at ff_cold, the duty cycle,
the model agreement, which had no figure, and the planted DAC fault, which
cannot be caught while trim_residual misses. The other planted faults were
caught: a cut start-up branch (startup), a search without its too-fast
check (logic_bench), and a missing contact in the core's layout (the
core's configuration).

Code ranges
-----------

The trim bench sweeps the code of each ratio and band on the extracted core
with the LO source at 0 V and injection off, and the model fits a law
with one weight for each DAC bit to it at every corner. The table gives the
law's combined range (band 1 at code 0 to band 0 at code 63), the margin of
each end against 1.70 GHz / N and 1.90 GHz / N, the search's worst residual
over 1.70 to 1.90 GHz at 1 MHz steps, and the largest DAC step. All are
model figures fitted to the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 16 14 12 14

   * - Corner
     - Divide-by-2 range, MHz
     - Margin bottom / top, %
     - Divide-by-3 range, MHz
     - Margin bottom / top, %
     - Residual, %
     - Largest step, %
   * - tt
     - 512 to 1414
     - +39.7 / +48.9
     - 325 to 940
     - +42.7 / +48.4
     - 0.82
     - 2.52
   * - ss_cold
     - 529 to 1721
     - +37.8 / +81.1
     - 364 to 1407
     - +35.7 / +122.1
     - 0.89
     - 1.96
   * - ss_hot
     - 371 to 1044
     - +56.4 / +9.8
     - 228 to 666
     - +59.7 / +5.2
     - 0.46
     - 1.56
   * - ff_cold
     - 694 to 2011
     - +18.3 / +111.7
     - 460 to 1403
     - +18.8 / +121.5
     - 1.33
     - 2.45

The band and code that the search set on the extracted core for 1.70, 1.80
and 1.90 GHz were:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Divide-by-2, band/code
     - Divide-by-3, band/code
   * - tt
     - 0/10, 0/14, 0/15
     - 0/10, 0/14, 0/20
   * - ss_cold
     - 0/1, 0/10, 0/14
     - 0/3, 0/6, 0/10
   * - ss_hot
     - 0/37, 0/43, 0/51
     - 0/42, 0/46, 0/57
   * - ff_cold
     - 1/12, 1/14, 1/23
     - 1/14, 1/19, 1/22

On the old core, mismatch spread the free-running frequency at band 0,
code 32 by a sigma of 2.5% in divide-by-2 and 2.8% in divide-by-3 at tt
(20 seeds of ``make code-range``, extracted, commit f529ba3); the
re-centred core has not been run under mismatch yet, and its nominal
divide-by-3 top at ss_hot clears 1.90 GHz / 3 by 5.2% only. On the old
core, at its tightest corner every band end reached its target in all 20 seeds: the tops at ss_hot cleared
1.90 GHz / N by 9.8% and 9.0% on average (4.5 and 3.8 sigma), and the
bottoms at ff_cold cleared 1.70 GHz / N by 15.2% and 19.1% (3.5 and 3.7
sigma). Over 20 seeds at tt the search set codes 10 to 23 for divide-by-2 at
1.90 GHz and 8 to 21 for divide-by-3 at 1.80 GHz, all in band 0 (``make
lock-mismatch``, extracted, commit 4f3ca59).

.. figure:: img/code_law.png

   Free-running frequency against code in both bands at the four corners,
   model lines fitted to the extracted core's sweep points (markers), and
   the target band shaded (``make curves``, commit 7b68598).

Lock range
----------

The divider holds lock from the trimmed code wherever the input lies
within the lock band around its trim point. The curves in this section
were made on the old core, whose injector let the LO pull the tank during
the search, which left the tank below f_in / 2 and made the divide-by-2
band wider below the input than above it. They have not been made again
with the present injector. At tt with the nominal LO the old core's lock
edges at the code that the search set for each input were (extracted,
``make curves``, commit 7b68598):

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Ratio
     - 1.70 GHz
     - 1.80 GHz
     - 1.90 GHz
   * - Divide-by-2
     - -9.97 to +5.66% (code 7)
     - -9.66 to +5.09% (code 11)
     - -7.16 to +6.78% (code 17)
   * - Divide-by-3
     - -10.53 to +11.28% (code 11)
     - -9.78 to +10.16% (code 15)
     - -9.41 to +9.22% (code 19)

The CI run checks lock at 1.70, 1.80 and 1.90 GHz and 2% (divide-by-2) or
0.8% (divide-by-3) either side at every corner, and 2% either side in
divide-by-3 as a stretch row (see Results). Over 20 mismatch seeds at tt,
each with its own search, divide-by-2 held 1.90 GHz +/-2% and divide-by-3
held 1.80 GHz +/-0.8% in every seed (``make lock-mismatch``, extracted,
commit 4f3ca59).

.. figure:: img/lock_range.png

   Lock edges against the input frequency at tt, 300 mV peak per side,
   each at the code that the search set for that input (extracted, ``make
   curves``, commit 7b68598).

The half-width grows faster than the LO amplitude. At 1.80 GHz it is
1.32, 3.53, 7.55 and 16.10% in divide-by-2 and 2.38, 5.68, 9.95 and 12.50%
in divide-by-3 at 0.1, 0.2, 0.3 and 0.45 V peak per side (divide-by-3 took
band 1 at 0.45 V).

.. figure:: img/half_width.png

   Lock half-width against LO amplitude at 1.80 GHz, tt (extracted, ``make
   curves``, commit 7b68598).

On the old core the LO level also set the trimmed code, because its
injector let the LO pull the free-running tank with injection off: the
code that the search set at 1.80 GHz, read with the LO removed, lay 0.8,
4.3, 10.3 and 19.1% below the target in divide-by-2 and 2.1, 6.9, 15.5 and
28.4% below it in divide-by-3 at 0.1, 0.2, 0.3 and 0.45 V. The present
injector keeps the LO off the tank during the search (see Trim
procedure), and this curve has not been made again.

.. figure:: img/lo_level.png

   Free-running frequency with the LO removed at the code that the search
   set with the LO present, against the LO's amplitude, 1.80 GHz, tt
   (extracted, ``make curves``, commit 7b68598).

At band 0, code 32, with the LO off, the free-running frequency rises with
the supply by 173 MHz/V in divide-by-2 and 72 MHz/V in divide-by-3 at
1.80 V (extracted, ``make curves``, commit 7b68598). Over 1.71 to 1.89 V
this is about 1.5% and 1.0%, well inside the lock band, but the search
should run at the supply the divider will use.

.. figure:: img/pushing.png

   Free-running frequency at band 0, code 32 against the supply, LO off, tt
   (extracted, ``make curves``, commit 7b68598).

Acquisition
-----------

Acquisition is timed from the rising edge of inj_en to the start of the
lock detector's held window, in which the output's phase against the input
divided by N stays within 0.2 rad for 30 output cycles. At each corner the
lock bench takes the outer point (2% off the target in divide-by-2, 0.8% in
divide-by-3) that locked slowest in its own run and repeats it at eight LO
phases 45 degrees apart. Each record runs 80 ns plus 31 output cycles after
inj_en, and a phase that does not lock fails the row. Where the worst of the
eight exceeds 17 ns the slowest phase is bisected, because at the
detector's tolerance eight phases can read as little as 0.233 of the worst
over 360 phases. The worst phase at each corner (extracted) was:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Divide-by-2
     - Divide-by-3
   * - tt
     - 3.02 ns at 1.9380 GHz (+2.0%), slowest phase 45 deg
     - 0.78 ns at 1.7136 GHz (+0.8%), slowest phase 0 deg
   * - ss_cold
     - 9.34 ns at 1.7340 GHz (+2.0%), slowest phase 315 deg
     - 128.19 ns at 1.9152 GHz (+0.8%), slowest phase 0 deg
   * - ss_hot
     - 7.37 ns at 1.6660 GHz (-2.0%), slowest phase 90 deg
     - 5.93 ns at 1.8144 GHz (+0.8%), slowest phase 180 deg
   * - ff_cold
     - 2.70 ns at 1.8360 GHz (+2.0%), slowest phase 225 deg
     - 0.00 ns at 1.6864 GHz (-0.8%), slowest phase 0 deg

The worst phase took 9.34 ns in divide-by-2 (at ss_cold), against 80 ns
allowed. In divide-by-3 the worst was 5.93 ns at ss_hot, except at
ss_cold, where the point at +0.8% does not lock and the row reads its
record's 128.19 ns. No run needed bisection.

Power and area
--------------

At tt (1.80 V, 27 C), locked at 1.80 GHz in the worse ratio, the macro
draws 1.46 mW from vdd (power bench, extracted), against 3.6 mW
allowed, and 1.61 mW on the old core. The band bit adds no current.

The drawn core ilfd_core (the injectors, the gyrator and the negative
resistance) measures 51.14 x 62.92 um, 3218 um2 (``make layout``), against
3658 um2 for the old drawing and the 2,000 um2 aimed at: the four MOS
capacitors on each inner node, 6 um wide and 0.82 to 4.8 um long, set the
width. The bias and the buffer are not drawn yet. The search logic, placed and routed by the stock
OpenROAD flow on sky130hd, has 2,556 cells (18,147 um2) after
synthesis and 3,739 instances with its taps and buffers, 22,477 um2 in a
59,353 um2 core at 38% utilisation (``flow`` bench of the same CI run).

.. figure:: ilfd_core_layout.png

   The drawn core ilfd_core at commit 9c745e8 (``make layout-png``): p side
   on the left, loads at the top, G2, G1 and the lvt pair as cross-coupled
   quads down the axis with the side zones' MOS capacitors and tails, the
   injector island, and the MIMs over the logic at the bottom.

Temperature after trim and phase noise
--------------------------------------

At a fixed code the free-running frequency falls with temperature, mostly
because the gyrator's transconductance follows mobility. The model, from the
trim laws at ss_cold and ss_hot of the CI run (which differ only in
temperature) and the lock band of the agreement bench at tt, gives
-1569 ppm/K in divide-by-2 and -2042 ppm/K in divide-by-3 at band 0,
code 32. After trim, a temperature change of about 25 K (divide-by-2)
and 19 K (divide-by-3) uses up the model's lock half-width left after
the search's worst residual. Against the transistors' nearer lock edge at
tt, at the code that the search sets for each input, the same drift allows
28 to 39 K in divide-by-2 and 41 to 48 K in divide-by-3 (curve below). You
should therefore search again after the die has moved by about 20 K. These
are model figures, taken between -40 and 105 C in straight lines.

.. figure:: img/temperature.png

   Temperature change after trim that the lock range allows, against the
   input frequency: the drift between the ss_cold and ss_hot laws at the
   code that the search sets, against the transistors' nearer lock edge at
   tt less the worst residual (model, ``make curves``, commit 7b68598).

The locked output's phase noise follows the input's less 20 log N, 6.0 dB
in divide-by-2 and 9.5 dB in divide-by-3, inside the lock bandwidth. This is
an estimate, not a simulation, because ngspice has no periodic noise
analysis and its devices are silent in transient. With an input at
-120 dBc/Hz at 1 MHz offset the estimate is -126.0 dBc/Hz in divide-by-2
and -129.5 dBc/Hz in divide-by-3.

Not yet met
-----------

The CI run prints these from ``signoff/pending``. Five rows of the
specification and one planted fault are open on the re-centred core:

- Divide-by-3 lock at ss_cold: 8 of 9 points. At 1.90 GHz the search's
  counts at codes 9 to 11 all read the target within 7 counts, because the
  LO pulls the tank with injection off; code 10 locks from -0.8% but not
  at +0.8%. The same point sets divide-by-3 acquisition at ss_cold to its
  record's 128.19 ns.
- The search residual at ff_cold, 1.33% against 1%: every carry pair of
  bit 4 lies 3 to 9% from a pull of the 1.80 GHz LO there, which stretches
  the measured step. The planted DAC fault, aimed at this row, cannot be
  caught while the row misses.
- The duty cycle, measured only at tt: 43.91 to 46.72% over 20 mismatch
  samples in divide-by-2 at 1.90 GHz, 5 samples under 45%, and without
  mismatch it also falls outside 45 to 55% in divide-by-2 at ss_cold and
  ff_cold.
- The model's divide-by-2 lock width: on the old core 9.30% against the
  transistors' 7.55% at code 11, 23.24% apart where 20% is allowed, with
  three attempts (design notes, Model agreement). On the re-centred core
  the agreement bench stopped without a figure: the transistors lock from
  -10.4% to beyond +12% at code 14, and the upper edge's bisection did not
  close. Lock figures in this datasheet are the transistors', never the
  model's.

These aims and runs are open:

- The locked band's centre at 1.80 GHz lay 3.5% below to 0.1% above the
  trimmed frequency over the corners and crossings of the old core,
  against an aim of 0.5% (``make corners``, commit 70641d2), and R_TAR
  spread 2.2 to 7.6 kohm, against the plan's factor of 1.5. Neither has
  been measured on the re-centred core.
- ``make code-range`` on commit 9c745e8: the divide-by-3 top at ss_hot
  reaches 1.90 GHz / 3 in 16 of 20 mismatch seeds, and each bottom at
  ff_cold in 19 of 20. ``make crossings`` on the same commit: divide-by-3
  at 1.80 GHz locks none of its points at ff transistors with high
  passives at -40 C.
- ``make lock-mismatch`` and ``make curves`` have not run on the
  re-centred core; the curves and the lock-mismatch figures here are the
  old core's.
- Power is 1.46 mW at tt against the 1.0 mW aimed at.
- The core is 3218 um2 against the 2,000 um2 aimed at.

The bias and the buffer are simulated as schematics and are not drawn.
