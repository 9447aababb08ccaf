"""PG's capacitance to ground in the top cell's extraction, against its budget.

    python3 layout/pg_cap.py build/extracted/lasvor.spice build/layout/lasvor.gds

Reads the flat netlist that `signoff extract signoff/lasvor_layout.toml lasvor` writes, sums
every wiring capacitor between the gate line pg (or one of its pieces, pg__*, where resistance
is extracted) and ground (vss, 0 or gnd), and prints it against the 50 fF budget of PG to
ground (LASVOR architecture, section 5; LASVOR design review, second round, DR21). It also prints the top
cell's area against the published design's 0.012 mm2, from the GDS's bounding box. It exits
non-zero when a file, the top cell or the net pg is missing, and when the budget is exceeded.
"""

import re
import sys
from pathlib import Path

BUDGET_FF = 50.0
PUBLISHED_MM2 = 0.012
GROUND = {"vss", "0", "gnd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnua]?)F?", text, re.I)
    if not match:
        raise ValueError(f"cannot read the capacitance {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def is_pg(node):
    return node.lower() == "pg" or node.lower().startswith("pg__")


def pg_to_ground(netlist):
    """(fF between pg and ground, whether pg appears at all)."""
    total, seen = 0.0, False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if any(is_pg(word) for word in words[1:]):
            seen = True
        if words[0][0] in "Cc" and len(words) >= 4:
            a, b = words[1].lower(), words[2].lower()
            if (is_pg(a) and b in GROUND) or (is_pg(b) and a in GROUND):
                total += farads(words[3])
    return total * 1e15, seen


def area_mm2(gds):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    tops = [cell for cell in layout.top_cells() if cell.name == "lasvor"]
    if not tops:
        raise SystemExit(f"{gds} has no top cell lasvor")
    box = tops[0].dbbox()
    return box.width() * box.height() / 1e6


def main(argv):
    netlist = Path(argv[1] if len(argv) > 1 else "build/extracted/lasvor.spice")
    gds = Path(argv[2] if len(argv) > 2 else "build/layout/lasvor.gds")
    for path in (netlist, gds):
        if not path.is_file():
            print(f"missing: {path} (run make layout and signoff extract signoff/lasvor_layout.toml lasvor)")
            return 2
    ff, seen = pg_to_ground(netlist)
    if not seen:
        print(f"the net pg is not in {netlist}")
        return 2
    mm2 = area_mm2(gds)
    print(f"pg_cap_ff = {ff:.2f}  (budget {BUDGET_FF:g} fF to ground: {'met' if ff <= BUDGET_FF else 'MISSED'})")
    print(f"area_mm2 = {mm2:.5f}  (published design: {PUBLISHED_MM2} mm2, {100 * (mm2 / PUBLISHED_MM2 - 1):+.1f}%)")
    return 0 if ff <= BUDGET_FF else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
