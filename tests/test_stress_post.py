"""Tests of scripts/post_stress.py on files laid out as the stress bench writes them."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import nesvo_measure as nm  # noqa: E402

RUNS = [(band, tuning) for band in (0, 7) for tuning in ("0.3", "1.2")]
GROUPS = {"ports": lambda node: not node.startswith("xdut.xcore."),
          "pairs": lambda node: node.startswith("xdut.xcore.xpairs_"),
          "tail": lambda node: node.startswith(("xdut.xcore.xtail_", "xdut.xcore.tail_")),
          "tank": lambda node: node.startswith("xdut.xcore.xtank_") and "_xu" not in node,
          "bank": lambda node: node.startswith("xdut.xcore.xtank_xu")}


def core_nodes():
    spice = ROOT / "spice"
    cells = nm.read_subcircuits([spice / name for name in (
        "nesvo.spice", "nesvo_core.spice", "nesvo_pairs.spice", "nesvo_tank.spice",
        "nesvo_tail.spice")])
    top = dict(zip(cells["nesvo"][0], ["vdd", "0", "vtune", "b2", "b1", "b0", "ib", "en", "ckp", "ckn"]))
    name, nets, _ = [instance for instance in cells["nesvo"][1] if instance[2] == "nesvo_core"][0]
    ports = {port: top.get(net, f"xdut.{net}") for port, net in zip(cells["nesvo_core"][0], nets)}
    devices = nm.mos_terminals(cells, "nesvo_core", f"xdut.{name}", ports)
    devices = {device: tuple(nm.flat_node(node, f"xdut.{name}") for node in terminals)
               for device, terminals in devices.items()}
    # the ports file also carries the coil ports, which the post script reads for the oscillation
    nodes = {node for terminals in devices.values() for node in terminals} | {"xdut.outp", "xdut.outn"}
    return devices, sorted(nodes - {"0"})


def write_runs(folder, peak_node=None, peak=0.0, leave_out=None):
    # every node at 0.9 V, the tank running at 3.2 GHz, and one node pushed to a known peak
    t = np.linspace(0.0, 10e-9, 5001)
    swing = 0.5 * np.sin(2 * np.pi * 3.2e9 * t)
    _, nodes = core_nodes()
    waves = {node: np.full(t.size, 0.9) for node in nodes}
    waves["xdut.outp"] = 1.5 + swing
    waves["xdut.outn"] = 1.5 - swing
    # the M3/M4 drains sit at the far ends of the tank buses
    waves["xdut.xcore.xpairs_outp_m3"] = waves["xdut.outp"]
    waves["xdut.xcore.xpairs_outn_m3"] = waves["xdut.outn"]
    if peak_node:
        waves[peak_node] = 0.9 + (peak - 0.9) * np.clip(np.sin(2 * np.pi * 0.5e9 * t), 0, None)
    for band, tuning in RUNS:
        for group, member in GROUPS.items():
            chosen = [node for node in nodes if member(node) and node != leave_out]
            header = " ".join(f"{name:<24}" for name in ["time"] + [f"v({node})" for node in chosen])
            table = np.column_stack([t] + [waves[node] for node in chosen])
            body = "\n".join(" ".join(f"{value: .10e}" for value in row) for row in table)
            (folder / f"stress_{band}_{tuning}_{group}.dat").write_text(f" {header}\n{body}\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "post_stress.py")],
                            capture_output=True, text=True, cwd=ROOT, env=environment, timeout=120)
    figures = nm.printed_figures(result.stdout)
    return result.returncode, figures, result.stdout + result.stderr


def test_stress_finds_the_tank_swing(tmp_path):
    # OUTP peaks at 2.0 V against 0.9 V on every other node; no MOS of the core has its
    # terminals between OUTP and VSS
    write_runs(tmp_path)
    code, figures, output = run_post(tmp_path)
    assert code == 0, output
    assert figures["max_device_v"] == pytest.approx(1.1, abs=2e-3)


def test_stress_names_the_device_of_a_pushed_node(tmp_path):
    write_runs(tmp_path, peak_node="xdut.xcore.xtank_xu2c_np", peak=2.6)
    code, figures, output = run_post(tmp_path)
    assert code == 0, output
    assert figures["max_device_v"] == pytest.approx(2.6, abs=2e-3)
    assert "max_device: xdut.xcore.xtank.xu2c.xsw" in output


def test_stress_fails_on_a_node_left_out(tmp_path):
    write_runs(tmp_path, leave_out="xdut.xcore.xtank_bias1")
    code, figures, output = run_post(tmp_path)
    assert code != 0 and "max_device_v" not in figures
    assert "bias1" in output


def test_stress_fails_without_a_run(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "stress_7_1.2_tail.dat").unlink()
    code, figures, _ = run_post(tmp_path)
    assert code != 0 and "max_device_v" not in figures


def test_flat_node_names_inner_nets_as_the_extraction_does():
    assert nm.flat_node("xdut.xcore.xtank.xu0.np", "xdut.xcore") == "xdut.xcore.xtank_xu0_np"
    assert nm.flat_node("xdut.xcore.xpairs.gp", "xdut.xcore") == "xdut.xcore.xpairs_gp"
    assert nm.flat_node("xdut.outp", "xdut.xcore") == "xdut.outp"
    with pytest.raises(nm.MeasurementError):
        nm.flat_node("xdut.xcore.", "xdut.xcore")
