"""The live windows (DR6, DR13): benches/nominal.inc's '.csparam live_NAME = VALUE' lines, the
nominal die's (live_vref_min ...) and that of a die at another code (live_other_vref_min ...)."""

import re

LIVE_KEYS = ("vref_min", "vref_max", "idd_min", "idd_max")
_LIVE_RE = re.compile(r"^\s*\.csparam\s+live_(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def live_window(path, other=False):
    """{'vref_min', 'vref_max', 'idd_min', 'idd_max'} in V and A, read from PATH: the nominal
    die's, or with OTHER that of a die at another code; ValueError if one of them is missing."""
    pre = "other_" if other else ""
    with open(path) as f:
        vals = {m.group(1).lower(): float(m.group(2)) for m in _LIVE_RE.finditer(f.read())}
    if any(pre + k not in vals for k in LIVE_KEYS):
        raise ValueError("%s lacks .csparam live_%s%s" % (path, pre, "/".join(LIVE_KEYS)))
    return {k: vals[pre + k] for k in LIVE_KEYS}
