#!/usr/bin/env python3
"""datasheet_plots.py RUN_DIR OUT_DIR [--nfsweep-run DIR] -- the datasheet's curves as small PNGs.

RUN_DIR is a folder left by `signoff sim signoff/lna.toml ac noise iso p1db nfsweep aclg noiselg
p1dblg lgstep --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low --samples 0 --out RUN_DIR` (`make plots`); the
nfsweep run may come from another folder (--nfsweep-run). Writes into OUT_DIR:
  gain_codes.png   gain of the eight tune codes, 2.0-2.9 GHz, tt (ac)
  nf.png           noise figure against frequency at the best code, five corners (nfsweep),
                   with the noise bench's figure at 2.44 GHz where it ran (noise)
  s11.png          S11 at the best code against frequency, five corners (ac)
  compression.png  gain against input power of the stepped run, each corner where it ran,
                   with its input P1dB, in both modes (p1db; p1dblg, lowgain high, dashed)
Every figure is read from what the decks wrote, through benches/lnameas.py, and every limit
from signoff/lna.limits.toml (low gain's from the project's lg_p1db row in signoff/lna.toml); each plot's caption names its bench, corners, netlist and folder.
A missing or void input (an 'Error:' line in the run's logs) stops the script with a message.
Needs matplotlib only to draw (the Makefile's venv); the readers run on plain python3.
"""

import argparse
import datetime
import io
import os
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import lnameas as m  # noqa: E402
import post  # noqa: E402
from rows_table import CORNERS  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "lna.limits.toml")
BAND_HZ = (2.40e9, 2.48e9)     # the specification's channel band (its S11 row)


# ---------------------------------------------------------------- reading a run

def bench_dir(run, bench, corner):
    """The folder of one bench run at one corner; fails when it is missing or void."""
    d = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(d):
        raise m.MeasureError(f"{d}: no such run (bench {bench} at {corner})")
    if not os.path.isfile(os.path.join(d, "run.log")):
        raise m.MeasureError(f"{d}: no run.log (the run did not finish)")
    for log in ("run.log", "post.log"):
        p = os.path.join(d, log)
        if os.path.isfile(p):
            with open(p, errors="replace") as f:
                for ln in f:
                    if ln.startswith("Error:"):
                        raise m.MeasureError(f"{p}: the run is void: {ln.strip()[:100]}")
    return d


def ran(run, bench, corner):
    """Whether a bench was run at a corner at all (its folder exists)."""
    return os.path.isdir(os.path.join(run, "spec", bench, corner))


DRAWN = ("lna_core", "lna_trsw")     # the drawn cells: a run is extracted when both are


def netlist_kind(d):
    """'extracted' (lna_core and lna_trsw both extracted from their layouts) or 'schematic' (both
    from their schematics), from the run's cells.spice; any other mix fails."""
    p = os.path.join(d, "cells.spice")
    try:
        with open(p, errors="replace") as f:
            heads = [ln.strip() for ln in f if ln.startswith("* lna_")]
    except OSError as e:
        raise m.MeasureError(f"cannot read {p}: {e.strerror}")
    kinds = set()
    for cell in DRAWN:
        mine = [h for h in heads if h.split(",")[0] == "* " + cell]
        if mine == [f"* {cell}, extracted by Magic"]:
            kinds.add("extracted")
        elif mine == [f"* {cell}"]:
            kinds.add("schematic")
        else:
            raise m.MeasureError(f"{p}: cannot tell how {cell} was netlisted ({mine})")
    if len(kinds) != 1:
        raise m.MeasureError(f"{p}: lna_core and lna_trsw netlisted differently")
    return kinds.pop()


def run_date(d):
    return datetime.date.fromtimestamp(os.path.getmtime(os.path.join(d, "run.log"))).isoformat()


def gain_curves(run, corner):
    """Gain in dB against frequency of each tune code: [(freqs, gains_db)] in code order."""
    d = bench_dir(run, "ac", corner)
    out = []
    for k in range(8):
        f, c = m.columns(os.path.join(d, f"ac_main_{post.bits(k)}.txt"), ["gd"])
        out.append((f, [m.db20(abs(x)) for x in c["gd"]]))
    return out


def s11_curve(run, corner):
    """S11 in dB against frequency at the best code (highest gain at 2.44 GHz, as the ac
    bench picks it). Returns (freqs, s11_db, best code)."""
    d = bench_dir(run, "ac", corner)
    per, g244 = [], []
    for k in range(8):
        f, c = m.columns(os.path.join(d, f"ac_main_{post.bits(k)}.txt"), ["gd", "v(ant)"])
        per.append((f, c["v(ant)"]))
        g244.append(abs(m.value_at(f, c["gd"], m.F_CENTER)))
    best = max(range(8), key=lambda k: g244[k])
    if sum(1 for g in g244 if g == g244[best]) > 1:
        raise m.MeasureError(f"{d}: two codes share the highest gain at 2.44 GHz")
    f, vant = per[best]
    return f, [m.s11_db(v, post.EMF_AC) for v in vant], best


