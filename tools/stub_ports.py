#!/usr/bin/env python3
"""stub_ports.py -- compares a drawn macro's Verilog stub (views/CELL.v) with its subcircuit
(spice/CELL.spice): the same module name, the same ports in the same order, each declared once
with its direction and `wire`; the static CMOS pins (LOGIC_INPUTS) `input wire`, every other port
(analog, supply) `inout wire`; ports only, no body.

The stub is read in the ANSI form that views/*.v use: `module NAME ( DIR wire A, DIR wire B );`
then `endmodule`. Anything else fails, as does a missing file or subcircuit.
  python3 tools/stub_ports.py views/lna_core.v spice/lna_core.spice
"""

import os
import re
import sys

# static CMOS inputs of the drawn macros: the tune code, the transmit pin and the gain mode
LOGIC_INPUTS = {"tune2", "tune1", "tune0", "tx", "lowgain"}


class StubError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise StubError("no file %s" % path)
    with open(path) as f:
        return f.read()


def subckt_ports(path, cell):
    """The port names of `.subckt cell ...` in a SPICE file (continuation lines joined,
    parameters dropped)."""
    lines = []
    for ln in read(path).splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    found = []
    for ln in lines:
        tok = ln.split(";")[0].split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            found.append([t for t in tok[2:] if "=" not in t])
    if len(found) != 1:
        raise StubError("%s: %d subcircuits named %s" % (path, len(found), cell))
    if not found[0]:
        raise StubError("%s: .subckt %s has no ports" % (path, cell))
    return found[0]


def stub_ports(path):
    """(module name, [(direction, name)]) of an ANSI Verilog stub with no body."""
    text = read(path)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    m = re.fullmatch(r"\s*module\s+(\w+)\s*\((.*?)\)\s*;\s*endmodule\s*", text, flags=re.S)
    if not m:
        raise StubError("%s: not one module of ports only (module NAME ( ... ); endmodule)"
                        % path)
    name, body = m.group(1), m.group(2)
    ports = []
    for item in body.split(","):
        p = re.fullmatch(r"\s*(input|output|inout)\s+wire\s+(\w+)\s*", item)
        if not p:
            raise StubError("%s: port declaration %r is not 'DIRECTION wire NAME'"
                            % (path, item.strip()))
        ports.append((p.group(1), p.group(2)))
    return name, ports


def compare(stub, spice, cell=None):
    """Raises StubError on any difference; returns the port names."""
    cell = cell or os.path.splitext(os.path.basename(stub))[0]
    name, ports = stub_ports(stub)
    if name != cell:
        raise StubError("%s: module %s, expected %s" % (stub, name, cell))
    want = subckt_ports(spice, cell)
    got = [n for _, n in ports]
    if len(set(got)) != len(got):
        raise StubError("%s: a port declared twice: %s" % (stub, " ".join(got)))
    if got != want:
        missing = [n for n in want if n not in got]
        extra = [n for n in got if n not in want]
        first = next((i for i, (a, b) in enumerate(zip(got, want)) if a != b), None)
        raise StubError("%s: ports %s; %s has %s (missing %s, extra %s, first difference at "
                        "position %s)" % (stub, " ".join(got), spice, " ".join(want),
                                          missing or "none", extra or "none", first))
    for d, n in ports:
        need = "input" if n in LOGIC_INPUTS else "inout"
        if d != need:
            raise StubError("%s: port %s is %s, not %s wire" % (stub, n, d, need))
    return got


def main(argv):
    if len(argv) != 2:
        print(__doc__)
        return 2
    try:
        got = compare(argv[0], argv[1])
    except StubError as e:
        print("stub_ports: FAIL: %s" % e)
        return 1
    print("stub_ports: %s: %d ports as %s, in order" % (argv[0], len(got), argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
