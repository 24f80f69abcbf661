#!/usr/bin/env python3
"""Model bench: tabulates the VCO from this corner's transistors, then runs the band search on the model."""
import csv
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure
import nesvo_model_table as model_table
from nesvo_measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_CELLS = ("nesvo_ind", "nesvo_div2", "nesvo_bias", "nesvo_tankbias", "nesvo_buffer")
SOURCES = ("model/nesvo_model.sv", "rtl/nesvo_band_search.sv", "tb/nesvo_model_search_tb.sv")

STEPS = model_table.TABLE_VTUNE[:4] + (model_table.CHECK_VTUNE,) + model_table.TABLE_VTUNE[4:]

# VTUNE's node settles through its 1 kOhm with a time constant of about 2 ns (0.6 to 0.75 V,
# band 011 at tt: 67 % after 2 ns, 97 % after 8 ns). Each level is held for 12 ns and read over
# its last 2.5 ns, so the window opens 9.5 ns after the step with VTUNE within 3 mV of 0.75 V
# (about 1 MHz) and within 12 mV of 1.2 V after the larger last step. The varactor gates follow
# each step through their 18 kOhm bias resistors over about 100 ns, which no affordable step
# length removes. At tt that leaves the readings 0.16 % above runs started at 0.75 V, and 0.5 %
# above at 1.2 V, while the table and the check point carry the lag alike.
STEP_NS = 12.0
EDGE_NS = 0.1
WINDOW_NS = 2.5

STARTUP_BAND = 7
STARTUP_VTUNE = 1.2
STARTUP_NS = 30.0
KICK_NS = 2.0

NGSPICE_JOBS = 2
NGSPICE_TIMEOUT_S = 3600
ICARUS_TIMEOUT_S = 600

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


# decks

def fixture(stepped):
    """The bench fixture, with VTUNE's source made a staircase when stepped."""
    text = (ROOT / "benches" / "fixture.sp").read_text()
    constant = "vtn vtn 0 {vtune_v}"
    if [line.strip() for line in text.splitlines()].count(constant) != 1:
        raise MeasurementError(f"benches/fixture.sp has no single line '{constant}'")
    if not stepped:
        return text
    corners = []
    for index, volts in enumerate(STEPS):
        start = index * STEP_NS
        if index:
            corners.append(f"{start + EDGE_NS:g}n {volts:g}")
        corners.append(f"{start + STEP_NS:g}n {volts:g}")
    staircase = f"vtn vtn 0 pwl(0 {STEPS[0]:g} " + " ".join(corners) + ")"
    return "\n".join(staircase if line.strip() == constant else line
                     for line in text.splitlines()) + "\n"


def deck(title, header, netlist, stepped, stimulus, control):
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in SCHEMATIC_CELLS]
    includes.append(f".include {ROOT / 'spice' / 'nesvo.spice'}")
    return "\n".join([f"* {title}", *includes, fixture(stepped), stimulus,
                      ".control", "set wr_singlescale", "set wr_vecnames", control,
                      ".endc", ".end", ""])


def band_deck(code, header, netlist):
    stimulus = f"""
.param band={code} vtune_v={STEPS[0]:g}
vdd vdd 0 {{vdd}}
ven ens 0 {{vdd}}

* 0.5 pC differential kick, as in the tune bench, so the run starts near its final amplitude
ikick xdut.outn xdut.outp pulse(0 5m 100p 10p 10p 90p 1)

.ic v(xdiv.qm)={{vdd}} v(xdiv.qmb)={{vdd-0.4}}
"""
    end = len(STEPS) * STEP_NS
    control = f"""save xdut.outp xdut.outn vtune
tran 2p {end:g}n 0 2p
wrdata band_{code}.dat v(xdut.outp) v(xdut.outn) v(vtune)"""
    title = f"NESVO model bench: band {code}, VTUNE stepped through " + \
            ", ".join(f"{volts:g}" for volts in STEPS) + " V"
    return deck(title, header, netlist, True, stimulus, control)


def startup_deck(header, netlist):
    stimulus = f"""
.param band={STARTUP_BAND} vtune_v={STARTUP_VTUNE:g}
vdd vdd 0 {{vdd}}
ven ens 0 pwl(0 0 100p {{vdd}})

* 1 fC differential kick after enable
ikick xdut.outn xdut.outp pulse(0 10u {KICK_NS:g}n 10p 10p 90p 1)

.ic v(xdiv.qm)={{vdd}} v(xdiv.qmb)={{vdd-0.4}}
"""
    control = f"""save xdut.outp xdut.outn
tran 2p {STARTUP_NS:g}n 0 2p
wrdata startup.dat v(xdut.outp) v(xdut.outn)"""
    title = f"NESVO model bench: start-up from enable, band {STARTUP_BAND} at {STARTUP_VTUNE:g} V"
    return deck(title, header, netlist, False, stimulus, control)


# ngspice

def run_ngspice(folder, name):
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"ngspice {name} ran past {NGSPICE_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise MeasurementError(f"ngspice {name} exited with {result.returncode}, see {log}")

    # ngspice goes on after a failed save or wrdata, so its errors are read from the log
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith(("error", "fatal"))]
    if errors:
        raise MeasurementError(f"ngspice {name}: {errors[0].strip()} (see {log})")


