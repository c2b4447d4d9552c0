# ILFD23

ILFD23 is a divide-by-2/3 injection-locked frequency divider for the LO chain of a sub-GHz transceiver, on SKY130. It takes a 1.70 to 1.90 GHz LO and gives f_in / 2 or f_in / 3 as complementary CMOS. The oscillator's tank is a gyrator active inductor with device capacitance and no spiral. A switched triode active resistance (TAR) at the common source of the cross-coupled pair, together with a switched MOS capacitance at the gyrator's inner nodes, moves the free-running frequency for divide-by-3, so both ratios share one input band. A 6-bit current DAC and a band bit trim the free-running frequency, and a search in SystemVerilog finds band and code at each enable with injection off. Each side's injector is three half-width devices on that side's output: A, gated by the side's own LO phase and always on in its ratio; B, gated by the other phase and on while the search runs, so that A and B draw the injector's mean current without injecting; and C, gated by the side's own phase, whose source switch takes over from B's at hand-over. Only one half-width device changes at hand-over, so the trimmed frequency is the one that locks, and mismatch moves it about 0.7 times as much (1/sqrt 2) as a full injector against two half-width dummies would.

The technique follows W. Zhang, L. Zhang, X. Zhang and Y. Liu, "A Dual-Modulus Injection-Locked Frequency Divider with Large Locking Range" (Microwave and Optical Technology Letters, 2013), Sections 2 and 3.

## Block diagram

```
 inj_p/inj_n (50 ohm per side)
      |
 +----v------+ outp/outn  +------------+  out_p/out_n   +----------------+
 | ilfd_inj  |----------->| ilfd_buf   |---------------->| LO load (inv_4)|
 +----+------+     ^      | CML, inv,  |                 +----------------+
      | cs         |      | toggle FF  |--> clk_half --> ilfd_trim
 +----v------------+-+   ++-----------++
 | ilfd_negm         |   | ilfd_gyrator |
 | lvt pair, TAR,    |<->| G1, G2, C_x  |
 | tail on i_neg     |   | div3, band   |
 +----^--------------+   +------^-------+
      | div3_q, v_tar, i_neg    | i_dac
 +----+-------------------------+---------+   +--------------------------+
 | ilfd_bias: constant-gm, start-up,      |<--| ilfd_trim (SystemVerilog)|
 |   6-bit DAC, i_neg, v_tar, v_inj, i_buf|   | band, code, osc_en,inj_en|
 +----------------------------------------+   +--------------------------+
```

The datasheet, `doc/datasheet.rst`, is the user guide: operating conditions, ports, the trim procedure, code ranges, the results of the last CI run with the source of each figure, lock range, acquisition, power, area, the temperature change after trim and the phase-noise estimate, with curves in `doc/img/`.

ilfd_inj, ilfd_gyrator and ilfd_negm form ilfd_core, which is drawn by `layout/ilfd_core.py` and simulated as extracted in every lock, power, duty, trim, agreement and whole-divider bench.

## Results

