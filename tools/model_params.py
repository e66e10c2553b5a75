#!/usr/bin/env python3
"""model_params.py RUN_DIR OUT_DIR [--note TEXT] -- the real-number model's parameter sets.

RUN_DIR is a folder left by
    signoff sim signoff/lna.toml ac noise iso p1db nfsweep aclg noiselg p1dblg \\
        --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low --samples 0 -j 5 --out RUN_DIR
(`make char` makes it under build/char, and `make model-params` runs that and then this; the
nfsweep run is the datasheet's and is not read here). For each corner, high gain (lowgain low,
the specification's mode) from
  RUN_DIR/spec/values.csv                      nf (noise.nf_db) and isolation (iso.rx_tx_db)
  RUN_DIR/spec/ac/CORNER/ac_main_*.txt         each code's gain curve: f0, g0, bw (one pole)
  RUN_DIR/spec/p1db/CORNER/p1db.txt, post.log  the stepped compression run: a1, a3, vsat, P1dB
and low gain (lowgain high) from the same runs' low-gain benches:
  RUN_DIR/spec/values.csv                      lg_nf (noiselg.nf_db)
  RUN_DIR/spec/iso/CORNER/post.log             lg_rx_tx_db (receive over transmit, both with
                                               lowgain high)
  RUN_DIR/spec/aclg/CORNER/aclg_main_*.txt     each code's low-gain curve
  RUN_DIR/spec/p1dblg/CORNER/p1db.txt, post.log  the low-gain compression run
fits them (benches/lnameas.py) and writes OUT_DIR/lna_CORNER.txt and OUT_DIR/lna_CORNER_lowgain.txt
in the model's format: '#' comments, then one 'name value' line a key (the model's interface
fixes the keys; both files have the same ones). A corner
missing from the runs, a void run (its post.log missing or holding an Error line), a run not
on the extracted core, or a fit that fails stops the script with 'Error: ...' and exit 1, and
writes nothing. --note adds a line to each file's header (where the runs were made).
"""

import csv
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lnameas as m  # noqa: E402
import post  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_cap_low"]
CODES = range(8)
KEYS = (["fc_hz"] + [f"f0_c{k}_hz" for k in CODES] + [f"g0_c{k}_db" for k in CODES]
        + [f"bw_c{k}_hz" for k in CODES]
        + ["nf_db", "iso_db", "a1", "a3", "vsat_v", "p1db_dbm"])
COMMAND = ("signoff sim signoff/lna.toml ac noise iso p1db nfsweep aclg noiselg p1dblg "
           "--corner tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low --samples 0 -j 5")
P1DB_AGREE_DB = 0.002        # post.log prints ip1db_dbm to 3 decimals


# what each mode reads: the ac bench and its curves' prefix, the noise figure's row, the p1db bench
MODES = {
    "hg": {"ac": "ac", "curve": "ac_main", "nf": "nf", "p1db": "p1db", "suffix": ""},
    "lg": {"ac": "aclg", "curve": "aclg_main", "nf": "lg_nf", "p1db": "p1dblg",
           "suffix": "_lowgain"},
}


# ---------------------------------------------------------------- the parameter file

def write_params(path, params, header):
    """Write a parameter file: the header lines as '# ' comments, then every key in KEYS order
    as 'name value' (%.10g). A key missing, extra or not finite fails before anything is
    written."""
    extra = sorted(set(params) - set(KEYS))
    missing = [k for k in KEYS if k not in params]
    if extra or missing:
        raise m.MeasureError(f"parameters: missing {missing}, unknown {extra}")
    for k in KEYS:
        v = params[k]
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise m.MeasureError(f"parameter {k} = {v!r} is not a finite number")
    lines = [("# " + h).rstrip() for h in header]
    lines += [f"{k} {params[k]:.10g}" for k in KEYS]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file as the model reads it: '#' lines and blank lines skipped, every
    other line 'name value'; a key unknown, missing, repeated or unparsable fails, and so does
    a vsat_v not above the cubic's output at its 1 dB point."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise m.MeasureError(f"cannot read {path}: {e.strerror}")
    out = {}
    for n, ln in enumerate(text.splitlines(), start=1):
        s = ln.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split()
        if len(parts) != 2:
            raise m.MeasureError(f"{path}:{n}: not 'name value': {s[:60]}")
        name, val = parts
        if name not in KEYS:
            raise m.MeasureError(f"{path}:{n}: unknown key {name}")
        if name in out:
            raise m.MeasureError(f"{path}:{n}: key {name} repeated")
        try:
            v = float(val)
        except ValueError:
            raise m.MeasureError(f"{path}:{n}: {name}: not a number: {val}")
        if not math.isfinite(v):
            raise m.MeasureError(f"{path}:{n}: {name}: not finite")
        out[name] = v
    missing = [k for k in KEYS if k not in out]
    if missing:
        raise m.MeasureError(f"{path}: missing {' '.join(missing)}")
    a1, a3 = out["a1"], out["a3"]
    if not (a1 > 0 and a3 > 0):
        raise m.MeasureError(f"{path}: the cubic needs a1 > 0 and a3 > 0 (a1 = {a1}, a3 = {a3})")
    try:
        m.soft_limit(2 * math.sqrt(m.COMP_1DB * a1 / a3), a1, a3, out["vsat_v"])   # above the knee
    except m.MeasureError as e:
        raise m.MeasureError(f"{path}: {e}")
    return out


