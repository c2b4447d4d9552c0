#!/usr/bin/env python3
"""ILFD23 model agreement: divide-by-2 lock width at 1.80 GHz, transistors against the lock-range law"""
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ilfd.lock_range import (half_width, injection_strength, phasor, read_impedance, tank_admittance,  # noqa: E402
                              tank_from_admittance, tank_resonance, without_pair)
from ilfd import macro  # noqa: E402
from ilfd.spice import Session  # noqa: E402
from ilfd.waves import load_wrdata  # noqa: E402
from lockbench import Target  # noqa: E402

TARGET = 1.8e9
RATIO = 2
WINDOW = 256
F_REF = 32e6

# Lock edges: bisection of the LO offset from the +/-2% that lock2 holds out to a far
# end on each side, to brackets of 0.32% at most, so five runs an edge. The band lies
# below the target (the injection's own pull), so the lower side reaches further. A
# far end found locked moves out by STEP_OUT.
KNOWN = 0.02
FAR = {-1: 0.12, 1: 0.08}
STEP_OUT = 0.04
RESOLUTION = 0.0032
EDGE_RUNS = 12

# Tank impedance sweep, as multiples of the output frequency
AC_LOW = 0.3
AC_HIGH = 3.3
AC_POINTS = 301

# Held runs: each output's fundamental is held at the locked record's through a
# series L-C tuned to the held frequency, which leaves the harmonics and the level
# to the core. R_HOLD across it damps the oscillator's free phase, and is several
# times the tank's own impedance at 2f and 3f.
L_HOLD = 10e-6
R_HOLD = 10e3
FIRST_HOLD = 30e-9
PHASE_SETTLE = 15e-9
HOLD_CYCLES = 8
RECORD_CYCLES = 16
LO_PHASES = (0, 90, 180, 270)
# The tank is also held below the output, where the locked band's centre lies
TANK_POINTS = (0.92, 0.96)
STEP = "30p"

TANK = """ILFD23 tank of the analog top, code {code}, band {band}, injection on
.include {header}
.include {netlist}
.param alo=0.3 fin={fin:.6e}

vdd vdd 0 {vdd}

* LO, 300 mV peak per side behind 50 ohm, its phase set by the lo_phase line
blop lo_p 0 v = {{alo}}*sin(2*pi*{{fin}}*time + v(lo_phase))
blon lo_n 0 v = -{{alo}}*sin(2*pi*{{fin}}*time + v(lo_phase))
rlop lo_p inj_p 50
rlon lo_n inj_n 50
{phase_line}

* static control pins through kit buffers, injection on
{pins}
{kit_buffers}

* the blocks of ilfd_analog, with outp and outn at the top
{blocks}

{loads}

{probe}
.end
"""

AC_PROBE = """* differential test current
itest outn outp dc 0 ac 1"""

HOLD_PROBE = """* hold the fundamental of each output at the locked record's
vhp hold_p 0 dc {mean_p:.6f} sin({mean_p:.6f} {amp_p:.6e} {fout:.6e} 0 0 {phase_p:.4f})
lhp hold_p mid_p {inductance:.6e}
chp mid_p outp {capacitance:.6e}
rhp hold_p outp {resistance:.6e}
vhn hold_n 0 dc {mean_n:.6f} sin({mean_n:.6f} {amp_n:.6e} {fout:.6e} 0 0 {phase_n:.4f})
lhn hold_n mid_n {inductance:.6e}
chn mid_n outn {capacitance:.6e}
rhn hold_n outn {resistance:.6e}"""


