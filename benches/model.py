#!/usr/bin/env python3
"""model.py -- the model bench: the committed real-number model against fresh transistor runs.

A command bench of signoff/lna.toml (`command = "python3 benches/model.py"`), run once a corner
from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER
set. In SIGNOFF_DIR it
  1. writes a .spiceinit (the kit's settings, one thread) and a deck: the corner's models
     ($SIGNOFF_HEADER), the cells signoff netlisted ($SIGNOFF_NETLIST: lna_core and
     lna_trsw, both extracted), the top level, the coils and the plan's fixture, with the
     antenna's incident wave at 1 V (EMF AC 2 V), so that v(outp) - v(outn) is the gain;
  2. runs ngspice once on it: an operating point, then for each tune code (alter on the tune
     pin sources, no reset) an ac sweep of 2.43, 2.44 and 2.45 GHz, writing the gain, in high
     gain (lowgain low) and then, lowgain raised by alter, the same in low gain; then, at the
     code of highest high gain at 2.44 GHz (found in the deck), transmit (tx high): one ac point
     at 2.44 GHz with lowgain low and one with lowgain high (design review D2);
  3. builds the model's Verilator top (model/lna_model.sv, model/lna_model_meas.sv) and runs
     it on the committed model/params/lna_CORNER.txt (the model takes lna_CORNER_lowgain.txt
     beside it), once a mode (+lna_lowgain=0, 1);
and prints tr_gain_cK_db and model_gain_cK_db for each code in high gain, tr_gain_lg_cK_db and
model_gain_lg_cK_db in low gain, gain_err_db (the largest over both modes and the codes of
|model - transistor| at 2.44 GHz, plan review P4) with gain_err_code and gain_err_lowgain (0 or
1: the mode where it lies), iip3_dbm (the model's, two tones, high gain), and in transmit at
the best code (tx_code) tr_tx_gain_db, model_tx_gain_db, tr_tx_gain_lg_db, model_tx_gain_lg_db
and tx_err_db, the larger over the two modes of |model - transistor|, with tx_err_lowgain (the
mode where it lies); no row reads the transmit figures. The model is never refitted here (plan
review P3): a circuit slip moves the transistors and not the committed model. Any failure
prints 'Error: ...' and exits 1.
"""

import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import lnameas as m  # noqa: E402

