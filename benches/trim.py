#!/usr/bin/env python3
"""ILFD23 trim bench: code sweeps and the frequency model"""
import argparse
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ilfd import macro, model  # noqa: E402
from ilfd.search import BASE_UNITS, CODES  # noqa: E402
from ilfd.spice import Session  # noqa: E402
from ilfd.waves import load_wrdata, rising_edges  # noqa: E402

STEP = "30p"
FIRST_SETTLE = 40e-9
CODE_SETTLE = 25e-9
CARRY_SETTLE = 12e-9
CYCLES = 10
RECORD_LIMIT = 3e-6
WINDOW_TRIES = 4
GUESS_EXPONENT = 0.9
# Running tanks swing 350 mV peak to peak or more in these sweeps, a stopped one under 100 mV
LEAST_SWING = 0.15
# A settled window's swing changes by less than this from its first to its last third
GROWTH = 0.15
SETTLE_TRIES = 3
TOP = CODES - 1

# Carries that each ratio and band measures, besides codes 0 and 63, as a pair of neighbouring codes
# (2**b - 1 and 2**b for bit b) at the start of its record. A code step of tens of units leaves the
# tank 0.2 to 0.6% off after the 25 ns settling, while a one-unit step and the first settling from the
# operating point do not, so a pair gives the step that the search sees there.
PLAN = {(2, 0): (4,), (2, 1): (5,), (3, 0): (), (3, 1): (0, 1, 2, 3)}

CONTROLS = ["band", "c0", "c1", "c2", "c3", "c4", "c5"]

TOP_LEVEL = """vdd vdd 0 {vdd}

* LO source at 0 V behind 50 ohm: the tank runs free
vlop lo_p 0 0
vlon lo_n 0 0
rlop lo_p inj_p 50
rlon lo_n inj_n 50

* control pins through kit buffers, injection off
vosc osc_a 0 {vdd}
vinj inj_a 0 0
vdiv div_a 0 {div3_level}
{sources}
{edges}
{kit_buffers}

xdut inj_p inj_n out_p out_n clk_out clk_half osc_en inj_en div3_q band
+ code0 code1 code2 code3 code4 code5 vdd 0 ilfd_analog

{loads}
"""

DECK = """ILFD23 trim bench, divide-by-{ratio}, band {band}
.include {header}
.include {netlist}
.include {root}/ip/ilfd_analog.spice
{top}
.end
"""

# The sweeps use the drawn core as extracted. The core's schematic has carried no wire loads since
# the core was drawn and runs about 1.58 times faster.

# ngspice's "delete all" also clears the save list, so it is given again with every stop
SAVED = "save xdut.outp xdut.outn"