def log(text):
    print(f"agree: {text}", file=sys.stderr, flush=True)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def pair_devices(netlist, instance="xcore"):
    """ngspice names of the cross-coupled pair's devices in ilfd_core, by side (p drives outp)."""
    subckts = {}
    body = None
    for line in logical_lines(Path(netlist).read_text()):
        words = line.lower().split()
        if words[0] == ".subckt":
            body = []
            subckts[words[1]] = ([word for word in words[2:] if "=" not in word], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            body.append((words[0], nodes[:-1], nodes[-1]))
    if "ilfd_core" not in subckts:
        raise ValueError(f"{netlist}: no ilfd_core subcircuit")

    # Walk the core's hierarchy down to the kit's devices
    sides = {"p": [], "n": []}

    def walk(name, nets, path):
        ports, body = subckts[name]
        for element, nodes, model in body:
            mapped = [nets.get(node, f"{path}.{node}") for node in nodes]
            if model in subckts:
                walk(model, dict(zip(subckts[model][0], mapped)), f"{path}.{element}")
            elif model == "sky130_fd_pr__nfet_01v8_lvt" and len(mapped) == 4:
                drain, gate, source, _ = mapped
                device = f"@m.{path}.{element}.m{model}"
                if gate == "outn" and "outp" in (drain, source):
                    sides["p"].append(device)
                elif gate == "outp" and "outn" in (drain, source):
                    sides["n"].append(device)

    ports = subckts["ilfd_core"][0]
    walk("ilfd_core", {port: port for port in ports}, instance)
    if not sides["p"] or len(sides["p"]) != len(sides["n"]):
        raise ValueError(f"{netlist}: found {len(sides['p'])} and {len(sides['n'])} devices of the "
                         f"cross-coupled pair in ilfd_core")
    return sides


def tank_deck(work, name, code, band, probe, phase_line="vph lo_phase 0 0", lo=TARGET):
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = {"osc": vdd, "inj": vdd, "div": 0.0, "band": band * vdd}
    levels.update({f"c{bit}": ((code >> bit) & 1) * vdd for bit in range(6)})
    pins = "\n".join(f"v{pin} {pin}_a 0 {level:g}" for pin, level in levels.items())
    deck = work / f"{name}.sp"
    deck.write_text(TANK.format(code=code, band=band, header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], fin=lo, vdd=vdd, pins=pins,
                                phase_line=phase_line, probe=probe, kit_buffers=macro.KIT_BUFFERS,
                                blocks=macro.BLOCKS, loads=macro.LOADS))
    return deck


def locked(bench, fin):
    result, *_ = bench.judge(bench.lock_run(fin), fin)
    state = bool(result and result.locked)
    log(f"{(fin / bench.target - 1) * 100:+.3f}%: " + (f"locked in {result.acquire_ns:.1f} ns" if state else "not locked"))
    return state


def lock_edge(bench, sign, known=KNOWN, far=None, step_out=STEP_OUT, resolution=RESOLUTION):
    """LO offset (fraction of bench.target) at which lock is lost, bisected from known outward."""
    inside, outside = sign * known, sign * (far or FAR)[sign]
    tested_in = tested_out = False
    runs = 0
    while True:
        while abs(outside - inside) > resolution:
            if runs == EDGE_RUNS:
                raise RuntimeError(f"edge not within {resolution * 100:.2f}% after {runs} lock runs")
            middle = 0.5 * (inside + outside)
            runs += 1
            if locked(bench, bench.target * (1 + middle)):
                inside, tested_in = middle, True
            else:
                outside, tested_out = middle, True
        if tested_out:
            break

        # Test the far end that the bisection took on trust, and move out if it locks
        if runs == EDGE_RUNS:
            raise RuntimeError(f"far end {outside * 100:+.1f}% not tested within {runs} lock runs")
        runs += 1
        if not locked(bench, bench.target * (1 + outside)):
            break
        inside, outside, tested_in = outside, outside + sign * step_out, True
    if not tested_in and not locked(bench, bench.target * (1 + inside)):
        raise RuntimeError(f"not locked at {inside * 100:+.1f}%, inside the band taken as locked")
    return 0.5 * (inside + outside)


def centre_record(bench):
    """Time, outp and outn of the hand-over record at the centre, once it is judged locked."""
    wave = bench.hand_over(TARGET)
    result, time, _, _ = bench.judge(wave, TARGET)
    if not (result and result.locked):
        raise RuntimeError("the centre of the band, 1.80 GHz at the searched code, is not locked")
    log(f"centre locked in {result.acquire_ns:.1f} ns")
    tank = bench.write(f"{bench.tag}_centre_tank.txt", ["xdut.outp", "xdut.outn"])
    return load_wrdata(tank, ["outp", "outn"])


