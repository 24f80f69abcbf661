#!/usr/bin/env python3
"""Figures of the stress bench: the largest voltage across any two terminals of any MOS in the core."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

ROOT = Path(__file__).resolve().parent.parent
SPICE = ["nesvo.spice", "nesvo_core.spice", "nesvo_pairs.spice", "nesvo_tank.spice",
         "nesvo_tail.spice"]
BENCH_NODES = ["vdd", "0", "vtune", "b2", "b1", "b0", "ib", "en", "ckp", "ckn"]
GROUPS = ("ports", "pairs", "tail", "tank", "bank")
RUNS = [(band, tuning) for band in (0, 7) for tuning in ("0.3", "1.2")]
WINDOW = 5e-9


def core_devices():
    # The core's nets as ngspice names them in the bench, through the top level's instance.
    cells = measure.read_subcircuits([ROOT / "spice" / name for name in SPICE])
    top_ports = dict(zip(cells["nesvo"][0], BENCH_NODES))
    found = [instance for instance in cells["nesvo"][1] if instance[2] == "nesvo_core"]
    if len(found) != 1:
        raise measure.MeasurementError(f"{len(found)} instances of nesvo_core in nesvo")
    name, nets, _ = found[0]
    ports = {port: top_ports.get(net, f"xdut.{net}")
             for port, net in zip(cells["nesvo_core"][0], nets)}
    devices = measure.mos_terminals(cells, "nesvo_core", f"xdut.{name}", ports)

    # the row is judged on the extracted core, whose inner nets have flat names
    return {device: tuple(measure.flat_node(node, f"xdut.{name}") for node in terminals)
            for device, terminals in devices.items()}


def read_run(run, band, tuning, nodes):
    voltages, time = {}, None
    for group in GROUPS:
        path = run / f"stress_{band}_{tuning}_{group}.dat"
        header = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
        wanted = [column for column in header[1:] if column.startswith("v(")]
        data = measure.read_wrdata(path, ["time"] + wanted)
        if time is not None and (data["time"].size != time.size
                                 or not (data["time"] == time).all()):
            raise measure.MeasurementError(f"{path} has another time grid")
        time = data["time"]
        for column in wanted:
            voltages[column[2:-1]] = data[column]
    missing = sorted(set(nodes) - set(voltages) - {"0"})
    if missing:
        raise measure.MeasurementError(f"run {band} at {tuning} V does not save {', '.join(missing)}")
    return time, voltages


run = measure.run_folder()
devices = core_devices()
nodes = {node for terminals in devices.values() for node in terminals}
worst = []
for band, tuning in RUNS:
    time, voltages = read_run(run, band, tuning, nodes)

    # steady oscillation only
    measure.oscillation(time, voltages["xdut.outp"] - voltages["xdut.outn"])
    keep = time >= time[-1] - WINDOW
    stress = measure.device_stress(time[keep], {node: wave[keep] for node, wave in voltages.items()},
                                   devices)
    label = f"band{band}_{tuning.replace('.', 'p')}"
    print(f"{label}_max_device_v = {stress['volts']:.4f}")
    print(f"{label}: {stress['device']}")
    worst.append((f"{stress['device']} in band {band} at {tuning} V", stress["volts"]))

device, volts = measure.worst(worst, "max")
print(f"max_device_v = {volts:.4f}")
print(f"max_device: {device}")
