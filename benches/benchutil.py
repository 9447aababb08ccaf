"""Helpers shared by LASVOR's command benches (tc.py, tc_mc.py, tracking.py, model.py).

A command bench runs from the project's root with SIGNOFF_HEADER (models, temperature, seed,
.param vdd of the corner) and SIGNOFF_NETLIST (the leaf cells) in its environment, writes its
decks and results in SIGNOFF_DIR and prints its figures as 'name = number'. This module only
runs ngspice and reads the project's own include files; the figures themselves come from
lasvor.measure and lasvor.raw.
"""

import os
import re
import sys

ROOT = os.getcwd()
# 'python3 benches/x.py' puts benches/ first: the root goes before it, even where PYTHONPATH
# already holds it, so that the package model/ is found before the bench benches/model.py
sys.path[:] = [ROOT] + [p for p in sys.path if os.path.abspath(p or ".") != ROOT]

NOMINAL_INC = os.path.join(ROOT, "benches", "nominal.inc")
LEVELS = [os.path.join(ROOT, "spice", "lasvor_core.spice"),
          os.path.join(ROOT, "spice", "lasvor.spice")]
LEAVES = [os.path.join(ROOT, "build", "netlist", "%s.spice" % c)
          for c in ("lasvor_startup", "lasvor_ptat", "lasvor_loops", "lasvor_sum", "lasvor_out")]


class BenchError(RuntimeError):
    """A simulation failed or a project file could not be read: the bench exits non-zero."""


def need_env(name):
    val = os.environ.get(name, "").strip()
    if not val:
        raise BenchError("%s is not set: run this bench through signoff" % name)
    return val


def command_env():
    """The three paths signoff gives a command bench: (SIGNOFF_HEADER, SIGNOFF_NETLIST,
    SIGNOFF_DIR), each required."""
    return tuple(need_env(v) for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))


_SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def subckts(path):
    """The names (lower case) of the subcircuits a netlist file defines."""
    with open(path, errors="replace") as f:
        return {m.group(1).lower() for m in _SUBCKT_RE.finditer(f.read())}


def includes_beyond(netlist, paths):
    """The '.include' lines for those of PATHS that define a subcircuit the netlist signoff
    supplies does not: signoff's SIGNOFF_NETLIST holds the listed cells (schematic or
    extracted), and a deck must not define a listed cell a second time."""
    have = subckts(netlist)
    out = []
    for p in paths:
        if not os.path.isfile(p):
            raise BenchError("%s missing (make netlist)" % p)
        if not subckts(p) <= have:
            out.append(".include %s" % p)
    return out


def check_root():
    for path in LEVELS + [NOMINAL_INC]:
        if not os.path.isfile(path):
            raise BenchError("%s missing: the bench must start in the project's root" % path)


def fig(name, value):
    """Print one figure the way signoff reads it."""
    print("%s = %.10g" % (name, value), flush=True)


def note(text):
    """A line for the log that signoff does not read as a figure (no '=')."""
    print("# " + text.replace("=", ":"), flush=True)


def run_ngspice(deck_path, workdir):
    """Run one deck in batch mode in workdir (lasvor.ngspice, with signoff's .spiceinit there).
    Returns the log text; raises BenchError on a non-zero exit or an 'Error' line."""
    from lasvor.ngspice import NgspiceError, run_deck
    try:
        return run_deck(deck_path, workdir, timeout=600)
    except NgspiceError as e:
        raise BenchError(str(e))


def one_plot(path):
    """The one plot of a raw file written by a bench's deck; BenchError otherwise."""
    from lasvor.raw import RawError, read_raw
    try:
        plots = read_raw(path)
    except (OSError, RawError) as e:
        raise BenchError(str(e))
    if len(plots) != 1:
        raise BenchError("%s: %d plots, 1 expected" % (path, len(plots)))
    return plots[0]


def _nominal_text():
    with open(NOMINAL_INC) as f:
        return f.read()


def nominal_code():
    """The nominal die's trim code, read from benches/nominal.inc's subckt nominal_trim
    (ports vdd vss trim0 trim1 trim2, trim2 the MSB): a pin tied to vdd counts as 1, a pin
    tied to vss as 0; each pin must be tied exactly once."""
    lines, body = _nominal_text().splitlines(), None
    for ln in lines:
        tok = [t.lower() for t in ln.split()]
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0] == ".subckt" and len(tok) > 1 and tok[1] == "nominal_trim":
            if tok[2:] != ["vdd", "vss", "trim0", "trim1", "trim2"]:
                raise BenchError("%s: nominal_trim's ports are not 'vdd vss trim0 trim1 trim2'"
                                 % NOMINAL_INC)
            body = []
            continue
        if body is not None:
            if tok[0] == ".ends":
                break
            body.append(tok)
    if not body:
        raise BenchError("%s: no '.subckt nominal_trim vdd vss trim0 trim1 trim2'" % NOMINAL_INC)
    code, seen = 0, set()
    for tok in body:
        pins = [t for t in tok[1:3] if t.startswith("trim")]
        rails = [t for t in tok[1:3] if t in ("vdd", "vss")]
        if len(pins) != 1 or len(rails) != 1 or pins[0] not in ("trim0", "trim1", "trim2"):
            raise BenchError("%s: nominal_trim line %r ties no trim pin to a rail"
                             % (NOMINAL_INC, " ".join(tok)))
        bit = int(pins[0][-1])
        if bit in seen:
            raise BenchError("%s: %s tied twice in nominal_trim" % (NOMINAL_INC, pins[0]))
        seen.add(bit)
        code |= (rails[0] == "vdd") << bit
    if seen != {0, 1, 2}:
        raise BenchError("%s: nominal_trim does not tie all of trim0..trim2" % NOMINAL_INC)
    return code


def live_window(other=False):
    """The live window of the nominal die (DR6), or with OTHER of a die at another code (DR13),
    from benches/nominal.inc's .csparam lines: {'vref_min', 'vref_max', 'idd_min', 'idd_max'}
    in V and A (lasvor.nominal)."""
    from lasvor.nominal import live_window as read_window
    try:
        return read_window(NOMINAL_INC, other)
    except (OSError, ValueError) as e:
        raise BenchError(str(e))