def tank_ac(work, code, band, devices, fout):
    """(f0, Q, gm of one side) of the tank at its operating point, injection on, the pair's gm taken out."""
    deck = tank_deck(work, "agree_tank_ac", code, band, AC_PROBE)
    session = Session(deck, work, log=work / "agree_tank_ac.log")
    names = devices["p"] + devices["n"]
    output = session.command(["set num_threads=1", "set wr_singlescale", "op"]
                             + [f"print {name}[gm]" for name in names]
                             + [f"ac lin {AC_POINTS} {AC_LOW * fout:.6e} {AC_HIGH * fout:.6e}",
                                "let zd = v(outp) - v(outn)", "wrdata agree_tank_ac.txt real(zd) imag(zd)"])
    session.close()

    # Read each device's gm from the printed lines
    printed = {}
    for line in output:
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if f"{name}[gm]" not in printed]
    if missing:
        raise RuntimeError(f"no gm printed for {missing[0]}")
    gm = {side: sum(printed[f"{name}[gm]"] for name in devices[side]) for side in ("p", "n")}
    log(f"pair gm {gm['p'] * 1e3:.3f} and {gm['n'] * 1e3:.3f} mS")

    frequency, impedance = read_impedance(work / "agree_tank_ac.txt")
    f0, q = tank_resonance(frequency, without_pair(impedance, 0.5 * (gm["p"] + gm["n"])))
    return f0, q, 0.5 * (gm["p"] + gm["n"])


def hold_levels(record, fout):
    """Level, amplitude and SIN phase of each output's fundamental over the end of the locked record."""
    time, waves = record
    start = time[-1] - RECORD_CYCLES / fout
    held = {}
    for side in ("p", "n"):
        values = waves[f"out{side}"]
        tone = phasor(time, values, fout, start, RECORD_CYCLES)
        held.update({f"mean_{side}": float(np.mean(values[time >= start])), f"amp_{side}": abs(tone),
                     f"phase_{side}": math.degrees(math.atan2(tone.imag, tone.real)) + 90})
    log(f"locked record: outp {held['amp_p'] * 1e3:.1f} mV, outn {held['amp_n'] * 1e3:.1f} mV at the output "
        f"frequency, levels {held['mean_p']:.4f} and {held['mean_n']:.4f} V")
    return held


