"""Routed structural Verilog to a SPICE subcircuit of the kit's standard cells.

    python3 -m ripple.netlist 6_final.v --spef 6_final.spef [--def 6_final.def]
        --cells $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
        -o build/ripple/ripple_lfsr.spice

One X instance of the kit's subcircuit for each cell of the netlist. Each net's routed
capacitance, the total of its *D_NET in the SPEF (ground and coupling capacitance together),
is lumped from the net to the block's ground pin; the wires' resistance is left out. The power
pins VPWR and VPB go to the pin vpwr, VGND and VNB to vgnd. The DEF adds the physical-only
cells (taps, fills, decaps) that the flow leaves out of the Verilog; a DEF cell with a signal
pin must be in the Verilog too.

Pins of the subcircuit: the module's ports in their declared order (a bus from its left index
to its right), then vpwr and vgnd. SPICE node names are the Verilog names with every character
outside [A-Za-z0-9_] made '_'.

Fails (NetlistError) on a cell the kit's netlist lacks, a line or token it cannot parse, a pin
the cell does not have, an input pin left open, a SPEF net it cannot match to a Verilog net, a
routed net with no SPEF entry, and a SPEF net whose capacitors do not add up to its total.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

POWER_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
POWER_NETS = {"vpwr": "vpwr", "vccd1": "vpwr", "vdd": "vpwr",
              "vgnd": "vgnd", "vssd1": "vgnd", "vss": "vgnd"}
FET_PREFIX = "sky130_fd_pr__"
C_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}
SPEF_HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
               "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*R_UNIT", "*L_UNIT"}
CAP_SUM_TOL = 0.01           # a net's capacitors add up to its *D_NET total within 1%


class NetlistError(ValueError):
    """An input that cannot be converted without guessing."""


# ---------------------------------------------------------------- kit cells

@dataclass
class Cell:
    name: str
    pins: list                   # subckt order
    driven: set                  # pins on a transistor's drain or source (outputs)


def read_cells(path):
    """{cell name: Cell} from a SPICE library of .subckt blocks."""
    text = Path(path).read_text(errors="replace")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells, cur = {}, None
    for line in lines:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        key = w[0].lower()
        if key == ".subckt":
            cur = Cell(w[1], [p for p in w[2:] if "=" not in p], set())
            cells[w[1]] = cur
        elif key == ".ends":
            cur = None
        elif cur is not None and key.startswith("x"):
            model = [t for t in w[1:] if "=" not in t][-1]
            if model.startswith(FET_PREFIX) and len(w) >= 6:
                cur.driven.update({w[1], w[3]} & set(cur.pins))
    if not cells:
        raise NetlistError("%s: no .subckt found" % path)
    return cells


# ------------------------------------------------------------------ Verilog

_TOKEN = re.compile(r"""\s*(?:
    (?P<esc>\\\S+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<num>\d+)
  | (?P<punct>[()\[\]:;,.=#{}])
  )""", re.X)


def _tokens(text, path):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    out = []
    for lineno, line in enumerate(text.splitlines(), 1):
        line = line.split("//")[0]
        pos = 0
        while pos < len(line):
            if not line[pos:].strip():
                break
            m = _TOKEN.match(line, pos)
            if not m or m.end() == pos:
                raise NetlistError("%s:%d: cannot parse %r" % (path, lineno, line[pos:].strip()[:40]))
            kind = m.lastgroup
            val = m.group(kind)
            if kind == "esc":
                val = val[1:]
            out.append((kind, val, lineno))
            pos = m.end()
    return out


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)      # bit names in pin order
    port_dir: dict = field(default_factory=dict)   # bit name -> input/output/inout
    nets: set = field(default_factory=set)         # every declared bit name
    instances: list = field(default_factory=list)  # (master, name, {pin: bit or None}, line)
    aliases: list = field(default_factory=list)    # (a, b) from assign a = b


class _Parser:
    def __init__(self, toks, path):
        self.t, self.i, self.path = toks, 0, path

    def peek(self, k=0):
        return self.t[self.i + k] if self.i + k < len(self.t) else ("eof", "", -1)

    def take(self, val=None, kind=None):
        tok = self.peek()
        if (val is not None and tok[1] != val) or (kind is not None and tok[0] not in kind):
            want = val if val is not None else "/".join(kind)
            raise NetlistError("%s:%d: expected %s, found %r" % (self.path, tok[2], want, tok[1]))
        self.i += 1
        return tok

    def name(self):
        return self.take(kind=("id", "esc"))[1]

    def range_(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = int(self.take(kind=("num",))[1])
        self.take(":")
        lsb = int(self.take(kind=("num",))[1])
        self.take("]")
        return msb, lsb

    def bits(self, name, rng):
        if rng is None:
            return [name]
        step = -1 if rng[0] >= rng[1] else 1
        return ["%s[%d]" % (name, b) for b in range(rng[0], rng[1] + step, step)]

    def ref(self, mod):
        """A net reference: name or name[bit]; constants and concatenations are refused."""
        tok = self.peek()
        if tok[0] == "const" or tok[1] == "{":
            raise NetlistError("%s:%d: constant or concatenation %r in a connection"
                               % (self.path, tok[2], tok[1]))
        name = self.name()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.take(kind=("num",))[1]
            self.take("]")
            name = "%s[%s]" % (name, bit)
        if name not in mod.nets:
            raise NetlistError("%s:%d: net %r is not declared" % (self.path, tok[2], name))
        return name

    def module(self):
        self.take("module")
        mod = Module(self.name())
        order = []
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                order.append(self.name())
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        buses = {}
        while True:
            tok = self.peek()
            if tok[1] == "endmodule":
                self.take()
                break
            if tok[0] == "eof":
                raise NetlistError("%s: file ends inside module %s" % (self.path, mod.name))
            if tok[1] in ("input", "output", "inout", "wire"):
                self.take()
                rng = self.range_()
                while True:
                    n = self.name()
                    bits = self.bits(n, rng)
                    mod.nets.update(bits)
                    if tok[1] != "wire":
                        buses[n] = bits
                        for b in bits:
                            mod.port_dir[b] = tok[1]
                    if self.peek()[1] != ",":
                        break
                    self.take(",")
                self.take(";")
            elif tok[1] == "assign":
                self.take()
                a = self.ref(mod)
                self.take("=")
                b = self.ref(mod)
                self.take(";")
                mod.aliases.append((a, b))
            elif tok[0] in ("id", "esc"):
                master, line = self.name(), tok[2]
                inst = self.name()
                self.take("(")
                conns = {}
                while self.peek()[1] != ")":
                    self.take(".")
                    pin = self.name()
                    self.take("(")
                    conns[pin] = None if self.peek()[1] == ")" else self.ref(mod)
                    self.take(")")
                    if self.peek()[1] == ",":
                        self.take(",")
                self.take(")")
                self.take(";")
                mod.instances.append((master, inst, conns, line))
            else:
                raise NetlistError("%s:%d: unexpected %r" % (self.path, tok[2], tok[1]))
        for p in order:
            if p not in buses:
                raise NetlistError("%s: port %s has no direction" % (self.path, p))
            mod.ports.extend(buses[p])
        return mod


def read_verilog(path):
    """The one module of a structural netlist."""
    p = _Parser(_tokens(Path(path).read_text(errors="replace"), path), path)
    mod = p.module()
    if p.peek()[0] != "eof":
        raise NetlistError("%s:%d: text after endmodule" % (path, p.peek()[2]))
    return mod


# --------------------------------------------------------------------- SPEF

def _spef_name(name):
    """A SPEF name as the Verilog writes it: escapes dropped."""
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """{net name: total capacitance in farads} from a SPEF file."""
    lines = Path(path).read_text(errors="replace").splitlines()
    names, caps, unit, section = {}, {}, None, None
    i, n = 0, len(lines)
    while i < n:
        w = lines[i].split()
        i += 1
        if not w or w[0].startswith("//"):
            continue
        if w[0] == "*C_UNIT":
            if len(w) != 3 or w[2].upper() not in C_UNITS:
                raise NetlistError("%s:%d: cannot read %r" % (path, i, lines[i - 1]))
            unit = float(w[1]) * C_UNITS[w[2].upper()]
            section = None
        elif w[0] in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            section = w[0]
        elif w[0] in SPEF_HEADER:
            section = None
        elif section == "*NAME_MAP" and len(w) == 2 and re.fullmatch(r"\*\d+", w[0]):
            names[w[0]] = _spef_name(w[1])
        elif section in ("*PORTS", "*POWER_NETS", "*GROUND_NETS") and not w[0].startswith("*D_"):
            pass
        elif w[0] == "*D_NET":
            if unit is None:
                raise NetlistError("%s:%d: *D_NET before *C_UNIT" % (path, i))
            if len(w) != 3:
                raise NetlistError("%s:%d: cannot read %r" % (path, i, lines[i - 1]))
            net = names.get(w[1], _spef_name(w[1])) if w[1].startswith("*") else _spef_name(w[1])
            if w[1].startswith("*") and w[1] not in names:
                raise NetlistError("%s:%d: %s is not in the name map" % (path, i, w[1]))
            total = _float(w[2], path, i)
            section, added = None, 0.0
            while True:
                if i >= n:
                    raise NetlistError("%s: file ends inside *D_NET %s" % (path, net))
                v = lines[i].split()
                i += 1
                if not v:
                    continue
                if v[0] == "*END":
                    break
                if v[0] in ("*CONN", "*CAP", "*RES", "*INDUC"):
                    section = v[0]
                elif section == "*CAP":
                    if len(v) not in (3, 4):
                        raise NetlistError("%s:%d: cannot read %r" % (path, i, lines[i - 1]))
                    added += _float(v[-1], path, i)
                elif section == "*CONN" and v[0] in ("*P", "*I", "*N") and len(v) >= 3:
                    pass
                elif section in ("*RES", "*INDUC") and len(v) == 4:
                    _float(v[-1], path, i)
                else:
                    raise NetlistError("%s:%d: cannot read %r" % (path, i, lines[i - 1]))
            if abs(added - total) > CAP_SUM_TOL * total + 1e-9:
                raise NetlistError("%s: *D_NET %s totals %g but its capacitors add up to %g"
                                   % (path, net, total, added))
            if net in caps:
                raise NetlistError("%s: net %s has two *D_NET entries" % (path, net))
            caps[net] = total * unit
            section = None
        else:
            raise NetlistError("%s:%d: cannot read %r" % (path, i, lines[i - 1]))
    if not caps:
        raise NetlistError("%s: no *D_NET found" % path)
    return caps


def _float(text, path, lineno):
    try:
        v = float(text)
    except ValueError:
        raise NetlistError("%s:%d: %r is not a number" % (path, lineno, text)) from None
    if not v >= 0:
        raise NetlistError("%s:%d: negative or non-finite value %r" % (path, lineno, text))
    return v


# ---------------------------------------------------------------------- DEF

_COMP_RE = re.compile(r"^-\s+(\S+)\s+(\S+)")


def read_def_cells(path):
    """{instance name: master} of the DEF's COMPONENTS section."""
    text = Path(path).read_text(errors="replace")
    m = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.S | re.M)
    if not m:
        raise NetlistError("%s: no COMPONENTS section" % path)
    out = {}
    for stmt in m.group(2).split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        c = _COMP_RE.match(s)
        if not c:
            raise NetlistError("%s: cannot read component %r" % (path, s[:60]))
        out[_spef_name(c.group(1))] = c.group(2)
    if len(out) != int(m.group(1)):
        raise NetlistError("%s: COMPONENTS says %s, %d read" % (path, m.group(1), len(out)))
    return out


# --------------------------------------------------------------- conversion

def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(verilog, spef, cells, def_path=None, top=None):
    """The subcircuit's text and a summary dict."""
    kit = read_cells(cells)
    mod = read_verilog(verilog)
    caps = read_spef(spef)
    top = top or mod.name

    # nets joined by assign statements, then their node names
    parent = {n: n for n in mod.nets}

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    for a, b in mod.aliases:
        ra, rb = find(a), find(b)
        if ra != rb:
            keep, drop = (ra, rb) if ra in mod.port_dir else (rb, ra)
            if drop in mod.port_dir and keep in mod.port_dir:
                raise NetlistError("%s: assign joins two ports %s and %s" % (verilog, a, b))
            parent[drop] = keep
    power = {n: POWER_NETS[n.lower()] for n in mod.nets if n.lower() in POWER_NETS}
    spice = {}
    for n in sorted(mod.nets):
        r = find(n)
        spice[n] = power.get(r) or node(r)
    seen = {}
    for n in mod.nets:
        if n in power or find(n) != n:
            continue
        k = spice[n].lower()
        if k in seen and seen[k] != n:
            raise NetlistError("%s: nets %s and %s both become node %s"
                               % (verilog, seen[k], n, spice[n]))
        seen[k] = n
    if {"vpwr", "vgnd"} & set(seen):
        raise NetlistError("%s: a signal net becomes node vpwr or vgnd" % verilog)

    lines, used = [], {}
    counts = {}
    inst_names = set()
    for master, inst, conns, line in mod.instances:
        cell = kit.get(master)
        if cell is None:
            raise NetlistError("%s:%d: cell %s of %s is not in %s" % (verilog, line, master, inst, cells))
        for pin in conns:
            if pin not in cell.pins:
                raise NetlistError("%s:%d: %s (%s) has no pin %s" % (verilog, line, inst, master, pin))
        args = []
        for pin in cell.pins:
            net = conns.get(pin)
            if pin in POWER_PINS:
                if net is not None and power.get(find(net)) != POWER_PINS[pin]:
                    raise NetlistError("%s:%d: power pin %s of %s on %s" % (verilog, line, pin, inst, net))
                args.append(POWER_PINS[pin])
            elif net is None:
                if pin not in cell.driven:
                    raise NetlistError("%s:%d: input %s of %s (%s) is left open"
                                       % (verilog, line, pin, inst, master))
                args.append("%s__%s" % (node(inst), pin.lower()))
            else:
                r = find(net)
                if r in power:
                    raise NetlistError("%s:%d: signal pin %s of %s on the power net %s"
                                       % (verilog, line, pin, inst, net))
                used.setdefault(r, []).append("%s:%s" % (inst, pin))
                args.append(spice[r])
        xname = "x" + node(inst)
        if xname.lower() in inst_names:
            raise NetlistError("%s:%d: instances collide as %s" % (verilog, line, xname))
        inst_names.add(xname.lower())
        lines.append("%s %s %s" % (xname, " ".join(args), master))
        counts[master] = counts.get(master, 0) + 1

    physical = 0
    if def_path:
        placed = read_def_cells(def_path)
        in_v = {inst: master for master, inst, _, _ in mod.instances}
        for inst, master in sorted(placed.items()):
            if inst in in_v:
                if in_v[inst] != master:
                    raise NetlistError("%s: %s is %s in the DEF, %s in the Verilog"
                                       % (def_path, inst, master, in_v[inst]))
                continue
            cell = kit.get(master)
            if cell is None:
                raise NetlistError("%s: cell %s of %s is not in %s" % (def_path, master, inst, cells))
            signal = [p for p in cell.pins if p not in POWER_PINS]
            if signal:
                raise NetlistError("%s: %s (%s) has signal pins %s but is not in the Verilog"
                                   % (def_path, inst, master, ",".join(signal)))
            xname = "x" + node(inst)
            if xname.lower() in inst_names:
                raise NetlistError("%s: instances collide as %s" % (def_path, xname))
            inst_names.add(xname.lower())
            lines.append("%s %s %s" % (xname, " ".join(POWER_PINS[p] for p in cell.pins), master))
            counts[master] = counts.get(master, 0) + 1
            physical += 1
        missing = sorted(set(in_v) - set(placed))
        if missing:
            raise NetlistError("%s: %d cells of the Verilog are not placed, e.g. %s"
                               % (def_path, len(missing), missing[0]))

    # each routed net's capacitance, lumped to vgnd
    ports = [p for p in mod.ports if p not in power]
    routed = {find(n) for n in used} | {find(p) for p in ports}
    for net in caps:
        if net not in mod.nets:
            raise NetlistError("%s: SPEF net %s is not a net of %s" % (spef, net, verilog))
        if find(net) in power:
            raise NetlistError("%s: SPEF net %s is a power net" % (spef, net))
    lumped = {}
    for net, c in caps.items():
        r = find(net)
        lumped[r] = lumped.get(r, 0.0) + c
    no_spef = sorted(r for r in routed if r not in lumped and len(used.get(r, [])) + (r in ports) > 1)
    if no_spef:
        raise NetlistError("%s: %d routed nets have no *D_NET, e.g. %s" % (spef, len(no_spef), no_spef[0]))
    caplines = []
    for k, r in enumerate(sorted(lumped)):
        if lumped[r] > 0:
            caplines.append("cw%d %s vgnd %.6g" % (k, spice[r], lumped[r]))

    pins = [spice[p] for p in ports] + ["vpwr", "vgnd"]
    total_c = sum(lumped.values())
    head = [
        "* %s: the routed netlist at transistor level, the kit's sky130_fd_sc_hd cells." % top,
        "* Generated by ripple/netlist.py from %s and %s%s; do not edit."
        % (Path(verilog).name, Path(spef).name, (" and %s" % Path(def_path).name) if def_path else ""),
        "* Each net's routed capacitance (the SPEF's total, ground and coupling) is lumped to vgnd;",
        "* wire resistance is left out. VPWR and VPB are on vpwr, VGND and VNB on vgnd.",
        "* %d cells (%d physical-only from the DEF), %d nets with capacitance, %.4g pF in all."
        % (sum(counts.values()), physical, len(caplines), total_c * 1e12),
    ]
    for master in sorted(counts):
        head.append("*   %4d %s" % (counts[master], master))
    body = head + [".subckt %s %s" % (top, " ".join(pins))] + lines + caplines + [".ends %s" % top]
    summary = {"cells": sum(counts.values()), "physical": physical, "counts": counts,
               "nets_c": len(caplines), "total_c": total_c, "pins": pins,
               "inputs": [spice[p] for p in ports if mod.port_dir[p] == "input"],
               "outputs": [spice[p] for p in ports if mod.port_dir[p] == "output"]}
    return "\n".join(body) + "\n", summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("verilog")
    ap.add_argument("--spef", required=True)
    ap.add_argument("--def", dest="def_path")
    ap.add_argument("--cells", required=True)
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    for p in [a.verilog, a.spef, a.cells] + ([a.def_path] if a.def_path else []):
        if not Path(p).is_file():
            sys.exit("ripple.netlist: %s is missing" % p)
    try:
        text, s = convert(a.verilog, a.spef, a.cells, a.def_path)
    except NetlistError as e:
        sys.exit("ripple.netlist: %s" % e)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print("%s: %d cells (%d physical-only), %d nets, %.4g pF routed"
          % (a.out, s["cells"], s["physical"], s["nets_c"], s["total_c"] * 1e12))


if __name__ == "__main__":
    main()
