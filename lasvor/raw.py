"""Readers for ngspice output: raw files (binary and ASCII) and .meas log text.

Everything here fails loudly: a raw file that is empty, has a missing or
garbled header field, a truncated payload, a wrong point count, a value
that does not parse, or a NaN/inf value raises RawError. No partial data is
ever returned.

Raw file layout (per plot, several plots may follow each other):

    Title: ...
    Date: ...
    Plotname: Transient Analysis
    Flags: real | complex
    No. Variables: N
    No. Points: P
    Variables:
        0   time    time
        1   v(out)  voltage
        ...
    Binary:            (P*N float64, little endian; 2 per value if complex)
    or
    Values:            (ASCII: "idx<TAB>v0" then one value per line,
                        complex values written as "re,im")
"""

import re
from dataclasses import dataclass, field

import numpy as np


class RawError(ValueError):
    """A raw file or a simulator log that cannot be trusted."""


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str                       # 'real' or 'complex'
    names: list                      # lower-case vector names, file order
    data: dict = field(repr=False)   # name -> numpy array

    def vec(self, name):
        """Vector by name, case-insensitive; 'x' finds 'v(x)', 'v(x)' finds 'x',
        and 'x#branch' and 'i(x)' find each other."""
        key = name.strip().lower()
        tries = [key]
        m = re.fullmatch(r"([vi])\((.+)\)", key)
        if m:
            tries.append(m.group(2))
            if m.group(1) == "i":
                tries.append(m.group(2) + "#branch")
        elif key.endswith("#branch"):
            tries.append("i(%s)" % key[:-len("#branch")])
        else:
            tries.append("v(%s)" % key)
        for k in tries:
            if k in self.data:
                return self.data[k]
        raise KeyError("vector %r not in plot %r; present: %s"
                       % (name, self.plotname, ", ".join(self.names)))

    @property
    def npoints(self):
        return len(self.data[self.names[0]])


_KEY_RE = re.compile(r"^([A-Za-z][A-Za-z0-9. ]{0,30}):(.*)$")
_REQUIRED = ("plotname", "flags", "no. variables", "no. points")