def nf_curve(run, corner):
    """Noise figure in dB against frequency from the nfsweep bench (source noise at 290 K, by
    lnameas.nf_db). Returns (freqs, nf_db, the code the deck found best)."""
    d = bench_dir(run, "nfsweep", corner)
    f, c = m.columns(os.path.join(d, "nfsweep.txt"), ["inoise_spectrum"])
    code = m.read_print(os.path.join(d, "nfsweep_code.txt")).get("const.bestk")
    if code is None or code != int(code) or not 0 <= code <= 7:
        raise m.MeasureError(f"{d}/nfsweep_code.txt: no tune code in it")
    return f, [m.nf_db(x) for x in c["inoise_spectrum"]], int(code)


def nf_point(run, corner):
    """The noise bench's figure at 2.44 GHz (None where the bench was not run)."""
    if not ran(run, "noise", corner):
        return None
    d = bench_dir(run, "noise", corner)
    p = m.read_print(os.path.join(d, "noise_all.txt"))
    if "inoise_spectrum" not in p:
        raise m.MeasureError(f"{d}/noise_all.txt has no inoise_spectrum")
    return m.nf_db(p["inoise_spectrum"])


def compression_curve(run, corner, bench="p1db"):
    """Gain in dB at each input power of the stepped run (p1db, or p1dblg in low gain), as the
    p1db bench measures it (the last half of each step); its P1dB must be the one the bench
    printed. Returns (pin_dbm, gain_db, ip1db_dbm, small-signal gain dB)."""
    d = bench_dir(run, bench, corner)
    pins, gains = post.p1db_steps(d)
    ip1, gss = m.p1db(pins, gains)
    row = os.path.join(d, "post.log")
    if os.path.isfile(row):
        said = m.read_print(row).get("ip1db_dbm")
        if said is None or abs(said - ip1) > 0.002:
            raise m.MeasureError(f"{row}: ip1db_dbm {said} where the steps read {ip1:.3f} dBm")
    return pins, gains, ip1, gss


def limit(name):
    """(min, max, unit, corners) of a locked row."""
    with open(LIMITS, "rb") as f:
        lim = tomllib.load(f)
    for row in lim["spec"]:
        if row["name"] == name:
            return row.get("min"), row.get("max"), row.get("unit", ""), row.get("corners", CORNERS)
    raise m.MeasureError(f"{LIMITS}: no row {name}")


# ---------------------------------------------------------------- captions

def caption(run, bench, corners):
    """The run's command, folder, dates and netlist, from the runs' own files."""
    dirs = [bench_dir(run, bench, c) for c in corners]
    kinds = sorted({netlist_kind(d) for d in dirs})
    if len(kinds) != 1:
        raise m.MeasureError(f"{run}: {bench} mixes netlists ({', '.join(kinds)})")
    kind = ("lna_core and lna_trsw extracted from their layouts" if kinds == ["extracted"]
            else "lna_core and lna_trsw schematic")
    dates = sorted({run_date(d) for d in dirs})
    return (f"signoff sim signoff/lna.toml {bench} --corner {','.join(corners)} --samples 0 "
            f"(folder {os.path.normpath(run)}, {' .. '.join(dates)}); netlist: {kind}, "
            "the coils lumped")


# ---------------------------------------------------------------- drawing

def figure(plt, title, cap):
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.set_title(title, fontsize=10)
    ax.grid(True, linewidth=0.4, alpha=0.5)
    ax.tick_params(labelsize=8)
    lines = [w for part in cap.split("\n") for w in textwrap.wrap(part, 150)]
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=5.5, ha="left", va="bottom")
    fig.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.12 + 0.022 * len(lines))
    return fig, ax


def save(fig, out, name):
    from PIL import Image          # matplotlib's own dependency
    p = os.path.join(out, name)
    buf = io.BytesIO()
    fig.savefig(buf, dpi=100, format="png")
    # a 256-colour palette, no dithering: the same look at about half the size
    img = Image.open(buf).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT,
                                                    dither=Image.Dither.NONE)
    img.save(p, optimize=True)
    print(f"wrote {p} ({os.path.getsize(p) // 1024} kB)")


def shade_band(ax):
    ax.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", zorder=0,
               label=f"{BAND_HZ[0] / 1e9:.2f}-{BAND_HZ[1] / 1e9:.2f} GHz")


def plot_gain_codes(plt, run, out):
    curves = gain_curves(run, "tt")
    fig, ax = figure(plt, "Gain at each tune code, tt (ac)", caption(run, "ac", ["tt"]))
    shade_band(ax)
    for k, (f, g) in enumerate(curves):
        ax.plot([x / 1e9 for x in f], g, linewidth=1, label=f"code {k}")
    ax.set_xlabel("frequency (GHz)", fontsize=8)
    ax.set_ylabel("gain (dB)", fontsize=8)
    ax.set_xlim(curves[0][0][0] / 1e9, curves[0][0][-1] / 1e9)
    ax.legend(fontsize=7, ncol=3, loc="lower center")
    save(fig, out, "gain_codes.png")


