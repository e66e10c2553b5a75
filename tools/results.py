#!/usr/bin/env python3
"""results.py RUNDIR [RUNDIR ...] -- the table of every figure the benches printed, by corner.

Reads each run's post.log ('name = value' lines that benches/post.py wrote) and the figures
the deck itself echoed into run.log (lines 'name = number' alone) under RUNDIR (build/signoff
after `make` or `signoff run`), at folders .../spec/BENCH/CORNER/, and prints a
Markdown table: one row a figure, one column a corner, plus the spread of the mismatch samples
(CORNER_sample_N folders). A run whose post.log is missing or holds an Error line shows as
'no figure' in its column, never as a number.
"""

import os
import re
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_cap_low"]


def read_log(path):
    figs, err = {}, None
    with open(path) as f:
        for ln in f:
            ln = ln.strip()
            if ln.startswith("Error:"):
                err = ln
            name, eq, val = ln.partition(" = ")
            if eq and not ln.startswith("Error:"):
                try:
                    figs[name] = float(val)
                except ValueError:
                    err = f"Error: unparsed line {ln[:60]}"
    return figs, err


FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


def read_deck_figures(path):
    """Figures a deck echoed itself: lines that are exactly 'name = number'."""
    figs = {}
    with open(path) as f:
        for ln in f:
            mt = FIGURE.match(ln.strip())
            if mt:
                figs[mt.group(1)] = float(mt.group(2))
    return figs


def main(argv):
    tops = argv[1:] or ["build/signoff"]
    runs = {}          # (bench, corner) -> figs
    samples = {}       # bench -> list of figs
    order = []
    walked = [w for top in tops for w in sorted(os.walk(top))]
    for dirpath, _, files in walked:
        parts = dirpath.split(os.sep)
        if "spec" not in parts or len(parts) < parts.index("spec") + 3:
            continue
        i = parts.index("spec")
        bench, corner = parts[i + 1], parts[i + 2]
        figs, err = ({}, "no post.log") if "post.log" not in files else \
            read_log(os.path.join(dirpath, "post.log"))
        if err:
            figs = {}
        elif "run.log" in files:
            deck = read_deck_figures(os.path.join(dirpath, "run.log"))
            figs = {**deck, **figs}
        m = re.match(r"(.+)_sample_(\d+)$", corner)
        if m:
            samples.setdefault(bench, []).append(figs)
            continue
        runs[(bench, corner)] = figs
        for name in figs:
            if (bench, name) not in order:
                order.append((bench, name))
    corners = [c for c in CORNERS if any(k[1] == c for k in runs)]
    print("| figure | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for bench, name in order:
        cells = []
        for c in corners:
            if (bench, c) not in runs:
                cells.append("not run")
            elif name in runs[(bench, c)]:
                cells.append(f"{runs[(bench, c)][name]:g}")
            else:
                cells.append("no figure")
        print(f"| {bench}.{name} | " + " | ".join(cells) + " |")
    for bench, lst in sorted(samples.items()):
        ok = [f for f in lst if f]
        print(f"\nmismatch, {bench}: {len(ok)} of {len(lst)} samples gave figures")
        for name in ("gain_db", "step_max_mhz", "center_err_mhz"):
            vals = [f[name] for f in ok if name in f]
            if vals:
                print(f"- {bench}.{name}: least {min(vals):g}, greatest {max(vals):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
