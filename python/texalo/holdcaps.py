# ==============================================================================
# holdcaps.py  Hold capacitors of chaos_core found in a netlist
# ==============================================================================

from pathlib import Path

from texalo.records import DataError

HELD_NETS = ("hold1", "hold2", "vref_held")


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def hold_capacitors(text, subckt="chaos_core", nets=HELD_NETS):
    """Instance name of the one cap_cmim on each held net inside subckt.

    The schematic names them xc1 to xc3, the extracted core by number, and a
    bench's initial conditions must reach the node behind each one's series
    resistor.
    """
    inside = False
    found = {net: [] for net in nets}
    seen = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside, seen = True, True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x") or len(words) < 4:
            continue
        pins = [word for word in words[1:] if "=" not in word]
        if pins and pins[-1].lower() == "cap_cmim" and len(pins) == 3:
            plate = pins[0].lower()
            if plate in found:
                found[plate].append(head)
    if not seen:
        raise DataError(f"no subcircuit {subckt} in the netlist")
    for net, names in found.items():
        if len(names) != 1:
            raise DataError(f"{subckt}: {len(names)} cap_cmim on {net}, exactly 1 expected")
    return {net: names[0] for net, names in found.items()}


def latch_nodes(text, subckt="chaos_core"):
    """Paths of the slicer's latch nodes xn and yn below subckt.

    The schematic keeps the slicer as instance xslicer (xslicer.xn), while
    Magic flattens the drawn core (xslicer_xn).
    """
    inside = False
    instance = False
    pins = set()
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1] == subckt
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside:
            instance |= words[0] == "xslicer"
            pins.update(words[1:])
    flat = {"xslicer_xn", "xslicer_yn"} <= pins
    if instance == flat:
        raise DataError(f"{subckt}: slicer both as an instance and flattened" if flat
                        else f"{subckt}: slicer latch nodes not found")
    separator = "." if instance else "_"
    return {"LATCH_X": f"xslicer{separator}xn", "LATCH_Y": f"xslicer{separator}yn"}


def placeholders(path, subckt="chaos_core", latch=False):
    """Deck values CAP_HOLD1, CAP_HOLD2 and CAP_VREF_HELD read from a netlist
    file, with LATCH_X and LATCH_Y when latch is set."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read ({error})") from None
    values = {"CAP_" + net.upper(): name for net, name in hold_capacitors(text, subckt).items()}
    if latch:
        values.update(latch_nodes(text, subckt))
    return values
