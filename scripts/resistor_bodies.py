#!/usr/bin/env python3
"""Move the capacitance of metal resistor bodies in Magic's extraction onto the resistors' ends."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import NetlistError, joined_lines, sizes, value  # noqa: E402

METAL_RESISTOR = re.compile(r"^sky130_fd_pr__res_generic_m\d$")
DEVRES = re.compile(r'^device\s+devres\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+\d+\s+\d+\s+'
                    r'"([^"]+)"\s+\S+\s+\S+\s+"([^"]+)"\s+\S+\s+\S+\s+"([^"]+)"')
BODY = re.compile(r"^(\w+?)_(n?\d+)_(n?\d+)#$")
RESISTOR_NAME = re.compile(r"^R\d+$")


def resistors(lines):
    """Name, ends, model, w and l of every metal resistor line, in order."""
    found = []
    for line in lines:
        fields = line.split()
        if not fields or not RESISTOR_NAME.match(fields[0]):
            continue
        if len(fields) < 4 or not METAL_RESISTOR.match(fields[3]):
            if any(METAL_RESISTOR.match(field) for field in fields):
                raise NetlistError(f"garbled resistor line: {line!r}")
            continue
        params = sizes(fields[0], fields[4:])
        found.append((fields[0], fields[1], fields[2], fields[3], params["w"], params["l"]))
    return found


def coordinate(number):
    text = f"{number:.3f}".rstrip("0").rstrip(".")
    if text in ("", "-0"):
        text = "0"
    return text.replace("-", "n").replace(".", "_")


def body_name(magic_name, scale_um):
    """The name signoff gives Magic's body node, from its lower left corner in microns."""
    match = BODY.match(magic_name)
    if not match:
        raise NetlistError(f"resistor body {magic_name!r} is not named by its position")
    layer, x, y = match.groups()
    x, y = (int(text.replace("n", "-")) * scale_um for text in (x, y))
    return f"net_{coordinate(x)}_{coordinate(y)}_{layer}"


def bodies(ext_text, magic_lines, lines):
    """Each body node of the netlist with the two nets at its resistor's ends.

    Magic leaves the body of a res_generic_m4/m5 as a node of its own that only capacitors
    reach, and signoff's netlist does not say which resistor it belongs to. Only flat.ext
    names it, on the resistor's device line, so we read that file from the extraction's run
    folder and map Magic's net names to the netlist's through the resistor lines of flat.spice.
    """
    scale_um = None
    devres = []
    for line in ext_text.splitlines():
        fields = line.split()
        if fields[:1] == ["scale"]:
            if len(fields) != 4:
                raise NetlistError(f"garbled scale line: {line!r}")
            scale_um = float(fields[3]) * 1e-8
        elif fields[:2] == ["device", "devres"] and METAL_RESISTOR.match(fields[2]):
            match = DEVRES.match(line)
            if not match:
                raise NetlistError(f"garbled resistor in flat.ext: {line!r}")
            devres.append(match.groups())
    if scale_um is None:
        raise NetlistError("flat.ext has no scale line")

    # Magic's net names to the netlist's, from the resistor lines of both in the same order.
    # signoff renumbers the devices, so the lines are paired by position and must agree in
    # model and size.
    ours = resistors(lines)
    magic = resistors(magic_lines)
    if len(ours) != len(magic) or len(ours) != len(devres):
        raise NetlistError(f"{len(ours)} metal resistors in the netlist, {len(magic)} in flat.spice "
                           f"and {len(devres)} in flat.ext")
    names = {}
    for mine, theirs in zip(ours, magic):
        if mine[3:] != theirs[3:]:
            raise NetlistError(f"{mine[0]} differs in model or size from Magic's {theirs[0]}")
        for net, magic_net in zip(mine[1:3], theirs[1:3]):
            if names.setdefault(magic_net, net) != net:
                raise NetlistError(f"Magic's {magic_net} is both {names[magic_net]} and {net}")

    found = {}
    for model, _, _, body, first, second in devres:
        if first not in names or second not in names:
            raise NetlistError(f"the ends of body {body} are on no resistor line")
        found[body_name(body, scale_um)] = (names[first], names[second])
    for ends in found.values():
        if any(end in found for end in ends):
            raise NetlistError(f"a resistor ends on another resistor's body: {ends}")
    return found


def capacitor_only_nodes(lines):
    """Nodes that only capacitors (and signoff's 1e15 Ohm Rfloat) reach."""
    on_capacitors = set()
    connected = set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() == ".ends":
            continue
        if fields[0].lower() == ".subckt":
            connected.update(fields[2:])
        elif fields[0][:1] in "cC":
            on_capacitors.update(fields[1:3])
        elif not fields[0].startswith("Rfloat"):
            connected.update(field for field in fields[1:] if "=" not in field)
    return on_capacitors - connected


def split(text, ext_text, magic_text):
    """The netlist with every body capacitor split in halves onto its resistor's ends (a
    capacitor between two bodies in quarters), with the capacitance moved, kept and dropped.
    A capacitor between a body and its own resistor's end drops the half that lands on that
    end alone."""
    lines = joined_lines(text)
    ends = bodies(ext_text, joined_lines(magic_text), lines)
    present = {field for line in lines for field in line.split()[1:3]}
    for body in ends:
        if body not in present:
            raise NetlistError(f"resistor body {body} is not in the netlist")
    out = []
    before = after = dropped = 0.0
    for line in lines:
        fields = line.split()
        name = fields[0] if fields else ""
        if name.startswith("Rfloat") and len(fields) > 1 and fields[1] in ends:
            continue
        if not name[:1] in "cC" or not (set(fields[1:3]) & set(ends)):
            out.append(line)
            continue
        if len(fields) != 4:
            raise NetlistError(f"garbled capacitor on a resistor body: {line!r}")
        capacitance = value(fields[3])
        before += capacitance
        sides = [[(net, 1.0)] if net not in ends else [(end, 0.5) for end in ends[net]]
                 for net in fields[1:3]]
        count = 0
        for first, weight_first in sides[0]:
            for second, weight_second in sides[1]:
                part = capacitance * weight_first * weight_second
                if first == second:
                    dropped += part
                    continue
                out.append(f"{name}_{count} {first} {second} {part:.6e}")
                after += part
                count += 1
    floating = capacitor_only_nodes(out)
    if floating:
        raise NetlistError(f"nodes with capacitors alone are left: {' '.join(sorted(floating))}")
    return "\n".join(out) + "\n", len(ends), before, after, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path, help="netlist written by signoff extract")
    parser.add_argument("magic", type=Path, help="folder of the extraction's flat.ext and flat.spice")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    for path in (args.extracted, args.magic / "flat.ext", args.magic / "flat.spice"):
        if not path.is_file():
            sys.exit(f"missing: {path}")
    try:
        text, count, before, after, dropped = split(args.extracted.read_text(),
                                                   (args.magic / "flat.ext").read_text(),
                                                   (args.magic / "flat.spice").read_text())
    except NetlistError as error:
        sys.exit(f"{args.extracted}: {error}")
    args.out.write_text(text)
    print(f"{args.extracted}: {count} resistor bodies, {before * 1e15:.3f} fF moved to their ends "
          f"({after * 1e15:.3f} fF kept, {dropped * 1e15:.3f} fF between an end and itself), "
          f"written to {args.out}")


if __name__ == "__main__":
    main()
