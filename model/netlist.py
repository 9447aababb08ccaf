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


def renamed(lines, name):
    """LINES, which must hold exactly one instance line, with that instance's name replaced by
    NAME (a replica probed by @device[...] needs a name without brackets)."""
    if len(lines) != 1:
        raise NetlistError("%d instances where one is needed for %s" % (len(lines), name))
    return [name + " " + lines[0].split(None, 1)[1]]


def line_replicas(netlist_dir):
    """The line bench's replicas and unit counts (benches/line.sp; DR29), from the leaf
    netlists in NETLIST_DIR: rep_mirror_unit (pins a pg vdd, drain, gate and source: MPa's
    first unit), rep_mn6 (pins vref vss: MN6 whole, every stack of it) and the unit counts of
    MPa and MPb as .csparam lines."""
    loops = "%s/lasvor_loops.spice" % netlist_dir
    summ = "%s/lasvor_sum.spice" % netlist_dir
    unit = renamed(instance_lines(loops, r"XMPa\[0\]"), "xu")
    return "".join([
        "* The line bench's replicas and unit counts, generated from the leaf netlists by\n"
        "* `python3 -m model.netlist` (make netlist): do not edit.\n",
        replica("rep_mirror_unit", ["a", "pg", "vdd"], unit),
        replica("rep_mn6", ["vref", "vss"], instance_lines(summ, r"XMN6[TB]\[")),
        ".csparam n_mpa = %d\n" % count(loops, r"XMPa\["),
        ".csparam n_mpb = %d\n" % count(loops, r"XMPb\["),
    ])


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="Write the line bench's replicas from the leaf "
                                 "netlists (make netlist).")
    ap.add_argument("netlist_dir")
    ap.add_argument("-o", "--output", required=True)
    args = ap.parse_args()
    text = line_replicas(args.netlist_dir)
    with open(args.output, "w") as f:
        f.write(text)
