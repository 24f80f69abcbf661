#!/usr/bin/env python3
"""Combine the parallel MOS fingers of Magic's extracted netlist into one instance each."""
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE[suffix] if suffix else number


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def sizes(name, fields):
    """The key=value parameters of one device line, which must hold w and l."""
    params = {}
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"{name}: parameter without a value: {field!r}")
        key, text = field.split("=", 1)
        params[key.lower()] = value(text)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
    return params


def parse_mos(fields):
    """Instance name, nets (d, g, s, b), model and parameters of one MOS line, or None."""
    if len(fields) < 6 or not fields[0][:1] in "xX" or not MOS.match(fields[5]):
        return None
    params = sizes(fields[0], fields[6:])
    for key in ("m", "mult"):
        if params.get(key, 1.0) != 1.0:
            raise NetlistError(f"{fields[0]}: already multiplied ({key}={params[key]:g})")
    return fields[0], fields[1:5], fields[5], params


def merge(text):
    """The merged netlist as text, with the counts of fingers and instances."""
    lines = []
    before = 0
    after = 0
    devices = {}
    in_subckt = False
    for line in joined_lines(text):
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            in_subckt = True
            devices = {}
        elif head == ".ends":
            in_subckt = False
            for device in devices.values():
                for item in JUNCTIONS:
                    device[item] /= device["m"]
            share_junctions(devices.values())
        mos = parse_mos(fields) if fields else None
        if mos is None:
            lines.append(line)
            continue
        if not in_subckt:
            raise NetlistError(f"{fields[0]}: device outside a subcircuit")
        before += 1
        name, (drain, gate, source, bulk), model, params = mos
        params = {key: item for key, item in params.items() if key not in ("m", "mult")}
        params.setdefault("nf", 1.0)
        for item in JUNCTIONS:
            params.setdefault(item, 0.0)
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (drain, gate, source, bulk, model, round(params["l"], 6), round(params["w"], 6),
               round(params["nf"]))
        if key in devices:
            devices[key]["m"] += 1
            for item in JUNCTIONS:
                devices[key][item] += params[item]
            continue
        after += 1
        device = {"name": name, "nets": (drain, gate, source, bulk), "model": model, **params, "m": 1}
        devices[key] = device
        lines.append(device)
    if in_subckt:
        raise NetlistError("subcircuit without .ends")
    if before == 0:
        raise NetlistError("no MOS devices found")
    # N alike fingers become one instance of the finger's own size with m = N and mult = N.
    # The kit's subcircuit has a fixed 50 Ohm body network per instance, which m copies N times
    # and nf would not, and it reads mult only in its mismatch terms, so that one draw scales
    # as N fingers. The junctions were averaged at .ends because m multiplies them again.
    text_lines = []
    for line in lines:
        if isinstance(line, dict):
            count = line["m"]
            sizes = f"w={line['w']:.6g} l={line['l']:.6g} nf={int(round(line['nf']))}"
            areas = " ".join(f"{item}={line[item]:.9g}" for item in JUNCTIONS)
            text_lines.append(f"{line['name']} {' '.join(line['nets'])} {line['model']} "
                              f"{sizes} m={count} mult={count} {areas}")
        else:
            text_lines.append(line)
    return "\n".join(text_lines) + "\n", before, after


def share_junctions(devices):
    """Even out the junctions of twins: merged devices alike in model, size, count, drain,
    source and bulk that differ only in their gate, such as the two varactor arrays on VTUNE.

    Magic puts a node's whole junction on one finger, so one twin gets it all and the other
    none. With the kit's body resistor network (rbodymod 1) that difference reaches the gates,
    and a common-mode step on the pair becomes a differential one.
    """
    groups = {}
    for device in devices:
        drain, _, source, bulk = device["nets"]
        key = (drain, source, bulk, device["model"], round(device["l"], 6), round(device["w"], 6),
               round(device["nf"]), device["m"])
        groups.setdefault(key, []).append(device)
    for twins in groups.values():
        if len(twins) < 2:
            continue
        for item in JUNCTIONS:
            share = sum(device[item] for device in twins) / len(twins)
            for device in twins:
                device[item] = share


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source = Path(argv[1])
    if not source.is_file():
        sys.exit(f"no extracted netlist at {source}")
    try:
        merged, before, after = merge(source.read_text())
    except NetlistError as error:
        sys.exit(f"{source}: {error}")
    Path(argv[2]).write_text(merged)
    print(f"{source}: {before} MOS fingers combined into {after} instances, written to {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
