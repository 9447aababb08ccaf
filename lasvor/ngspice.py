"""ngspice in batch mode with signoff's .spiceinit: the command benches and make ripple."""

import os
import re
import subprocess

# the ngspice settings of signoff's own .spiceinit (ngbehavior must be set before parsing)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

_ERR_RE = re.compile(r"^\s*(error|fatal)\b", re.I)


class NgspiceError(RuntimeError):
    """ngspice exited non-zero or printed an 'Error' or 'Fatal' line."""


def run_deck(deck_path, workdir, timeout=None):
    """Run one deck with `ngspice -b` in workdir, writing signoff's .spiceinit there unless one
    is there already; its log goes beside the deck (.log). Returns the log text; raises
    NgspiceError on a non-zero exit or an 'Error' line (subprocess.TimeoutExpired on a time-out)."""
    init = os.path.join(workdir, ".spiceinit")
    if not os.path.isfile(init):
        with open(init, "w") as f:
            f.write(SPICEINIT)
    log_path = os.path.splitext(deck_path)[0] + ".log"
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=workdir,
                              stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    with open(log_path, errors="replace") as f:
        text = f.read()
    bad = [ln.strip() for ln in text.splitlines() if _ERR_RE.match(ln)]
    if proc.returncode != 0 or bad:
        raise NgspiceError("ngspice failed on %s (exit %d)%s; log %s"
                           % (deck_path, proc.returncode, (": " + bad[0]) if bad else "",
                              log_path))
    return text