# ---------------------------------------------------------------- reading the runs

def read_values(path):
    """signoff's values.csv (row, where, value, unit, netlist) as {(row, where): value}; a
    row standing twice at one place, or a value that is no number, fails."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as e:
        raise m.MeasureError(f"cannot read {path}: {e.strerror}")
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise m.MeasureError(f"{path}: not signoff's values table (header {rows[:1]})")
    out = {}
    for n, r in enumerate(rows[1:], start=2):
        if len(r) < 3:
            raise m.MeasureError(f"{path}:{n}: {len(r)} fields")
        key = (r[0], r[1])
        if key in out:
            raise m.MeasureError(f"{path}:{n}: {r[0]} at {r[1]} stands twice")
        try:
            v = float(r[2])
        except ValueError:
            v = None                 # a void run's 'error' or 'none': read as missing
        out[key] = v if v is not None and math.isfinite(v) else None
    return out


def value(values, row, corner):
    v = values.get((row, corner))
    if v is None:
        raise m.MeasureError(f"values.csv has no figure for {row} at {corner}")
    return v


def run_dir(run, bench, corner):
    d = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(d):
        raise m.MeasureError(f"no {bench} run at {corner} ({d})")
    log = os.path.join(d, "post.log")
    if not os.path.isfile(log):
        raise m.MeasureError(f"the {bench} run at {corner} has no post.log (void run)")
    with open(log) as f:
        for ln in f:
            if ln.startswith("Error:"):
                raise m.MeasureError(f"the {bench} run at {corner} is void: {ln.strip()}")
    return d


def check_extracted(run):
    """The runs must be on the extracted drawn cells (the netlists signoff wrote for lna_core and
    lna_trsw)."""
    for cell in ("lna_core", "lna_trsw"):
        path = os.path.join(run, "netlists", f"{cell}.spice")
        try:
            with open(path) as f:
                first = f.readline()
        except OSError:
            raise m.MeasureError(f"{path} is missing: the runs are not on the extracted {cell}")
        if "extracted" not in first:
            raise m.MeasureError(f"{path} does not say it is extracted: {first.strip()[:60]}")


def fit_ac(d, curve="ac_main"):
    """Each code's one pole from its gain curve (d/CURVE_bits.txt): f0 and g0 (lnameas.peak), bw
    (bandwidth_3db); and the worst, over the codes, of the one pole's gain at 2.44 GHz against
    the curve's."""
    f0, g0, bw, g244 = [], [], [], []
    for k in CODES:
        f, c = m.columns(os.path.join(d, f"{curve}_{post.bits(k)}.txt"), ["gd"])
        gdb = [m.db20(abs(x)) for x in c["gd"]]
        try:
            fp, gp = m.peak(f, gdb)
            lo, hi = m.bandwidth_3db(f, gdb)
        except m.MeasureError as e:
            raise m.MeasureError(f"{d}: code {k}: {e}")
        f0.append(fp)
        g0.append(gp)
        bw.append(hi - lo)
        g244.append(m.db20(abs(m.value_at(f, c["gd"], m.F_CENTER))))
    pole = [m.onepole_gain_db(m.F_CENTER, f0[k], g0[k], bw[k]) for k in CODES]
    err, code = m.gain_err(pole, g244)
    return f0, g0, bw, err, code


def lowgain_iso(iso_d, corner):
    """The low-gain set's iso_db: iso's lg_rx_tx_db, low-gain receive over transmit with lowgain
    high. The model subtracts a mode's iso_db from that mode's own receive gain (lna_model.sv,
    tx), so the low-gain set takes the ratio to low gain's receive gain; iso's rx_tx_lg_db (high
    gain's receive over the same transmit) would put the model's low-gain transmit gain one
    gain step too low (design review D2). iso measures the ratio itself (benches/post.py iso
    says why there and not here); a run without it, or whose low gain is not below its high gain,
    fails."""
    figs = m.read_print(os.path.join(iso_d, "post.log"))
    need = ["lg_rx_tx_db", "gain_rx_lg_db", "gain_rx_db"]
    missing = [k for k in need if k not in figs]
    if missing:
        raise m.MeasureError(f"iso's post.log at {corner} has no {' '.join(missing)} "
                             "(a run from before the low-gain receive point)")
    if not figs["gain_rx_lg_db"] < figs["gain_rx_db"]:
        raise m.MeasureError(f"iso at {corner}: the receive gain with lowgain high "
                             f"({figs['gain_rx_lg_db']} dB) is not below high gain's "
                             f"({figs['gain_rx_db']} dB): lowgain did not act")
    return figs["lg_rx_tx_db"]


