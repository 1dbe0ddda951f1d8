import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)

import cal_phase
import calibration
import tdc_measure as tdc
from test_calibration import VDD, line, records


def shift_runs(mode, position, bin_ps, steps=7):
    """The runs of one mode, searched as the bench searches them."""
    lines = []
    low, high, shift, opening = 0.0, 100.0, 0.0, None
    for step in range(steps + 1):
        taps = math.floor(position + shift / bin_ps)
        lines.append(line(mode, shift, [VDD if k < taps else 0.0 for k in range(tdc.TAPS)]))
        if opening is None:
            opening = taps
        elif taps > opening:
            high = shift
        else:
            low = shift
        shift = (low + high) / 2
    return lines


def phase_file(tmp_path, first, second, bin_ps):
    path = tmp_path / "phase.txt"
    path.write_text("\n".join([f"vdd {VDD}"] + shift_runs("cal1", first, bin_ps)
                              + shift_runs("cal2", second, bin_ps)) + "\n")
    return str(path)


def test_systematic_error_and_offset_error(tmp_path):
    bin_ps, offset_ps = 40.0, 300.0
    first = (781.25 + offset_ps + 10.0) / bin_ps
    second = first + 1562.5 / bin_ps + 0.3
    swept = calibration.read_runs(records(tmp_path, bin_ps, offset_ps, 27, 66))
    result = cal_phase.figures(swept, cal_phase.read_shifts(phase_file(tmp_path, first, second, bin_ps)))
    assert result["cal1_position"] == pytest.approx(first, abs=0.02)
    assert result["systematic_error_codes"] == pytest.approx(0.3, abs=0.03)
    assert result["offset_error_ps"] == pytest.approx(10.0, abs=1.0)
    assert result["strobe_spacing_ps"] == pytest.approx(1562.5)
    assert result["line_error_codes"] == pytest.approx(0.3, abs=0.03)


def test_negative_error_keeps_its_sign(tmp_path):
    bin_ps = 60.0
    first = (781.25 + 500.0) / bin_ps
    second = first + 1562.5 / bin_ps - 0.2
    swept = calibration.read_runs(records(tmp_path, bin_ps, 500.0, 21, 47))
    result = cal_phase.figures(swept, cal_phase.read_shifts(phase_file(tmp_path, first, second, bin_ps)))
    assert result["systematic_error_codes"] == pytest.approx(-0.2, abs=0.03)


def test_code_that_never_steps_fails(tmp_path):
    path = tmp_path / "phase.txt"
    flat = [VDD if k < 20 else 0.0 for k in range(tdc.TAPS)]
    path.write_text("\n".join([f"vdd {VDD}"] + [line("cal1", shift, flat) for shift in (0.0, 50.0, 75.0)]) + "\n")
    with pytest.raises(tdc.MeasureError):
        cal_phase.position(cal_phase.read_shifts(str(path)))


def test_missing_and_garbled_phase_records_fail(tmp_path):
    with pytest.raises(tdc.MeasureError):
        cal_phase.read_shifts(str(tmp_path / "absent.txt"))
    path = tmp_path / "phase.txt"
    path.write_text(f"vdd {VDD}\nearly 0 1.8 " + "0.0 " * tdc.TAPS + "\n")
    with pytest.raises(tdc.MeasureError):
        cal_phase.read_shifts(str(path))


def test_short_strobe_spacing_is_told_from_the_line(tmp_path):
    bin_ps = 42.5
    first = (781.25 + 700.0) / bin_ps
    second = first + 1547.5 / bin_ps
    swept = calibration.read_runs(records(tmp_path, bin_ps, 700.0, 34, 71))
    shifted = cal_phase.read_shifts(phase_file(tmp_path, first, second, bin_ps))
    for run in shifted:
        if run["kind"] == "cal2":
            run["strobe_ps"] -= 15.0
    result = cal_phase.figures(swept, shifted)
    assert result["strobe_spacing_ps"] == pytest.approx(1547.5)
    assert result["spacing_error_codes"] == pytest.approx(-15.0 / bin_ps, abs=0.01)
    assert result["line_error_codes"] == pytest.approx(0.0, abs=0.03)
