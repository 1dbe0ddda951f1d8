import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calibration
import tdc_measure as tdc

KINDS = ("cal1", "cal2")


def read_shifts(path):
    """Lines of 'vdd VOLTS', then one a run: mode, shift of the CALCLK falls in ps, STROBE's peak and one output a tap."""
    runs = calibration.read_runs(path, kinds=KINDS)
    for run in runs:
        run["shift_ps"] = run.pop("lead_ps")
    return runs


def position(runs):
    """Fractional code of a CAL run without shift: it steps to the next code at the bracketed shift."""
    if not runs or runs[0]["shift_ps"] != 0:
        raise tdc.MeasureError("a mode has no opening run without shift")
    opening = runs[0]["taps"]
    same = [run["shift_ps"] for run in runs if run["taps"] == opening]
    more = [run["shift_ps"] for run in runs if run["taps"] > opening]
    if any(run["taps"] < opening for run in runs):
        raise tdc.MeasureError("a later strobe read fewer taps")
    if not more:
        raise tdc.MeasureError("the code never stepped within the searched shifts")
    if max(same) >= min(more):
        raise tdc.MeasureError("the code steps back and forth with the shift")
    bracket = min(more) - max(same)
    if bracket > calibration.BRACKET_LIMIT_PS:
        raise tdc.MeasureError(f"the step is bracketed only to {bracket:.2f} ps")
    return opening, (min(more) + max(same)) / 2, runs[0]["strobe_ps"]


def figures(swept, shifted):
    bin_ps, offset_ps, _ = calibration.swept_bin(swept)
    first_code, first_step, first_strobe = position([run for run in shifted if run["kind"] == "cal1"])
    second_code, second_step, second_strobe = position([run for run in shifted if run["kind"] == "cal2"])
    # Parity skew makes alternate steps longer than a bin, but never two
    if first_step > 2 * bin_ps or second_step > 2 * bin_ps:
        raise tdc.MeasureError("a code stepped more than two bins after the strobe")
    first = first_code + 1 - first_step / bin_ps
    second = second_code + 1 - second_step / bin_ps
    spacing = second_strobe - first_strobe
    systematic = second - first - tdc.CAL_SPACING_PS / bin_ps
    return {
        "bin_ps": bin_ps,
        "cal1_position": first,
        "cal2_position": second,
        "systematic_error_codes": systematic,
        "strobe_spacing_ps": spacing,
        "spacing_error_codes": (spacing - tdc.CAL_SPACING_PS) / bin_ps,
        "line_error_codes": systematic - (spacing - tdc.CAL_SPACING_PS) / bin_ps,
        "offset_error_ps": first * bin_ps - tdc.CAL1_STROBE_LEAD_PS - offset_ps,
    }


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3:
            raise tdc.MeasureError("usage: cal_phase.py CALIBRATION_RECORD PHASE_RECORD")
        tdc.print_figures(figures(calibration.read_runs(sys.argv[1]), read_shifts(sys.argv[2])))
    except tdc.MeasureError as error:
        sys.exit(f"cal_phase: {error}")
