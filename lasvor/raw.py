"""Readers for ngspice output: raw files (binary and ASCII) and .meas log text.

spicelib's RawRead (dialect ngspice) decodes the raw files. Around it, everything here fails
loudly: a raw file that is empty, has a missing or garbled header field, a truncated payload,
a payload longer or shorter than its header's point count, a value that does not parse, or a
NaN/inf value raises RawError. No partial data is ever returned.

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


_FIELD_RE = re.compile(rb"^(Plotname|Flags|No\. Variables|No\. Points):[ \t]*([^\r\n]*)\r?$",
                       re.M)
_DATA_RE = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.M)
_TITLE_RE = re.compile(rb"^Title:", re.M)


def _layout(buf, path):
    """Walk the plots' headers and payloads as ngspice lays them out, without decoding a
    value: [(plotname, points, complex)]. Each header must give Plotname, Flags, No. Variables
    and No. Points, and each payload must end exactly where the next plot's 'Title:' (or the
    file) begins: a binary one holds points x variables values of 8 bytes (16 if complex), an
    ASCII one points x (variables + 1) fields. spicelib reads a shorter payload than the file
    holds without complaint; this walk is what catches it."""
    out, pos = [], 0
    while buf[pos:].strip():
        m = _DATA_RE.search(buf, pos)
        if not m:
            raise RawError("%s: plot %d has no 'Binary:' or 'Values:' section" % (path, len(out)))
        head = dict((k.decode().lower(), v.decode("latin-1").strip())
                    for k, v in _FIELD_RE.findall(buf[pos:m.start()]))
        missing = [k for k in ("plotname", "flags", "no. variables", "no. points")
                   if k not in head]
        if missing:
            raise RawError("%s: header of plot %d lacks %s" % (path, len(out), ", ".join(missing)))
        try:
            nvar, npts = int(head["no. variables"]), int(head["no. points"])
        except ValueError:
            raise RawError("%s: plot %d: bad count in its header" % (path, len(out))) from None
        if nvar <= 0 or npts <= 0:
            raise RawError("%s: plot %d: %d variables, %d points" % (path, len(out), nvar, npts))
        flags = head["flags"].lower().split()
        if "complex" not in flags and "real" not in flags:
            raise RawError("%s: unknown Flags %r" % (path, head["flags"]))
        cplx = "complex" in flags
        pos = m.end()
        if m.group(1) == b"Binary":
            nbytes = npts * nvar * (16 if cplx else 8)
            if len(buf) - pos < nbytes:
                raise RawError("%s: truncated binary payload in plot %r: %d bytes expected, "
                               "%d present" % (path, head["plotname"], nbytes, len(buf) - pos))
            pos += nbytes
            rest = buf[pos:].lstrip()
            if rest and not rest.startswith(b"Title:"):
                raise RawError("%s: data after plot %r's %d points (point count does not "
                               "match)" % (path, head["plotname"], npts))
            pos = len(buf) - len(rest)
        else:
            t = _TITLE_RE.search(buf, pos)
            end = t.start() if t else len(buf)
            fields = len(buf[pos:end].split())
            if fields != npts * (nvar + 1):
                raise RawError("%s: plot %r: %d points of %d variables need %d fields, %d "
                               "found (point count does not match)"
                               % (path, head["plotname"], npts, nvar, npts * (nvar + 1), fields))
            pos = end
        out.append((head["plotname"], npts, cplx))
    return out


def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, one or more plots) -> list[Plot].

    The file is parsed by spicelib's RawRead (dialect ngspice). Every vector of every plot is
    read at once (spicelib reads lazily) and must hold the header's point count; its values
    must be finite."""
    from spicelib import RawRead
    from spicelib.raw.raw_classes import SpiceReadException

    path = str(path)
    with open(path, "rb") as f:
        buf = f.read()
    if not buf.strip():
        raise RawError("%s: empty raw file" % path)
    heads = _layout(buf, path)
    plots = []
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        if len(raw.plots) != len(heads):
            raise RawError("%s: %d plot headers, spicelib read %d plots"
                           % (path, len(heads), len(raw.plots)))
        for p, (_, npts, cplx) in zip(raw.plots, heads):
            names = [n.lower() for n in p.get_trace_names()]
            if len(set(names)) != len(names):
                raise RawError("%s: duplicate vector names %s" % (path, names))
            if p.get_len() != npts:
                raise RawError("%s: plot %r holds %d points, its header says %d (point "
                               "count does not match)" % (path, p.get_plot_name(), p.get_len(),
                                                          npts))
            data = {}
            for name, trace in zip(names, p.get_trace_names()):
                w = np.asarray(p.get_trace(trace).get_wave(0))
                w = w.astype(complex if cplx else float)
                if w.size != npts:
                    raise RawError("%s: %s holds %d points, the header says %d (truncated)"
                                   % (path, name, w.size, npts))
                bad = ~np.isfinite(w)
                if bad.any():
                    raise RawError("%s: non-finite value (NaN/inf) in %s at point %d"
                                   % (path, name, int(np.argmax(bad))))
                data[name] = w.copy()
            flags = "complex" if cplx else "real"
            plots.append(Plot(str(p.get_raw_property("Title")) if "Title" in
                              p.get_raw_properties() else "", p.get_plot_name(), flags,
                              names, data))
    except RawError:
        raise
    except SpiceReadException as e:
        msg = str(e)
        if "Not enough data" in msg:
            msg = "truncated payload: " + msg
        raise RawError("%s: %s" % (path, msg)) from None
    except ValueError as e:
        raise RawError("%s: a value does not parse (%s)" % (path, e)) from None
    except (KeyError, IndexError, EOFError, UnicodeDecodeError) as e:
        raise RawError("%s: spicelib could not read it (%s: %s)"
                       % (path, type(e).__name__, str(e).lower())) from None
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
