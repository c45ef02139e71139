# ==============================================================================
# junctions.py  M3 p-well junctions added to a chaos_core netlist
# ==============================================================================

from pathlib import Path

from texalo.holdcaps import logical_lines
from texalo.records import DataError

# Each map cell's M3 sits in an isolated p-well that is the cell's output,
# inside an NWell ring on the cell's vdd. Magic does not extract the junction
# and the LVS schematic has no device for it, so the benches add the kit's
# isolbox to every netlist. The isolbox takes the box outside a 1.05 um ring;
# the drawn ring is 1.4 um wide, so 4.8 by 8.6 um gives the drawn p-well's
# area and perimeter (2.7 by 6.5 um).
ISOLBOX = "isolbox w=4.8u l=8.6u"

# output net, ring net: the dummy map has its supplies at vss
JUNCTIONS = (("out1", "vdd"), ("out2", "vdd"), ("dummy_out", "vss"))


def with_junctions(text, subckt="chaos_core", junctions=JUNCTIONS):
    """Netlist text with one isolbox per map output before subckt's .ends."""
    lines = text.splitlines()
    inside = False
    start = end = None
    nets = set()
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1] == subckt
            if inside:
                nets.update(words[2:])
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside:
            if "isolbox" in words:
                raise DataError(f"{subckt}: already has an isolbox")
            nets.update(word for word in words[1:] if "=" not in word)

    for index, line in enumerate(lines):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subckt:
            start = index
        elif start is not None and end is None and words[0] == ".ends":
            end = index
    if start is None or end is None:
        raise DataError(f"no subcircuit {subckt} in the netlist")
    wanted = [net for pair in junctions for net in pair] + ["vss"]
    missing = sorted({net for net in wanted if net not in nets})
    if missing:
        raise DataError(f"{subckt}: no net {', '.join(missing)} for an M3 junction")

    added = [f"xjunction_{net} {net} {ring} vss {ISOLBOX}" for net, ring in junctions]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def netlist_with_junctions(path, folder, subckt="chaos_core"):
    """Copy of the netlist file in folder with the junctions added; its path."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read ({error})") from None
    copy = Path(folder) / "cells_junctions.spice"
    copy.write_text(with_junctions(text, subckt))
    return copy
