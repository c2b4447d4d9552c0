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
from ilfd import macro  # noqa: E402
from ilfd.lockdet import GUARD_NS, acquisition_figure, detect_lock, phase_sampled_worst  # noqa: E402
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

# Acquisition runs: the outer points and their LO phases record the specification's 80 ns and one
# hold window after inj_en, and one output cycle for inj_en's edge, so that a phase which does not
# lock within the limit reads as not locked. Bisection of the slowest phase stops after PHASE_CAP
# runs of the point, the first eight included.
ACQUIRE_LIMIT = 80e-9
PHASES = 8
PHASE_CAP = 18

# Saved vectors. ngspice's "delete all" also clears the save list, so it is
# given again with every stop, or each record would keep every node.
SAVED = "lo_p out_p out_n clk_half inj_en vdut#branch xdut.outp xdut.outn"

# Control pins are DC sources, changed between stops of the transient, behind 10 kohm and 10 fF so
# that the kit buffers see edges of about 100 ps rather than a step
CONTROLS = ["band", "c0", "c1", "c2", "c3", "c4", "c5", "inj"]

TOP = """.param code={code} band={band} fin={target} alo=0.3 lophase=0
{code_bits}

vdd vdd 0 {{vdd}}

{lo}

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
{kit_buffers}

* the macro's own supply, measured apart from the bench cells
vdut vdd_dut 0 {{vdd}}
xdut inj_p inj_n out_p out_n clk_out clk_half osc_en inj_en div3_q band
+ code0 code1 code2 code3 code4 code5 vdd_dut 0 ilfd_analog

{loads}
"""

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

    def __init__(self, work, target, ratio, window, f_ref, alo=0.3):
        self.work = work
        self.alo = alo
        self.target = target
        self.ratio = ratio
        self.fout = target / ratio
        self.window = window
        self.f_ref = f_ref
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.tag = f"n{ratio}_t{target / 1e9:.2f}"
        top = TOP.format(code=0, band=0, target=f"{target:.6e}", div3_level="{vdd}" if ratio == 3 else "0",
                         code_bits=macro.CODE_BITS, lo=macro.LO, edges=macro.edges(CONTROLS),
                         kit_buffers=macro.KIT_BUFFERS, loads=macro.LOADS)
        deck = work / f"{self.tag}.sp"
        deck.write_text(DECK.format(target_ghz=f"{target / 1e9:.2f}", ratio=ratio, root=ROOT, top=top,
                                    header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"]))
        self.session = Session(deck, work, log=work / f"{self.tag}.log")
        self.session.command(["set num_threads=1", "set wr_singlescale", f"save {SAVED}"])
        self.runs = 0
        self.code = None
        self.band = None
        self.levels = {}
        self.now = 0.0

    # Start a record with the given parameters and pause it
    def start(self, stop, code, band, fin, phase=0.0, alo=None):
        alo = self.alo if alo is None else alo
        self.runs += 1
        self.levels = control_levels(code, band, 0, self.vdd)
        self.now = stop
        self.session.command([f"alterparam code={code}", f"alterparam band={band}", f"alterparam fin={fin:.6e}",
                              f"alterparam lophase={phase:.4f}", f"alterparam alo={alo}", "reset",
                              "delete all", f"save {SAVED}", f"stop when time > {stop:.5e}",
                              f"tran {SEARCH_STEP} {RECORD_LIMIT:.4e} 0 {SEARCH_STEP}"])

    # Run the paused record on to a later time
    def advance(self, stop):
        self.now = stop
        self.session.command(["delete all", f"save {SAVED}", f"stop when time > {stop:.5e}", "resume"])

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
        self.start(FIRST_SETTLE + span, 0, 0, self.target, alo=self.alo if lo_on else 0.0)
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
        self.advance(t_inj + self.after_injection(fin))
        return self.write(f"{self.tag}_{fin / 1e9:.4f}_centre.txt", ["lo_p", "out_p", "out_n", "inj_en", "i(vdut)"])

    def hold(self, fin):
        return HOLD_CYCLES * self.ratio / fin

    # Record after injection for a lock point: the lock window and the held cycles, and at least
    # 2.5 held spans, so that an output running up to a sixth slow still gives the detector the
    # two held spans that it judges
    def after_injection(self, fin):
        return max(self.lock_window(fin) + self.hold(fin), 2.5 * self.hold(fin))

    # Time after injection within which a lock point must settle, with two output cycles for inj_en's edge
    def lock_window(self, fin):
        return max(LOCK_WINDOW, self.hold(fin)) + 2 * self.ratio / fin

    # Record from a fresh start at the chosen code, with injection at T_INJ
    def record(self, fin, phase, after, kind):
        self.start(T_INJ, self.code, self.band, fin, phase)
        self.drive(self.code, self.band, 1)
        self.advance(T_INJ + after)
        return self.write(f"{self.tag}_{fin / 1e9:.4f}_{kind}{phase:06.2f}.txt",
                          ["lo_p", "out_p", "out_n", "inj_en", "i(vdut)"])

    def lock_run(self, fin, phase=0.0):
        return self.record(fin, phase, self.after_injection(fin), "p")

    def acquisition_run(self, fin, phase=0.0):
        return self.record(fin, phase, ACQUIRE_LIMIT + self.hold(fin) + self.ratio / fin, "a")

    # Count one code in a fresh record, to check the search record against separate runs
    def separate_count(self, code, band):
        span = WINDOW_CYCLES * 2 / self.fout
        self.start(FIRST_SETTLE + span, code, band, self.target)
        wave = self.write(f"{self.tag}_separate_b{band}_c{code}.txt", ["clk_half"])
        return self.count(wave, FIRST_SETTLE, FIRST_SETTLE + span)

    # Frequency at a code in a fresh record with the LO at 0 V and injection off: the tank free-running,
    # read at the tank itself, because the band ends run faster than the counter chain follows when cold
    def free_run(self, code, band, tag="free"):
        span = WINDOW_CYCLES * 2 / self.fout
        self.start(FIRST_SETTLE + span, code, band, self.target, alo=0.0)
        wave = self.write(f"{self.tag}_{tag}_b{band}_c{code}.txt", ["xdut.outp", "xdut.outn"])
        time, waves = load_wrdata(wave, ["outp", "outn"])
        keep = time >= FIRST_SETTLE
        edges = rising_edges(time[keep], (waves["outp"] - waves["outn"])[keep], 0.0, min_edges=0)
        if edges.size < 3:
            raise RuntimeError(f"{self.tag}: the tank does not run at band {band}, code {code} with the LO at 0 V")
        return (edges.size - 1) / (edges[-1] - edges[0])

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

    def acquisition(self, wave, fin):
        """Acquisition (ns, math.inf when not locked) and record after injection (ns) of an acquisition run."""
        result, time, _, t_inj = self.judge(wave, fin)
        record = time[-1] - t_inj
        if record < ACQUIRE_LIMIT + self.hold(fin):
            raise RuntimeError(f"{self.tag}: the record at {fin / 1e9:.4f} GHz ends {record * 1e9:.2f} ns after "
                               f"inj_en, short of {ACQUIRE_LIMIT * 1e9:.0f} ns and {HOLD_CYCLES} output cycles")
        acquire = result.acquire_ns if result is not None and result.locked else math.inf
        return acquire, record * 1e9

    def close(self):
        return self.session.close()


def lock_points(bench, points, acquire, centre_wave=None):
    """Judge each lock point; the centre comes from the search record's hand-over when given.

    With acquire, the outer points get acquisition runs, whose acquisition is kept for the figure. A
    point counts towards the lock rows only where it settles within the lock window.
    """
    outcomes = []
    for offset, only_wide in sorted(points, key=lambda point: point[0] != 0):
        fin = bench.target * (1 + offset)
        outer = acquire and offset != 0 and not only_wide
        if offset == 0 and centre_wave:
            wave = centre_wave
        elif outer:
            wave = bench.acquisition_run(fin)
        else:
            wave = bench.lock_run(fin)
        result, time, waves, t_inj = bench.judge(wave, fin)
        settled = bool(result and result.locked)
        within = settled and result.acquire_ns <= bench.lock_window(fin) * 1e9
        outcome = {"bench": bench, "fin": fin, "offset": offset, "only_wide": only_wide, "outer": outer,
                   "locked": within}
        outcomes.append(outcome)
        label = f"{bench.tag}, {fin / 1e9:.4f} GHz ({offset * 100:+.1f}%)"
        if outer:
            outcome["acquire_ns"], outcome["record_ns"] = bench.acquisition(wave, fin)
        if not settled:
            log(f"{label}: not locked")
            continue
        outcome["settle_ns"] = result.acquire_ns
        if not within:
            log(f"{label}: locked in {result.acquire_ns:.1f} ns, outside the lock window of "
                f"{bench.lock_window(fin) * 1e9:.1f} ns, so not locked")
            continue
        log(f"{label}: locked in {result.acquire_ns:.1f} ns")

        # Measure power and duty over the hold window at the centre
        if offset == 0:
            start = result.phase_t[-HOLD_CYCLES]
            outcome["power_mw"] = mean_power_mw(time, waves["idd"], bench.vdd, start)
            outcome["duty"] = [duty_cycle(time, waves[name], 0.5 * bench.vdd, start) for name in ("out_p", "out_n")]
    return outcomes


def point_name(outcome):
    """Figure name of a lock point: its target and its offset in %, m for below."""
    bench, offset = outcome["bench"], outcome["offset"]
    sign = "m" if offset < 0 else "p"
    return f"{bench.tag}_{sign}{abs(offset) * 100:.1f}".replace(".", "p")


def locks(bench, fin):
    """Whether a fresh lock run at the searched code settles within the lock window."""
    result, *_ = bench.judge(bench.lock_run(fin), fin)
    state = bool(result and result.locked) and result.acquire_ns <= bench.lock_window(fin) * 1e9
    log(f"{bench.tag}, {fin / 1e9:.4f} GHz ({(fin / bench.target - 1) * 100:+.3f}%): "
        + (f"locked in {result.acquire_ns:.1f} ns" if state else "not locked within the window"))
    return state


def bisect_edge(locked_at, lost, runs):
    """Offsets either side of the lock edge between the centre (locked) and a lost offset, after runs trials."""
    inside, outside = 0.0, lost
    for _ in range(runs):
        middle = 0.5 * (inside + outside)
        if locked_at(middle):
            inside = middle
        else:
            outside = middle
    return inside, outside


def lost_edges(outcomes, runs):
    """Bisect the edge of every lost outer point towards its target's locked centre and print it."""
    for outcome in outcomes:
        if outcome["locked"] or outcome["offset"] == 0:
            continue
        bench, name = outcome["bench"], point_name(outcome)
        centre = [other for other in outcomes if other["bench"] is bench and other["offset"] == 0]
        if not (centre and centre[0]["locked"]):
            log(f"{name}: the centre is not locked either, so there is no edge to bisect")
            continue
        inside, outside = bisect_edge(lambda offset: locks(bench, bench.target * (1 + offset)),
                                      outcome["offset"], runs)
        log(f"{name}: lock edge between {inside * 100:+.3f}% (locked) and {outside * 100:+.3f}% (not locked) "
            f"after {runs} lock runs")
        print(f"edge_{name}_locked_pct = {inside * 100:.4f}")
        print(f"edge_{name}_lost_pct = {outside * 100:.4f}")


def acquire_figure(outcomes):
    """Sample LO phases at the outer point that locks slowest and print the acquisition."""
    outer = [outcome for outcome in outcomes if outcome["outer"]]
    if not outer:
        raise RuntimeError("no outer point to sample the acquisition at")
    point = max(outer, key=lambda outcome: outcome["acquire_ns"])
    bench, fin = point["bench"], point["fin"]
    records = {0.0: point["record_ns"]}
    label = f"{bench.tag}, {fin / 1e9:.4f} GHz ({point['offset'] * 100:+.1f}%)"
    log(f"slowest outer point {label}: {point['acquire_ns']:.1f} ns at LO phase 0; sampling {PHASES} LO phases, "
        f"bisecting from {GUARD_NS:g} ns, at most {PHASE_CAP} runs")

    def acquire(phase):
        if phase == 0:
            return point["acquire_ns"]
        value, records[phase] = bench.acquisition(bench.acquisition_run(fin, phase), fin)
        log(f"  LO phase {phase:7.3f} deg: " + (f"{value:.2f} ns" if math.isfinite(value) else "not locked"))
        return value

    cpu_before = bench.session.cpu_now()
    sampled = phase_sampled_worst(acquire, phases=PHASES, max_runs=PHASE_CAP, guard_ns=GUARD_NS)
    cpu = bench.session.cpu_now() - cpu_before
    log(f"{sampled.runs - 1} phase runs, {cpu:.1f} CPU-s")
    figure = acquisition_figure(sampled, records[sampled.worst_phase_deg], ACQUIRE_LIMIT * 1e9)

    # Print the phases run
    print(f"acquire_offset_pct = {point['offset'] * 100:.2f}")
    print(f"acquire_fin_ghz = {fin / 1e9:.4f}")
    print(f"acquire_runs = {sampled.runs}")
    print(f"acquire_bisected = {int(sampled.bisected)}")
    for phase, value in sampled.samples.items():
        shown = value if math.isfinite(value) else records[phase]
        print(f"phase_{phase:07.3f}_ns = {shown:.2f}".replace(".", "p", 1))
    print(f"phases_unlocked = {sum(math.isinf(value) for value in sampled.samples.values())}")
    print(f"acquire_worst_phase_deg = {sampled.worst_phase_deg:.3f}")
    print(f"cpu_s_phase_runs = {cpu:.1f}")

    if figure is None:
        log(f"bisection reached its cap of {PHASE_CAP} runs at {sampled.worst_ns:.2f} ns, LO phase "
            f"{sampled.worst_phase_deg:.3f} deg, with its neighbours apart, so acquire_ns is not printed")
        return
    if math.isinf(sampled.worst_ns):
        log(f"not locked at LO phase {sampled.worst_phase_deg:.3f} deg: acquire_ns is printed as that record's "
            f"{figure:.2f} ns after inj_en")
    else:
        log(f"worst {figure:.2f} ns at LO phase {sampled.worst_phase_deg:.3f} deg over {sampled.runs} phases"
            + (", bisected" if sampled.bisected else f", under the {GUARD_NS:g} ns guard"))
    print(f"acquire_ns = {figure:.2f}")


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


def free_running(bench):
    """Error (%) of the free-running frequency at the searched code against the target."""
    frequency = bench.free_run(bench.code, bench.band)
    error = (frequency / bench.fout - 1) * 100
    log(f"{bench.tag}: band {bench.band}, code {bench.code} with the LO at 0 V: {frequency / 1e6:.3f} MHz, "
        f"{error:+.3f}% from {bench.fout / 1e6:.3f} MHz")
    return error


def band_ends(bench, low=1.70e9, high=1.90e9):
    """Margins (%) of the band-0 top over high / N and of the band-1 bottom under low / N, LO at 0 V."""
    top = bench.free_run(63, 0, "end")
    bottom = bench.free_run(0, 1, "end")
    margins = {"top": (top / (high / bench.ratio) - 1) * 100, "bottom": (1 - bottom / (low / bench.ratio)) * 100}
    log(f"divide-by-{bench.ratio} with the LO at 0 V: band 0, code 63 {top / 1e6:.3f} MHz "
        f"({margins['top']:+.2f}% over {high / bench.ratio / 1e6:.3f}); band 1, code 0 {bottom / 1e6:.3f} MHz "
        f"({margins['bottom']:+.2f}% under {low / bench.ratio / 1e6:.3f})")
    return margins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratios", default="2", help="2, 3 or 2,3")
    parser.add_argument("--targets", default="1.70,1.80,1.90", help="LO targets in GHz")
    parser.add_argument("--offsets", required=True, help="comma-separated fractions, e.g. -0.02,0,0.02")
    parser.add_argument("--wide", default="", help="offsets counted separately as the wide points")
    parser.add_argument("--window", type=int, default=256, help="search window in reference cycles")
    parser.add_argument("--fref", type=float, default=32e6, help="reference clock, Hz")
    parser.add_argument("--acquire", action="store_true",
                        help="print the worst acquisition over LO phases at the slowest outer point")
    parser.add_argument("--power", action="store_true", help="print the worst locked supply power")
    parser.add_argument("--duty", action="store_true", help="print the worst output duty cycle")
    parser.add_argument("--lo-off-search", action="store_true",
                        help="search with the LO off, then run every lock point, the centre too, from a fresh start")
    parser.add_argument("--check-record", action="store_true",
                        help="count every visited code again in a separate record and print both")
    parser.add_argument("--free-run", action="store_true",
                        help="count each searched code again with the LO at 0 V and print its error from the target")
    parser.add_argument("--ends", action="store_true",
                        help="print the band-0 top and band-1 bottom with the LO at 0 V against 1.90 and 1.70 GHz / N")
    parser.add_argument("--each-point", action="store_true",
                        help="print every lock point's state and settling time")
    parser.add_argument("--bisect-lost", type=int, default=0, metavar="RUNS",
                        help="bisect the lock edge of each lost outer point towards the centre with RUNS lock runs")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    ratios = [int(x) for x in args.ratios.split(",")]
    targets = [float(x) * 1e9 for x in args.targets.split(",")]
    offsets = [float(x) for x in args.offsets.split(",")]
    wide = [float(x) for x in args.wide.split(",")] if args.wide else []
    if 0.0 not in offsets:
        raise SystemExit("lockbench: the offsets must include the centre, 0, which the search record locks")
    if args.bisect_lost < 0:
        raise SystemExit("lockbench: --bisect-lost takes a count of lock runs, 0 or more")
    if args.acquire and (len(ratios) != 1 or offsets == [0.0] or args.lo_off_search):
        raise SystemExit("lockbench: --acquire needs one ratio, an outer offset and the search with the LO on")
    log(f"{corner}, ratios {ratios}, offsets {offsets}, wide {wide}, window {args.window} cycles of "
        f"{args.fref / 1e6:g} MHz")

    # Search and lock each target
    figures = {}
    errors = {}
    margins = {}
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
            if args.free_run:
                errors[name] = free_running(bench)
            if args.ends and target == targets[0]:
                for end, margin in band_ends(bench).items():
                    margins[f"n{ratio}_{end}"] = margin
            if args.check_record:
                check_record(bench, rule, visited)
            outcomes += lock_points(bench, points, args.acquire, centre)

    # Acquisition at the slowest outer point
    if args.acquire:
        acquire_figure(outcomes)

    # Each point, then the edges of the lost ones
    if args.each_point:
        for outcome in outcomes:
            print(f"lock_{point_name(outcome)} = {int(outcome['locked'])}")
            if "settle_ns" in outcome:
                print(f"settle_ns_{point_name(outcome)} = {outcome['settle_ns']:.2f}")
    if args.bisect_lost:
        lost_edges(outcomes, args.bisect_lost)

    for bench in benches:
        cpu = bench.close()
        log(f"{bench.tag}: {bench.runs} runs, {cpu:.1f} CPU-s")
        figures[f"cpu_s_{bench.tag}".replace(".", "p")] = f"{cpu:.1f}"

    # Free-running error at the searched codes, worst first, and the band ends
    if errors:
        print(f"freerun_error_pct = {max(abs(value) for value in errors.values()):.3f}")
        for name, value in errors.items():
            print(f"freerun_{name}_pct = {value:.3f}")
    if margins:
        print(f"ends_margin_pct = {min(margins.values()):.3f}")
        for name, value in margins.items():
            print(f"ends_{name}_margin_pct = {value:.3f}")

    locked = [outcome for outcome in outcomes if outcome["locked"]]
    print(f"points_locked = {sum(not outcome['only_wide'] for outcome in locked)}")
    if wide:
        print(f"wide_points_locked = {sum(outcome['offset'] in wide for outcome in locked)}")
    for name, value in figures.items():
        print(f"{name} = {value}")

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
