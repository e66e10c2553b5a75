#!/usr/bin/env python3
"""probe_paths.py -- resolves the benches' probes inside the schematic against its devices.

A bench deck reaches into the hierarchy by path: device probes (@m.xlna.xcore.xcas.xm1.msky...
[id]), noise generators ("onoise.m.xc.xm1.msky...", onoise_r.xc.xrg1.rbody), and nets inside
instances (v(xlna.xcore.xcas.d1), an element's node xlna.tank). Each is resolved here the way
ngspice flattens the deck: every component but the last names an X instance in the level above
(the deck's own instance lines and those of the bench files it includes at the top, then the
.subckt definitions of the files it includes and of every file under spice/, then the kit's
subcircuits under $PDK_ROOT/sky130A/libs.tech/combined); the last names an element of that kind
(a device probe, a generator) or a net (a node path) of the level reached. A name that reaches
nothing fails with the deck, its line and the probe, and so does a deck or spice file that cannot
be read as one (a missing include, an X line naming no subcircuit, a .subckt with no .ends, a
probe that does not parse): nothing here passes in silence. No name is typed in: the files are
read as they are.
  python3 tools/probe_paths.py [--root DIR] benches/*.sp benches/blocks/*.sp
(DIR: the project's root, where the decks' includes and spice/ are; this checkout by default)
prints each deck's probe count, or each probe that resolves to no device, and exits 1 on any.
"""

import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE_DIR = os.path.join(ROOT, "spice")
KIT_LIB = os.path.join("sky130A", "libs.tech", "combined", "sky130.lib.spice")

# how many nodes an element of each letter has before its model or value (X: all tokens before
# its subcircuit's name)
NODES = {"m": 4, "q": 3, "j": 3, "e": 4, "g": 4}
NAME = r"[a-z][a-z0-9_]*"
PATH = NAME + r"(?:\." + NAME + r")*"
# @m.x1.xm1.msky130...[id]: a device inside the hierarchy; @vsup[i]: a device of the deck's top
DEVICE = re.compile(r"@(?:([a-z])\.(" + PATH + r")|(" + NAME + r"))\[")
# onoise.m.x1.xm1.msky130..., onoise_r.x1.xr1.rbody: a generator inside the hierarchy;
# onoise_rbond: one of the deck's top (ngspice's own onoise_spectrum, onoise_total are not)
NOISE = re.compile(r"\b[io]noise[._]([a-z])\.(" + PATH + r")")
NOISE_TOP = re.compile(r"\b[io]noise_(" + NAME + r")\b(?!\.)")
NOISE_OWN = {"spectrum", "total"}
# v(...), vdb(...), vm(...) and the like: the node arguments
VFUNC = re.compile(r"\bv[a-z]*\(([^()]*)\)")


class ProbeError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ProbeError(f"no file {path}")
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise ProbeError(f"{path}: cannot be read as text ({e})")


