# ILFD23

ILFD23 is a divide-by-2/3 injection-locked frequency divider for the LO chain of a sub-GHz transceiver, on SKY130. It takes a 1.70 to 1.90 GHz LO and gives f_in / 2 or f_in / 3 as complementary CMOS. The oscillator's tank is a gyrator active inductor with device capacitance and no spiral. A switched triode active resistance (TAR) at the common source of the cross-coupled pair, together with a switched MOS capacitance at the gyrator's inner nodes, moves the free-running frequency for divide-by-3, so both ratios share one input band. A 6-bit current DAC and a band bit trim the free-running frequency, and a search in SystemVerilog finds band and code at each enable with injection off. The injector is a differential pair on a tail current source, driven by the LO through on-chip coupling capacitors. With injection on, cascodes steer its LO+ device onto outp and its LO- device onto outn in divide-by-3 (onto vdd in divide-by-2). While the search runs both devices are steered onto vdd, and mirrors of the tail, half its current each, feed outp and in divide-by-3 outn, so the LO reaches no node of the tank, the search counts the free-running frequency, and hand-over moves no operating point.

The technique follows W. Zhang, L. Zhang, X. Zhang and Y. Liu, "A Dual-Modulus Injection-Locked Frequency Divider with Large Locking Range" (Microwave and Optical Technology Letters, 2013), Sections 2 and 3.

## Block diagram

