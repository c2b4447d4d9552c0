"""Core layout script tests."""

import os
import subprocess
import sys

import pytest

from tests.conftest import ROOT

SCRIPT = ROOT / "layout" / "ilfd_core.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
METAL_TEXT = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)}


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no .subckt {name} in {path}")


def draw(tmp_path, *options):
    gds = tmp_path / "cell.gds"
    done = subprocess.run([PYTHON, str(SCRIPT), str(gds), *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr)
    assert done.returncode == 0, done.stderr
    assert gds.exists()
    return gds


LABELS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for top in layout.top_cells():
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                print(top.name, shape.text_string, info.layer, info.datatype)
"""


def labels(gds):
    """Top cell name and the layers each label sits on, read with the kit's KLayout module."""
    done = subprocess.run([PYTHON, "-c", LABELS, str(gds)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    tops = set()
    found = {}
    for line in done.stdout.splitlines():
        top, text, layer, datatype = line.split()
        tops.add(top)
        found.setdefault(text, set()).add((int(layer), int(datatype)))
    assert len(tops) == 1, tops
    return tops.pop(), found


def test_every_port_labelled_on_metal(tmp_path):
    name, found = labels(draw(tmp_path))
    assert name == "ilfd_core"
    for port in subckt_ports(ROOT / "ip/ilfd_core.spice", "ilfd_core"):
        assert port in found, f"port {port} has no label"
        assert found[port] & METAL_TEXT, f"port {port} is labelled off metal: {found[port]}"


def test_ideal_element_is_refused(tmp_path):
    spice = tmp_path / "ilfd_core.spice"
    text = (ROOT / "ip/ilfd_core.spice").read_text()
    spice.write_text(text.replace(".ends", "cstray outp vss 1f\n.ends"))
    parts = [str(spice)] + [str(ROOT / "ip" / f"{name}.spice") for name in ("ilfd_inj", "ilfd_gyrator", "ilfd_negm")]
    code = ("import sys; sys.path.insert(0, 'layout'); import ilfd_core; "
            f"ilfd_core.read_sizes({parts!r})")
    done = subprocess.run([PYTHON, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "ideal element" in done.stderr
