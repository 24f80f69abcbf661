"""Model table, testbench output and the figures of the model bench."""

import math
import re
from pathlib import Path

from nesvo_measure import MeasurementError

BANDS = tuple(range(8))
TABLE_VTUNE = (0.3, 0.4, 0.5, 0.6, 0.9, 1.2)
CHECK_VTUNE = 0.75
INTERIOR_VTUNE = (0.4, 0.5, 0.6, 0.9)

# one count of the search: a window of 256 reference cycles, and the long window of eight times that
REFERENCE_HZ = 25e6
WINDOW_CYCLES = 256
SINGLE_COUNT_HZ = REFERENCE_HZ / WINDOW_CYCLES * 64
EIGHT_COUNT_HZ = SINGLE_COUNT_HZ / 8


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: not finite: {text!r}")
    return value


def _same_volts(first, second):
    return abs(first - second) < 1e-9


# table file

def format_table(vtune, t90_ns, bands, comment=""):
    """Text of a model table; bands maps each code to (amplitude in V, [GHz at each vtune])."""
    vtune = [float(volts) for volts in vtune]
    if not 2 <= len(vtune) <= 16:
        raise MeasurementError(f"{len(vtune)} tuning points, the model takes 2 to 16")
    if any(second <= first for first, second in zip(vtune, vtune[1:])):
        raise MeasurementError(f"tuning points must rise: {vtune}")
    if sorted(bands) != list(BANDS):
        raise MeasurementError(f"bands {sorted(bands)} given, need 0 to 7")
    t90_ns = _number(str(t90_ns), "t90_ns")
    if t90_ns <= 0.0:
        raise MeasurementError(f"t90_ns must be positive, got {t90_ns}")

    lines = [f"# {line}" for line in comment.splitlines()]
    lines.append("vtune " + " ".join(f"{volts:g}" for volts in vtune))
    lines.append(f"t90_ns {t90_ns:.4f}")
    for code in BANDS:
        amplitude, freqs = bands[code]
        if len(freqs) != len(vtune):
            raise MeasurementError(f"band {code} has {len(freqs)} frequencies for "
                                   f"{len(vtune)} tuning points")
        if amplitude < 0.0 or any(not freq > 0.0 for freq in freqs):
            raise MeasurementError(f"band {code}: negative amplitude or a frequency not above 0")
        lines.append(f"band {code} amp_v {amplitude:.4f} freq_ghz "
                     + " ".join(f"{freq:.7f}" for freq in freqs))
    return "\n".join(lines) + "\n"


def write_table(path, vtune, t90_ns, bands, comment=""):
    Path(path).write_text(format_table(vtune, t90_ns, bands, comment))


def parse_table(text, where="table"):
    vtune = None
    t90_ns = None
    bands = {}
    band_lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        place = f"{where}:{number}"
        if words[0] == "vtune":
            if vtune is not None:
                raise MeasurementError(f"{place}: second vtune line")
            vtune = [_number(word, place) for word in words[1:]]
        elif words[0] == "t90_ns":
            if t90_ns is not None or len(words) != 2:
                raise MeasurementError(f"{place}: t90_ns needs exactly one value, once")
            t90_ns = _number(words[1], place)
        elif words[0] == "band":
            band_lines.append((place, words))
        else:
            raise MeasurementError(f"{place}: unknown token {words[0]!r}")

    if vtune is None or t90_ns is None:
        raise MeasurementError(f"{where}: vtune or t90_ns line missing")
    if not 2 <= len(vtune) <= 16 or any(b <= a for a, b in zip(vtune, vtune[1:])):
        raise MeasurementError(f"{where}: tuning points must be 2 to 16, rising: {vtune}")

    for place, words in band_lines:
        if len(words) < 5 or words[2] != "amp_v" or words[4] != "freq_ghz":
            raise MeasurementError(f"{place}: a band line is 'band N amp_v A freq_ghz F...'")
        code = words[1]
        if code not in {str(band) for band in BANDS}:
            raise MeasurementError(f"{place}: band code {code!r} is not 0 to 7")
        if int(code) in bands:
            raise MeasurementError(f"{place}: band {code} given twice")
        freqs = [_number(word, place) for word in words[5:]]
        if len(freqs) != len(vtune):
            raise MeasurementError(f"{place}: {len(freqs)} frequencies for {len(vtune)} "
                                   "tuning points")
        bands[int(code)] = {"amp_v": _number(words[3], place), "freq_ghz": freqs}
    missing = [band for band in BANDS if band not in bands]
    if missing:
        raise MeasurementError(f"{where}: no line for band {missing}")
    return {"vtune": vtune, "t90_ns": t90_ns, "bands": bands}


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    return parse_table(text, str(path))


def table_frequency(table, band, volts):
    """Frequency in Hz of one table point."""
    for index, point in enumerate(table["vtune"]):
        if _same_volts(point, volts):
            return 1e9 * table["bands"][band]["freq_ghz"][index]
    raise MeasurementError(f"the table has no point at {volts} V")


def drop_point(table, volts):
    """The table without one tuning point, for a leave-one-out run of the model."""
    points = table["vtune"]
    dropped = [index for index, point in enumerate(points) if _same_volts(point, volts)]
    if not dropped:
        raise MeasurementError(f"the table has no point at {volts} V")
    if dropped[0] in (0, len(points) - 1):
        raise MeasurementError(f"{volts} V is an end point, not an interior one")
    keep = [index for index in range(len(points)) if index != dropped[0]]
    bands = {band: (entry["amp_v"], [entry["freq_ghz"][index] for index in keep])
             for band, entry in table["bands"].items()}
    return [points[index] for index in keep], table["t90_ns"], bands