def _line(buf, pos):
    """Next line of buf from pos (without EOL) and the position after it."""
    end = buf.find(b"\n", pos)
    if end < 0:
        end = len(buf)
    return buf[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _header(buf, pos, path):
    """Parse one plot header. Returns (fields, names, kind, pos_after)."""
    fields, names = {}, None
    while True:
        if pos >= len(buf):
            raise RawError("%s: header ends before Binary:/Values: (fields %s)"
                           % (path, sorted(fields)))
        text, pos = _line(buf, pos)
        if not text.strip():
            continue
        m = _KEY_RE.match(text)
        if not m:
            raise RawError("%s: garbled header line %r" % (path, text[:60]))
        key, val = m.group(1).strip().lower(), m.group(2).strip()
        if key in ("binary", "values"):
            break
        if key == "variables":
            if "no. variables" not in fields:
                raise RawError("%s: 'Variables:' before 'No. Variables:'" % path)
            nvar = _int_field(fields, "no. variables", path)
            lines = [val] if val else []
            while len(lines) < nvar:
                if pos >= len(buf):
                    raise RawError("%s: file ends inside the variable list" % path)
                text, pos = _line(buf, pos)
                if text.strip():
                    lines.append(text)
            names = []
            for i, text in enumerate(lines):
                tok = text.split()
                if len(tok) < 3 or tok[0] != str(i):
                    raise RawError("%s: garbled variable line %d: %r" % (path, i, text))
                names.append(tok[1].lower())
            if len(set(names)) != len(names):
                raise RawError("%s: duplicate vector names %s" % (path, names))
            continue
        fields[key] = val
    missing = [k for k in _REQUIRED if k not in fields]
    if names is None:
        missing.append("variables")
    if missing:
        raise RawError("%s: header of plot %r lacks %s"
                       % (path, fields.get("plotname", "?"), ", ".join(missing)))
    return fields, names, key, pos


def _int_field(fields, key, path):
    try:
        n = int(fields[key])
    except ValueError:
        raise RawError("%s: bad '%s' value %r" % (path, key, fields[key])) from None
    if n <= 0:
        raise RawError("%s: '%s' is %d" % (path, key, n))
    return n


def _parse_ascii(buf, pos, npts, nvar, cplx, path):
    """Read npts ASCII points of nvar values. Returns (array, pos_after)."""
    need = npts * (nvar + 1)            # each point: index + nvar values
    tok = []
    while len(tok) < need:
        if pos >= len(buf):
            break
        start = pos
        text, pos = _line(buf, pos)
        if _KEY_RE.match(text.strip()):  # next plot header already
            pos = start
            break
        tok.extend(text.split())
    if len(tok) != need:
        raise RawError("%s: No. Points %d with %d variables needs %d values, found %d "
                       "(point count does not match)" % (path, npts, nvar, need, len(tok)))
    out = np.empty((npts, nvar), complex if cplx else float)
    for p in range(npts):
        row = tok[p * (nvar + 1):(p + 1) * (nvar + 1)]
        if row[0] != str(p):
            raise RawError("%s: point index %r where %d expected" % (path, row[0], p))
        for j, s in enumerate(row[1:]):
            try:
                if cplx:
                    re_, im_ = s.split(",")
                    out[p, j] = complex(float(re_), float(im_))
                else:
                    out[p, j] = float(s)
            except ValueError:
                raise RawError("%s: value %r at point %d, vector %d does not parse"
                               % (path, s, p, j)) from None
    return out, pos


def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, one or more plots) -> list[Plot]."""
    with open(path, "rb") as f:
        buf = f.read()
    if not buf.strip():
        raise RawError("%s: empty raw file" % path)
    plots, pos = [], 0
    while buf[pos:].strip():
        fields, names, kind, pos = _header(buf, pos, path)
        nvar = _int_field(fields, "no. variables", path)
        npts = _int_field(fields, "no. points", path)
        if len(names) != nvar:
            raise RawError("%s: %d variables listed, header says %d"
                           % (path, len(names), nvar))
        flags = fields["flags"].lower().split()
        cplx = "complex" in flags
        if not cplx and "real" not in flags:
            raise RawError("%s: unknown Flags %r" % (path, fields["flags"]))
        if kind == "binary":
            width = 16 if cplx else 8
            nbytes = npts * nvar * width
            if len(buf) - pos < nbytes:
                raise RawError("%s: truncated binary payload in plot %r: %d bytes "
                               "expected, %d present" % (path, fields["plotname"],
                                                         nbytes, len(buf) - pos))
            arr = np.frombuffer(buf, "<c16" if cplx else "<f8",
                                npts * nvar, pos).reshape(npts, nvar)
            pos += nbytes
        else:
            arr, pos = _parse_ascii(buf, pos, npts, nvar, cplx, path)
        # whatever follows must be the next header (or nothing)
        rest = buf[pos:].lstrip()
        if rest and not _KEY_RE.match(_line(rest, 0)[0]):
            raise RawError("%s: trailing data after plot %r (point count does not "
                           "match or payload corrupted)" % (path, fields["plotname"]))
        bad = ~np.isfinite(arr)
        if bad.any():
            p, j = np.argwhere(bad)[0]
            raise RawError("%s: non-finite value (NaN/inf) in %s at point %d"
                           % (path, names[j], p))
        data = {n: arr[:, j].copy() for j, n in enumerate(names)}
        plots.append(Plot(fields.get("title", ""), fields["plotname"],
                          "complex" if cplx else "real", names, data))
    return plots


_MEAS_RE = re.compile(r"^\s*([A-Za-z_][^\s=]*)\s*=\s*(\S*)")
_FAIL_RE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\S+).*\bfailed", re.I)
_NUM_RE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(?=,|$)")


def read_meas_log(text, strict_names=None):
    """Parse 'name = number [at= ...] [targ= ... trig= ...]' lines of ngspice output.

    Returns {name (lower case): float of the first token after '='}. Lines whose
    value does not parse ('failed', ...) are left out, but if strict_names is
    given every one of them must be present with a finite number, else RawError.
    The last occurrence of a name wins.
    """
    vals, bad = {}, {}
    for line in text.splitlines():
        m = _FAIL_RE.match(line)
        if m:
            bad[m.group(1).lower()] = line.strip()
            continue
        m = _MEAS_RE.match(line)
        if not m:
            continue
        name, num = m.group(1).lower(), _NUM_RE.match(m.group(2))
        if num and np.isfinite(float(num.group(0))):
            vals[name] = float(num.group(0))
            bad.pop(name, None)
        else:
            vals.pop(name, None)
            bad[name] = line.strip()
    for name in strict_names or ():
        key = name.lower()
        if key not in vals:
            why = ("unparsable: %r" % bad[key]) if key in bad else "missing"
            raise RawError("measurement %r %s" % (name, why))
    return vals
