#!/usr/bin/env python3
"""Resistance of the core's drawn wiring, from the metal resistors of an extracted netlist, at tt and 27 C."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import NetlistError, joined_lines, sizes

# sheet resistance at tt and 27 C, Ohm per square
SHEET = {"sky130_fd_pr__res_generic_m4": 0.046, "sky130_fd_pr__res_generic_m5": 0.0275}

PORTS = ("outp", "outn")
STRAPS = {"vtune": ("xtank_vtune_p", "xtank_vtune_n"), "vmid": ("xtank_vmid_p", "xtank_vmid_n")}
TAIL = ("tail_mirror", "tail")


def read_resistors(text):
    """(net a, net b, ohms) of every metal resistor in the netlist."""
    resistors = []
    for line in joined_lines(text):
        fields = line.split()
        if not fields or fields[0][:1] not in "rR" or len(fields) < 4 or fields[3] not in SHEET:
            continue
        params = sizes(fields[0], fields[4:])
        for key in ("w", "l"):
            # Magic writes micrometres; a size in metres would read a million times too small
            if params[key] < 1e-3:
                raise NetlistError(f"{fields[0]}: {key} = {params[key]} is not in um")
        resistors.append((fields[1].lower(), fields[2].lower(), SHEET[fields[3]] * params["l"] / params["w"]))
    if not resistors:
        raise NetlistError("no metal resistors found")
    return resistors


def resistances_from(resistors, source):
    """Effective resistance from source to every net joined to it through the resistors."""
    reached = {source}
    grew = True
    while grew:
        grew = False
        for a, b, _ in resistors:
            if (a in reached) != (b in reached):
                reached |= {a, b}
                grew = True
    if len(reached) == 1:
        raise NetlistError(f"no metal resistor on {source}")
    others = sorted(reached - {source})
    index = {net: number for number, net in enumerate(others)}
    matrix = np.zeros((len(others), len(others)))
    for a, b, ohms in resistors:
        if a not in reached:
            continue
        conductance = 1.0 / ohms
        for net, other in ((a, b), (b, a)):
            if net in index:
                matrix[index[net], index[net]] += conductance
                if other in index:
                    matrix[index[net], index[other]] -= conductance
    inverse = np.linalg.inv(matrix)
    return {net: inverse[index[net], index[net]] for net in others}


def between(resistors, a, b):
    found = resistances_from(resistors, a)
    if b not in found:
        raise NetlistError(f"{b} is not joined to {a} through metal resistors")
    return found[b]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", help="extracted netlist; default $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sys.exit("no netlist given and SIGNOFF_NETLIST is not set")
    path = Path(netlist)
    if not path.is_file():
        sys.exit(f"no extracted netlist at {path}")
    try:
        resistors = read_resistors(path.read_text())
        buses = []
        for port in PORTS:
            found = resistances_from(resistors, port)
            farthest = max(found, key=found.get)
            print(f"{port}_farthest_ohm = {found[farthest]:.4f}")
            print(f"{port}_farthest_net: {farthest}")
            buses.append(found[farthest])
        straps = []
        for name, (a, b) in STRAPS.items():
            straps.append(between(resistors, a, b))
            print(f"{name}_strap_ohm = {straps[-1]:.4f}")
        print(f"tail_ohm = {between(resistors, *TAIL):.4f}")

        # worst of each kind, for the rows
        print(f"bus_ohm = {max(buses):.4f}")
        print(f"strap_ohm = {max(straps):.4f}")
    except NetlistError as error:
        sys.exit(f"{path}: {error}")


if __name__ == "__main__":
    main()
