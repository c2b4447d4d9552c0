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
e1c92ad (``.ci/run``, ``signoff run signoff/ilfd.toml``), the first with
the present injector. Figures that name an earlier commit (the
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
       free-running frequency at code 0 by 1.54 to 1.56 in divide-by-2 and
       1.80 to 1.84 in divide-by-3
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
also fell outside 45 to 55% in divide-by-2 at ss_cold and ff_cold with the
injector before the present one. The code range and residual rows speak of schematic code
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
     - 9
     - points
     - tt
     - 9
     - 9
     - met, extracted
   * - Divide-by-3 holds lock at 1.70, 1.80, 1.90 GHz and 2% either side
     - at least 9
     - 9
     - points
     - tt
     - 9
     - 9
     - met (stretch), extracted
   * - Code range covers every target in both ratios (model, from schematic code sweeps)
     - at least 0
     - 13.25
     - %
     - ss_hot
     - 13.25
     - 40.579
     - met, extracted
   * - Search leaves free-running frequency within 1% of target (model, from schematic code sweeps)
     - at most 1
     - 0.9086
     - %
     - tt
     - 0.5804
     - 0.9086
     - met, extracted
   * - Output duty cycle over 20 mismatch seeds (schematic)
     - at least 45, at most 55
     - 44.548
     - %
     - tt sample 2
     - 44.548
     - 46.758
     - missed, extracted
   * - Divide-by-2 lock acquired after injection is enabled
     - at most 80
     - 13.97
     - ns
     - ss_cold
     - 5.76
     - 13.97
     - met, extracted
   * - Divide-by-3 lock acquired after injection is enabled
     - at most 80
     - 5.82
     - ns
     - ss_hot
     - 2.62
     - 5.82
     - met, extracted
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
     - 1.4779
     - mW
     - tt
     - 1.4779
     - 1.4779
     - met, extracted
   * - Supply power, locked, at typical
     - at most 2.5
     - 1.4779
     - mW
     - tt
     - 1.4779
     - 1.4779
     - met (stretch), extracted
   * - Model's divide-by-2 lock width against transistors
     - at most 20
     - 26.24
     - %
     - tt
     - 26.24
     - 26.24
     - missed, extracted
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
     - 3500.4
     - um2
     - the bounding box of ilfd_core
     - 3500.4
     - 3500.4
     - measured (stretch)
   * - Free-running frequency at the searched code, LO at 0 V, divide-by-2, 1.70 to 1.90 GHz: error from target
     - at most 1
     - 0.575
     - %
     - ss_cold
     - 0.452
     - 0.575
     - met, extracted
   * - Free-running frequency at the searched code, LO at 0 V, divide-by-3, 1.70 to 1.90 GHz: error from target
     - at most 1
     - 0.588
     - %
     - tt
     - 0.281
     - 0.588
     - met, extracted
   * - Band-0 top over 1.90 GHz / 2 and band-1 bottom under 1.70 GHz / 2, LO at 0 V
     - at least 0
     - 14.604
     - %
     - ss_hot
     - 14.604
     - 40.491
     - met, extracted
   * - Band-0 top over 1.90 GHz / 3 and band-1 bottom under 1.70 GHz / 3, LO at 0 V
     - at least 0
     - 12.446
     - %
     - ss_hot
     - 12.446
     - 54.163
     - met, extracted

In that run ``signoff/ilfd.toml`` ended SIGNOFF OPEN, every failing item
being on the pending list (see Not yet met): the duty cycle and the model
agreement. Every planted fault was caught: bit 5 of the DAC wired to
code4 (trim_residual), a cut start-up branch (startup), a search without
its too-fast check (logic_bench), and a missing contact in the core's
layout (the core's configuration). The last four rows are the project's
own: the free-running frequency (LO source at 0 V, injection off) at the
band and code that the search sets with the LO present, within 1% of the
target, and the band ends with the LO at 0 V against 1.90 and
1.70 GHz / N.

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
     - 505 to 1473
     - +40.6 / +55.0
     - 261 to 1019
     - +54.0 / +60.8
     - 0.91
     - 1.66
   * - ss_cold
     - 515 to 1435
     - +39.4 / +51.1
     - 290 to 1050
     - +48.7 / +65.8
     - 0.80
     - 1.59
   * - ss_hot
     - 374 to 1089
     - +56.0 / +14.7
     - 191 to 717
     - +66.4 / +13.2
     - 0.58
     - 1.74
   * - ff_cold
     - 681 to 1969
     - +19.9 / +107.3
     - 354 to 1384
     - +37.6 / +118.6
     - 0.61
     - 1.63

The band and code that the search set on the extracted core for 1.70, 1.80
and 1.90 GHz with the LO present, and the free-running frequency's error
from the target at that band and code with the LO source at 0 V, were:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Divide-by-2, band/code
     - Divide-by-3, band/code
     - Free-running error, divide-by-2 / divide-by-3, %
   * - tt
     - 0/5, 0/9, 0/13
     - 0/9, 0/12, 0/16
     - +0.22, +0.43, +0.45 / +0.09, -0.59, +0.20
   * - ss_cold
     - 0/4, 0/8, 0/13
     - 0/4, 0/8, 0/11
     - -0.25, -0.57, +0.19 / -0.14, +0.45, -0.55
   * - ss_hot
     - 0/28, 0/35, 0/41
     - 0/31, 0/37, 0/43
     - -0.35, +0.48, +0.03 / -0.28, +0.03, -0.23
   * - ff_cold
     - 1/15, 1/20, 1/25
     - 1/29, 1/34, 1/39
     - -0.52, -0.33, -0.32 / -0.45, -0.30, -0.25

On the old core, mismatch spread the free-running frequency at band 0,
code 32 by a sigma of 2.5% in divide-by-2 and 2.8% in divide-by-3 at tt
(20 seeds of ``make code-range``, extracted, commit f529ba3); the
present design has not been run under mismatch, and its nominal tightest
end, the divide-by-3 top at ss_hot, clears 1.90 GHz / 3 by 13.2% (model).
On the old core, at its tightest corner every band end reached its target
in all 20 seeds: the tops at ss_hot cleared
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
     - 10.60 ns at 1.8620 GHz (-2.0%), slowest phase 0 deg
     - 3.46 ns at 1.6864 GHz (-0.8%), slowest phase 225 deg
   * - ss_cold
     - 13.97 ns at 1.7340 GHz (+2.0%), slowest phase 135 deg
     - 4.93 ns at 1.6864 GHz (-0.8%), slowest phase 0 deg
   * - ss_hot
     - 7.72 ns at 1.8360 GHz (+2.0%), slowest phase 0 deg
     - 5.82 ns at 1.7136 GHz (+0.8%), slowest phase 180 deg
   * - ff_cold
     - 5.76 ns at 1.6660 GHz (-2.0%), slowest phase 180 deg
     - 2.62 ns at 1.7136 GHz (+0.8%), slowest phase 90 deg

The worst phase took 13.97 ns in divide-by-2 and 5.82 ns in
divide-by-3, against 80 ns allowed. No run needed bisection.

Power and area
--------------

At tt (1.80 V, 27 C), locked at 1.80 GHz in the worse ratio, the macro
draws 1.48 mW from vdd (power bench, extracted), against 3.6 mW
allowed. The band bit adds no current.

The drawn core ilfd_core (the injector, the gyrator and the negative
resistance) measures 45.94 x 76.19 um, 3500 um2 (``make layout``), against
the 2,000 um2 aimed at: the four MOS capacitors on each inner node set the
width, and the injector's switch band, LO pair and tail row, with the
reservoir and coupling MIMs, its height. The bias and the buffer are not
drawn yet. The search logic, placed and routed by the stock
OpenROAD flow on sky130hd, has 2,556 cells (18,147 um2) after
synthesis and 3,739 instances with its taps and buffers, 22,477 um2 in a
59,353 um2 core at 38% utilisation (``flow`` bench of the same CI run).

.. figure:: ilfd_core_layout.png

   The drawn core ilfd_core at commit e1c92ad (``make layout-png``): p side
   on the left, loads at the top, G2, G1 and the lvt pair as cross-coupled
   quads down the axis with the side zones' MOS capacitors and tails, then
   the injector (switch band, LO pair, tail row), the bias resistors and
   the TAR, and the MIMs over the logic at the bottom.

Temperature after trim and phase noise
--------------------------------------

At a fixed code the free-running frequency falls with temperature, mostly
because the gyrator's transconductance follows mobility. The model, from the
trim laws at ss_cold and ss_hot of a CI run on the old core (which differ
only in temperature) and the lock band of its agreement bench at tt, gives
-1569 ppm/K in divide-by-2 and -2042 ppm/K in divide-by-3 at band 0,
code 32. After trim, a temperature change of about 25 K (divide-by-2)
and 19 K (divide-by-3) uses up the model's lock half-width left after
the search's worst residual. Against the transistors' nearer lock edge at
tt, at the code that the search sets for each input, the same drift allows
28 to 39 K in divide-by-2 and 41 to 48 K in divide-by-3 (curve below). You
should therefore search again after the die has moved by about 20 K. These
are model figures of the old core, taken between -40 and 105 C in
straight lines, and have not been made again with the present injector.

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

The CI run prints these from ``signoff/pending``. Two rows of the
specification are open:

- The duty cycle, measured only at tt: 44.55 to 46.76% over 20 mismatch samples in
  divide-by-2 at 1.90 GHz, 1 sample under 45%. Without mismatch it also
  fell outside 45 to 55% in divide-by-2 at ss_cold and ff_cold with the
  injector before the present one, and has not been measured there with
  this one.
- The model's divide-by-2 lock width: 26.24% apart from the transistors'
  at tt, where 20% is allowed (the old core read 23.24%, with three
  attempts, design notes, Model agreement). Lock figures in this datasheet
  are the transistors', never the model's.

These aims and runs are open:

- The locked band's centre at 1.80 GHz lay 3.5% below to 0.1% above the
  trimmed frequency over the corners and crossings of the old core,
  against an aim of 0.5% (``make corners``, commit 70641d2), and R_TAR
  spread 2.2 to 7.6 kohm, against the plan's factor of 1.5. Neither has
  been measured with the present injector.
- ``make corners``, ``make curves``, ``make code-range``, ``make
  lock-mismatch``, ``make crossings``, ``make checks`` and ``make model``
  have not run with the present injector; the curves, drift, mismatch and
  crossing figures here are those of the cores before it. On commit
  9c745e8 divide-by-3 at 1.80 GHz locked none of its points at ff
  transistors with high passives at -40 C.
- Power is 1.48 mW at tt against the 1.0 mW aimed at.
- The core is 3500 um2 against the 2,000 um2 aimed at.

The bias and the buffer are simulated as schematics and are not drawn.
