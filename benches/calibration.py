import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_measure as tdc

KINDS = ("early", "late", "cal1", "cal2", "taps")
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


def read_runs(path, kinds=KINDS):
    """Lines of 'vdd VOLTS', then one a run: kind, lead in ps, STROBE's peak, its rise in ps and one output a tap.

    A line 'taps LATE PS EARLY PS' gives the two samplers of the timed early end and the times in
    ps at which the CAL2 run's edge crossed half supply at their taps.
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
        if fields[0] == "taps" and "taps" in kinds:
            runs.append(read_taps(fields, f"{path} line {number}"))
            continue
        if len(fields) != 4 + tdc.TAPS or fields[0] not in kinds:
            raise tdc.MeasureError(f"{path} line {number} is not a run")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise tdc.MeasureError(f"{path} line {number} holds a field that is not a number")
        if values[1] < 0.8 * vdd or values[2] <= 0:
            raise tdc.MeasureError(f"{path} line {number}: the run took no full strobe")
        bits, undecided = lean_bits(values[3:], vdd, f"{path} line {number}")
        taps, bubbles = tdc.thermometer(bits)
        runs.append({"kind": fields[0], "lead_ps": values[0], "strobe_ps": values[2], "bits": bits,
                     "taps": taps, "bubbles": bubbles, "undecided": undecided})
    return runs


def read_taps(fields, name):
    if len(fields) != 5:
        raise tdc.MeasureError(f"{name} is not a line of two timed taps")
    try:
        late, late_ps, early, early_ps = float(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
    except ValueError:
        raise tdc.MeasureError(f"{name} holds a field that is not a number")
    if late != int(late) or early != int(early) or not 0 <= late < early < tdc.TAPS:
        raise tdc.MeasureError(f"{name}: the samplers {fields[1]} and {fields[3]} are not two taps in order")
    if (early - late) % 8:
        raise tdc.MeasureError(f"{name}: samplers {int(late)} and {int(early)} sit at different places of their slices")
    if late_ps <= 0 or early_ps <= late_ps:
        raise tdc.MeasureError(f"{name}: the CAL2 edge did not cross tap {int(late)} and then tap {int(early)}")
    return {"kind": "taps", "late": int(late), "late_ps": late_ps, "early": int(early), "early_ps": early_ps}


def boundary(runs):
    """Lead at which the sampler that the opening run leaves unpassed flips, and that sampler's index."""
    if not runs:
        raise tdc.MeasureError("an end of the window has no runs")
    opening = runs[0]
    if opening["bubbles"]:
        raise tdc.MeasureError(f"the opening run at {opening['lead_ps']:.1f} ps has bubbles")
    target = opening["taps"]
    if target >= tdc.TAPS:
        raise tdc.MeasureError(f"the opening run at {opening['lead_ps']:.1f} ps passed every tap")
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


def bisected_bin(early, late):
    """Bin and offset from the two boundaries: taps x bin = lead + offset, taps stepping to k + 1 at sampler k."""
    early_lead, early_target, early_bracket = boundary(early)
    late_lead, late_target, late_bracket = boundary(late)
    if early_target <= late_target or early_lead <= late_lead:
        raise tdc.MeasureError("the early end of the window does not pass more taps than the late end")
    bin_ps = (early_lead - late_lead) / (early_target - late_target)
    offset_ps = (early_target + 1) * bin_ps - early_lead
    return bin_ps, offset_ps, max(early_bracket, late_bracket)


def cal_codes(runs):
    cal1 = [run for run in runs if run["kind"] == "cal1"]
    cal2 = [run for run in runs if run["kind"] == "cal2"]
    if len(cal1) != 1 or len(cal2) != 1:
        raise tdc.MeasureError("one CAL1 and one CAL2 run are needed")
    return cal1[0], cal2[0]


def pair_figures(runs):
    cal1, cal2 = cal_codes(runs)
    return {
        "cal_strobe_spacing_ps": cal2["strobe_ps"] - cal1["strobe_ps"],
        "cal1_code": cal1["taps"],
        "cal2_code": cal2["taps"],
        "cal_difference_codes": cal2["taps"] - cal1["taps"],
        "bubbles": max(cal1["bubbles"], cal2["bubbles"]),
    }


