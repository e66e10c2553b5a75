#!/usr/bin/env python3
"""datasheet_table.py RUN_DIR -- the datasheet's tables: every locked row at every corner it is
judged at, with its worst and margin, from one run folder; then the low-gain mode's table: the
project's own rows of signoff/lna.toml (lg_step, lg_p1db, lg_s11, lg_nf, lg_shift, lg_settle)
in the same form, and the mode's printed figures (its gain at 2.44 GHz, the supply power in
each mode, and transmit with lowgain high over each mode's receive gain: iso's rx_tx_lg_db over
high gain's, lg_rx_tx_db over low gain's, the low-gain model set's iso_db, design review D2),
each at every corner where it was run.

Reads the rows (figure, limit, corners, samples) from signoff/lna.limits.toml and each figure
from RUN/spec/BENCH/CORNER/post.log through tools/rows_table.py's reading (a folder left by
`signoff run` or `signoff sim --out`). Each cell is marked with the netlist that made it, as
the run's own cells.spice says: 'ext' (lna_core extracted from its layout), 'sch' (lna_core's
schematic) or 'model' (the model bench). A row whose bench was not run, or whose run is void,
prints 'none' (never a number), and then its worst and margin are 'none' too. The caption
names the folder, the benches found in it and the dates of their runs.
"""

import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import rows_table as rt  # noqa: E402
import datasheet_plots as dp  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "lna.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "lna.toml")
# the low-gain mode's figures that are printed, not judged: (bench, name, what, unit)
MODE_PRINTED = [
    ("lgstep", "gain_lg_db", "gain at 2.44 GHz in low gain, best code", "dB"),
    ("lgstep", "gain_hg_db", "gain at 2.44 GHz in high gain, best code (the same run)", "dB"),
    ("aclg", "pdc_hg_mw", "supply power in high gain (operating point)", "mW"),
    ("aclg", "pdc_lg_mw", "supply power in low gain (operating point)", "mW"),
    ("iso", "rx_tx_lg_db", "receive gain over transmit gain with lowgain high", "dB"),
    ("iso", "lg_rx_tx_db", "low-gain receive gain over transmit gain, both with lowgain high "
     "(the low-gain model set's iso_db)", "dB"),
]
MARK = {"extracted": "ext", "schematic": "sch"}


def mark(run, bench, corner):
    """The netlist mark of one run's figure: ext, sch, model (model/ext, model/sch), or None
    where it cannot be told (then the figure is not printed)."""
    d = os.path.join(run, "spec", bench, corner)
    try:
        kind = MARK[dp.netlist_kind(d)]
    except dp.m.MeasureError:
        kind = None
    if bench == "model":
        return "model" if kind is None else f"model/{kind}"
    return kind


def figure_of(run, bench, corner, name):
    """A figure from the bench's post.log, or, for one that its deck echoes, its run.log."""
    v = rt.value(run, bench, corner, name)
    if v is None:
        log = os.path.join(run, "spec", bench, corner, "run.log")
        figs = rt.figures(log) if os.path.isfile(log) else None
        v = None if figs is None else figs.get(name)
    return v


def cell(run, bench, corner, name):
    """(text, value): the figure with its mark, or ('none', None)."""
    v = figure_of(run, bench, corner, name)
    k = mark(run, bench, corner) if v is not None else None
    if v is None or k is None:
        return "none", None
    return f"{rt.fmt(v)} {k}", v


def worst_margin(values, lo, hi):
    """The worst of the judged values against the limit, and its margin (negative: a miss).
    None, None when any judged value is missing."""
    if not values or any(v is None for v in values):
        return None, None
    if lo is not None:
        w = min(values)
        return w, w - lo
    w = max(values)
    return w, hi - w


def row_cells(run, row):
    """One locked row: (cells by corner, '' where not judged; worst; margin)."""
    bench, name = row["figure"].split(".")
    lo, hi = row.get("min"), row.get("max")
    corners = row.get("corners", ["tt"] if row.get("samples") else rt.CORNERS)
    cells, vals = [], []
    for c in rt.CORNERS:
        if c not in corners:
            cells.append("")
            continue
        if row.get("samples"):
            got = rt.samples(run, bench, c, name)
            good = [v for v in got if v is not None]
            kinds = sorted({mark(run, bench, s) or "none" for s in _sample_folders(run, bench, c)})
            if not got or len(good) < len(got) or "none" in kinds:
                cells.append(f"none ({len(good)} of {len(got)} samples)" if got else "none")
                vals.append(None)
            else:
                cells.append(f"{rt.fmt(min(good))} .. {rt.fmt(max(good))} {'/'.join(kinds)} "
                             f"({len(good)} samples)")
                vals.extend(good)
            continue
        text, v = cell(run, bench, c, name)
        cells.append(text)
        vals.append(v)
    w, mg = worst_margin(vals, lo, hi)
    return cells, w, mg