def read_run(path, names, end_ns):
    data = measure.read_wrdata(path, names)
    if data["time"][-1] < 1e-9 * end_ns * (1 - 1e-6):
        raise MeasurementError(f"{path} stops at {data['time'][-1]:.4g} s, "
                               f"before the end of the run")
    return data


def simulate(folder, header, netlist):
    (folder / ".spiceinit").write_text(SPICEINIT)
    names = [f"band_{code}" for code in model_table.BANDS] + ["startup"]
    for code in model_table.BANDS:
        (folder / f"band_{code}.sp").write_text(band_deck(code, header, netlist))
    (folder / "startup.sp").write_text(startup_deck(header, netlist))

    # The start-up run goes first so that it overlaps the band runs.
    order = names[-1:] + names[:-1]
    with ThreadPoolExecutor(max_workers=NGSPICE_JOBS) as pool:
        for job in [pool.submit(run_ngspice, folder, name) for name in order]:
            job.result()


# transistor figures

def band_readings(folder, code):
    """Frequency in Hz, amplitude and mean VTUNE at each level of one band's staircase."""
    names = ["time", "v(xdut.outp)", "v(xdut.outn)", "v(vtune)"]
    data = read_run(folder / f"band_{code}.dat", names, len(STEPS) * STEP_NS)
    t = data["time"]
    vdiff = data["v(xdut.outp)"] - data["v(xdut.outn)"]
    readings = {}
    for index, volts in enumerate(STEPS):
        end = 1e-9 * (index + 1) * STEP_NS
        keep = (t >= end - 2e-9 * WINDOW_NS) & (t <= end)
        try:
            result = measure.oscillation(t[keep], vdiff[keep], window=1e-9 * WINDOW_NS)
        except MeasurementError as error:
            raise type(error)(f"band {code} at {volts:g} V: {error}") from None
        first, last = measure.whole_cycles(t[keep], vdiff[keep], 1e-9 * WINDOW_NS)
        settled = measure.mean_over(t, data["v(vtune)"], first, last)
        readings[volts] = {"freq_hz": result["freq_hz"], "amplitude": result["amplitude"],
                           "vtune": settled}
    return readings


def startup_t90_ns(folder):
    names = ["time", "v(xdut.outp)", "v(xdut.outn)"]
    data = read_run(folder / "startup.dat", names, STARTUP_NS)
    vdiff = data["v(xdut.outp)"] - data["v(xdut.outn)"]
    return 1e9 * measure.t90(data["time"], vdiff, t_start=0.0)


# Icarus

def compile_testbench(folder):
    missing = [name for name in SOURCES if not (ROOT / name).is_file()]
    if missing:
        raise MeasurementError(f"missing source {', '.join(missing)}")
    binary = folder / "model_search.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                            + [str(ROOT / name) for name in SOURCES],
                            capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog exited with {result.returncode}: "
                               f"{(result.stdout + result.stderr).strip()[:2000]}")
    return binary


def run_testbench(folder, binary, table_path, plan, name):
    plan_path = folder / f"{name}_plan.txt"
    plan_path.write_text("".join(line + "\n" for line in plan))
    try:
        result = subprocess.run(["vvp", "-n", str(binary), f"+nesvo_table={table_path}",
                                 f"+model_plan={plan_path}"], cwd=folder, capture_output=True,
                                text=True, timeout=ICARUS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"vvp {name} ran past {ICARUS_TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise MeasurementError(f"vvp {name} exited with {result.returncode}: "
                               f"{output.strip()[-2000:]}")
    for line in output.splitlines():
        if line.lstrip().upper().startswith(("FATAL", "ERROR")):
            raise MeasurementError(f"vvp {name}: {line.strip()}")
    return model_table.parse_testbench(output)


def netlist_source(netlist):
    for line in Path(netlist).read_text().splitlines()[:5]:
        if line.startswith("*") and "nesvo_core" in line:
            return line.lstrip("* ").strip()
    return Path(netlist).name


def point_plan(volts_list):
    return [f"point {code} {volts:g}" for code in model_table.BANDS for volts in volts_list]


