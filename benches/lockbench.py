#!/usr/bin/env python3
"""ILFD23 lock bench: the product's trim search and lock points on the analog top"""
import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ilfd.lockdet import adler_after_handover, adler_from_target, detect_lock, phase_sampled_worst  # noqa: E402
from ilfd.search import TrimSearch, target_count, window_count  # noqa: E402
from ilfd.spice import Session  # noqa: E402
from ilfd.waves import duty_cycle, load_wrdata, mean_power_mw, rising_edges  # noqa: E402

# Search record: one transient with the LO on and injection off, in which the code steps as the
# rule asks. The oscillator starts from the operating point and settles for 40 ns; after each code or
# band change it settles for CODE_SETTLE and clk_half is timed over WINDOW_CYCLES of its cycles at the
# target. The count is that frequency over the stated window, with the counter's quantization.
SEARCH_STEP = "30p"
FIRST_SETTLE = 40e-9
CODE_SETTLE = 25e-9
WINDOW_CYCLES = 10
RECORD_LIMIT = 4e-6

# Lock runs: injection after the same settling, then a lock window and one hold window, so that a
# point which acquires within the window still holds for the whole hold before the record ends. The
# window is half the specification's 80 ns: every point locks from its LO phase in about 10 ns, and a
# point that takes longer is counted as not locked, which is stricter. The record after injection is
# at least two hold windows, which the lock detector needs.
LOCK_STEP = "30p"
T_INJ = 40e-9
LOCK_WINDOW = 40e-9
HOLD_CYCLES = 30
PHASE_RUNS = 18
LONG_ARC = 0.5 * math.pi

# Control pins are DC sources, changed between stops of the transient, behind 10 kohm and 10 fF so
# that the kit buffers see edges of about 100 ps rather than a step
CONTROLS = ["band", "c0", "c1", "c2", "c3", "c4", "c5", "inj"]

TOP = """.param code={code} band={band} fin={target} alo=0.3 lophase=0
.param b0={{code-2*floor(code/2)}} b1={{floor(code/2)-2*floor(code/4)}} b2={{floor(code/4)-2*floor(code/8)}}
.param b3={{floor(code/8)-2*floor(code/16)}} b4={{floor(code/16)-2*floor(code/32)}} b5={{floor(code/32)-2*floor(code/64)}}

vdd vdd 0 {{vdd}}

* LO, 300 mV peak per side behind 50 ohm
vlop lo_p 0 sin(0 {{alo}} {{fin}} 0 0 {{lophase}})
vlon lo_n 0 sin(0 {{-alo}} {{fin}} 0 0 {{lophase}})
rlop lo_p inj_p 50
rlon lo_n inj_n 50

* control pins through kit buffers
vosc osc_a 0 {{vdd}}
vdiv div_a 0 {div3_level}
vinj inj_s 0 0
vband band_s 0 {{band*vdd}}
vc0 c0_s 0 {{b0*vdd}}
vc1 c1_s 0 {{b1*vdd}}
vc2 c2_s 0 {{b2*vdd}}
vc3 c3_s 0 {{b3*vdd}}
vc4 c4_s 0 {{b4*vdd}}
vc5 c5_s 0 {{b5*vdd}}
{edges}
xbo osc_a 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_1
xbi inj_a 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_1
xbd div_a 0 0 vdd vdd div3_q sky130_fd_sc_hd__buf_1
xbb band_a 0 0 vdd vdd band sky130_fd_sc_hd__buf_1
xb0 c0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xb1 c1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb2 c2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb3 c3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xb4 c4_a 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xb5 c5_a 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1

* the macro's own supply, measured apart from the bench cells
vdut vdd_dut 0 {{vdd}}
xdut inj_p inj_n out_p out_n clk_out clk_half osc_en inj_en div3_q band
+ code0 code1 code2 code3 code4 code5 vdd_dut 0 ilfd_analog

* LO loads and the counter clock
xlp out_p 0 0 vdd vdd lo_load_p sky130_fd_sc_hd__inv_4
xln out_n 0 0 vdd vdd lo_load_n sky130_fd_sc_hd__inv_4
cwlp out_p 0 20f
cwln out_n 0 20f
xcnt clk_half 0 0 vdd vdd cnt_y sky130_fd_sc_hd__inv_1
cwh clk_half 0 10f
""".replace("{edges}", "\n".join(f"r{name} {name}_s {name}_a 10k\nc{name} {name}_a 0 10f" for name in CONTROLS))