def fit_corner(run, corner, values, mode="hg"):
    """Every parameter of one corner in one mode ("hg" or "lg"), and a few lines on how well
    the fits sit."""
    md = MODES[mode]
    f0, g0, bw, pole_err, pole_code = fit_ac(run_dir(run, md["ac"], corner), md["curve"])
    run_dir(run, "noise" if mode == "hg" else "noiselg", corner)
    iso_d = run_dir(run, "iso", corner)
    if mode == "hg":
        iso = value(values, "isolation", corner)
    else:
        iso = lowgain_iso(iso_d, corner)
    d = run_dir(run, md["p1db"], corner)
    figs = m.read_print(os.path.join(d, "post.log"))
    if "ip1db_dbm" not in figs:
        raise m.MeasureError(f"{md['p1db']}'s post.log at {corner} has no ip1db_dbm")
    p1 = figs["ip1db_dbm"]
    pins, gains = post.p1db_steps(d)
    again, _ = m.p1db(pins, gains)
    if abs(again - p1) > P1DB_AGREE_DB:
        raise m.MeasureError(f"{md['p1db']}'s p1db.txt at {corner} gives P1dB {again:.4f} dBm, "
                             f"its post.log {p1:.3f}: not the run that post.log measured")
    comp = m.compression_fit(pins, gains, p1)
    params = {"fc_hz": m.F_CENTER}
    for k in CODES:
        params[f"f0_c{k}_hz"] = f0[k]
        params[f"g0_c{k}_db"] = g0[k]
        params[f"bw_c{k}_hz"] = bw[k]
    params.update({"nf_db": value(values, md["nf"], corner), "iso_db": iso,
                   "a1": comp["a1"], "a3": comp["a3"], "vsat_v": comp["vsat_v"],
                   "p1db_dbm": p1})
    notes = [f"one pole at 2.44 GHz against the {md['ac']} curve: worst {pole_err:.3f} dB "
             f"(code {pole_code});",
             f"vsat's fit: rms {comp['rms_db']:.3f} dB over the {comp['n_fit']} steps above P1dB; "
             f"IIP3 of the cubic {m.iip3_dbm(comp['a1'], comp['a3']):.2f} dBm"]
    return params, notes


def header(corner, run, notes, note, mode="hg"):
    lg = mode == "lg"
    name = f"lna_{corner}{MODES[mode]['suffix']}.txt"
    h = [f"{name} -- parameters of the real-number model (model/lna_model.sv) at corner "
         f"{corner}, {'low gain (lowgain high)' if lg else 'high gain (lowgain low)'}.",
         "GENERATED: do not edit. Made by tools/model_params.py (make model-params) from the runs of",
         f"  {COMMAND} --out {run}",
         "on the extracted netlists of lna_core and lna_trsw (capacitance only, from their",
         "layouts), with the coils as lumped models."]
    if lg:
        h += ["f0, g0, bw: aclg (each code's low-gain peak by a parabola in dB, its half-power",
              "points); nf_db: noiselg.nf_db; iso_db: iso.lg_rx_tx_db (receive over transmit, both",
              "with lowgain high); a1, a3, vsat_v: the p1dblg run's steps; p1db_dbm:",
              "p1dblg.ip1db_dbm."]
    else:
        h += ["f0, g0, bw: ac (each code's gain peak by a parabola in dB, its half-power points);",
              "nf_db: noise.nf_db; iso_db: iso.rx_tx_db; a1, a3, vsat_v: the p1db run's steps;",
              "p1db_dbm: p1db.ip1db_dbm."]
    if note:
        h.append(note)
    return h + ["Fit: " + notes[0], "     " + notes[1]]


def main(argv):
    args = argv[1:]
    note = None
    if "--note" in args:
        i = args.index("--note")
        if i + 1 >= len(args):
            print("Error: --note needs its text")
            return 2
        note = args[i + 1]
        del args[i:i + 2]
    if len(args) != 2:
        print("Error: usage: model_params.py RUN_DIR OUT_DIR [--note TEXT]")
        return 2
    run, out = args
    try:
        check_extracted(run)
        values = read_values(os.path.join(run, "spec", "values.csv"))
        sets = {(c, mode): fit_corner(run, c, values, mode) for mode in MODES for c in CORNERS}
    except m.MeasureError as e:
        print(f"Error: {e}")
        return 1
    os.makedirs(out, exist_ok=True)
    shown = os.path.relpath(os.path.abspath(run), ROOT) if os.path.abspath(run).startswith(ROOT) else run
    for (c, mode), (params, notes) in sets.items():
        path = os.path.join(out, f"lna_{c}{MODES[mode]['suffix']}.txt")
        write_params(path, params, header(c, shown, notes, note, mode))
        print(f"{path}: {notes[0]} {notes[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