# bench

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    began = time.monotonic()

    # transistors
    simulate(folder, header, netlist)
    spice_seconds = time.monotonic() - began
    transistor = {code: band_readings(folder, code) for code in model_table.BANDS}
    t90_ns = startup_t90_ns(folder)
    for code in model_table.BANDS:
        print(f"band {code}: " + ", ".join(
            f"{volts:g} V {reading['freq_hz'] / 1e9:.5f} GHz"
            for volts, reading in transistor[code].items())
              + f"; {transistor[code][model_table.CHECK_VTUNE]['amplitude']:.3f} V at "
                f"{model_table.CHECK_VTUNE:g} V")
    lag = max(((abs(reading["vtune"] - volts), code, volts)
               for code in model_table.BANDS for volts, reading in transistor[code].items()))
    print(f"VTUNE over the reading windows: worst {1e3 * lag[0]:.2f} mV from its level "
          f"(band {lag[1]} at {lag[2]:g} V)")
    print(f"start-up: 90 % of the final amplitude {t90_ns:.3f} ns after enable "
          f"(band {STARTUP_BAND} at {STARTUP_VTUNE:g} V)")

    # table
    bands = {code: (transistor[code][model_table.CHECK_VTUNE]["amplitude"],
                    [transistor[code][volts]["freq_hz"] / 1e9
                     for volts in model_table.TABLE_VTUNE])
             for code in model_table.BANDS}
    table_path = folder / "nesvo_table.txt"
    model_table.write_table(
        table_path, model_table.TABLE_VTUNE, t90_ns, bands,
        f"NESVO at {corner}, {os.environ.get('SIGNOFF_VDD', '?')} V, "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C, from the model bench's transistor runs "
        f"({netlist_source(netlist)}).\n"
        f"Amplitude is each band's at {model_table.CHECK_VTUNE:g} V; t90 is band "
        f"{STARTUP_BAND} at {STARTUP_VTUNE:g} V.")
    table = model_table.read_table(table_path)

    # model and search
    icarus_began = time.monotonic()
    binary = compile_testbench(folder)
    targets = model_table.target_codes()
    plan = point_plan(model_table.TABLE_VTUNE + (model_table.CHECK_VTUNE,))
    plan += [f"search {code}" for _, code in targets]
    points, searches = run_testbench(folder, binary, table_path, plan, "model_search")

    centre = {code: model_table.model_frequency(points, code, model_table.CHECK_VTUNE)
              for code in model_table.BANDS}
    freq_error = model_table.worst_error(
        (code, centre[code], transistor[code][model_table.CHECK_VTUNE]["freq_hz"])
        for code in model_table.BANDS)
    table_error = model_table.worst_error(
        ((code, volts), model_table.model_frequency(points, code, volts),
         model_table.table_frequency(table, code, volts))
        for code in model_table.BANDS for volts in model_table.TABLE_VTUNE)

    # leave one out
    loo_pairs = []
    for volts in model_table.INTERIOR_VTUNE:
        reduced = folder / f"nesvo_table_without_{volts:g}.txt"
        model_table.write_table(reduced, *model_table.drop_point(table, volts),
                                f"model table less its {volts:g} V point")
        loo_points, _ = run_testbench(folder, binary, reduced, point_plan([volts]),
                                      f"loo_{volts:g}")
        loo_pairs += [((code, volts), model_table.model_frequency(loo_points, code, volts),
                       transistor[code][volts]["freq_hz"]) for code in model_table.BANDS]
    loo_error = model_table.worst_error(loo_pairs)
    left_out = {key: model_table.error_pct(modelled, real) for key, modelled, real in loo_pairs}
    left_out.update({(code, model_table.CHECK_VTUNE):
                     model_table.error_pct(centre[code],
                                           transistor[code][model_table.CHECK_VTUNE]["freq_hz"])
                     for code in model_table.BANDS})
    icarus_seconds = time.monotonic() - icarus_began

    # searches
    misses, verdicts = model_table.search_misses(searches, targets, centre, table)
    for search, (target_hz, code), reasons in zip(searches, targets, verdicts):
        before, after = search["before"], search["after"]
        line = f"target {target_hz / 1e9:.3f} GHz (code {code}): band {before} -> {after}"
        if after in centre:
            line += (f", error {(centre[before] - target_hz) / 1e6:+.2f} -> "
                     f"{(centre[after] - target_hz) / 1e6:+.2f} MHz")
        line += ", fault" if search["fault"] else ", no fault"
        print(line + ("; miss: " + "; ".join(reasons) if reasons else ""))

    # points for the datasheet
    with open(folder / "model_points.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["band", "vtune", "transistor_ghz", "model_ghz", "error_pct",
                         "left_out_error_pct"])
        for code in model_table.BANDS:
            for volts in sorted(transistor[code]):
                real = transistor[code][volts]["freq_hz"]
                modelled = model_table.model_frequency(points, code, volts)
                error = round(model_table.error_pct(modelled, real), 4) + 0.0
                # the model's error at a point that its table does not hold; none at the ends
                unseen = left_out.get((code, volts))
                writer.writerow([code, f"{volts:g}", f"{real / 1e9:.6f}",
                                 f"{modelled / 1e9:.6f}", f"{error:.4f}",
                                 "" if unseen is None else f"{round(unseen, 4) + 0.0:.4f}"])

    print(f"worst band at {model_table.CHECK_VTUNE:g} V: {freq_error[1]}; worst leave-one-out "
          f"point: band {loo_error[1][0]} at {loo_error[1][1]:g} V")
    print(f"ngspice {spice_seconds:.0f} s, Icarus {icarus_seconds:.0f} s, "
          f"bench {time.monotonic() - began:.0f} s")
    print(f"freq_error_pct = {freq_error[0]:.4f}")
    print(f"search_misses = {misses}")
    print(f"table_error_pct = {table_error[0]:.6f}")
    print(f"loo_error_pct = {loo_error[0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