The table is `spec/table.md` of `signoff run signoff/ilfd.toml` as `.ci/run` ran it on a clean clone of commit 0bf09ed with an empty HOME. `.ci/run` exited 0 after 25.4 minutes on 8 cores: `signoff/ilfd.toml` ended SIGNOFF OPEN, every failing item being on the list in `signoff/pending` (the model agreement), with all three planted faults caught, and `signoff/ilfd_core.toml` ended SIGNOFF PASS (DRC clean in KLayout and Magic, LVS matched, capacitance extracted, core_swing met, the planted layout fault caught). The lock, duty, power, trim, agreement and whole-divider rows simulate the extracted ilfd_core with the bias and buffer as schematics, although signoff labels every row "on the schematic". The code range and trim residual come from the frequency model fitted to code sweeps of the extracted core (see Frequency model below).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole divider with its search logic in d_cosim: search converges and the output locks, divide-by-2 at 1.80 GHz | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Divide-by-2 holds lock at 1.70, 1.80, 1.90 GHz and 2% either side, 300 mV peak per side | at least 9 | 9 | points | tt | 9 | 9 | met on the schematic |
| Divide-by-3 holds lock at 1.70, 1.80, 1.90 GHz and 0.8% either side, 300 mV peak per side | at least 9 | 9 | points | tt | 9 | 9 | met on the schematic |
| Divide-by-3 holds lock at 1.70, 1.80, 1.90 GHz and 2% either side | at least 9 | 9 | points | tt | 9 | 9 | met on the schematic (stretch) |
| Code range covers every target in both ratios (model, from schematic code sweeps) | at least 0 | 9.121 | % | ss_hot | 9.121 | 36.892 | met on the schematic |
| Search leaves free-running frequency within 1% of target (model, from schematic code sweeps) | at most 1 | 0.8115 | % | tt | 0.4439 | 0.8115 | met on the schematic |
| Output duty cycle over 20 mismatch seeds (schematic) | at least 45, at most 55 | 45.222 | % | tt sample 13 | 45.222 | 47.807 | met on the schematic |
| Divide-by-2 lock acquired after injection is enabled | at most 80 | 7.3 | ns | ss_cold | 3.32 | 7.3 | met on the schematic |
| Divide-by-3 lock acquired after injection is enabled | at most 80 | 5.36 | ns | ss_hot | 1.07 | 5.36 | met on the schematic |
| Constant-gm bias starts up after a slow supply ramp, at every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Supply power, locked, at typical | at most 3.6 | 1.6084 | mW | tt | 1.6084 | 1.6084 | met on the schematic |
| Supply power, locked, at typical | at most 2.5 | 1.6084 | mW | tt | 1.6084 | 1.6084 | met on the schematic (stretch) |
| Model's divide-by-2 lock width against transistors | at most 20 | 23.24 | % | tt | 23.24 | 23.24 | missed on the schematic |
| Self-checking bench of the search logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs with an unknown value after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.1627 | ns | tt | 0.1627 | 0.1627 | met |
| Worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.1539 | ns | tt | 0.1539 | 0.1539 | met |
| Core area, blocks 1 to 3, drawn | no limit | 3658.1 | um2 | the bounding box of ilfd_core | 3658.1 | 3658.1 | measured (stretch) |

In that run every lock bench found its band and code with the product's search rule (`ilfd/search.py`, the same rule as `rtl/ilfd_trim.sv`) on clk_half counts over a window of 256 cycles of 32 MHz, with the LO on and injection off, and lock2 and lock3 locked 9 of 9 points at every corner, the wide divide-by-3 points too. The band and code of each target (1.70, 1.80 and 1.90 GHz), which every lock point of that target used, were:

| corner | divide-by-2, band/code | divide-by-3, band/code |
|---|---|---|
| tt | 0/7, 0/11, 0/17 | 0/11, 0/15, 0/19 |
| ss_cold | 0/11, 0/13, 0/20 | 0/7, 0/11, 0/15 |
| ss_hot | 0/27, 0/36, 0/43 | 0/31, 0/37, 0/48 |
| ff_cold | 1/11, 1/18, 1/22 | 1/15, 1/19, 0/0 |

At ff_cold in divide-by-3 at 1.90 GHz the LO pulls band 0's floor onto the target count, so the search keeps band 0 at code 0, which locks.

### Acquisition

Acquisition is timed from inj_en to the start of the lock detector's held window (30 output cycles within 0.2 rad). At each corner the lock bench takes the outer point (2% off the target in divide-by-2, 0.8% in divide-by-3) that locked slowest in its own run, and runs it at eight LO phases 45 degrees apart, each record lasting 80 ns plus 31 output cycles after inj_en. A phase that does not lock fails the row. Where the worst of the eight exceeds 17 ns the slowest phase is bisected, because at the detector's tolerance eight phases read as little as 0.233 of the worst over 360 phases (`tests/test_lock_phases.py`). No run needed bisection.

| corner | divide-by-2 | divide-by-3 |
|---|---|---|
| tt | 3.32 ns at 1.7340 GHz (+2.0%), slowest phase 315 deg | 4.51 ns at 1.8848 GHz (-0.8%), slowest phase 45 deg |
| ss_cold | 7.30 ns at 1.6660 GHz (-2.0%), slowest phase 180 deg | 4.59 ns at 1.7136 GHz (+0.8%), slowest phase 270 deg |
| ss_hot | 4.73 ns at 1.8360 GHz (+2.0%), slowest phase 0 deg | 5.36 ns at 1.8144 GHz (+0.8%), slowest phase 90 deg |
| ff_cold | 4.00 ns at 1.7640 GHz (-2.0%), slowest phase 180 deg | 1.07 ns at 1.8144 GHz (+0.8%), slowest phase 270 deg |

### Frequency model

`ilfd/model.py` fits, at each corner, ln f = ln K + alpha x + c x^2 with x = ln(I / I_mid) and I = 64 + the sum of a fitted weight for each DAC bit, in units, to the trim bench's code sweeps (both bands and ratios, the LO on at 1.80 GHz, injection off), and runs the product's search on that law for every LO target from 1.70 to 1.90 GHz at 1 MHz steps with W = 256. The code range margin is the band ends' clearance of 1.90 GHz / N (band 0, code 63) and 1.70 GHz / N (band 1, code 0), positive where the range covers the target.