def log(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def levels(code, band, vdd):
    bits = {"band": band}
    bits.update({f"c{index}": (code >> index) & 1 for index in range(6)})
    return {name: state * vdd for name, state in bits.items()}


def guess(code, known_code, known_frequency):
    """Frequency expected at a code from one measured code, on a nominal DAC."""
    return known_frequency * ((BASE_UNITS + code) / (BASE_UNITS + known_code)) ** GUESS_EXPONENT


def carry_pairs(index):
    """Neighbouring codes across the carry into bit index, lowest first."""
    return [(high + (1 << index) - 1, high + (1 << index)) for high in range(0, CODES, 2 << index)]


class Sweep:
    """One ngspice process for one ratio and band, stepping the code inside one transient."""

    def __init__(self, work, ratio, band, vdd, tag=None):
        self.work = work
        self.ratio = ratio
        self.band = band
        self.vdd = vdd
        self.tag = tag or f"n{ratio}_band{band}"
        self.levels = levels(0, band, vdd)
        self.points = []
        self.last = None
        self.now = 0.0
        sources = "\n".join(f"v{name} {name}_s 0 {level:g}" for name, level in self.levels.items())
        edges = macro.edges(CONTROLS)
        top = TOP_LEVEL.format(vdd=vdd, div3_level=vdd if ratio == 3 else 0, sources=sources, edges=edges,
                               kit_buffers=macro.KIT_BUFFERS, loads=macro.LOADS)
        deck = work / f"{self.tag}.sp"
        deck.write_text(DECK.format(ratio=ratio, band=band, root=ROOT, top=top,
                                    header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"]))
        self.wave = work / f"{self.tag}.txt"
        self.session = Session(deck, work, log=work / f"{self.tag}.log")
        self.session.command(["set num_threads=1", "set wr_singlescale", SAVED])

    def advance(self, stop):
        self.now = stop
        self.session.command(["delete all", SAVED, f"stop when time > {stop:.5e}", "resume"])

    def edges(self, start):
        """Rising zero crossings of outp - outn after start."""
        self.session.command([f"wrdata {self.wave.name} xdut.outp xdut.outn"])
        time, waves = load_wrdata(self.wave, ["outp", "outn"])
        keep = time >= start
        if np.count_nonzero(keep) < 2:
            return np.array([])
        return rising_edges(time[keep], waves["outp"][keep] - waves["outn"][keep], 0.0, min_edges=0)

    def swing(self, start):
        """Peak-to-peak swing of outp - outn since start, from the last window's record."""
        time, waves = load_wrdata(self.wave, ["outp", "outn"])
        differential = (waves["outp"] - waves["outn"])[time >= start]
        if differential.size < 2:
            raise RuntimeError(f"{self.tag}: no samples after {start * 1e9:.1f} ns")
        return float(differential.max() - differential.min())

    def growth(self, start):
        """Change of the peak-to-peak swing from the first to the last third of the record since start."""
        time, waves = load_wrdata(self.wave, ["outp", "outn"])
        keep = time >= start
        time = time[keep]
        differential = (waves["outp"] - waves["outn"])[keep]
        third = (time[-1] - time[0]) / 3
        first = np.ptp(differential[time <= time[0] + third])
        last = np.ptp(differential[time >= time[-1] - third])
        return last / first - 1 if first > 0 else math.inf

    def window(self, expected):
        """Tank frequency over CYCLES cycles from now, running the record on until it holds them."""
        start = self.now
        self.advance(start + (CYCLES + 0.5) / expected)
        for _ in range(WINDOW_TRIES):
            edges = self.edges(start)
            if edges.size > CYCLES:
                return CYCLES / (edges[CYCLES] - edges[0])
            rate = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else 0.5 * expected
            self.advance(self.now + (CYCLES + 1 - edges.size) / rate)
        raise RuntimeError(f"{self.tag}: fewer than {CYCLES} tank cycles after {start * 1e9:.1f} ns")

    def measure(self, code, expected=None, lead=False):
        new = levels(code, self.band, self.vdd)
        changes = [f"alter v{name} {level:g}" for name, level in new.items() if self.levels[name] != level]
        if changes:
            self.session.command(changes)
        self.levels = new

        # The first code starts from its operating point, every later one from the code before
        if self.last is None:
            self.session.command(["delete all", SAVED, f"stop when time > {FIRST_SETTLE:.5e}",
                                  f"tran {STEP} {RECORD_LIMIT:.4e} 0 {STEP}"])
            self.now = FIRST_SETTLE
            edges = self.edges(FIRST_SETTLE - 20e-9)
            if edges.size < 3:
                raise RuntimeError(f"{self.tag}: the tank does not oscillate at code {code}")
            expected = (edges.size - 1) / (edges[-1] - edges[0])
        else:
            # A carry moves the DAC by one unit, far less than the steps that need 25 ns
            self.advance(self.now + (CARRY_SETTLE if abs(code - self.last) == 1 else CODE_SETTLE))
        self.last = code
        # A large step can stop the tank for a while at ss_cold, and a window taken while it starts
        # again reads its frequency during the swing's growth, far from the settled one. Such a window
        # is taken again after one more settling time.
        unsettled = False
        for _ in range(SETTLE_TRIES):
            start = self.now
            frequency = self.window(expected)
            growth = self.growth(start)
            if abs(growth) <= GROWTH:
                break
            log(f"{self.tag}: code {code}: swing changed by {growth * 100:+.0f}% over the window, so it is measured again")
            self.advance(self.now + CODE_SETTLE)
        else:
            unsettled = True

        # A window with little swing is not the tank's own: at -40 C with ss devices the tank
        # collapses at the highest codes in divide-by-2
        swing = self.swing(start)
        stopped = swing < LEAST_SWING
        if lead:
            # A lead-in takes up the settling of a large step before a carry pair, and is not a point
            log(f"{self.tag}: code {code}: {frequency / 1e6:.3f} MHz, a lead-in before a carry pair, left out")
            return frequency, False
        left_out = stopped or unsettled
        self.points.append((code, frequency, left_out))
        log(f"{self.tag}: code {code}: {frequency / 1e6:.3f} MHz, {swing * 1e3:.0f} mV peak to peak"
            + (", so the tank is not running" if stopped else "")
            + (", still settling, so it is left out" if unsettled else ""))
        return frequency, left_out

    def run(self, carries, ends=True):
        """The planned carry pairs, then codes 0 and 63."""
        known = None
        for index in carries:
            pair = carry_pairs(index)[0]
            if self.last is not None and abs(pair[0] - self.last) > 1 and pair[0] not in self.measured():
                self.measure(pair[0], 0.97 * guess(pair[0], *known), lead=True)
            for code in pair:
                if code not in self.measured():
                    expected = 0.97 * guess(code, *known) if known else None
                    known = (code, self.measure(code, expected)[0])
        for code in (0, TOP) if ends else ():
            if code not in self.measured():
                expected = 0.97 * guess(code, *known) if known else None
                known = (code, self.measure(code, expected)[0])
        return self.points

    def measured(self):
        """Whether each code measured so far is left out of the fit."""
        return {code: left_out for code, _, left_out in self.points}

    def close(self):
        return self.session.close()


def sweep_band(work, ratio, band, vdd, carries, tag=None, ends=True):
    """One record of a ratio and band: its points and the carries that got no clean pair."""
    sweep = Sweep(work, ratio, band, vdd, tag)
    try:
        points = sweep.run(carries, ends)
    finally:
        log(f"{sweep.tag}: {len(sweep.points)} codes, {sweep.close():.1f} CPU-s")
    clean = sweep.measured()
    unclean = [index for index in carries
               if not any(all(code in clean and not clean[code] for code in pair) for pair in carry_pairs(index))]
    if unclean:
        log(f"{sweep.tag}: no clean pair for bit {', '.join(map(str, unclean))}")
    return points, unclean


def split(ratio, band, points):
    """Points for the fit, and the (ratio, band, code) left out of it."""
    taken = [(band, code, frequency) for code, frequency, out in points if not out]
    left_out = [(ratio, band, code) for code, _, out in points if out]
    return taken, left_out


def main():
    argparse.ArgumentParser().parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    log(f"{corner}: code sweeps of the extracted core with the LO source at 0 V and injection off")

    # Sweep every ratio and band side by side, which shortens the bench and its fault's reruns where
    # cores are free. A carry whose tank stops at its pair in band 0 is then measured in a record of
    # band 1 of its own.
    records = [(ratio, band) for ratio in model.RATIOS for band in model.BANDS]
    with ThreadPoolExecutor(len(records)) as pool:
        swept = dict(zip(records, pool.map(
            lambda record: sweep_band(work, *record, vdd, PLAN[record]), records)))
        again = {ratio: swept[ratio, 0][1] for ratio in model.RATIOS if swept[ratio, 0][1]}
        retried = dict(zip(again, pool.map(
            lambda ratio: sweep_band(work, ratio, 1, vdd, tuple(again[ratio]), f"n{ratio}_band1_again", False),
            again)))
    points = {ratio: [] for ratio in model.RATIOS}
    dropped = []
    results = list(swept.items()) + [((ratio, 1), result) for ratio, result in retried.items()]
    for (ratio, band), (found, _) in results:
        taken, left_out = split(ratio, band, found)
        points[ratio] += taken
        dropped += left_out

    # A bit left without a clean pair is fitted from the other points, as the weights sum to 63 units
    for ratio in model.RATIOS:
        unclean = swept[ratio, 1][1] + (retried[ratio][1] if ratio in retried else [])
        if unclean:
            log(f"divide-by-{ratio}: no clean carry pair for bit {', '.join(map(str, unclean))}, fitted from the rest")
    if dropped:
        log("left out of the fit, stopped or still settling: "
            + ", ".join(f"divide-by-{ratio}, band {band}, code {code}" for ratio, band, code in dropped))

    # Fit and judge the law
    law = model.fit(points)
    fit_error, where = model.fit_error(law, points)
    log(f"law: weights {', '.join(f'{weight:.2f}' for weight in law.weights)} units, curvature "
        f"{law.curvature:.3f}, worst point {fit_error:.3f}% off (divide-by-{where[0]}, band {where[1]}, code {where[2]})")
    residual, (ratio, lo, band, code) = model.search_residual(law)
    log(f"search residual {residual:.3f}% at {lo / 1e9:.3f} GHz in divide-by-{ratio}, band {band}, code {code}")
    margin, (margin_ratio, end) = model.range_margin(law)
    log(f"least range margin {margin:+.2f}% at the {end} of divide-by-{margin_ratio}")
    step, step_code = model.largest_step(law)
    log(f"largest DAC step {step:.3f}% from code {step_code} to {step_code + 1}")

    # Keep the law for the model report, which compares corners
    (work / "law.json").write_text(model.law_to_json(law) + "\n")

    print(f"range_margin_pct = {margin:.3f}")
    print(f"residual_pct = {residual:.4f}")
    margins = model.range_margins(law)
    for ratio in model.RATIOS:
        for band in model.BANDS:
            for code in (0, TOP):
                print(f"n{ratio}_band{band}_code{code}_mhz = {law.frequency(ratio, band, code) / 1e6:.2f}")
        print(f"n{ratio}_top_margin_pct = {margins[ratio, 'top']:.3f}")
        print(f"n{ratio}_bottom_margin_pct = {margins[ratio, 'bottom']:.3f}")
        print(f"n{ratio}_overlap_pct = {model.band_overlap(law, ratio):.3f}")
        print(f"n{ratio}_residual_pct = {model.search_residual(law, ratios=(ratio,))[0]:.4f}")
    for index, weight in enumerate(law.weights):
        print(f"weight_bit{index} = {weight:.3f}")
    for ratio in model.RATIOS:
        for band in model.BANDS:
            print(f"exponent_n{ratio}_band{band} = {law.exponent[ratio, band]:.4f}")
    print(f"curvature = {law.curvature:.4f}")
    print(f"dac_step_pct = {step:.3f}")
    print(f"fit_error_pct = {fit_error:.3f}")
    print(f"points_fitted = {sum(len(sweep) for sweep in points.values())}")
    print(f"points_left_out = {len(dropped)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