CODES = [(k >> 2 & 1, k >> 1 & 1, k & 1) for k in range(8)]   # (tune2, tune1, tune0)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
NGSPICE_TIMEOUT_S = 600
VERILATOR_TIMEOUT_S = 900
MODEL_RUN_TIMEOUT_S = 600
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
TX_FILES = ("model_tx.txt", "model_txlg.txt")     # transmit, lowgain low and high
TX_CODE = re.compile(r"^model_tx_code = (\S+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def bits(k):
    return "".join(str(b) for b in CODES[k])


def deck(header, netlist):
    inc = lambda p: f".include {p}"  # noqa: E731
    lines = [
        "* model bench: the LNA's gain at 2.44 GHz at every tune code in receive, in each mode, for",
        "* the model's agreement row, then its transmit gain at the best code in each mode;",
        "* incident wave 1 V (EMF AC 2 V), gain = v(outp) - v(outn)",
        inc(header),
        inc(netlist),
        inc(os.path.join(ROOT, "spice", "lna.spice")),
        inc(os.path.join(ROOT, "spice", "coil.spice")),
        "Vsup vsup 0 {vdd}",
        "Vsrc emf 0 dc 0 ac 2",
        inc(os.path.join(ROOT, "benches", "fixture.inc")),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let vddv = v(vsup)",
        "echo \"model: supply $&vddv V\"",
    ]
    # the best code in high gain at 2.44 GHz (the sweep's middle point), kept in the const plot
    # as bestcode.inc keeps its own: transmit is measured there, where iso measures it
    lines += ["setplot const", "let bestk = -1", "let bestg = 0", "let bb2 = 0", "let bb1 = 0",
              "let bb0 = 0", "setplot op1"]
    for mode, name in ((0, "model_ac"), (1, "model_aclg")):
        if mode:
            lines += ["alter vlowgain dc = $&vddv"]
        for k, (b2, b1, b0) in enumerate(CODES):
            lines += [
                f"let vt2 = {b2} * vddv",
                f"let vt1 = {b1} * vddv",
                f"let vt0 = {b0} * vddv",
                "alter vtune2 dc = $&vt2",
                "alter vtune1 dc = $&vt1",
                "alter vtune0 dc = $&vt0",
                "ac lin 3 2.43e9 2.45e9",
                "let gd = v(outp) - v(outn)",
                f"wrdata {name}_{bits(k)}.txt gd",
            ]
            if not mode:
                lines += [
                    "unlet gk",
                    "let gk = mag(gd[1])",
                    "if gk > bestg",
                    "  let const.bestg = gk",
                    f"  let const.bestk = {k}",
                    f"  let const.bb2 = {b2}",
                    f"  let const.bb1 = {b1}",
                    f"  let const.bb0 = {b0}",
                    "end",
                ]
            lines += ["setplot op1"]
    # transmit at the best code: tx high, lowgain low and then high (one ac point each)
    lines += [
        "if bestk < 0",
        "  echo \"Error: model: no code gave a gain at 2.44 GHz\"",
        "end",
        "let vt2 = bb2 * vddv",
        "let vt1 = bb1 * vddv",
        "let vt0 = bb0 * vddv",
        "alter vtune2 dc = $&vt2",
        "alter vtune1 dc = $&vt1",
        "alter vtune0 dc = $&vt0",
        "alter vlowgain dc = 0",
        "alter vtx dc = $&vddv",
    ]
    for mode, name in ((0, TX_FILES[0]), (1, TX_FILES[1])):
        if mode:
            lines += ["setplot op1", "alter vlowgain dc = $&vddv"]
        lines += ["ac lin 1 2.44e9 2.44e9", "let gd = v(outp) - v(outn)", f"wrdata {name} gd"]
    lines += ["echo \"model_tx_code = $&bestk\"", ".endc", ".end", ""]
    return "\n".join(lines)


def run(cmd, cwd, log, timeout, what):
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{what}: {cmd[0]} not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no end after {timeout} s")
    with open(log, "w") as f:
        f.write(r.stdout)
        f.write(r.stderr)
    if r.returncode != 0:
        tail = (r.stdout + r.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{what} exited {r.returncode} (see {log}): {' | '.join(tail)}")
    return r.stdout + r.stderr


def transistor_gains(d, header, netlist):
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    with open(os.path.join(d, "model_ac.sp"), "w") as f:
        f.write(deck(header, netlist))
    out = run(["ngspice", "-b", "model_ac.sp"], d, os.path.join(d, "ngspice.log"),
              NGSPICE_TIMEOUT_S, "ngspice")
    bad = [ln for ln in out.splitlines() if re.search(r"\berror\b", ln, re.IGNORECASE)]
    if bad:
        raise BenchError(f"ngspice: {bad[0].strip()[:120]}")
    gains = {}
    for mode, name in ((0, "model_ac"), (1, "model_aclg")):
        g = []
        for k in range(len(CODES)):
            f, c = m.columns(os.path.join(d, f"{name}_{bits(k)}.txt"), ["gd"])
            g.append(m.db20(abs(m.value_at(f, c["gd"], m.F_CENTER))))
        if len(set(g)) != len(g):
            raise BenchError("two codes give the same gain: the codes were not simulated apart")
        gains[mode] = g
    if max(gains[1]) >= min(gains[0]):
        raise BenchError("low gain is not below high gain at every code: lowgain did not act")
    code, tx = transmit_gains(d, out, gains)
    return gains, code, tx


def transmit_gains(d, out, gains):
    """The transistors' transmit gain at 2.44 GHz in each mode, at the code the deck found best
    (ngspice's 'model_tx_code = K'), which must be the code of highest high gain in the receive
    files too; each mode's transmit gain must lie below its receive gain at that code (else tx
    did not act). Returns (code, [transmit dB with lowgain low, with lowgain high])."""
    found = TX_CODE.findall(out)
    if len(found) != 1:
        raise BenchError(f"ngspice printed {len(found)} 'model_tx_code' lines, not one")
    try:
        code = float(found[0])
    except ValueError:
        raise BenchError(f"model_tx_code {found[0]!r} is not a number")
    best = max(range(len(CODES)), key=lambda k: gains[0][k])
    if code != best:
        raise BenchError(f"the deck measured transmit at code {found[0]}, the best code in high "
                         f"gain is {best}")
    tx = []
    for mode, name in enumerate(TX_FILES):
        f, c = m.columns(os.path.join(d, name), ["gd"])
        g = m.db20(abs(m.value_at(f, c["gd"], m.F_CENTER)))
        if not g < gains[mode][best]:
            raise BenchError(f"transmit gain {g:.2f} dB (lowgain {mode}) is not below the "
                             f"receive gain {gains[mode][best]:.2f} dB: tx did not act")
        tx.append(g)
    return best, tx


def transmit_err(model_tx, tr_tx):
    """The model's largest transmit-gain error over the two modes: (|model - transistor| dB, the
    mode where it lies, 0 lowgain low or 1 lowgain high)."""
    if len(model_tx) != 2 or len(tr_tx) != 2:
        raise BenchError(f"transmit gains: {len(model_tx)} of the model's and {len(tr_tx)} of "
                         "the transistors', not one a mode")
    return m.gain_err(model_tx, tr_tx)


def build_model(d):
    obj = os.path.join(d, "obj")
    run(["verilator", "--binary", "-j", "1", "--Mdir", obj, "-o", "lna_model_meas",
         "--top-module", "lna_model_meas", "model/lna_model.sv", "model/lna_model_meas.sv"],
        ROOT, os.path.join(d, "verilator.log"), VERILATOR_TIMEOUT_S, "verilator build")
    return os.path.join(obj, "lna_model_meas")


def model_figures(d, exe, params, mode):
    out = run([exe, f"+lna_params={params}", f"+lna_lowgain={mode}"], ROOT,
              os.path.join(d, f"model_meas_{mode}.log"), MODEL_RUN_TIMEOUT_S,
              f"the model's run (lowgain {mode})")
    figs = {}
    for ln in out.splitlines():
        mt = LINE.match(ln.strip())
        if not mt:
            continue
        try:
            v = float(mt.group(2))
        except ValueError:
            raise BenchError(f"the model's run: not a number: {ln.strip()[:80]}")
        if not math.isfinite(v):
            raise BenchError(f"the model's run: not finite: {ln.strip()[:80]}")
        figs[mt.group(1)] = v
    want = ([f"model_gain_c{k}_db" for k in range(len(CODES))] + ["model_iip3_dbm"]
            + [f"model_tx_gain_c{k}_db" for k in range(len(CODES))])
    missing = [w for w in want if w not in figs]
    if missing:
        raise BenchError(f"the model's run printed no {' '.join(missing)}")
    return ([figs[f"model_gain_c{k}_db"] for k in range(len(CODES))], figs["model_iip3_dbm"],
            [figs[f"model_tx_gain_c{k}_db"] for k in range(len(CODES))])


def main():
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("DIR", "HEADER", "NETLIST", "CORNER")}
    try:
        unset = [f"SIGNOFF_{k}" for k, v in env.items() if not v]
        if unset:
            raise BenchError(f"{' '.join(unset)} not set (run by signoff)")
        for k in ("HEADER", "NETLIST"):
            if not os.path.isfile(env[k]):
                raise BenchError(f"SIGNOFF_{k} {env[k]} is missing")
        params = os.path.join("model", "params", f"lna_{env['CORNER']}.txt")
        for p_ in (params, params[:-4] + "_lowgain.txt"):
            if not os.path.isfile(os.path.join(ROOT, p_)):
                raise BenchError(f"no parameter set {p_} for corner {env['CORNER']}")
        tr, tx_code, tr_tx = transistor_gains(env["DIR"], env["HEADER"], env["NETLIST"])
        exe = build_model(env["DIR"])
        mo, iip3, mo_tx = model_figures(env["DIR"], exe, params, 0)
        mo_lg, _, mo_tx_lg = model_figures(env["DIR"], exe, params, 1)
        err, code = m.gain_err(mo, tr[0])
        err_lg, code_lg = m.gain_err(mo_lg, tr[1])
        model_tx = [mo_tx[tx_code], mo_tx_lg[tx_code]]
        tx_err, tx_mode = transmit_err(model_tx, tr_tx)
    except (BenchError, m.MeasureError) as e:
        print(f"Error: model: {e}")
        return 1
    for k in range(len(CODES)):
        print(f"tr_gain_c{k}_db = {tr[0][k]:.4f}")
        print(f"model_gain_c{k}_db = {mo[k]:.4f}")
    for k in range(len(CODES)):
        print(f"tr_gain_lg_c{k}_db = {tr[1][k]:.4f}")
        print(f"model_gain_lg_c{k}_db = {mo_lg[k]:.4f}")
    worst_lg = err_lg > err
    print(f"gain_err_hg_db = {err:.4f}")
    print(f"gain_err_lg_db = {err_lg:.4f}")
    print(f"gain_err_db = {max(err, err_lg):.4f}")
    print(f"gain_err_code = {code_lg if worst_lg else code:d}")
    print(f"gain_err_lowgain = {int(worst_lg):d}")
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"tx_code = {tx_code:d}")
    print(f"tr_tx_gain_db = {tr_tx[0]:.4f}")
    print(f"model_tx_gain_db = {model_tx[0]:.4f}")
    print(f"tr_tx_gain_lg_db = {tr_tx[1]:.4f}")
    print(f"model_tx_gain_lg_db = {model_tx[1]:.4f}")
    print(f"tx_err_db = {tx_err:.4f}")
    print(f"tx_err_lowgain = {tx_mode:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
