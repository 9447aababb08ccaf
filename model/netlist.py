"""Device replicas read from the project's leaf netlists (build/netlist/, make netlist).

A replica is a subcircuit of the very instance lines of a block, so a slip in a finger count,
a flavour or a size moves the replica as it moves the circuit.
"""

import re


class NetlistError(ValueError):
    """A leaf netlist lacks the instances a replica needs."""


def instance_lines(path, pattern):
    """The instance lines of PATH (continuations joined) whose name matches PATTERN
    (a regular expression, case-sensitive, anchored at the start of the name)."""
    with open(path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    rx = re.compile(pattern)
    hits = [ln.strip() for ln in text.splitlines()
            if ln.strip() and not ln.lstrip().startswith(("*", "."))
            and rx.match(ln.split()[0])]
    if not hits:
        raise NetlistError("%s: no instance matches %r" % (path, pattern))
    return hits


def replica(name, pins, lines):
    """A subcircuit NAME with PINS around the instance LINES (their nodes keep their names)."""
    return "\n".join([".subckt %s %s" % (name, " ".join(pins))] + list(lines)
                     + [".ends %s" % name]) + "\n"


def count(path, pattern):
    """How many instances of PATH match PATTERN."""
    return len(instance_lines(path, pattern))