```
 inj_p/inj_n (50 ohm per side)
      |
 +----v------+ outp/outn  +------------+  out_p/out_n   +----------------+
 | ilfd_inj  |----------->| ilfd_buf   |---------------->| LO load (inv_4)|
 +-----------+     ^      | CML, inv,  |                 +----------------+
                   |      | toggle FF  |--> clk_half --> ilfd_trim
 +-----------------+-+   ++-----------++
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

The table is `spec/table.md` of `signoff run signoff/ilfd.toml` as `.ci/run` ran it on a clean clone of commit e1c92ad with an empty HOME, beside the folder that holds the specification's lock. `.ci/run` exited 0 after 53.7 minutes on 8 cores: `signoff/ilfd.toml` ended SIGNOFF OPEN, every failing item being on the list in `signoff/pending`, and `signoff/ilfd_core.toml` ended SIGNOFF PASS (DRC clean in KLayout and Magic, LVS matched, capacitance extracted, core_swing and pair_wiring met, the planted layout fault caught). Signoff compared `signoff/ilfd.limits.toml` with the lock and passed.

Two rows of the specification stay open: the duty cycle (44.55% at its worst sample, measured only at tt) and the model's agreement (26.24% against 20). Every planted fault was caught. The lock, duty, power, trim, agreement and whole-divider rows simulate the extracted ilfd_core with the bias and buffer as schematics, although signoff labels every row "on the schematic". The code range and trim residual come from the frequency model fitted to code sweeps of the extracted core (see Frequency model below). The last four rows are the project's own: the free-running frequency (LO source at 0 V, injection off) at the band and code that the search sets with the LO present, against the specification's 1%, and the band ends with the LO at 0 V against 1.90 and 1.70 GHz / N.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole divider with its search logic in d_cosim: search converges and the output locks, divide-by-2 at 1.80 GHz | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Divide-by-2 holds lock at 1.70, 1.80, 1.90 GHz and 2% either side, 300 mV peak per side | at least 9 | 9 | points | tt | 9 | 9 | met on the schematic |
| Divide-by-3 holds lock at 1.70, 1.80, 1.90 GHz and 0.8% either side, 300 mV peak per side | at least 9 | 9 | points | tt | 9 | 9 | met on the schematic |
| Divide-by-3 holds lock at 1.70, 1.80, 1.90 GHz and 2% either side | at least 9 | 9 | points | tt | 9 | 9 | met on the schematic (stretch) |
| Code range covers every target in both ratios (model, from schematic code sweeps) | at least 0 | 13.25 | % | ss_hot | 13.25 | 40.579 | met on the schematic |
| Search leaves free-running frequency within 1% of target (model, from schematic code sweeps) | at most 1 | 0.9086 | % | tt | 0.5804 | 0.9086 | met on the schematic |
| Output duty cycle over 20 mismatch seeds (schematic) | at least 45, at most 55 | 44.548 | % | tt sample 2 | 44.548 | 46.758 | missed on the schematic |
| Divide-by-2 lock acquired after injection is enabled | at most 80 | 13.97 | ns | ss_cold | 5.76 | 13.97 | met on the schematic |
| Divide-by-3 lock acquired after injection is enabled | at most 80 | 5.82 | ns | ss_hot | 2.62 | 5.82 | met on the schematic |
| Constant-gm bias starts up after a slow supply ramp, at every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Supply power, locked, at typical | at most 3.6 | 1.4779 | mW | tt | 1.4779 | 1.4779 | met on the schematic |
| Supply power, locked, at typical | at most 2.5 | 1.4779 | mW | tt | 1.4779 | 1.4779 | met on the schematic (stretch) |
| Model's divide-by-2 lock width against transistors | at most 20 | 26.24 | % | tt | 26.24 | 26.24 | missed on the schematic |
| Self-checking bench of the search logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs with an unknown value after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.1627 | ns | tt | 0.1627 | 0.1627 | met |
| Worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.1539 | ns | tt | 0.1539 | 0.1539 | met |
| Core area, blocks 1 to 3, drawn | no limit | 3500.4 | um2 | the bounding box of ilfd_core | 3500.4 | 3500.4 | measured (stretch) |
| Free-running frequency at the searched code, LO at 0 V, divide-by-2, 1.70 to 1.90 GHz: error from target | at most 1 | 0.575 | % | ss_cold | 0.452 | 0.575 | met on the schematic |
| Free-running frequency at the searched code, LO at 0 V, divide-by-3, 1.70 to 1.90 GHz: error from target | at most 1 | 0.588 | % | tt | 0.281 | 0.588 | met on the schematic |
| Band-0 top over 1.90 GHz / 2 and band-1 bottom under 1.70 GHz / 2, LO at 0 V | at least 0 | 14.604 | % | ss_hot | 14.604 | 40.491 | met on the schematic |
| Band-0 top over 1.90 GHz / 3 and band-1 bottom under 1.70 GHz / 3, LO at 0 V | at least 0 | 12.446 | % | ss_hot | 12.446 | 54.163 | met on the schematic |

In that run every lock bench found its band and code with the product's search rule (`ilfd/search.py`, the same rule as `rtl/ilfd_trim.sv`) on clk_half counts over a window of 256 cycles of 32 MHz, with the LO present and injection off, then read the tank at that band and code with the LO source at 0 V. Every lock point locked at every corner in both ratios, the stretch points of divide-by-3 at 2% too. The band and code of each target (1.70, 1.80 and 1.90 GHz), which every lock point of that target used, and the free-running frequency's error from the target there were:

| corner | divide-by-2, band/code | divide-by-3, band/code | free-running error at that code, divide-by-2 / divide-by-3, % |
|---|---|---|---|
| tt | 0/5, 0/9, 0/13 | 0/9, 0/12, 0/16 | +0.22, +0.43, +0.45 / +0.09, -0.59, +0.20 |
| ss_cold | 0/4, 0/8, 0/13 | 0/4, 0/8, 0/11 | -0.25, -0.57, +0.19 / -0.14, +0.45, -0.55 |
| ss_hot | 0/28, 0/35, 0/41 | 0/31, 0/37, 0/43 | -0.35, +0.48, +0.03 / -0.28, +0.03, -0.23 |
| ff_cold | 1/15, 1/20, 1/25 | 1/29, 1/34, 1/39 | -0.52, -0.33, -0.32 / -0.45, -0.30, -0.25 |

With the LO at 0 V, band 0 at code 63 cleared 1.90 GHz / N and band 1 at code 0 stayed under 1.70 GHz / N by:

| corner | divide-by-2 top / bottom, % | divide-by-3 top / bottom, % |
|---|---|---|
| tt | +55.02 / +40.49 | +60.03 / +54.16 |
| ss_cold | +51.13 / +39.34 | +63.70 / +48.86 |
| ss_hot | +14.60 / +55.90 | +12.45 / +66.56 |
| ff_cold | +107.30 / +19.85 | +117.28 / +37.77 |

### Acquisition

Acquisition is timed from inj_en to the start of the lock detector's held window (30 output cycles within 0.2 rad). At each corner the lock bench takes the outer point (2% off the target in divide-by-2, 0.8% in divide-by-3) that locked slowest in its own run, and runs it at eight LO phases 45 degrees apart, each record lasting 80 ns plus 31 output cycles after inj_en. A phase that does not lock fails the row. Where the worst of the eight exceeds 17 ns the slowest phase is bisected, because at the detector's tolerance eight phases read as little as 0.233 of the worst over 360 phases (`tests/test_lock_phases.py`). No run needed bisection.

| corner | divide-by-2 | divide-by-3 |
|---|---|---|
| tt | 10.60 ns at 1.8620 GHz (-2.0%), slowest phase 0 deg | 3.46 ns at 1.6864 GHz (-0.8%), slowest phase 225 deg |
| ss_cold | 13.97 ns at 1.7340 GHz (+2.0%), slowest phase 135 deg | 4.93 ns at 1.6864 GHz (-0.8%), slowest phase 0 deg |
| ss_hot | 7.72 ns at 1.8360 GHz (+2.0%), slowest phase 0 deg | 5.82 ns at 1.7136 GHz (+0.8%), slowest phase 180 deg |
| ff_cold | 5.76 ns at 1.6660 GHz (-2.0%), slowest phase 180 deg | 2.62 ns at 1.7136 GHz (+0.8%), slowest phase 90 deg |

### Frequency model

`ilfd/model.py` fits, at each corner, ln f = ln K + alpha x + c x^2 with x = ln(I / I_mid) and I = 64 + the sum of a fitted weight for each DAC bit, in units, with one K and one alpha for each ratio and band and one c for all, to the trim bench's code sweeps (both bands and ratios, the LO source at 0 V, injection off). It then runs the product's search on that law for every LO target from 1.70 to 1.90 GHz at 1 MHz steps with W = 256. The code range margin is the band ends' clearance of 1.90 GHz / N (band 0, code 63) and 1.70 GHz / N (band 1, code 0), positive where the range covers the target. The trim bench measures the carries of bits 0 to 3 in divide-by-3, band 1, bit 4 in divide-by-2, band 0, and bit 5 in divide-by-2, band 1.

| corner | least margin, % | divide-by-2 top / bottom, % | divide-by-3 top / bottom, % | search residual, % | largest DAC step, % | bit weights 0 to 5, units |
|---|---|---|---|---|---|---|
| tt | +40.6 | +55.0 / +40.6 | +60.8 / +54.0 | 0.91 | 1.66 | 0.96, 2.03, 4.11, 8.15, 15.90, 31.85 |
| ss_cold | +39.4 | +51.1 / +39.4 | +65.8 / +48.7 | 0.80 | 1.59 | 0.99, 2.02, 4.05, 8.07, 15.95, 31.93 |
| ss_hot | +13.2 | +14.7 / +56.0 | +13.2 / +66.4 | 0.58 | 1.74 | 0.94, 2.04, 4.14, 8.20, 15.85, 31.84 |
| ff_cold | +19.9 | +107.3 / +19.9 | +118.6 / +37.6 | 0.61 | 1.63 | 0.97, 2.03, 4.09, 8.12, 15.91, 31.89 |

The planted DAC fault (`tests/faults/dac_bit5_gate.patch`, bit 5's switch gates on code4) moved trim_residual out of its limit, so signoff caught it. The agreement bench searched divide-by-2 at 1.80 GHz at tt and found the transistors locked from -6.22% to +6.41% of 1.80 GHz, 26.24% apart from the law eta f0 / (2 Q); on the old core it read 23.24% (CI run of commit 0bf09ed), with three recorded attempts (design notes, Model agreement).

The stock OpenROAD flow of the search logic (`flow` bench) routed ilfd_trim with no routing or antenna violation. At ss_100C_1v60, with clk_half at 1.664 ns (the highest clk_half that the search meets, less 8%, as the datasheet's trim procedure explains), ref_clk at 20 ns and a 5% derate, its worst slack was +0.163 ns, and at ff_n40C_1v95, with clk_half at 1.163 ns, +0.154 ns.

`make corners`, `make curves`, `make code-range`, `make lock-mismatch`, `make crossings`, `make checks` and `make model` have not run with the present injector; their figures in the datasheet and on `signoff/pending` are those of the cores before it.

The duty cycle has been measured only at tt, where it was 44.55 to 46.76% over the 20 mismatch samples in divide-by-2 at 1.90 GHz with 1 sample under the 45% limit, and without mismatch it also fell outside 45 to 55% in divide-by-2 at ss_cold and ff_cold with the injector before the present one. The whole divider (`whole` bench), with its search logic in d_cosim, chose band 0, code 9 for 1.80 GHz (the code that lock2 chose there), set ready at 2620 ns after both verify windows and was locked over the 250 ns that its record runs on after ready, with 1.48 mW from the supply at typical (power bench).

CPU time of the benches in that run, from the benches' own `cpu_s` figures:

| bench | runs | CPU time |
|---|---|---|
| lock2 | 4 corners | 5,567 s (1255 to 1650 a run) |
| lock3 | 4 corners | 7,583 s (1797 to 2186 a run) |
| trim | 4 corners | 1,462 s (331 to 418 a run) |
| duty | 20 samples at tt | 2,384 s (94 to 149 a run) |
| power | tt | 226 s |
| agree | tt | 517 s |
| flow | tt | 859 s |

The whole `.ci/run` used 22,259 CPU-s (user and system, `/usr/bin/time`) and 53.7 minutes on 8 cores, over the budget of 12,000 CPU-s and 30 minutes; on 2 cores the same CPU time is about 185 minutes, over CI's 120. Part of the growth is this machine: the flow bench, whose work has not changed, took 859 CPU-s here against 471 in the CI run of commit 9c745e8 (26.9 minutes, 9,434 CPU-s then). The lock benches grew further, from 4,984 to 13,150 CPU-s, with the free-running and band-end records that they now add and the divide-by-3 points that ff_cold now searches in band 1. Cutting the run's CPU time is open (`signoff/pending`, ci_budget).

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
| band | out | 1 when the band capacitance is switched in, which lowers the free-running frequency at code 0 by 1.54 to 1.56 in divide-by-2 and 1.80 to 1.84 in divide-by-3 (trim law, CI run of commit e1c92ad) |
| code[5:0] | out | trim code in use |
| ready | out | search done, injection on, and both verify windows (chosen code and its neighbour) within 2 + (target >> 13) counts |
| error | out | search done but a verify window missed the target: target out of range, stalled oscillator or no lock |

## Trim procedure

The drift and timing figures in this procedure were measured on the old core by the runs that each names, and have not been measured again on the present injector.

Set div3, win and target for the channel, then raise en. The LO may be present at its level or absent: with injection off it reaches no node of the tank, and at tt, 1.80 GHz, it moves the count by -0.06% in divide-by-2 and by at most +0.24% in divide-by-3 (extracted, design notes, Outputs fed by tail mirrors while the search runs). Run the search again (lower and raise en) after the die temperature has moved by more than about 20 K since the last one: at a fixed code the free-running frequency drifts by about -0.16%/K in divide-by-2 and -0.20%/K in divide-by-3 (model), which uses up the model's lock range left after the search's residual in 25 and 19 K (28 to 39 K and 41 to 48 K against the transistors' lock edges, datasheet). The logic starts the oscillator in band 0 at code 0, waits 48 reference cycles for the bias and counts a floor window. If the floor count exceeds the target, the target lies below band 0. band is then set, and after 8 cycles the floor is counted again in band 1.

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
