#!/usr/bin/env python3
"""rows_table.py SCHEMATIC_RUN EXTRACTED_RUN -- the README's table of the locked rows.

Reads the rows (figure, limit, corners, samples) from signoff/lna.limits.toml and each figure
from the post.log files that benches/post.py wrote under RUN/spec/BENCH/CORNER/ (a folder left
by `signoff run` or `signoff sim --out`), and prints one Markdown row a locked row: the
schematic and the extracted figure at each corner (schematic / extracted), then the extracted
worst and its margin to the limit. A run that is missing or void prints 'none' (never a number);
a row with samples prints the least and greatest of its samples. Generated tables say which
runs they came from; this script prints no number that it did not read.
"""

import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_cap_low"]
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


def figures(path):
    """'name = number' lines of a post.log; None if it is missing or holds an Error line."""
    if not os.path.isfile(path):
        return None
    out = {}
    with open(path) as f:
        for ln in f:
            ln = ln.strip()
            if ln.startswith("Error:"):
                return None
            mt = LINE.match(ln)
            if mt:
                out[mt.group(1)] = float(mt.group(2))
    return out


def value(run, bench, corner, name):
    figs = figures(os.path.join(run, "spec", bench, corner, "post.log"))
    return None if figs is None else figs.get(name)


def samples(run, bench, corner, name):
    d = os.path.join(run, "spec", bench)
    vals = []
    if os.path.isdir(d):
        for sub in sorted(os.listdir(d)):
            if re.fullmatch(re.escape(corner) + r"_sample_\d+", sub):
                v = value(run, bench, sub, name)
                vals.append(v)
    return vals


def fmt(v):
    return "none" if v is None else f"{v:.4g}"


def main(argv):
    if len(argv) != 3:
        print("usage: rows_table.py SCHEMATIC_RUN EXTRACTED_RUN", file=sys.stderr)
        return 2
    sch, ext = argv[1], argv[2]
    with open("signoff/lna.limits.toml", "rb") as f:
        lim = tomllib.load(f)
    print("| row | limit | " + " | ".join(CORNERS) + " | worst (extracted) | margin |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for row in lim["spec"]:
        bench, name = row["figure"].split(".")
        lo, hi = row.get("min"), row.get("max")
        limit = (f">= {lo:g}" if lo is not None else f"<= {hi:g}") + " " + row.get("unit", "")
        tag = row["name"] + (" (stretch)" if row.get("stretch") else "")
        # a mismatch row draws its samples at the typical corner
        corners = row.get("corners", ["tt"] if row.get("samples") else CORNERS)
        cells, ext_vals = [], []
        for c in CORNERS:
            if c not in corners:
                cells.append("")
                continue
            if row.get("samples"):
                vs = samples(ext, bench, c, name)
                good = [v for v in vs if v is not None]
                if not vs or len(good) < len(vs):
                    cells.append(f"{len(good)} of {len(vs)} samples")
                    ext_vals.append(None)
                else:
                    cells.append(f"{fmt(min(good))} .. {fmt(max(good))} ({len(good)} samples)")
                    ext_vals.extend(good)
                continue
            s, e = value(sch, bench, c, name), value(ext, bench, c, name)
            cells.append(f"{fmt(s)} / {fmt(e)}")
            ext_vals.append(e)
        if not ext_vals or any(v is None for v in ext_vals):
            worst, margin = "none", "none"
        else:
            w = min(ext_vals) if lo is not None else max(ext_vals)
            worst = fmt(w)
            margin = fmt(w - lo if lo is not None else hi - w)
        print(f"| {tag} | {limit.strip()} | " + " | ".join(cells) + f" | {worst} | {margin} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