def plot_nf(plt, run, nf_run, out):
    lo, hi, unit, _ = limit("nf")
    cap = caption(nf_run, "nfsweep", CORNERS)
    if any(ran(run, "noise", c) for c in CORNERS):
        cap += "\nmarks: the noise bench at 2.44 GHz, " + caption(
            run, "noise", [c for c in CORNERS if ran(run, "noise", c)])
    fig, ax = figure(plt, "Noise figure at the best code (nfsweep)", cap)
    shade_band(ax)
    for c in CORNERS:
        f, nf, code = nf_curve(nf_run, c)
        line, = ax.plot([x / 1e9 for x in f], nf, linewidth=1, label=f"{c} (code {code})")
        p = nf_point(run, c)
        if p is not None:
            ax.plot([m.F_CENTER / 1e9], [p], "o", color=line.get_color(), markersize=4)
    ax.axhline(hi, color="red", linestyle="--", linewidth=0.8, label=f"limit {hi:g} {unit}")
    ax.set_xlabel("frequency (GHz)", fontsize=8)
    ax.set_ylabel("noise figure (dB)", fontsize=8)
    ax.legend(fontsize=7, ncol=2)
    save(fig, out, "nf.png")


def plot_s11(plt, run, out):
    lo, hi, unit, _ = limit("s11")
    fig, ax = figure(plt, "S11 at the best code (ac)", caption(run, "ac", CORNERS))
    shade_band(ax)
    for c in CORNERS:
        f, s, code = s11_curve(run, c)
        ax.plot([x / 1e9 for x in f], s, linewidth=1, label=f"{c} (code {code})")
    ax.plot([BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9], [hi, hi], color="red", linewidth=1.5,
            label=f"limit {hi:g} {unit} in the band")
    ax.set_xlabel("frequency (GHz)", fontsize=8)
    ax.set_ylabel("S11 (dB)", fontsize=8)
    ax.set_xlim(f[0] / 1e9, f[-1] / 1e9)
    ax.legend(fontsize=7, ncol=2)
    save(fig, out, "s11.png")


def project_limit(name):
    """(min, max, unit, corners) of one of the project's own rows in signoff/lna.toml."""
    with open(os.path.join(ROOT, "signoff", "lna.toml"), "rb") as f:
        cfg = tomllib.load(f)
    for row in cfg.get("spec", []):
        if row["name"] == name:
            return row.get("min"), row.get("max"), row.get("unit", ""), row.get("corners", CORNERS)
    raise m.MeasureError(f"signoff/lna.toml has no row {name}")


def plot_compression(plt, run, out):
    """Gain against input power in both modes: high gain (p1db, the locked row) in full lines,
    low gain (p1dblg, the project's lg_p1db row) dashed, one colour a corner."""
    lo, hi, unit, lim_corners = limit("p1db")
    lo_lg, _, _, lg_corners = project_limit("lg_p1db")
    corners = [c for c in CORNERS if ran(run, "p1db", c)]
    corners_lg = [c for c in CORNERS if ran(run, "p1dblg", c)]
    if not corners:
        raise m.MeasureError(f"{run}: no p1db run at any corner")
    if not corners_lg:
        raise m.MeasureError(f"{run}: no p1dblg run at any corner")
    fig, ax = figure(plt, "Gain against input power at 2.44 GHz, best code, both modes "
                     "(p1db, p1dblg)", caption(run, "p1db", corners))
    colour = {}
    for c in corners:
        pins, gains, ip1, gss = compression_curve(run, c)
        line, = ax.plot(pins, gains, linewidth=1, marker=".", markersize=3,
                        label=f"{c}: P1dB {ip1:.1f} dBm")
        colour[c] = line.get_color()
        ax.plot([ip1], [gss - 1.0], "x", color=line.get_color(), markersize=7)
    for c in corners_lg:
        pins, gains, ip1, gss = compression_curve(run, c, "p1dblg")
        line, = ax.plot(pins, gains, linewidth=1, linestyle="--", marker=".", markersize=3,
                        color=colour.get(c), label=f"{c} low gain: P1dB {ip1:.1f} dBm")
        ax.plot([ip1], [gss - 1.0], "x", color=line.get_color(), markersize=7)
    ax.axvline(lo, color="red", linestyle="--", linewidth=0.8,
               label=f"limit {lo:g} {unit} ({', '.join(lim_corners)})")
    ax.axvline(lo_lg, color="darkred", linestyle=":", linewidth=0.8,
               label=f"low gain {lo_lg:g} {unit} ({', '.join(lg_corners)})")
    ax.set_xlabel("available input power (dBm)", fontsize=8)
    ax.set_ylabel("gain (dB)", fontsize=8)
    ax.legend(fontsize=6, loc="center left", ncol=2)
    save(fig, out, "compression.png")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("out")
    ap.add_argument("--nfsweep-run", help="the folder of the nfsweep run, if not RUN_DIR")
    a = ap.parse_args(argv[1:])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(a.out, exist_ok=True)
    try:
        plot_gain_codes(plt, a.run, a.out)
        plot_nf(plt, a.run, a.nfsweep_run or a.run, a.out)
        plot_s11(plt, a.run, a.out)
        plot_compression(plt, a.run, a.out)
    except m.MeasureError as e:
        print(f"Error: datasheet_plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