def logical_lines(text, title=False):
    """(line number, text) of each logical line: continuation lines (+) joined, comment lines
    (*) and inline comments (';', ' $ ') dropped; a deck's first line is its title (ngspice's
    rule) and is dropped too. Case is kept (parse() lowers the names)."""
    out = []
    for n, raw in enumerate(text.splitlines(), start=1):
        if title and n == 1:
            continue
        s = raw.split(";", 1)[0]
        s = re.split(r"\s\$\s|\s\$$", s, maxsplit=1)[0]
        s = s.rstrip()
        st = s.lstrip()
        if not st or st.startswith("*"):
            continue
        if st.startswith("+"):
            if not out:
                raise ProbeError(f"line {n}: a continuation line with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + st[1:])
            continue
        out.append((n, st))
    return out


def tokens(line):
    """An element line's tokens, with spaces around '=' and inside {...} and '...' taken out."""
    s = re.sub(r"\{[^{}]*\}", lambda m: re.sub(r"\s+", "", m.group(0)), line)
    s = re.sub(r"'[^']*'", lambda m: re.sub(r"\s+", "", m.group(0)), s)
    s = re.sub(r"\s*=\s*", "=", s)
    return s.split()


class Level:
    """One level of the hierarchy: a .subckt, or a deck's top."""

    def __init__(self, name, ports, where):
        self.name, self.ports, self.where = name, list(ports), where
        self.elements = {}      # element name -> (letter, nodes, subcircuit or None)
        self.lines = {}         # element name -> its line in its file
        self.nets = set(ports)

    def add(self, n, tok, where):
        name = tok[0]
        letter = name[0]
        if letter == "x":
            plain = [t for t in tok[1:] if "=" not in t]
            if len(plain) < 2:
                raise ProbeError(f"{where}:{n}: instance {name} names no subcircuit")
            nodes, sub = plain[:-1], plain[-1]
        else:
            k = NODES.get(letter, 2)
            nodes, sub = [t for t in tok[1:1 + k] if "=" not in t], None
            if letter in "rcldvim" and len(nodes) < min(k, 2):
                raise ProbeError(f"{where}:{n}: element {name} has {len(nodes)} nodes")
        if name in self.elements:
            raise ProbeError(f"{where}:{n}: element {name} stands twice in {self.name}")
        self.elements[name] = (letter, nodes, sub)
        self.lines[name] = n
        self.nets.update(nodes)


def parse(text, where, top=None, title=False):
    """The .subckt levels of a file, and its top-level lines added to `top` (a Level) when given
    (title: the file is a deck, whose first line is its title). Returns (dict name -> Level, list of (line number, include path), list of (line number,
    text) of every line outside the subcircuits, control blocks included, for the probes)."""
    subs, includes, scan = {}, [], []
    cur, in_control = None, False
    for n, raw in logical_lines(text, title):
        s = raw.lower()
        tok = s.split()
        head = tok[0]
        if in_control:
            if head == ".endc":
                in_control = False
            else:
                scan.append((n, s))
            continue
        if head == ".control":
            if cur is not None:
                raise ProbeError(f"{where}:{n}: .control inside .subckt {cur.name}")
            in_control = True
            continue
        if head == ".subckt":
            if cur is not None:
                raise ProbeError(f"{where}:{n}: .subckt inside .subckt {cur.name}")
            t = tokens(s)
            if len(t) < 2:
                raise ProbeError(f"{where}:{n}: .subckt with no name")
            cur = Level(t[1], [x for x in t[2:] if "=" not in x], where)
            if t[1] in subs:
                raise ProbeError(f"{where}:{n}: .subckt {t[1]} defined twice")
            continue
        if head == ".ends":
            if cur is None:
                raise ProbeError(f"{where}:{n}: .ends with no .subckt")
            subs[cur.name] = cur
            cur = None
            continue
        if head in (".include", ".inc"):
            if len(tok) != 2:
                raise ProbeError(f"{where}:{n}: .include takes one file")
            includes.append((n, raw.split()[1].strip("\"'")))
            continue
        if head.startswith("."):
            if cur is None:
                scan.append((n, s))      # .save, .probe and the like may name paths
            continue
        if not re.match(NAME + "$", head):
            raise ProbeError(f"{where}:{n}: not an element line: {s[:60]}")
        if cur is not None:
            cur.add(n, tokens(s), where)
        else:
            if top is not None:
                top.add(n, tokens(s), where)
            scan.append((n, s))
    if in_control:
        raise ProbeError(f"{where}: .control with no .endc")
    if cur is not None:
        raise ProbeError(f"{where}: .subckt {cur.name} with no .ends")
    return subs, includes, scan


_KIT = {}


def kit_levels(pdk_root=None):
    """The kit's subcircuits (name -> Level) from the combined library that signoff's header
    loads: every file its .include lines name, in every section."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk"
    lib = os.path.join(pdk_root, KIT_LIB)
    if lib in _KIT:
        return _KIT[lib]
    text = read(lib)
    base = os.path.dirname(lib)
    files = []
    for ln in text.splitlines():
        t = ln.split()
        if len(t) == 2 and t[0].lower() == ".include":
            f = os.path.normpath(os.path.join(base, t[1].strip("\"'")))
            if f not in files:
                files.append(f)
    if not files:
        raise ProbeError(f"{lib}: includes no model files")
    levels = {}
    for f in files:
        for name, lv in kit_subckts(read(f), f).items():
            levels.setdefault(name, lv)
    if not levels:
        raise ProbeError(f"{lib}: no subcircuits in its files")
    _KIT[lib] = levels
    return levels


def kit_subckts(text, where):
    """The kit's files hold model cards and parameter lines that are no elements: only each
    .subckt's element names, nodes and instances are read."""
    subs, cur = {}, None
    for n, raw in logical_lines(text):
        s = raw.lower()
        head = s.split()[0]
        if head == ".subckt":
            t = tokens(s)
            cur = Level(t[1], [x for x in t[2:] if "=" not in x], where)
        elif head == ".ends":
            if cur is not None:
                subs.setdefault(cur.name, cur)
            cur = None
        elif cur is not None and not head.startswith(".") and re.match(NAME + "$", head):
            try:
                cur.add(n, tokens(s), where)
            except ProbeError:
                pass            # a kit line this reader does not need; its subckt's name stands
    return subs


class Deck:
    """A bench deck's hierarchy: its top, the subcircuits of the files it includes (first
    definition wins, as in ngspice), then those of every file under spice/, then the kit's."""

    def __init__(self, path, root=ROOT, spice_dir=None, pdk_root=None):
        self.path, self.root = path, root
        self.name = os.path.relpath(path, root)
        self.top = Level("(top)", [], self.name)
        self.top_where = {}     # the file of each of the top's elements (the deck or an include)
        self.subs = {}
        self.scan = []          # (file, line number, text) of the lines that may hold probes
        self._load(path, self.name, depth=0)
        spice_dir = spice_dir or os.path.join(root, "spice")
        files = sorted(glob.glob(os.path.join(spice_dir, "*.spice")))
        if not files:
            raise ProbeError(f"no spice files under {spice_dir}")
        for f in files:
            subs, _, _ = parse(read(f), os.path.relpath(f, root))
            for k, v in subs.items():
                self.subs.setdefault(k, v)
        self.kit = kit_levels(pdk_root)
        self._check_instances()

    def _load(self, path, where, depth):
        if depth > 8:
            raise ProbeError(f"{where}: includes nest deeper than 8")
        before = set(self.top.elements)
        subs, includes, scan = parse(read(path), where, self.top, title=depth == 0)
        for name in set(self.top.elements) - before:
            self.top_where[name] = where
        for k, v in subs.items():
            self.subs.setdefault(k, v)
        self.scan += [(where, n, s) for n, s in scan]
        for n, inc in includes:
            f = re.sub(r"\$root", lambda _: self.root, inc, flags=re.IGNORECASE)
            f = f if os.path.isabs(f) else os.path.join(self.root, f)
            if not os.path.isfile(f):
                raise ProbeError(f"{where}:{n}: .include {inc}: no such file")
            self._load(f, os.path.relpath(f, self.root), depth + 1)

    def level(self, sub, where):
        if sub in self.subs:
            return self.subs[sub]
        if sub in self.kit:
            return self.kit[sub]
        raise ProbeError(f"{where}: no subcircuit {sub} under spice/, in the deck or in the kit")

    def _check_instances(self):
        """Every instance of the project's levels reached from the top names a subcircuit that
        exists (a renamed cell or a missing spice file fails here, probed or not)."""
        seen = set()

        def walk(lv, path):
            for name, (letter, _, sub) in lv.elements.items():
                if letter != "x":
                    continue
                child = self.level(sub, f"{lv.where}: {path + name}")
                if child.name in self.subs and child.name not in seen:
                    seen.add(child.name)
                    walk(child, f"{path}{name}.")
        walk(self.top, "")

    def devices(self):
        """Every element's flat path (instance path + element name), down through the project's
        levels into the kit's subcircuits, which are leaves: {path: letter}."""
        out = {}

        def walk(lv, prefix, depth):
            if depth > 20:
                raise ProbeError(f"{self.name}: the hierarchy recurses at {prefix}")
            for name, (letter, _, sub) in lv.elements.items():
                if letter == "x" and sub in self.subs:
                    walk(self.subs[sub], f"{prefix}{name}.", depth + 1)
                elif letter == "x" and sub in self.kit:
                    for inner, (il, _, _) in self.kit[sub].elements.items():
                        out[f"{prefix}{name}.{inner}"] = il
                else:
                    out[prefix + name] = letter
        walk(self.top, "", 0)
        return out

    def walk(self, comps):
        """The level that the instance components lead to, or a ProbeError naming the first
        that names nothing."""
        lv, done = self.top, []
        for c in comps:
            e = lv.elements.get(c)
            if e is None or e[0] != "x":
                where = ".".join(done) or "the deck's top"
                raise ProbeError(f"no instance {c} in {where} ({lv.name})")
            lv = self.level(e[2], ".".join(done + [c]))
            done.append(c)
        return lv

    def resolve_device(self, letter, path):
        comps = path.split(".")
        lv = self.walk(comps[:-1])
        e = lv.elements.get(comps[-1])
        if e is None or e[0] != letter or comps[-1][0] != letter:
            raise ProbeError(f"no {letter} device {comps[-1]} in {lv.name}"
                             + (f" (it has {', '.join(sorted(n for n in lv.elements if n[0] == letter)) or 'none'})"))

    def resolve_node(self, path):
        comps = path.split(".")
        lv = self.walk(comps[:-1])
        if comps[-1] not in lv.nets:
            raise ProbeError(f"no net {comps[-1]} in {lv.name}")

    def probes(self):
        """Every probe of a path in the deck and the files it includes: (file, line, kind, text),
        kind 'device' (letter, path), 'node' (path). A '@' or a noise name that does not parse
        fails."""
        out = []
        for where, n, s in self.scan:
            hits = 0
            for mt in DEVICE.finditer(s):
                hits += 1
                if mt.group(1):
                    out.append((where, n, "device", (mt.group(1), mt.group(2))))
                else:
                    out.append((where, n, "device", (mt.group(3)[0], mt.group(3))))
            if s.count("@") != hits:
                raise ProbeError(f"{where}:{n}: a '@' that is no device probe (@k.path[param]): "
                                 f"{s[:80]}")
            for mt in NOISE.finditer(s):
                out.append((where, n, "device", (mt.group(1), mt.group(2))))
            for mt in NOISE_TOP.finditer(s):
                if mt.group(1) not in NOISE_OWN:
                    out.append((where, n, "device", (mt.group(1)[0], mt.group(1))))
            for mt in VFUNC.finditer(s):
                for arg in mt.group(1).split(","):
                    a = arg.strip()
                    if "." in a and re.match(NAME, a):
                        if not re.fullmatch(PATH, a):
                            raise ProbeError(f"{where}:{n}: node path {a!r} does not parse")
                        out.append((where, n, "node", a))
        # nodes of the top's own element lines that reach into an instance (Itank 0 xlna.tank)
        for name, (letter, nodes, _) in self.top.elements.items():
            for a in nodes:
                if "." in a and re.fullmatch(PATH, a):
                    out.append((self.top_where[name], self.top.lines[name], "node", a))
        return out

    def unresolved(self):
        """Each probe that resolves to no device or net, as a line naming deck, line and probe;
        and the number of probes read."""
        bad, ps = [], self.probes()
        for where, n, kind, what in ps:
            try:
                if kind == "device":
                    self.resolve_device(*what)
                    shown = f"{what[0]}.{what[1]}"
                else:
                    self.resolve_node(what)
            except ProbeError as e:
                shown = f"@{what[0]}.{what[1]}" if kind == "device" else f"v({what})"
                bad.append(f"{where}:{n}: {shown}: {e}")
        return bad, len(ps)


def group_problems(deck, groups, noisy="mr"):
    """The noise groups (post.py's NOISE_GROUPS: [(group, [path prefixes])]) against a deck's
    devices: each prefix must name at least one device that no earlier prefix took (else it
    names nothing, or nothing of its own), and every device of a noisy kind (MOS, resistor)
    under the groups' instances must fall in a group. Returns lines naming each problem."""
    devs = deck.devices()
    bad, taken = [], set()
    roots = {p.split(".")[0] for _, ps in groups for p in ps}
    if not groups or not roots:
        return ["no noise groups"]
    for g, prefixes in groups:
        if not prefixes:
            bad.append(f"group {g}: no prefixes")
        for p in prefixes:
            hit = {d for d in devs if d.startswith(p)}
            if not hit:
                bad.append(f"group {g}: prefix {p} names no device of {deck.name}")
            elif not hit - taken:
                bad.append(f"group {g}: prefix {p}: every device it names an earlier prefix took")
            taken |= hit
    loose = sorted(d for d, letter in devs.items()
                   if d.split(".")[0] in roots and letter in noisy and d not in taken)
    for d in loose:
        bad.append(f"device {d} ({devs[d]}) falls in no noise group")
    return bad


def main(argv):
    decks, root = argv[1:], ROOT
    if decks[:1] == ["--root"] and len(decks) >= 2:
        root, decks = os.path.abspath(decks[1]), decks[2:]
    if not decks:
        print("Error: usage: probe_paths.py [--root DIR] DECK...")
        return 2
    rc = 0
    for p in decks:
        try:
            bad, n = Deck(os.path.abspath(p), root=root).unresolved()
        except ProbeError as e:
            print(f"Error: {p}: {e}")
            rc = 1
            continue
        for b in bad:
            print(f"Error: {b}")
        if bad:
            rc = 1
        else:
            print(f"{p}: {n} probes, each resolves")
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv))