def band_range(table, band):
    """Lowest and highest frequency in Hz that a band reaches over the table's tuning points."""
    freqs = table["bands"][band]["freq_ghz"]
    return 1e9 * min(freqs), 1e9 * max(freqs)


# testbench output

_POINT = re.compile(r"^tb point band=([0-7]) vtune=(\S+) (?:freq_hz=(\S+)|none)$")
_SEARCH = re.compile(r"^tb search target=(\d+) before=([0-7]) after=([0-7]|x) fault=([01x]) "
                     r"timeout=([01]) held=((?:\d+,){7}\d+)$")


def parse_testbench(text):
    """Readings of the model and the searches that the testbench printed.

    Lines that start with 'tb ' are the testbench's own and must parse; the run must end with
    'tb done'. Other lines (the simulator's own) are left alone.
    """
    points = {}
    searches = []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("tb "):
            continue
        if finished:
            raise MeasurementError(f"line {number}: output after 'tb done': {line!r}")
        if line == "tb done":
            finished = True
            continue
        match = _POINT.match(line)
        if match:
            band, volts, freq = match.groups()
            key = (int(band), round(_number(volts, f"line {number}"), 6))
            if key in points:
                raise MeasurementError(f"line {number}: band {band} at {volts} V read twice")
            points[key] = None if freq is None else _number(freq, f"line {number}")
            continue
        match = _SEARCH.match(line)
        if match:
            target, before, after, fault, timeout, held = match.groups()
            searches.append({
                "target": int(target),
                "before": int(before),
                "after": None if after == "x" else int(after),
                "fault": fault != "0",
                "timeout": timeout == "1",
                "held": [int(cycles) for cycles in held.split(",")],
            })
            continue
        raise MeasurementError(f"line {number}: unparsed testbench line {line!r}")
    if not finished:
        raise MeasurementError("the testbench did not finish ('tb done' missing)")
    return points, searches


def model_frequency(points, band, volts):
    key = (band, round(volts, 6))
    if key not in points:
        raise MeasurementError(f"no reading of the model at band {band}, {volts} V")
    if points[key] is None:
        raise MeasurementError(f"the model gave no clock at band {band}, {volts} V")
    return points[key]


# figures

def error_pct(value, reference):
    if not reference > 0.0:
        raise MeasurementError(f"reference frequency must be positive, got {reference}")
    return 100.0 * (value - reference) / reference


def worst_error(pairs):
    """Largest |error| over (label, model Hz, reference Hz) triples, as (percent, label)."""
    worst_case = None
    for label, value, reference in pairs:
        size = abs(error_pct(value, reference))
        if worst_case is None or size > worst_case[0]:
            worst_case = (size, label)
    if worst_case is None:
        raise MeasurementError("no points to compare")
    return worst_case


def target_codes(low=3.0e9, high=3.4e9, step=25e6):
    """Search targets as (Hz, code), the code being the count of VCO/64 edges in a long window."""
    count = int(round((high - low) / step))
    if count < 0 or not math.isclose(low + count * step, high, rel_tol=1e-9):
        raise MeasurementError(f"{low} to {high} Hz is not a whole number of {step} Hz steps")
    return [(low + index * step, int(round((low + index * step) / EIGHT_COUNT_HZ)))
            for index in range(count + 1)]


def nearest_band(centre, target_hz):
    """The band whose frequency at the check point is nearest the target; centre maps band to Hz."""
    if not centre:
        raise MeasurementError("no band frequencies given")
    return min(sorted(centre), key=lambda band: abs(centre[band] - target_hz))


def judge_search(search, target_hz, centre, table):
    """Reasons why one search missed, none when it did not.

    centre holds the model's frequency of every band at the check point. The chosen band may be
    farther from the target than the nearest band by one count of the comparison that chose
    between them: the long window's count when both were measured over it (held for at least
    eight short windows), otherwise a short window's count. The target must also lie in the
    chosen band's range over the table's tuning points.
    """
    if search["timeout"]:
        return ["the search did not end"]
    reasons = []
    if search["fault"]:
        reasons.append("fault")
    chosen = search["after"]
    if chosen is None:
        return reasons + ["no band chosen"]
    if chosen not in centre:
        return reasons + [f"band {chosen} gives no clock"]

    nearest = nearest_band(centre, target_hz)
    eight = 8 * WINDOW_CYCLES
    compared = {band for band, cycles in enumerate(search["held"]) if cycles >= eight}
    tolerance = EIGHT_COUNT_HZ if {chosen, nearest} <= compared else SINGLE_COUNT_HZ
    excess = abs(centre[chosen] - target_hz) - abs(centre[nearest] - target_hz)
    if excess > tolerance:
        reasons.append(f"band {nearest} is nearer by {excess / 1e6:.3f} MHz "
                       f"(one count is {tolerance / 1e6:.5g} MHz)")

    low, high = band_range(table, chosen)
    if not low <= target_hz <= high:
        reasons.append(f"outside band {chosen}'s range {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    return reasons


def search_misses(searches, targets, centre, table):
    """Count of missed targets and the reasons for each, target by target."""
    if len(searches) != len(targets):
        raise MeasurementError(f"{len(searches)} searches for {len(targets)} targets")
    verdicts = []
    for search, (target_hz, code) in zip(searches, targets):
        if search["target"] != code:
            raise MeasurementError(f"search for code {search['target']} where {code} was due")
        verdicts.append(judge_search(search, target_hz, centre, table))
    return sum(1 for reasons in verdicts if reasons), verdicts