DECK = """ILFD23 lock bench, LO target {target_ghz} GHz, divide-by-{ratio}
.include {header}
.include {netlist}
.include {root}/ip/ilfd_analog.spice
{top}
.end
"""


def log(text):
    print(f"lockbench: {text}", file=sys.stderr, flush=True)


def control_levels(code, band, inj, vdd):
    """Source level of each control pin for a code, band and injection state."""
    levels = {"band": band, "inj": inj}
    levels.update({f"c{bit}": (code >> bit) & 1 for bit in range(6)})
    return {name: level * vdd for name, level in levels.items()}


class Target:
    """One ngspice process for one target: the search record and its lock runs."""

    def __init__(self, work, target, ratio, window, f_ref):
        self.work = work
        self.target = target
        self.ratio = ratio
        self.fout = target / ratio
        self.window = window
        self.f_ref = f_ref
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.tag = f"n{ratio}_t{target / 1e9:.2f}"
        top = TOP.format(code=0, band=0, target=f"{target:.6e}", div3_level="{vdd}" if ratio == 3 else "0")
        deck = work / f"{self.tag}.sp"
        deck.write_text(DECK.format(target_ghz=f"{target / 1e9:.2f}", ratio=ratio, root=ROOT, top=top,
                                    header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"]))
        self.session = Session(deck, work, log=work / f"{self.tag}.log")
        self.session.command(["set num_threads=1", "set wr_singlescale",
                              "save lo_p out_p out_n clk_half inj_en vdut#branch"])
        self.runs = 0
        self.code = None
        self.band = None
        self.levels = {}
        self.now = 0.0

    # Start a record with the given parameters and pause it
    def start(self, stop, code, band, fin, phase=0.0, alo=0.3):
        self.runs += 1
        self.levels = control_levels(code, band, 0, self.vdd)
        self.now = stop
        self.session.command([f"alterparam code={code}", f"alterparam band={band}", f"alterparam fin={fin:.6e}",
                              f"alterparam lophase={phase:.4f}", f"alterparam alo={alo}", "reset",
                              "delete all", f"stop when time > {stop:.5e}",
                              f"tran {SEARCH_STEP} {RECORD_LIMIT:.4e} 0 {SEARCH_STEP}"])

    # Run the paused record on to a later time
    def advance(self, stop):
        self.now = stop
        self.session.command(["delete all", f"stop when time > {stop:.5e}", "resume"])

    # Change the control pins at the present time
    def drive(self, code, band, inj):
        levels = control_levels(code, band, inj, self.vdd)
        changes = [f"alter v{name} {level:g}" for name, level in levels.items() if self.levels.get(name) != level]
        if changes:
            self.session.command(changes)
        self.levels = levels
        return bool(changes)

    def write(self, name, vectors):
        wave = self.work / name
        self.session.command([f"wrdata {wave.name} {' '.join(vectors)}"])
        return wave

    def count(self, wave, start, end):
        """Frequency of clk_half between start and end, and its count over the stated window."""
        time, waves = load_wrdata(wave, ["clk_half"])
        try:
            edges = rising_edges(time, waves["clk_half"], 0.5 * self.vdd, min_edges=0)
        except ValueError:
            edges = np.array([])
        inside = edges[(edges >= start) & (edges <= end)]
        if inside.size >= 3:
            f_half = (inside.size - 1) / (inside[-1] - inside[0])
        else:
            f_half = inside.size / (end - start)
        return f_half, window_count(f_half, self.window, self.f_ref)

    def search(self, lo_on=True):
        """Run the trim rule on clk_half counts in one record; leave it paused after the last window."""
        rule = TrimSearch(target_count(self.target, self.ratio, self.window, self.f_ref))
        span = WINDOW_CYCLES * 2 / self.fout
        self.start(FIRST_SETTLE + span, 0, 0, self.target, alo=0.3 if lo_on else 0.0)
        end = self.now
        visited = []
        wave = self.work / f"{self.tag}_search.txt"
        while True:
            band, code = rule.request()
            if visited:
                self.drive(code, band, 0)
                end = self.now + CODE_SETTLE + span
                self.advance(end)
            self.write(wave.name, ["clk_half"])
            f_half, count = self.count(wave, end - span, end)
            rule.report(count)
            visited.append((band, code, count))
            log(f"{self.tag}: band {band}, code {code}: clk_half {f_half / 1e6:.3f} MHz "
                f"({2 * f_half / 1e6:.3f} MHz out), count {count} against {rule.target}")
            if rule.request() is None:
                break
        self.code, self.band = rule.code, rule.band
        log(f"{self.tag}: band {rule.band}, code {rule.code} after {len(visited)} windows, visited "
            + " ".join(f"{b}/{c}" for b, c, _ in visited))
        return rule, visited

    def hand_over(self, fin):
        """Set the chosen code with injection on, as the logic does at the end of its search, and record lock."""
        t_inj = self.now
        self.drive(self.code, self.band, 1)
        hold = HOLD_CYCLES * self.ratio / fin
        self.advance(t_inj + max(LOCK_WINDOW, hold) + hold + 2 * self.ratio / fin)
        return self.write(f"{self.tag}_{fin / 1e9:.4f}_centre.txt", ["lo_p", "out_p", "out_n", "inj_en", "i(vdut)"])

    # Record lock at the chosen code from a fresh start
    def lock_run(self, fin, phase=0.0):
        hold = HOLD_CYCLES * self.ratio / fin
        self.start(T_INJ, self.code, self.band, fin, phase)
        self.drive(self.code, self.band, 1)
        self.advance(T_INJ + max(LOCK_WINDOW, hold) + hold + 2 * self.ratio / fin)
        return self.write(f"{self.tag}_{fin / 1e9:.4f}_p{phase:06.2f}.txt",
                          ["lo_p", "out_p", "out_n", "inj_en", "i(vdut)"])

    # Count one code in a fresh record, to check the search record against separate runs
    def separate_count(self, code, band):
        span = WINDOW_CYCLES * 2 / self.fout
        self.start(FIRST_SETTLE + span, code, band, self.target)
        wave = self.write(f"{self.tag}_separate_b{band}_c{code}.txt", ["clk_half"])
        return self.count(wave, FIRST_SETTLE, FIRST_SETTLE + span)

    def judge(self, wave, fin):
        time, waves = load_wrdata(wave, ["lo_p", "out_p", "out_n", "inj_en", "idd"])
        t_inj = rising_edges(time, waves["inj_en"], 0.5 * self.vdd, min_edges=1)[-1]
        lo = rising_edges(time, waves["lo_p"], 0.0)
        try:
            out = rising_edges(time, waves["out_p"], 0.5 * self.vdd, min_edges=10)
        except ValueError:
            log(f"no output at {fin / 1e9:.4f} GHz, the oscillator is stopped")
            return None, time, waves, t_inj

        # Count an output that stops before the end of the record as a stopped oscillator
        if out[-1] < time[-1] - 20e-9:
            log(f"output stops at {out[-1] * 1e9:.1f} ns at {fin / 1e9:.4f} GHz")
            return None, time, waves, t_inj
        result = detect_lock(lo, out, self.ratio, t_inj, hold_cycles=HOLD_CYCLES, t_end=time[-1])
        return result, time, waves, t_inj

    def acquisition(self, fin, phase):
        result, time, _, t_inj = self.judge(self.lock_run(fin, phase), fin)
        if result is None or not result.locked:
            return math.inf
        return result.acquire_ns

    def close(self):
        return self.session.close()


def lock_points(bench, points, acquire, centre_wave=None):
    """Judge each lock point; the centre comes from the search record's hand-over when given."""
    outcomes = []
    for offset, only_wide in sorted(points, key=lambda point: point[0] != 0):
        fin = bench.target * (1 + offset)
        wave = centre_wave if offset == 0 and centre_wave else bench.lock_run(fin)
        result, time, waves, t_inj = bench.judge(wave, fin)
        outcome = {"bench": bench, "fin": fin, "offset": offset, "only_wide": only_wide,
                   "locked": bool(result and result.locked), "way": None}
        outcomes.append(outcome)
        label = f"{fin / 1e9:.4f} GHz ({offset * 100:+.1f}%)"
        if not outcome["locked"]:
            log(f"{label}: not locked")
            continue
        outcome["seen"] = result.acquire_ns
        outcome["record"] = (time[-1] - t_inj) * 1e9
        outcome["result"] = result
        outcome["t_inj"] = t_inj

        # Measure power and duty over the hold window at the centre
        if offset == 0:
            start = result.phase_t[-HOLD_CYCLES]
            outcome["power_mw"] = mean_power_mw(time, waves["idd"], bench.vdd, start)
            outcome["duty"] = [duty_cycle(time, waves[name], 0.5 * bench.vdd, start) for name in ("out_p", "out_n")]
        if not acquire:
            log(f"{label}: locked in {result.acquire_ns:.1f} ns")
            continue

        fit, away, why = long_arc_fit(result, bench.ratio, t_inj)
        if fit is None:
            log(f"{label}: locked in {result.acquire_ns:.1f} ns, starts {away:.2f} rad from lock, {why}")
            continue
        outcome["worst"] = fit.worst_ns
        outcome["way"] = "adler"
        outcome["fit"] = fit.fit
        log(f"{label}: locked in {result.acquire_ns:.1f} ns, Adler worst {fit.worst_ns:.1f} ns "
            f"from {fit.start_ns:.1f} ns, residual {fit.fit.fit_rms:.3f}")
    return outcomes


def start_and_final(result, ratio, t_inj):
    """Injection phase at injection and when locked."""
    theta = ratio * np.asarray(result.phase_rad)
    first = int(np.searchsorted(result.phase_t, t_inj))
    return float(theta[min(first, theta.size - 1)]), ratio * result.final_phase_rad


def arc(result, ratio, t_inj):
    """How far (rad) the injection phase starts from its lock phase."""
    start, final = start_and_final(result, ratio, t_inj)
    return abs(math.remainder(start - final, 2 * math.pi))


def long_arc_fit(result, ratio, t_inj):
    """(fit or None, arc, reason): Adler's fit from the end of the hand-over, on a record that starts a
    quarter cycle or more from lock; a shorter arc trades the offset against the lock range and is not used."""
    away = arc(result, ratio, t_inj)
    if away < LONG_ARC:
        return None, away, "too near to fit"
    try:
        return adler_after_handover(result, ratio, t_inj), away, ""
    except ValueError as error:
        return None, away, f"no Adler fit ({error})"


def far_start(outcome):
    """Run a point again from an injection phase opposite its lock phase, and fit Adler's equation there.

    A record that starts near its lock phase moves too little for the fit. A
    shift of the LO phase by delta moved the injection phase at injection by
    +delta in the runs of the lock benches, so delta = final + pi - start
    starts it half a cycle from lock. If the record starts less than a
    quarter cycle from lock, the other sign is tried once. A far record that locks but does not fit returns its
    record with no fit. Returns (fit or None, LO phase in degrees, record).
    """
    bench, fin = outcome["bench"], outcome["fin"]
    start, final = start_and_final(outcome["result"], bench.ratio, outcome["t_inj"])
    label = f"{bench.tag}, {fin / 1e9:.4f} GHz"
    for sign in (1, -1):
        phase = math.degrees(sign * (final + math.pi - start)) % 360.0
        result, _, _, t_inj = bench.judge(bench.lock_run(fin, phase), fin)
        if result is None or not result.locked:
            log(f"{label}: not locked from LO phase {phase:.1f} deg")
            return None, phase, None
        fit, away, why = long_arc_fit(result, bench.ratio, t_inj)
        last = result
        head = f"{label}: LO phase {phase:.1f} deg starts {away:.2f} rad from lock, locked in {result.acquire_ns:.1f} ns"
        if fit is None:
            log(f"{head}, {why}")
            if away < LONG_ARC:
                continue
            return None, phase, result
        log(f"{head}, Adler worst {fit.worst_ns:.1f} ns, residual {fit.fit.fit_rms:.3f}")
        return fit, phase, result
    return None, phase, last


def sample_phases(outcome, max_runs):
    bench, fin = outcome["bench"], outcome["fin"]
    log(f"{bench.tag}, {fin / 1e9:.4f} GHz: sampling LO phases, at most {max_runs} runs")

    def acquire(phase):
        if phase == 0:
            return outcome["seen"]
        value = bench.acquisition(fin, phase)
        log(f"  LO phase {phase:7.3f} deg: {value:.1f} ns")
        return value

    sampled = phase_sampled_worst(acquire, max_runs=max_runs)
    worst = sampled.worst_ns
    if math.isinf(worst):
        worst = outcome["record"]
        log(f"  not locked at LO phase {sampled.worst_phase_deg:.2f} deg, counted as the record after "
            f"injection, {worst:.1f} ns")
    log(f"  worst {worst:.1f} ns at {sampled.worst_phase_deg:.2f} deg over {sampled.runs} phases"
        + ("" if sampled.converged else ", run cap reached"))
    return worst, sampled.runs - 1


def check_record(bench, rule, visited):
    """Count each visited code in a fresh record and say whether the rule would choose the same code."""
    separate = {}
    for band, code, count in visited:
        f_half, again = bench.separate_count(code, band)
        separate[(band, code)] = again
        log(f"{bench.tag}: band {band}, code {code}: record count {count}, separate count {again} "
            f"({(again - count) / max(count, 1) * 100:+.3f}%)")
    replay = TrimSearch(rule.target)
    while replay.request() is not None:
        key = replay.request()
        if key not in separate:
            log(f"{bench.tag}: separate counts leave the record's path at band {key[0]}, code {key[1]}")
            separate[key] = bench.separate_count(key[1], key[0])[1]
        replay.report(separate[key])
    log(f"{bench.tag}: separate counts choose band {replay.band}, code {replay.code}; "
        f"the record chose band {rule.band}, code {rule.code}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratios", default="2", help="2, 3 or 2,3")
    parser.add_argument("--targets", default="1.70,1.80,1.90", help="LO targets in GHz")
    parser.add_argument("--offsets", required=True, help="comma-separated fractions, e.g. -0.02,0,0.02")
    parser.add_argument("--wide", default="", help="offsets counted separately as the wide points")
    parser.add_argument("--window", type=int, default=256, help="search window in reference cycles")
    parser.add_argument("--fref", type=float, default=32e6, help="reference clock, Hz")
    parser.add_argument("--acquire", action="store_true", help="print the worst acquisition")
    parser.add_argument("--far-start", action="store_true",
                        help="run the widest point of a target with no fit again from half a cycle away")
    parser.add_argument("--phase-runs", type=int, default=0,
                        help="LO phase runs allowed in the whole bench where the Adler fit fails")
    parser.add_argument("--power", action="store_true", help="print the worst locked supply power")
    parser.add_argument("--duty", action="store_true", help="print the worst output duty cycle")
    parser.add_argument("--lo-off-search", action="store_true",
                        help="search with the LO off, then run every lock point, the centre too, from a fresh start")
    parser.add_argument("--check-record", action="store_true",
                        help="count every visited code again in a separate record and print both")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    ratios = [int(x) for x in args.ratios.split(",")]
    targets = [float(x) * 1e9 for x in args.targets.split(",")]
    offsets = [float(x) for x in args.offsets.split(",")]
    wide = [float(x) for x in args.wide.split(",")] if args.wide else []
    if 0.0 not in offsets:
        raise SystemExit("lockbench: the offsets must include the centre, 0, which the search record locks")
    log(f"{corner}, ratios {ratios}, offsets {offsets}, wide {wide}, window {args.window} cycles of "
        f"{args.fref / 1e6:g} MHz")

    # Search and lock each target
    figures = {}
    benches = []
    outcomes = []
    for ratio in ratios:
        for target in targets:
            points = [(o, False) for o in offsets] + [(o, True) for o in wide if o not in offsets]
            log(f"divide-by-{ratio}, target {target / 1e9:.2f} GHz, {len(points)} lock points")
            bench = Target(work, target, ratio, args.window, args.fref)
            benches.append(bench)
            rule, visited = bench.search(lo_on=not args.lo_off_search)
            name = f"n{ratio}_{target / 1e9:.2f}".replace(".", "p")
            figures[f"code_{name}"] = rule.code
            figures[f"band_{name}"] = rule.band
            figures[f"windows_{name}"] = len(visited)
            centre = None if args.lo_off_search else bench.hand_over(target)
            if args.check_record:
                check_record(bench, rule, visited)
            outcomes += lock_points(bench, points, args.acquire, centre)
    # A target with no fit runs its widest locked point again from a far phase
    for bench in benches if args.acquire and args.far_start else []:
        mine = [outcome for outcome in outcomes if outcome["bench"] is bench and outcome["locked"]]
        if not mine or any(outcome["way"] == "adler" for outcome in mine):
            continue
        outcome = max(mine, key=lambda item: (abs(item["offset"]), item["seen"]))
        fit, phase, result = far_start(outcome)
        if fit is not None:
            outcome["fit"] = fit.fit
            outcome["worst"] = max(fit.worst_ns, outcome["seen"], result.acquire_ns)
            outcome["way"] = "adler"
            outcome["far"] = True
        elif result is None:
            # not locked from that phase within the record: count the whole record
            outcome["worst"] = outcome["record"]
            outcome["way"] = "phases"
            log(f"{bench.tag}, {outcome['fin'] / 1e9:.4f} GHz: counted as the record after injection, "
                f"{outcome['record']:.1f} ns")

    # Where a point's own fit fails, carry the lock range and centre fitted at
    # the same target's other offsets (same band and code) to it
    for outcome in outcomes:
        if not (args.acquire and outcome["locked"] and outcome["way"] is None):
            continue
        bench = outcome["bench"]
        fits = [(other["fin"], other["fit"]) for other in outcomes if other["bench"] is bench and other["way"] == "adler"]
        label = f"{bench.tag}, {outcome['fin'] / 1e9:.4f} GHz"
        try:
            worst = adler_from_target(fits, outcome["fin"])
        except ValueError as error:
            log(f"{label}: no worst case from the target's fits ({error})")
            continue
        ranges = ", ".join(f"{fit.omega_lock / (2 * math.pi) / 1e6:.1f} MHz at {fin / 1e9:.4f} GHz" for fin, fit in fits)
        outcome["worst"] = max(worst, outcome["seen"])
        outcome["way"] = "target"
        log(f"{label}: Adler worst {worst:.1f} ns from the lock range fitted at the target's other offsets ({ranges})")

    # Sample LO phases where neither fit holds, slowest points first
    unresolved = [outcome for outcome in outcomes if outcome["locked"] and outcome["way"] is None]
    runs_left = args.phase_runs if args.acquire else 0
    for outcome in sorted(unresolved, key=lambda item: -item["seen"]):
        if not args.acquire or runs_left < 7:
            break
        outcome["worst"], used = sample_phases(outcome, min(runs_left + 1, PHASE_RUNS))
        outcome["way"] = "phases"
        runs_left -= used

    for bench in benches:
        cpu = bench.close()
        log(f"{bench.tag}: {bench.runs} runs, {cpu:.1f} CPU-s")
        figures[f"cpu_s_{bench.tag}".replace(".", "p")] = f"{cpu:.1f}"

    locked = [outcome for outcome in outcomes if outcome["locked"]]
    print(f"points_locked = {sum(not outcome['only_wide'] for outcome in locked)}")
    if wide:
        print(f"wide_points_locked = {sum(outcome['offset'] in wide for outcome in locked)}")
    for name, value in figures.items():
        print(f"{name} = {value}")

    # Print the acquisition only where every locked point has a worst case
    if args.acquire:
        ways = [outcome["way"] for outcome in locked]
        print(f"adler_fits = {ways.count('adler')}")
        print(f"target_fits = {ways.count('target')}")
        if args.far_start:
            print(f"far_start_fits = {sum(bool(outcome.get('far')) for outcome in locked)}")
        if locked:
            print(f"acquire_one_phase_ns = {max(outcome['seen'] for outcome in locked):.2f}")
        print(f"phase_sampled = {ways.count('phases')}")
        print(f"unresolved = {ways.count(None)}")
        if locked and None not in ways:
            print(f"acquire_ns = {max(outcome['worst'] for outcome in locked):.2f}")
        elif locked:
            log(f"{ways.count(None)} locked points have no worst acquisition within {args.phase_runs} phase runs, "
                f"so acquire_ns is not printed; the slowest single-phase acquisition was "
                f"{max(outcome['seen'] for outcome in locked):.1f} ns")

    centre = [outcome for outcome in locked if outcome["offset"] == 0]
    if args.power:
        if len(centre) != len(ratios) * len(targets):
            raise RuntimeError("power needs every target locked at its centre")
        print(f"power_mw = {max(outcome['power_mw'] for outcome in centre):.4f}")
    if args.duty:
        if len(centre) != len(ratios) * len(targets):
            raise RuntimeError("duty needs every target locked at its centre")
        duties = [value for outcome in centre for value in outcome["duty"]]
        print(f"duty_pct = {max(duties, key=lambda value: abs(value - 50)):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