| corner | least margin, % | divide-by-2 top / bottom, % | divide-by-3 top / bottom, % | search residual, % | largest DAC step, % | bit weights 0 to 5, units |
|---|---|---|---|---|---|---|
| tt | +36.1 | +48.1 / +36.1 | +48.9 / +39.7 | 0.81 | 1.59 | 0.97, 1.99, 3.98, 7.94, 16.13, 31.99 |
| ss_cold | +36.9 | +44.2 / +38.0 | +51.4 / +36.9 | 0.72 | 1.61 | 0.99, 2.03, 3.93, 7.92, 16.09, 32.04 |
| ss_hot | +9.1 | +10.7 / +50.1 | +9.1 / +53.1 | 0.44 | 1.58 | 0.98, 1.98, 4.02, 8.01, 15.98, 32.02 |
| ff_cold | +16.2 | +97.6 / +16.2 | +102.5 / +20.2 | 0.67 | 1.62 | 0.99, 2.04, 4.07, 8.08, 15.86, 31.97 |

The planted DAC fault (`tests/faults/dac_bit5_gate.patch`, bit 5's switch gates on code4) is caught by trim_residual: its residual came to 4.4% at tt, 7.0% at ss_cold, 16.0% at ss_hot, 9.6% at ff_cold, against the 1% that the clean build meets.

The agreement bench searches divide-by-2 at 1.80 GHz at tt, bisects the LO offset at the chosen code to the lock band's edges, and compares its width with eta f0 / (2 Q) from the tank held at its locked swing: at code 11 the transistors lock from -9.66% to +5.09% of 1.80 GHz, a width of 7.55%, and the law with f0 = 841.0 MHz, Q = 0.694 and eta = 0.1291 gives 9.30%, 23.24% apart against the 20% allowed. The row stays on the pending list with three recorded attempts (design notes, Model agreement).

`make model`, read on the same run's trim laws at ss_cold and ss_hot and its agreement bench, gives a drift at band 0, code 32 of -1569 ppm/K in divide-by-2 and -2042 ppm/K in divide-by-3. After trim, a temperature change of about 25 K (divide-by-2) and 19 K (divide-by-3) uses up the model's lock half-width left after the worst residual, so the search must run again at the operating temperature, as the trim procedure says. The locked phase noise is estimated as the input's less 20 log N (6.0 dB in divide-by-2, 9.5 dB in divide-by-3). It is an estimate, because ngspice has no periodic noise analysis.

The stock OpenROAD flow of the search logic (`flow` bench) routed ilfd_trim with no routing or antenna violation. At ss_100C_1v60, with clk_half at 1.664 ns (the highest clk_half that the search meets, less 8%, as the datasheet's trim procedure explains), ref_clk at 20 ns and a 5% derate, its worst slack was +0.163 ns (setup, predict_bit[0] to code[4]), and at ff_n40C_1v95, with clk_half at 1.163 ns, +0.154 ns (hold, reset_sync[1] to timer[7]).

`make code-range` (20 mismatch seeds on the extracted core, commit f529ba3) gives the free-running frequency at band 0, code 32 a sigma of 2.5% (divide-by-2) and 2.8% (divide-by-3) at tt. Every band end reaches its target in every seed at its tightest corner: the tops at ss_hot clear 1.90 GHz / N by 9.8% and 9.0% on average (4.5 and 3.8 sigma), and the bottoms at ff_cold clear 1.70 GHz / N by 15.2% and 19.1% (3.5 and 3.7 sigma). `make lock-mismatch` (20 seeds at tt, each with its own search, commit 4f3ca59) held divide-by-2 at 1.90 GHz +/-2% and divide-by-3 at 1.80 GHz +/-0.8% in every seed, with codes 10 to 23 and 8 to 21.

The duty cycle was 45.22 to 47.81% over the 20 mismatch samples in divide-by-2 at 1.90 GHz (met, but low in its range: design notes, Duty after the faster buffer). The whole divider (`whole` bench) chose band 0 and code 11, set ready at 2620 ns after both verify windows, and was locked over the 250 ns that its record runs on after ready, with 1.61 mW from the supply at typical (power bench).

CPU time of the benches in that run, from the benches' own `cpu_s` figures:

| bench | runs | CPU time |
|---|---|---|
| lock2 | 4 corners | 2,297 s (509 to 701 a corner) |
| lock3 | 4 corners | 2,852 s (682 to 778 a corner) |
| trim | 4 corners | 685 s (155 to 192 a corner) |
| duty | 20 samples at tt | 1,120 s (52 to 63 a sample) |
| power | tt | 118 s |
| agree | tt | 299 s |
| flow | tt | 545 s |
| trim under the dac_bit5_gate fault | 4 corners | 898 s |
| whole, startup, logic, the other faults, the core's configuration, builds and unit tests | | about 1,034 s (the run's total less the figures above; the whole-divider deck prints no CPU time) |

The whole `.ci/run` used 9,848 CPU-s (user and system, `/usr/bin/time`) and 25.4 minutes on 8 cores, within the budget of 12,000 CPU-s and 30 minutes. On 2 cores the same CPU time is about 82 minutes. The benches' ngspice runs use the KLU solver, which cut the lock benches' CPU time by about a fifth against the run of commit 12a05d2 (design notes, Matrix solver and the whole run's end). Sign-off runs one job more than the cores, so that lock3 at ff_cold starts with the other lock benches. The flow bench, whose rows come last, starts about 16 minutes in and sets the end of the rows, and the faults then take 3.5 minutes.

## Macro ports

| port | dir | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inj_p, inj_n | in | LO, 300 mV peak per side behind 50 ohm, AC-coupled on chip |
| out_p, out_n | out | f_in / N, complementary CMOS, each for one inv_4 and 20 fF |
| clk_half | out | f_out / 2 from the toggle flip-flop, clocks the counter |
| ref_clk | in | CMOS reference, 10 to 50 MHz |
| en | in | high runs the divider, each rising edge starts a search |
| div3 | in | 0 divides by 2, 1 by 3, a change restarts the search |
| target[17:0] | in | round(f_in / (2 N) * W / f_ref) |
| win[1:0] | in | window W = 4, 32, 256 or 2048 reference cycles |
| band | out | 1 when the band capacitance is switched in, which lowers the free-running frequency by 1.35 to 1.43 |
| code[5:0] | out | trim code in use |
| ready | out | search done, injection on, and both verify windows (chosen code and its neighbour) within 2 + (target >> 13) counts |
| error | out | search done but a verify window missed the target: target out of range, stalled oscillator or no lock |

## Trim procedure

Set div3, win and target for the channel, then raise en with the LO present at its operating level, 300 mV peak per side. Run the search again (lower and raise en) after the die temperature has moved by more than about 20 K since the last one: at a fixed code the free-running frequency drifts by about -0.16%/K in divide-by-2 and -0.20%/K in divide-by-3 (model), which uses up the model's lock range left after the search's residual in 25 and 19 K (28 to 39 K and 41 to 48 K against the transistors' lock edges, datasheet). With injection off the LO still pulls the tank, by about 10% in divide-by-2 and 15% in divide-by-3 at tt (`make curves`), so a search made without it trims a different frequency: at tt it chose codes 9 to 18 higher and most lock points then failed (design notes, Search with the LO off). The logic starts the oscillator in band 0 at code 0, waits 48 reference cycles for the bias and counts a floor window. If the floor count exceeds the target, the target lies below band 0. band is then set, and after 8 cycles the floor is counted again in band 1.

The code is then searched within that band with injection off. The logic predicts the code at which the target would be reached if the frequency grew in proportion to the DAC current, which is 64 + code units: the largest code p for which floor × (64 + p) stays at or below target × 64. Above mid code the frequency grows more slowly than the DAC current, but near code 0 it grows slightly faster (a local exponent of about 1.15 at tt in the trim bench's law), so the prediction usually falls short and can overshoot by a few percent. The first trial is at code p - 2 (code 1 at least), and each trial waits 2 cycles after its code change. A trial that counts below the target is kept, and the next one is 4 codes higher. Once a count reaches the target, that last step is bisected, and a first trial that already reaches it is bisected down from the floor. No trial therefore runs more than about 5% above the target, which in divide-by-2 is at most 1.0 GHz, and the counter chain follows the tank 10% above that and above the band-0 floor at every corner. A trial that counts less than the floor or the last kept count is treated as too fast, because a toggle flip-flop that misses edges reads slow. The search ends with the kept code and the code above it both counted, and the nearer of the two is chosen. It takes at most 18 trials, and 4 to 10 in the logic bench's cases.

Injection is then turned on. After 8 cycles a verify window is counted at the chosen code, and after 8 more a second one at its neighbour (code + 1, or 62 at code 63). The chosen code is then restored. ready is asserted when both windows count within 2 + (target >> 13) of the target. A divider that has not locked moves by a code step (about 1.5%) between them and asserts error. Use W = 256 or more, because at W = 4 a code step is under one count. With six trials a search takes 2417 reference cycles at W = 256 (48 us at 50 MHz), and each further trial adds 261.

## Using it

The project needs the `signoff` command of this machine, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout's Python module (`$PYTHON_EXE`), OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, make, g++, patch and GNU time. `signoff` is the project's sign-off tool, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make whole` | builds the d_cosim model, draws the core and runs the whole divider at typical, printing lock, code and acquisition time |
| `make test` | builds, draws the core, runs the unit tests and signs off every configuration in `signoff/`, printing `signoff/pending` first |
| `make layout` | draws ilfd_core into `build/layout/ilfd_core.gds` |
| `make pairs` | extracts the drawn core and prints the wiring capacitance of outp/outn, xp/xn and gp/gn and how far each pair is apart (`benches/pairs.py`) |
| `make layout-png` | the picture of the drawn core, `doc/ilfd_core_layout.png` |
| `make core` | core and buffer at typical with ideal bias lines: trims to 900 MHz and sweeps the LO (`make core RATIO=3` for divide-by-3) |
| `make blocks` | the block benches (start-up, DAC, DAC step, buffer, toggle flip-flop) at every corner |
| `make corners` | per corner and crossing, in both ratios, from the extracted core: both bands' ends and their margins, tank swing, 2f at cs and R_TAR at code 32, the highest frequency that out_p and clk_half follow, and the locked band's shift and half-width at 1.80 GHz (`benches/lockrange.py`) |
| `make checks` | at typical, the search record counted again in separate records, and a search made with the LO off (`benches/checks.toml`), outside CI |
| `make crossings` | each block's shortest bench and the lock bench at 1.80 GHz (target and +/-0.8%, both ratios) at the four crossings (`benches/crossings.toml`), outside CI |
| `make code-range` | both bands' code 0 at every corner, then 20 mismatch seeds of the mid code at tt, the band tops at ss_hot and the band bottoms at ff_cold, with each end's margin in sigma (`benches/mismatch.toml`, `benches/ends_summary.py`), outside CI |
| `make lock-mismatch` | divide-by-2 at 1.90 GHz and divide-by-3 at 1.80 GHz with their outer points (+/-2%, +/-0.8%) over 20 mismatch seeds at tt, each seed with its own search, and the lock edge of any lost point bisected towards the centre at that seed's code, with each seed's band, code and points locked, the spread of the codes and every failed run (`benches/mismatch.toml`, `benches/lock_mismatch_summary.py`), outside CI |
| `make freerun` | the free-running frequency at band 0, code 32, tt, with the LO at 0 V and injection off, in both ratios, on the core's schematic and on its extraction, and their ratio (`benches/freerun.toml`, `benches/freerun_summary.py`), outside CI |
| `make model` | the trim laws at ss_cold and ss_hot and the agreement bench at tt, then the drift at a fixed code, the temperature change after trim that the lock range allows, and the locked phase-noise estimate (`benches/model_report.py`), outside CI |
| `make logic` | the search logic's Icarus benches |
| `make flow` | the stock OpenROAD flow of the search logic on sky130hd into `build/flow/`, then its slow and fast corners timed one at a time (`flow/`). The `flow` bench runs the same and prints its routing violations and slacks |
| `make curves` | the datasheet's curves, outside CI: the trim laws at every corner, lock edges at tt over the LO's frequency and amplitude, and the fixed-code frequency over the supply (`benches/curves.toml`), then the CSV files in `doc/curves/` and the pictures in `doc/img/` |
| `make plots` | the curves' CSV files and pictures again from the runs in `build/curves/`, with no simulation |

`.ci/run` installs what it uses and calls `make test`.

## Layout of the repository

| folder | holds |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block |
| layout/ | the klayout.db script that draws ilfd_core, and its picture |
| rtl/ | `ilfd_trim.sv`, its d_cosim wrapper and the Verilator build |
| flow/ | the OpenROAD flow's configuration, constraints and per-corner timing script for ilfd_trim |
| benches/ | ngspice decks and bench scripts |
| ilfd/ | lock detector, waveform reader, trim search, frequency model, lock-range law, the benches' ngspice session and the datasheet's plots |
| signoff/ | locked limits, the divider's configuration (`ilfd.toml`), the drawn core's (`ilfd_core.toml`), pending list |
| tests/ | pytest, planted faults |
| doc/ | datasheet, design review and design notes; the curves' data (`doc/curves/`, written by `ilfd/plots.py`) and pictures (`doc/img/`) |
