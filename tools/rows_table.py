#!/usr/bin/env python3
"""rows_table.py SCHEMATIC_RUN EXTRACTED_RUN [MODEL_PARAMS] -- the README's table of the locked rows.

Reads the rows (figure, limit, corners, samples) from signoff/lna.limits.toml and each figure
from the post.log files that benches/post.py wrote under RUN/spec/BENCH/CORNER/ (a folder left
by `signoff run` or `signoff sim --out`; a command bench's figures are in its command.log), and
prints one Markdown row a locked row: the schematic and the extracted figure at each corner
(schematic / extracted), then the extracted worst and its margin to the limit. With
MODEL_PARAMS (model/params, the committed sets lna_CORNER.txt) a last column gives the model's
figure, worst over the row's corners, where the model carries one: its parameters (nf_db,
iso_db, p1db_dbm, each code's f0_cK_hz) and the model bench's Verilator run in EXTRACTED_RUN
(model_gain_cK_db, gain_err_db, iip3_dbm); '-' where it carries none. A run that is missing or void prints 'none' (never a number);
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
    d = os.path.join(run, "spec", bench, corner)
    log = "post.log" if os.path.isfile(os.path.join(d, "post.log")) else "command.log"
    figs = figures(os.path.join(d, log))
    return None if figs is None else figs.get(name)


def model_params(folder, corner):
    """The 'name value' lines of a committed parameter set; None if it is missing or garbled."""
    path = os.path.join(folder, f"lna_{corner}.txt")
    if not os.path.isfile(path):
        return None
    out = {}
    with open(path) as f:
        for ln in f:
            parts = ln.split()
            if not parts or parts[0].startswith("#"):
                continue
            try:
                out[parts[0]] = float(parts[1])
            except (IndexError, ValueError):
                return None
    return out


def model_value(row, params, ext, corner):
    """The model's figure of a row at one corner, or None where the model carries it but it
    cannot be read. Rows the model carries no figure for are left out by MODEL_ROWS."""
    p = model_params(params, corner)
    f0 = None if p is None else [p.get(f"f0_c{k}_hz") for k in range(8)]
    if row in ("nf", "nf_tt"):
        return None if p is None else p.get("nf_db")
    if row == "isolation":
        return None if p is None else p.get("iso_db")
    if row == "p1db":
        return None if p is None else p.get("p1db_dbm")
    if row in ("tune_center", "tune_low", "tune_high", "tune_step"):
        if f0 is None or None in f0:
            return None
        if row == "tune_center":
            return min(abs(f - 2.44e9) for f in f0) / 1e6
        if row == "tune_low":
            return min(f0) / 1e9
        if row == "tune_high":
            return max(f0) / 1e9
        return max(abs(b - a) for a, b in zip(f0, f0[1:])) / 1e6
    if row == "gain":
        g = [value(ext, "model", corner, f"model_gain_c{k}_db") for k in range(8)]
        return None if None in g else max(g)
    if row == "model_agreement":
        return value(ext, "model", corner, "gain_err_db")
    if row == "iip3":
        return value(ext, "model", corner, "iip3_dbm")
    return None


MODEL_ROWS = {"nf", "nf_tt", "isolation", "p1db", "tune_center", "tune_low", "tune_high",
              "tune_step", "gain", "model_agreement", "iip3"}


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
    if len(argv) not in (3, 4):
        print("usage: rows_table.py SCHEMATIC_RUN EXTRACTED_RUN [MODEL_PARAMS]", file=sys.stderr)
        return 2
    sch, ext = argv[1], argv[2]
    params = argv[3] if len(argv) == 4 else None
    with open("signoff/lna.limits.toml", "rb") as f:
        lim = tomllib.load(f)
    extra = " model (worst) |" if params else ""
    print("| row | limit | " + " | ".join(CORNERS) + " | worst (extracted) | margin |" + extra)
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|" + ("---|" if params else ""))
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
        line = f"| {tag} | {limit.strip()} | " + " | ".join(cells) + f" | {worst} | {margin} |"
        if params:
            if row["name"] not in MODEL_ROWS:
                line += " - |"
            else:
                mv = [model_value(row["name"], params, ext, c) for c in CORNERS if c in corners]
                if not mv or None in mv:
                    line += " none |"
                else:
                    line += f" {fmt(min(mv) if lo is not None else max(mv))} |"
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
