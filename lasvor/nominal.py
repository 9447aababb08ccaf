"""The nominal die's live window (DR6): benches/nominal.inc's '.csparam live_NAME = VALUE' lines."""

import re

LIVE_KEYS = ("vref_min", "vref_max", "idd_min", "idd_max")
_LIVE_RE = re.compile(r"^\s*\.csparam\s+live_(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def live_window(path):
    """{'vref_min', 'vref_max', 'idd_min', 'idd_max'} in V and A, read from PATH; ValueError if
    one of them is missing."""
    with open(path) as f:
        vals = {m.group(1).lower(): float(m.group(2)) for m in _LIVE_RE.finditer(f.read())}
    if any(k not in vals for k in LIVE_KEYS):
        raise ValueError("%s lacks .csparam live_%s" % (path, "/".join(LIVE_KEYS)))
    return {k: vals[k] for k in LIVE_KEYS}
