import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_measure as tdc

KINDS = ("early", "late", "cal1", "cal2", "targets", "edge", "margin", "settings")
BRACKET_LIMIT_PS = 5.0


def lean_bits(volts, vdd, name):
    """Logic levels of a code. Only the one or two samplers at the code's edge may still be
    resolving when it is read, and those are taken by the side they lean to."""
    bits = [1 if value > vdd / 2 else 0 for value in volts]
    undecided = [k for k, value in enumerate(volts) if 0.2 * vdd <= value <= 0.8 * vdd]
    ones = sum(bits)
    for k in undecided:
        if k not in (ones - 1, ones):
            raise tdc.MeasureError(f"{name} q{k} is undecided at {volts[k]:.3f} V away from the code's edge")
    return bits, len(undecided)


# RECORDS

def read_runs(path, kinds=KINDS):
    """Lines of 'vdd VOLTS', then one a run: kind, lead in ps, STROBE's peak, its rise in ps and one output a tap.

    The calibration bench adds 'settings RELTOL MAXSTEP', one line 'targets LATE EARLY
    PREDICTED_EARLY_PS PREDICTED_LATE_PS' naming the samplers bisected at the two ends of the window
    and the hit leads at which the search expected them to flip, for each CAL run 'edge KIND CODE PS PS',
    the half-supply crossings of the taps just before and at its code (-1 where none), and for each
    opening run 'margin KIND FIRST LOW_PS HIGH_PS', the bounds that its first unpassed sampler and
    the last passed one put on the sampler margin.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise tdc.MeasureError(f"cannot read {path}: {error}")
    if not lines or len(lines[0]) != 2 or lines[0][0] != "vdd":
        raise tdc.MeasureError(f"{path} does not start with the supply")
    try:
        vdd = float(lines[0][1])
    except ValueError:
        raise tdc.MeasureError(f"{path} gives a supply that is not a number")
    runs = []
    for number, fields in enumerate(lines[1:], start=2):
        name = f"{path} line {number}"
        if fields[0] not in kinds:
            raise tdc.MeasureError(f"{name} is not a run")
        if fields[0] in LINE_READERS:
            runs.append(LINE_READERS[fields[0]](fields, name))
            continue
        if len(fields) != 4 + tdc.TAPS:
            raise tdc.MeasureError(f"{name} is not a run")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise tdc.MeasureError(f"{name} holds a field that is not a number")
        if values[1] < 0.8 * vdd or values[2] <= 0:
            raise tdc.MeasureError(f"{name}: the run took no full strobe")
        bits, undecided = lean_bits(values[3:], vdd, name)
        taps, bubbles = tdc.thermometer(bits)
        runs.append({"kind": fields[0], "lead_ps": values[0], "strobe_ps": values[2], "bits": bits,
                     "taps": taps, "bubbles": bubbles, "undecided": undecided})
    return runs


def numbers(fields, count, name):
    if len(fields) != count + 1:
        raise tdc.MeasureError(f"{name} is not a '{fields[0]}' line of {count} numbers")
    try:
        return [float(field) for field in fields[1:]]
    except ValueError:
        raise tdc.MeasureError(f"{name} holds a field that is not a number")


def read_targets(fields, name):
    late, early, predicted_ps, predicted_late_ps = numbers(fields, 4, name)
    if late != int(late) or early != int(early) or not 0 <= late < early < tdc.TAPS:
        raise tdc.MeasureError(f"{name}: the samplers {fields[1]} and {fields[2]} are not two taps in order")
    if (early - late) % 8:
        raise tdc.MeasureError(f"{name}: samplers {int(late)} and {int(early)} sit at different places of their slices")
    return {"kind": "targets", "late": int(late), "early": int(early), "predicted_ps": predicted_ps,
            "predicted_late_ps": predicted_late_ps}


def read_edge(fields, name):
    if len(fields) != 5 or fields[1] not in ("cal1", "cal2"):
        raise tdc.MeasureError(f"{name} is not the edge of a CAL run")
    code, before_ps, after_ps = numbers(fields[1:], 3, name)
    if code != int(code) or not 0 < code < tdc.TAPS:
        raise tdc.MeasureError(f"{name}: {fields[2]} is not a code inside the line")
    return {"kind": "edge", "run": fields[1], "code": int(code), "before_ps": before_ps, "after_ps": after_ps}


def read_settings(fields, name):
    reltol, step = numbers(fields, 2, name)
    if not 0 < reltol < 0.01 or not 0 < step < 1e-9:
        raise tdc.MeasureError(f"{name}: {fields[1]} and {fields[2]} are not a reltol and a maximum step")
    return {"kind": "settings", "reltol": reltol, "step_ps": step * 1e12}


def read_margin(fields, name):
    if len(fields) != 5 or fields[1] not in ("cal1", "cal2", "late", "early"):
        raise tdc.MeasureError(f"{name} is not the margin bounds of an opening run")
    first, low_ps, high_ps = numbers(fields[1:], 3, name)
    if first != int(first) or not 2 <= first < tdc.TAPS:
        raise tdc.MeasureError(f"{name}: {fields[2]} is not a first unpassed sampler inside the line")
    if not low_ps < high_ps:
        raise tdc.MeasureError(f"{name}: the last passed sampler's margin is not above the first unpassed one's")
    return {"kind": "margin", "run": fields[1], "first": int(first), "low_ps": low_ps, "high_ps": high_ps}


LINE_READERS = {"targets": read_targets, "edge": read_edge, "margin": read_margin, "settings": read_settings}


def only(runs, kind):
    found = [run for run in runs if run["kind"] == kind]
    if len(found) != 1:
        raise tdc.MeasureError(f"the record holds {len(found)} '{kind}' lines, not one")
    return found[0]


# SWEPT EDGE

def boundary(runs, target=None):
    """Lead at which sampler target flips, its index and the bracket. Without a target, the
    sampler that the first run leaves unpassed."""
    if not runs:
        raise tdc.MeasureError("an end of the window has no runs")
    if target is None:
        opening = runs[0]
        if opening["bubbles"]:
            raise tdc.MeasureError(f"the opening run at {opening['lead_ps']:.1f} ps has bubbles")
        target = opening["taps"]
    if not 0 <= target < tdc.TAPS:
        raise tdc.MeasureError(f"sampler {target} is not in the line")
    passed = [run["lead_ps"] for run in runs if run["bits"][target]]
    short = [run["lead_ps"] for run in runs if not run["bits"][target]]
    if not passed or not short:
        raise tdc.MeasureError(f"sampler {target} was not bracketed")
    if max(short) >= min(passed):
        raise tdc.MeasureError(f"sampler {target} flips back and forth with lead")
    bracket = min(passed) - max(short)
    if bracket > BRACKET_LIMIT_PS:
        raise tdc.MeasureError(f"sampler {target} is bracketed only to {bracket:.2f} ps")
    return (min(passed) + max(short)) / 2, target, bracket


def swept_ends(runs):
    """(lead, sampler, bracket) of the late end, then of the early end, for the samplers the record names."""
    targets = only(runs, "targets")
    late = boundary([run for run in runs if run["kind"] == "late"], targets["late"])
    early = boundary([run for run in runs if run["kind"] == "early"], targets["early"])
    if not 0 <= late[0] < early[0] <= tdc.WINDOW_PS:
        raise tdc.MeasureError(f"the ends at {late[0]:.1f} and {early[0]:.1f} ps are not in order inside the window")
    return late, early


def swept_bin(runs):
    """Bin, offset and larger bracket of the swept edge: taps x bin = lead + offset, stepping to k + 1 at sampler k."""
    (late_lead, late_target, late_bracket), (early_lead, early_target, early_bracket) = swept_ends(runs)
    bin_ps = (early_lead - late_lead) / (early_target - late_target)
    offset_ps = (late_target + 1) * bin_ps - late_lead
    return bin_ps, offset_ps, max(late_bracket, early_bracket)


def bracket_error_codes(runs):
    """Largest error of 1562.5 ps over the bin that the two brackets leave, in codes."""
    (_, late_target, late_bracket), (_, early_target, early_bracket) = swept_ends(runs)
    bin_ps = swept_bin(runs)[0]
    bin_error_ps = (late_bracket + early_bracket) / 2 / (early_target - late_target)
    return tdc.CAL_SPACING_PS / bin_ps ** 2 * bin_error_ps


# CALIBRATION PAIR

def cal_codes(runs):
    cal1 = [run for run in runs if run["kind"] == "cal1"]
    cal2 = [run for run in runs if run["kind"] == "cal2"]
    if len(cal1) != 1 or len(cal2) != 1:
        raise tdc.MeasureError("one CAL1 and one CAL2 run are needed")
    return cal1[0], cal2[0]


def edge_delay_ps(runs, kind):
    """Time from the CAL run's strobe to its edge at the tap of its code. The code steps where this
    crosses the sampler margin, so between two time-step settings it shows how far the code moved."""
    run = [item for item in runs if item["kind"] == kind]
    edges = [item for item in runs if item["kind"] == "edge" and item["run"] == kind]
    if len(run) != 1 or len(edges) != 1:
        raise tdc.MeasureError(f"one {kind} run and its edge line are needed")
    run, edge = run[0], edges[0]
    if edge["code"] != run["taps"]:
        raise tdc.MeasureError(f"the edge of {kind} was timed at code {edge['code']}, not at {run['taps']}")
    if not 0 < edge["before_ps"] < edge["after_ps"]:
        raise tdc.MeasureError(f"the taps around the code of {kind} did not cross in turn")
    return edge["after_ps"] - run["strobe_ps"]


def pair_figures(runs):
    cal1, cal2 = cal_codes(runs)
    return {
        "cal_strobe_spacing_ps": cal2["strobe_ps"] - cal1["strobe_ps"],
        "cal1_code": cal1["taps"],
        "cal2_code": cal2["taps"],
        "cal_difference_codes": cal2["taps"] - cal1["taps"],
        "bubbles": max(cal1["bubbles"], cal2["bubbles"]),
    }


# FIGURES

def figures(runs):
    bin_ps, offset_ps, bracket_ps = swept_bin(runs)
    cal1, cal2 = cal_codes(runs)
    difference = cal2["taps"] - cal1["taps"]
    swept = [run for run in runs if run["kind"] in ("early", "late")]
    coded = swept + [cal1, cal2]
    strobes = [run["strobe_ps"] for run in swept]
    return {
        "bin_ps": bin_ps,
        "toa_strobe_spread_ps": max(strobes) - min(strobes),
        "cal_strobe_spacing_ps": cal2["strobe_ps"] - cal1["strobe_ps"],
        "bracket_ps": bracket_ps,
        "bracket_error_codes": bracket_error_codes(runs),
        "cal1_code": cal1["taps"],
        "cal2_code": cal2["taps"],
        "cal_difference_codes": difference,
        "error_codes": abs(difference - tdc.CAL_SPACING_PS / bin_ps),
        "offset_ps": offset_ps,
        # CAL1's code is a floor, so its centre stands half a bin above it
        "offset_error_ps": (cal1["taps"] + 0.5) * bin_ps - tdc.CAL1_STROBE_LEAD_PS - offset_ps,
        "bubbles": max(run["bubbles"] for run in coded),
        "undecided_bits": sum(run["undecided"] for run in coded),
        "swept_runs": len(swept),
    }


if __name__ == "__main__":
    try:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "calibration.txt")
        pair = sys.argv[1:] == ["pair"]
        runs = read_runs(path)
        tdc.print_figures(pair_figures(runs) if pair else figures(runs))
    except (tdc.MeasureError, KeyError) as error:
        sys.exit(f"calibration: {error}")
