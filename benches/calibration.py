import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_measure as tdc


def read_runs(path):
    """Lines of 'vdd VOLTS', then 'toa LEAD_PS', 'cal1 0' or 'cal2 0' followed by the 144 sampler outputs."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise tdc.MeasureError(f"cannot read {path}: {error}")
    if not lines or len(lines[0]) != 2 or lines[0][0] != "vdd":
        raise tdc.MeasureError(f"{path} does not start with the supply")
    vdd = float(lines[0][1])
    runs = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2 + tdc.TAPS or fields[0] not in ("toa", "cal1", "cal2"):
            raise tdc.MeasureError(f"{path} line {number} is not a run")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise tdc.MeasureError(f"{path} line {number} holds a field that is not a number")
        bits = [tdc.logic_level(volts, vdd, f"line {number} q{k}") for k, volts in enumerate(values[1:])]
        taps, bubbles = tdc.thermometer(bits)
        runs.append({"kind": fields[0], "lead_ps": values[0], "taps": taps, "bubbles": bubbles})
    return runs


def figures(runs):
    swept = [run for run in runs if run["kind"] == "toa"]
    cal1 = [run["taps"] for run in runs if run["kind"] == "cal1"]
    cal2 = [run["taps"] for run in runs if run["kind"] == "cal2"]
    if len(cal1) != 1 or len(cal2) != 1:
        raise tdc.MeasureError("one CAL1 and one CAL2 run are needed")
    bin_ps, offset_ps = tdc.swept_bin([run["lead_ps"] for run in swept], [run["taps"] for run in swept])
    difference = cal2[0] - cal1[0]
    return {
        "bin_ps": bin_ps,
        "cal1_code": cal1[0],
        "cal2_code": cal2[0],
        "cal_difference_codes": difference,
        "error_codes": abs(difference - tdc.CAL_SPACING_PS / bin_ps),
        "offset_ps": offset_ps,
        "offset_error_ps": cal1[0] * bin_ps - tdc.CAL1_STROBE_LEAD_PS - offset_ps,
        "bubbles": max(run["bubbles"] for run in runs),
    }


if __name__ == "__main__":
    try:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "calibration.txt")
        tdc.print_figures(figures(read_runs(path)))
    except (tdc.MeasureError, KeyError) as error:
        sys.exit(f"calibration: {error}")
