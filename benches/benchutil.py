"""Helpers shared by LASVOR's command benches (tc.py, tracking.py).

A command bench runs from the project's root with SIGNOFF_HEADER (models, temperature, seed,
.param vdd of the corner) and SIGNOFF_NETLIST (the leaf cells) in its environment, writes its
decks and results in SIGNOFF_DIR and prints its figures as 'name = number'. This module only
runs ngspice and reads the project's own include files; the figures themselves come from
lasvor.measure and lasvor.raw.
"""

import os
import re
import subprocess
import sys

ROOT = os.getcwd()
if ROOT not in sys.path:            # 'python3 benches/x.py' puts benches/ first, not the root
    sys.path.insert(0, ROOT)

NOMINAL_INC = os.path.join(ROOT, "benches", "nominal.inc")
LEVELS = [os.path.join(ROOT, "spice", "lasvor_core.spice"),
          os.path.join(ROOT, "spice", "lasvor.spice")]

# the ngspice settings of signoff's own .spiceinit (ngbehavior must be set before parsing)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    """A simulation failed or a project file could not be read: the bench exits non-zero."""


def need_env(name):
    val = os.environ.get(name, "").strip()
    if not val:
        raise BenchError("%s is not set: run this bench through signoff" % name)
    return val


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


_ERR_RE = re.compile(r"^\s*(error|fatal)\b", re.I)


def run_ngspice(deck_path, workdir):
    """Run one deck in batch mode in workdir (with signoff's .spiceinit there).
    Returns the log text; raises BenchError on a non-zero exit or an 'Error' line."""
    init = os.path.join(workdir, ".spiceinit")
    if not os.path.isfile(init):
        with open(init, "w") as f:
            f.write(SPICEINIT)
    log_path = os.path.splitext(deck_path)[0] + ".log"
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=workdir,
                              stdout=log, stderr=subprocess.STDOUT, timeout=600)
    with open(log_path, errors="replace") as f:
        text = f.read()
    bad = [ln.strip() for ln in text.splitlines() if _ERR_RE.match(ln)]
    if proc.returncode != 0 or bad:
        raise BenchError("ngspice failed on %s (exit %d)%s; log %s"
                         % (deck_path, proc.returncode,
                            (": " + bad[0]) if bad else "", log_path))
    return text


def _nominal_text():
    with open(NOMINAL_INC) as f:
        return f.read()


def nominal_code():
    """The nominal die's trim code, read from the lasvor instance in benches/nominal.inc's
    subckt lasvor_nominal: trim0..trim2 (trim2 the MSB) tied to the subckt's supply port
    (its first port) count as 1, tied to its ground port (second) as 0."""
    lines, body = _nominal_text().splitlines(), None
    ports = None
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == "lasvor_nominal":
            ports, body = [t.lower() for t in tok[2:]], []
            continue
        if body is not None:
            if tok[0].lower() == ".ends":
                break
            body.append([t.lower() for t in tok])
    if ports is None or body is None or len(ports) < 2:
        raise BenchError("%s: no '.subckt lasvor_nominal vdd vss ...'" % NOMINAL_INC)
    inst = [t for t in body if t[0].startswith("x") and t[-1] == "lasvor"]
    if len(inst) != 1 or len(inst[0]) != 8:
        raise BenchError("%s: lasvor_nominal needs one 'x... vdd vss vref t0 t1 t2 lasvor' line"
                         % NOMINAL_INC)
    code = 0
    for bit, node in enumerate(inst[0][4:7]):
        if node == ports[0]:
            code |= 1 << bit
        elif node != ports[1]:
            raise BenchError("%s: trim%d of lasvor_nominal tied to %r, neither %s nor %s"
                             % (NOMINAL_INC, bit, node, ports[0], ports[1]))
    return code


def live_window():
    """The live window of the nominal die (DR6) from benches/nominal.inc's .csparam lines:
    {'vref_min', 'vref_max', 'idd_min', 'idd_max'} in V and A."""
    vals = {}
    for m in re.finditer(r"^\s*\.csparam\s+live_(\w+)\s*=\s*([-+0-9.eE]+)\s*$",
                         _nominal_text(), re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    need = ("vref_min", "vref_max", "idd_min", "idd_max")
    if any(k not in vals for k in need):
        raise BenchError("%s lacks .csparam live_%s" % (NOMINAL_INC, "/".join(need)))
    return {k: vals[k] for k in need}
