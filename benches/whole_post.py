#!/usr/bin/env python3
"""ILFD23 whole-run lock check"""
import os
import sys

sys.path.insert(0, os.getcwd())
from ilfd.lockdet import detect_lock
from ilfd.waves import load_wrdata, rising_edges

RATIO = 2


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "whole.txt")
    print(f"whole_post: reading {path}", file=sys.stderr)
    time, waves = load_wrdata(path, ["lo_p", "out_p", "inj_en", "ready"])

    # find the injection start
    enable = rising_edges(time, waves["inj_en"], 0.9, min_edges=1)
    t_inj = enable[0]

    # judge lock from the restore of the chosen code, which sets ready
    # The second verify window runs at the neighbouring code, so the output
    # leaves lock there and must lock again once the chosen code is back.
    # A search that never sets ready has not converged, whatever the output does.
    try:
        t_ready = rising_edges(time, waves["ready"], 0.9, min_edges=1)[0]
    except ValueError:
        print("whole_post: ready never rose, so the search did not converge", file=sys.stderr)
        print("locked = 0")
        return
    lo_edges = rising_edges(time, waves["lo_p"], 0.0)
    out_edges = rising_edges(time, waves["out_p"], 0.9)
    print(f"whole_post: {len(out_edges)} output edges, injection at {t_inj * 1e9:.1f} ns, "
          f"ready at {t_ready * 1e9:.1f} ns", file=sys.stderr)
    print(f"ready_ns = {t_ready * 1e9:.1f}")
    result = detect_lock(lo_edges, out_edges, RATIO, t_ready, t_end=time[-1])
    print(f"locked = {int(result.locked)}")
    if result.locked:
        print(f"relock_ns = {result.acquire_ns:.2f}")


if __name__ == "__main__":
    main()