def _sample_folders(run, bench, corner):
    """The sample folders that rows_table.samples reads (CORNER_sample_N)."""
    d = os.path.join(run, "spec", bench)
    if not os.path.isdir(d):
        return []
    return [s for s in os.listdir(d) if re.fullmatch(re.escape(corner) + r"_sample_\d+", s)]


def caption(run):
    spec = os.path.join(run, "spec")
    benches = sorted(b for b in os.listdir(spec) if os.path.isdir(os.path.join(spec, b))) \
        if os.path.isdir(spec) else []
    dates = set()
    for b in benches:
        for c in os.listdir(os.path.join(spec, b)):
            p = os.path.join(spec, b, c, "run.log")
            if os.path.isfile(p):
                dates.add(dp.run_date(os.path.join(spec, b, c)))
    when = " .. ".join(sorted(dates)) if dates else "no finished run"
    return (f"Every locked row of the specification (signoff/lna.limits.toml) from the runs in "
            f"{os.path.normpath(run)} (benches {', '.join(benches) or 'none'}; {when}). Each "
            "figure is marked with its netlist: ext = lna_core and lna_trsw extracted from their "
            "layouts (capacitance only), the coils lumped; sch = their schematics; model = the SystemVerilog model. 'none': the bench was not run there or "
            "its run is void. Worst and margin are over the corners the row is judged at; a "
            "negative margin is a miss; stretch rows gate nothing.")


def table(run):
    with open(LIMITS, "rb") as f:
        lim = tomllib.load(f)
    lines = [caption(run), "",
             "| row | what | limit | " + " | ".join(rt.CORNERS) + " | worst | margin |",
             "|---|---|---|" + "---|" * len(rt.CORNERS) + "---|---|"]
    for row in lim["spec"]:
        lo, hi = row.get("min"), row.get("max")
        limit = ((f">= {lo:g}" if lo is not None else f"<= {hi:g}") + " "
                 + row.get("unit", "")).strip()
        tag = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells, w, mg = row_cells(run, row)
        about = row.get("about", "").replace("|", "\\|")
        lines.append(f"| {tag} | {about} | {limit} | " + " | ".join(cells)
                     + f" | {rt.fmt(w)} | {rt.fmt(mg)} |")
    return lines


def mode_table(run):
    """The low-gain mode: the project's own rows (signoff/lna.toml) and the printed figures."""
    with open(CONFIG, "rb") as f:
        cfg = tomllib.load(f)
    rows = [r for r in cfg.get("spec", []) if r["name"].startswith("lg_")]
    if not rows:
        raise SystemExit(f"Error: datasheet_table: {CONFIG} has no lg_ rows")
    lines = ["The low-gain mode (lowgain high) from the same runs: the project's own rows "
             "(signoff/lna.toml, not locked; each judged at its corners) and the mode's printed "
             "figures. Marks as above; an empty cell: not judged there.", "",
             "| row | what | limit | " + " | ".join(rt.CORNERS) + " | worst | margin |",
             "|---|---|---|" + "---|" * len(rt.CORNERS) + "---|---|"]
    for row in rows:
        lo, hi = row.get("min"), row.get("max")
        limit = ((f">= {lo:g}" if lo is not None else f"<= {hi:g}") + " "
                 + row.get("unit", "")).strip()
        cells, w, mg = row_cells(run, row)
        about = row.get("about", "").replace("|", "\\|")
        lines.append(f"| {row['name']} | {about} | {limit} | " + " | ".join(cells)
                     + f" | {rt.fmt(w)} | {rt.fmt(mg)} |")
    for bench, name, what, unit in MODE_PRINTED:
        cells = [cell(run, bench, c, name)[0] for c in rt.CORNERS]
        lines.append(f"| {bench}.{name} | {what} | printed ({unit}) | " + " | ".join(cells)
                     + " | | |")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: datasheet_table.py RUN_DIR", file=sys.stderr)
        return 2
    if not os.path.isdir(os.path.join(argv[1], "spec")):
        print(f"Error: datasheet_table: {argv[1]} holds no run (no spec folder)", file=sys.stderr)
        return 1
    print("\n".join(table(argv[1]) + [""] + mode_table(argv[1])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
