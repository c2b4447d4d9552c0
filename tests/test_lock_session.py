"""ngspice session over a pipe."""

import os

import numpy as np
import pytest

from ilfd.spice import NICENESS, Session, SimulationError
from ilfd.waves import load_wrdata, rising_edges

DECK = """RC session test
.param rval=1k
v1 a 0 pulse(0 1 0 10p 10p 5n 10n)
r1 a b {rval}
c1 b 0 1p
.end
"""


def test_session_keeps_circuit_across_runs(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    session = Session(deck, tmp_path, log=tmp_path / "rc.log")
    session.command(["set num_threads=1", "set wr_singlescale"])
    delays = []
    for value in ("1k", "2k"):
        session.command([f"alterparam rval={value}", "reset", "tran 5p 8n", f"wrdata b_{value}.txt v(b)"])
        time, waves = load_wrdata(tmp_path / f"b_{value}.txt", ["b"])
        delays.append(rising_edges(time, waves["b"], 0.5, min_edges=1)[0])
    running = session.cpu_now()
    cpu = session.close()
    print(f"delays {delays[0] * 1e9:.3f} and {delays[1] * 1e9:.3f} ns, {cpu:.3f} CPU-s, {running:.3f} before the end")
    assert delays[0] == pytest.approx(1e3 * 1e-12 * np.log(2), rel=0.05)
    assert delays[1] == pytest.approx(2 * delays[0], rel=0.05)
    assert session.process.returncode == 0
    assert cpu > 0
    assert 0 < running <= cpu + 0.02


def test_error_in_command_raises(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    session = Session(deck, tmp_path)
    session.command(["tran 5p 2n"])
    with pytest.raises(SimulationError):
        session.command(["wrdata missing.txt v(nowhere)"])
    session.close()


def test_broken_deck_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\n.include /nonexistent/models.spice\nr1 a 0 1k\n.end\n")
    with pytest.raises(SimulationError):
        Session(deck, tmp_path)


def test_ngspice_ending_raises(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    session = Session(deck, tmp_path)
    with pytest.raises(SimulationError, match="ended"):
        session.command(["quit"])


def test_session_runs_below_its_caller(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    session = Session(deck, tmp_path)
    child = int(open(f"/proc/{session.process.pid}/stat").read().rsplit(")", 1)[1].split()[16])
    session.close()
    print(f"ngspice at nice {child}, caller at {os.nice(0)}")
    assert child == min(os.nice(0) + NICENESS, 19)