def held_runs(work, code, band, devices, frequency, held, phases):
    """One record with the tank's fundamental held at frequency and the LO at twice it, stepped through phases.

    Returns, for each LO phase, the phasors of the differential tank voltage,
    the differential current drawn from the hold sources and the pair's own
    differential current.
    """
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * L_HOLD)
    probe = HOLD_PROBE.format(fout=frequency, inductance=L_HOLD, capacitance=capacitance, resistance=R_HOLD, **held)

    # Step the LO phase once each window has been counted
    window = HOLD_CYCLES / frequency
    ends, steps = [], ["0 0"]
    now = FIRST_HOLD + window
    for previous, phase in zip(phases, phases[1:]):
        ends.append(now)
        steps += [f"{now:.6e} {math.radians(previous):.6f}", f"{now + 100e-12:.6e} {math.radians(phase):.6f}"]
        now += PHASE_SETTLE + window
    ends.append(now)
    phase_line = f"vph lo_phase 0 pwl({' '.join(steps)})"

    name = f"agree_held_{frequency / 1e6:.0f}"
    deck = tank_deck(work, name, code, band, probe, phase_line, lo=2 * frequency)
    session = Session(deck, work, log=work / f"{name}.log")
    currents = " ".join(f"{device}[id]" for device in devices["p"] + devices["n"])
    session.command(["set num_threads=1", "set wr_singlescale", f"save outp outn vhp#branch vhn#branch {currents}",
                     f"tran {STEP} {now + 1 / frequency:.6e} 0 {STEP}",
                     f"wrdata {name}.txt outp outn vhp#branch vhn#branch {currents}"])
    session.close()

    # Form the tank voltage, the current drawn from the hold sources and the pair's own current
    count = len(devices["p"])
    names = ["outp", "outn", "ip", "in"] + [f"p{k}" for k in range(count)] + [f"n{k}" for k in range(count)]
    time, columns = load_wrdata(work / f"{name}.txt", names)
    voltage = columns["outp"] - columns["outn"]
    drawn = -(columns["ip"] - columns["in"]) / 2
    pair = (sum(columns[f"p{k}"] for k in range(count)) - sum(columns[f"n{k}"] for k in range(count))) / 2
    runs = {}
    for phase, end in zip(phases, ends):
        runs[phase] = tuple(phasor(time, wave, frequency, end - window, HOLD_CYCLES) for wave in (voltage, drawn, pair))
        log(f"{frequency / 1e6:.1f} MHz, LO phase {phase:3d} deg: tank {abs(runs[phase][0]) * 1e3:.1f} mV")
    return runs


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    fout = TARGET / RATIO
    log(f"{corner}, divide-by-{RATIO} at {TARGET / 1e9:.2f} GHz")
    devices = pair_devices(os.environ["SIGNOFF_NETLIST"])
    log(f"{len(devices['p'])} devices a side in the cross-coupled pair")

    # Search as the product does, and lock at the centre
    bench = Target(work, TARGET, RATIO, WINDOW, F_REF)
    rule, visited = bench.search()
    record = centre_record(bench)

    # Bisect the transistors' edges at the searched code
    low = lock_edge(bench, -1)
    high = lock_edge(bench, +1)
    log(f"{bench.runs} records, {bench.close():.1f} CPU-s in the lock session")
    f_low, f_high = TARGET * (1 + low), TARGET * (1 + high)
    transistor = (f_high - f_low) / (f_high + f_low)

    # Measure the tank at the same code, small-signal and then held at the locked amplitude
    f0_ac, q_ac, gm = tank_ac(work, rule.code, rule.band, devices, fout)
    log(f"small-signal tank: f0 {f0_ac / 1e6:.1f} MHz, Q {q_ac:.3f}")
    held = hold_levels(record, fout)
    runs = held_runs(work, rule.code, rule.band, devices, fout, held, LO_PHASES)
    injection = injection_strength(runs)
    log(f"LO-synchronous current {injection.injected * 1e6:.3f} uA in quadrature at most, "
        f"pair {injection.oscillator * 1e6:.2f} uA in phase")
    tank = {fout: tank_admittance(runs)}
    for ratio in TANK_POINTS:
        below = held_runs(work, rule.code, rule.band, devices, fout * ratio, held, (0, 180))
        tank[fout * ratio] = tank_admittance(below)
    for frequency in sorted(tank):
        value = tank[frequency] * 1e3
        log(f"tank at {frequency / 1e6:.1f} MHz: {value.real:.4f} {value.imag:+.4f}j mS")
    f0, q = tank_from_admittance(sorted(tank), [tank[frequency] for frequency in sorted(tank)])
    log(f"tank at the locked amplitude: f0 {f0 / 1e6:.1f} MHz, Q {q:.3f}")
    model = half_width(injection.eta, f0, q) / f0

    counts = {(band, code): count for band, code, count in visited}
    print(f"band = {rule.band}")
    print(f"code = {rule.code}")
    print(f"trimmed_mhz = {2 * counts[(rule.band, rule.code)] * F_REF / WINDOW / 1e6:.3f}")
    print(f"edge_low_pct = {low * 100:.3f}")
    print(f"edge_high_pct = {high * 100:.3f}")
    print(f"centre_mhz = {(f_low + f_high) / (2 * RATIO) / 1e6:.3f}")
    print(f"width_transistor_pct = {transistor * 100:.3f}")
    print(f"f0_mhz = {f0 / 1e6:.2f}")
    print(f"q = {q:.4f}")
    print(f"f0_ac_mhz = {f0_ac / 1e6:.2f}")
    print(f"q_ac = {q_ac:.4f}")
    print(f"gm_pair_ms = {gm * 1e3:.4f}")
    print(f"injected_ua = {injection.injected * 1e6:.4f}")
    print(f"oscillator_ua = {injection.oscillator * 1e6:.3f}")
    print(f"eta = {injection.eta:.5f}")
    print(f"width_model_pct = {model * 100:.3f}")
    print(f"error_pct = {abs(model - transistor) / transistor * 100:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