def bracketing_strobe(runs, target):
    """Mean strobe time of the two runs that bracket the step of sampler target most closely."""
    passed = [run for run in runs if run["bits"][target]]
    short = [run for run in runs if not run["bits"][target]]
    nearest_passed = min(passed, key=lambda run: run["lead_ps"])
    nearest_short = max(short, key=lambda run: run["lead_ps"])
    return (nearest_passed["strobe_ps"] + nearest_short["strobe_ps"]) / 2


def timed_bin(runs):
    """Bin and offset from the bisected late end and the timed early end.

    Samplers at the same place of their slices step at leads L with L + s(L) = tau + a, the
    same margin a for both, so L_early = L_late + (tau_early - tau_late) - (s_early - s_late):
    tau from the CAL2 run's crossings, s from the strobe times of the TOA runs.
    """
    late = [run for run in runs if run["kind"] == "late"]
    early = [run for run in runs if run["kind"] == "early"]
    timed = [run for run in runs if run["kind"] == "taps"]
    if len(timed) != 1 or len(early) != 1:
        raise tdc.MeasureError("the timed early end needs one line of timed taps and one early run")
    timed, early = timed[0], early[0]
    late_lead, late_target, bracket = boundary(late)
    if timed["late"] != late_target:
        raise tdc.MeasureError(f"the taps were timed for sampler {timed['late']}, not for the late end's {late_target}")
    if early["bubbles"]:
        raise tdc.MeasureError(f"the early run at {early['lead_ps']:.1f} ps has bubbles")
    if abs(early["taps"] - (timed["early"] + 1)) > 1:
        raise tdc.MeasureError(f"the early run passed {early['taps']} taps where the line's delay puts the step "
                               f"of sampler {timed['early']}: the timed early end does not hold")
    late_strobe = bracketing_strobe(late, late_target)
    early_lead = late_lead + (timed["early_ps"] - timed["late_ps"]) - (early["strobe_ps"] - late_strobe)
    bin_ps = (early_lead - late_lead) / (timed["early"] - late_target)
    offset_ps = (late_target + 1) * bin_ps - late_lead
    return bin_ps, offset_ps, bracket


def swept_bin(runs):
    """Bin, offset and bracket of the swept edge, timed at the early end where the record says so."""
    if any(run["kind"] == "taps" for run in runs):
        return timed_bin(runs)
    return bisected_bin([run for run in runs if run["kind"] == "early"],
                        [run for run in runs if run["kind"] == "late"])


def figures(runs):
    bin_ps, offset_ps, bracket_ps = swept_bin(runs)
    cal1, cal2 = cal_codes(runs)
    difference = cal2["taps"] - cal1["taps"]
    strobes = [run["strobe_ps"] for run in runs if run["kind"] in ("early", "late")]
    return {
        "bin_ps": bin_ps,
        "toa_strobe_spread_ps": max(strobes) - min(strobes),
        "cal_strobe_spacing_ps": cal2["strobe_ps"] - cal1["strobe_ps"],
        "bracket_ps": bracket_ps,
        "cal1_code": cal1["taps"],
        "cal2_code": cal2["taps"],
        "cal_difference_codes": difference,
        "error_codes": abs(difference - tdc.CAL_SPACING_PS / bin_ps),
        "offset_ps": offset_ps,
        # CAL1's code is a floor, so its centre stands half a bin above it
        "offset_error_ps": (cal1["taps"] + 0.5) * bin_ps - tdc.CAL1_STROBE_LEAD_PS - offset_ps,
        "bubbles": max(run["bubbles"] for run in runs if run["kind"] != "taps"),
        "undecided_bits": sum(run["undecided"] for run in runs if run["kind"] != "taps"),
    }


if __name__ == "__main__":
    try:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "calibration.txt")
        pair = sys.argv[1:] == ["pair"]
        runs = read_runs(path)
        tdc.print_figures(pair_figures(runs) if pair else figures(runs))
    except (tdc.MeasureError, KeyError) as error:
        sys.exit(f"calibration: {error}")
