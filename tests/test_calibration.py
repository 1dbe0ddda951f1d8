import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import calibration
import tdc_measure as tdc

VDD = 1.8
STROBES = {"early": 6600.0, "late": 6600.0, "cal1": 4256.0, "cal2": 5818.5}


def code_bits(lead_ps, bin_ps, offset_ps):
    taps = math.floor((lead_ps + offset_ps) / bin_ps)
    return [VDD if k < taps else 0.0 for k in range(tdc.TAPS)]


def taps_at(lead_ps, bin_ps, offset_ps):
    return math.floor((lead_ps + offset_ps) / bin_ps)


def search(kind, start_ps, estimate_ps, bin_ps, offset_ps, steps=5):
    """The halvings of one end of the window, as the bench makes them after its opening runs."""
    target = taps_at(start_ps, bin_ps, offset_ps)
    low, high, lines = start_ps, start_ps + 1.6 * estimate_ps, []
    for _ in range(steps):
        lead = (low + high) / 2
        bits = code_bits(lead, bin_ps, offset_ps)
        lines.append(line(kind, lead, bits))
        if bits[target] > 0:
            high = lead
        else:
            low = lead
    return lines


def line(kind, lead_ps, volts, peak=VDD, strobe_ps=None):
    if strobe_ps is None:
        strobe_ps = STROBES[kind] + (lead_ps if kind in ("cal1", "cal2") else 0.0)
    return " ".join([kind, repr(lead_ps), repr(peak), repr(strobe_ps)] + [repr(value) for value in volts])


def records(tmp_path, bin_ps, offset_ps, cal1, cal2, extra=()):
    lines = [f"vdd {VDD}"]
    lines.append(line("early", 1950.0, code_bits(1950.0, bin_ps, offset_ps)))
    lines.append(line("late", 100.0, code_bits(100.0, bin_ps, offset_ps)))
    estimate = 1850.0 / (taps_at(1950.0, bin_ps, offset_ps) - taps_at(100.0, bin_ps, offset_ps))
    lines += search("early", 1950.0, estimate, bin_ps, offset_ps)
    lines += search("late", 100.0, estimate, bin_ps, offset_ps)
    lines.append(line("cal1", 0.0, [VDD if k < cal1 else 0.0 for k in range(tdc.TAPS)]))
    lines.append(line("cal2", 0.0, [VDD if k < cal2 else 0.0 for k in range(tdc.TAPS)]))
    lines += list(extra)
    path = tmp_path / "calibration.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# KNOWN ANSWERS

def test_bisected_bin_and_offset(tmp_path):
    result = calibration.figures(calibration.read_runs(records(tmp_path, 63.57, 612.0, 22, 46)))
    assert result["bin_ps"] == pytest.approx(63.57, abs=0.05)
    assert result["offset_ps"] == pytest.approx(612.0, abs=calibration.BRACKET_LIMIT_PS / 2)
    assert result["bracket_ps"] < calibration.BRACKET_LIMIT_PS
    assert result["cal_difference_codes"] == 24
    assert result["error_codes"] == pytest.approx(abs(24 - 1562.5 / 63.57), abs=0.01)


def test_offset_error_of_a_centred_cal1(tmp_path):
    # With the offset 300 ps, CAL1 sits at (781.25 + 300) / 40 = 27.03 bins, floor 27.
    result = calibration.figures(calibration.read_runs(records(tmp_path, 40.0, 300.0, 27, 66)))
    assert result["offset_error_ps"] == pytest.approx(27.5 * 40.0 - 781.25 - 300.0, abs=1.0)


def test_bin_of_a_fast_line_is_not_halved(tmp_path):
    slow = calibration.figures(calibration.read_runs(records(tmp_path, 64.0, 500.0, 20, 44)))
    fast = calibration.figures(calibration.read_runs(records(tmp_path, 32.0, 500.0, 40, 89)))
    assert fast["bin_ps"] == pytest.approx(slow["bin_ps"] / 2, abs=0.05)


def test_boundary_ignores_the_order_of_runs():
    runs = [{"lead_ps": lead, "bits": [1] * 10 + [int(lead >= 1980.0)] + [0] * 133, "taps": 10, "bubbles": 0}
            for lead in (1950.0, 2000.0, 1975.0, 1987.5, 1981.25, 1978.125, 1979.6875)]
    forward = calibration.boundary(runs)
    backward = calibration.boundary(runs[:1] + runs[:0:-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx((1979.6875 + 1981.25) / 2)


# REFUSED INPUT

def test_swapped_ends_fail(tmp_path):
    path = records(tmp_path, 50.0, 400.0, 20, 51)
    text = open(path).read().replace("early", "swap").replace("late", "early").replace("swap", "late")
    open(path, "w").write(text)
    with pytest.raises(tdc.MeasureError):
        calibration.figures(calibration.read_runs(path))


@pytest.mark.parametrize("field, value", [(2, "0.3"), (3, "-1")])
def test_run_without_strobe_fails(tmp_path, field, value):
    path = records(tmp_path, 50.0, 400.0, 20, 51)
    lines = open(path).read().splitlines()
    fields = lines[-1].split()
    fields[field] = value
    lines[-1] = " ".join(fields)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(tdc.MeasureError):
        calibration.read_runs(path)


def test_strobe_spacing_and_spread(tmp_path):
    path = records(tmp_path, 50.0, 400.0, 20, 51)
    text = open(path).read().splitlines()
    late = [index for index, row in enumerate(text) if row.startswith("late")]
    for index in late[:1]:
        fields = text[index].split()
        fields[3] = "6612.5"
        text[index] = " ".join(fields)
    open(path, "w").write("\n".join(text) + "\n")
    result = calibration.figures(calibration.read_runs(path))
    assert result["cal_strobe_spacing_ps"] == pytest.approx(1562.5)
    assert result["toa_strobe_spread_ps"] == pytest.approx(12.5)


def test_unbracketed_sampler_fails(tmp_path):
    path = records(tmp_path, 50.0, 400.0, 20, 51)
    lines = [text for text in open(path).read().splitlines() if not text.startswith("late")]
    lines.insert(1, line("late", 100.0, code_bits(100.0, 50.0, 400.0)))
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(tdc.MeasureError):
        calibration.figures(calibration.read_runs(path))


@pytest.mark.parametrize("bad", ["early 1950 1.8 6600 0.0", "early 1950 1.8 6600 " + "x " * tdc.TAPS,
                                 "toa 1950 1.8 6600 " + "0.0 " * tdc.TAPS, "early 1950 1.8 6600 " + "0.9 " * tdc.TAPS,
                                 "early 1950 1.8 " + "0.0 " * tdc.TAPS])
def test_garbled_runs_fail(tmp_path, bad):
    path = records(tmp_path, 50.0, 400.0, 20, 51, extra=[bad])
    with pytest.raises(tdc.MeasureError):
        calibration.read_runs(path)


def test_missing_record_and_missing_cal_run_fail(tmp_path):
    with pytest.raises(tdc.MeasureError):
        calibration.read_runs(str(tmp_path / "absent.txt"))
    path = records(tmp_path, 50.0, 400.0, 20, 51)
    lines = [text for text in open(path).read().splitlines() if not text.startswith("cal2")]
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(tdc.MeasureError):
        calibration.figures(calibration.read_runs(path))


def test_only_the_code_edge_may_still_be_resolving():
    volts = [VDD] * 30 + [1.1] + [0.0] * 113
    bits, undecided = calibration.lean_bits(volts, VDD, "run")
    assert sum(bits) == 31 and undecided == 1
    volts = [VDD] * 30 + [0.7] + [0.0] * 113
    bits, undecided = calibration.lean_bits(volts, VDD, "run")
    assert sum(bits) == 30 and undecided == 1
    with pytest.raises(tdc.MeasureError):
        calibration.lean_bits([VDD] * 10 + [1.0] + [VDD] * 19 + [0.0] * 114, VDD, "run")


# TIMED EARLY END
# A line whose sampler k steps at the hit lead L with L + s(L) = TAU0 + k * tap + MARGIN, s(L) being the
# TOA strobe's time after T, which a late hit may push later. The records follow the bench's order.

TAU0 = -520.0
MARGIN = 35.0
STROBE_T = 6000.0


def step_lead(k, tap_ps, strobe):
    """Lead at which sampler k steps, solved by bisection on L + s(L)."""
    target = TAU0 + k * tap_ps + MARGIN
    low, high = -5000.0, 5000.0
    for _ in range(200):
        mid = (low + high) / 2
        if mid + strobe(mid) < target:
            low = mid
        else:
            high = mid
    return (low + high) / 2


def timed_bits(lead_ps, tap_ps, strobe):
    return [VDD if lead_ps + strobe(lead_ps) > TAU0 + k * tap_ps + MARGIN else 0.0 for k in range(tdc.TAPS)]


def timed_line(kind, lead_ps, tap_ps, strobe):
    return line(kind, lead_ps, timed_bits(lead_ps, tap_ps, strobe), strobe_ps=STROBE_T + strobe(lead_ps))


def timed_records(tmp_path, tap_ps, strobe, cal1, cal2, taps_line=None, early_shift_codes=0):
    estimate = 1562.5 / (cal2 - cal1)
    lines = [f"vdd {VDD}", timed_line("late", 100.0, tap_ps, strobe)]
    lines.append(line("cal1", 0.0, [VDD if k < cal1 else 0.0 for k in range(tdc.TAPS)]))
    lines.append(line("cal2", 0.0, [VDD if k < cal2 else 0.0 for k in range(tdc.TAPS)]))
    late = sum(1 for value in timed_bits(100.0, tap_ps, strobe) if value > 0)
    low, high = 100.0, 100.0 + 1.6 * estimate
    for _ in range(5):
        lead = (low + high) / 2
        bits = timed_bits(lead, tap_ps, strobe)
        lines.append(line("late", lead, bits, strobe_ps=STROBE_T + strobe(lead)))
        if bits[late] > 0:
            high = lead
        else:
            low = lead
    late_lead = (low + high) / 2
    # CAL2's edge crosses tap k at 2000 + k * tap: only differences count
    early = max(k for k in range(late + 8, cal2 - 2, 8) if late_lead + (k - late) * tap_ps <= 1950.0)
    if taps_line is None:
        taps_line = f"taps {late} {2000.0 + late * tap_ps!r} {early} {2000.0 + early * tap_ps!r}"
    lines.append(taps_line)
    lead = late_lead + (early - late + early_shift_codes) * tap_ps + 0.5 * estimate
    lines.append(timed_line("early", lead, tap_ps, strobe))
    path = tmp_path / "calibration.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path), late, early


def flat(lead_ps):
    return 600.0


def late_hits_strobe_later(lead_ps):
    """24 ps later at the window's late end, settled by the middle of the window."""
    return 600.0 + 24.0 * math.exp(-(lead_ps - 100.0) / 200.0)


def test_timed_bin_of_a_flat_strobe_is_the_tap_delay(tmp_path):
    path, late, early = timed_records(tmp_path, 53.0, flat, 36, 65)
    result = calibration.figures(calibration.read_runs(path))
    assert result["bin_ps"] == pytest.approx(53.0, abs=0.1)
    assert result["cal_difference_codes"] == 29
    assert result["error_codes"] == pytest.approx(abs(29 - 1562.5 / 53.0), abs=0.01)
    assert early - late >= 24


def test_timed_bin_follows_a_strobe_that_leaves_later_for_late_hits(tmp_path):
    path, late, early = timed_records(tmp_path, 53.0, late_hits_strobe_later, 36, 65)
    result = calibration.figures(calibration.read_runs(path))
    swept = (step_lead(early, 53.0, late_hits_strobe_later) - step_lead(late, 53.0, late_hits_strobe_later)) / (early - late)
    # the strobe's lateness stretches the swept bin by about 0.6 ps: a wrong sign would miss by twice that
    assert swept - 53.0 > 0.5
    assert result["bin_ps"] == pytest.approx(swept, abs=0.15)
    assert result["offset_ps"] == pytest.approx((late + 1) * result["bin_ps"] - step_lead(late, 53.0, late_hits_strobe_later),
                                                abs=calibration.BRACKET_LIMIT_PS / 2)


def test_timed_bin_of_a_fast_line_is_not_halved(tmp_path):
    slow = calibration.figures(calibration.read_runs(timed_records(tmp_path, 80.0, flat, 22, 41)[0]))
    fast = calibration.figures(calibration.read_runs(timed_records(tmp_path, 40.0, flat, 39, 78)[0]))
    assert slow["bin_ps"] == pytest.approx(80.0, abs=0.15)
    assert fast["bin_ps"] == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("bad", ["taps 23 3219.0 15 2795.0", "taps 23 3219.0 54 4862.0", "taps 23 3219.0 55 0.5",
                                 "taps 23 3219.0 55", "taps 23 x 55 4915.0", "taps 23.5 3219.0 55 4915.0",
                                 "taps 24 3272.0 56 4968.0"])
def test_timed_taps_that_do_not_fit_fail(tmp_path, bad):
    path, late, early = timed_records(tmp_path, 53.0, flat, 36, 65, taps_line=bad)
    assert late == 23
    with pytest.raises(tdc.MeasureError):
        calibration.figures(calibration.read_runs(path))


def test_early_run_far_from_its_predicted_step_fails(tmp_path):
    path, _, _ = timed_records(tmp_path, 53.0, flat, 36, 65, early_shift_codes=3)
    with pytest.raises(tdc.MeasureError):
        calibration.figures(calibration.read_runs(path))


def test_missing_taps_line_or_early_run_fails(tmp_path):
    path, _, _ = timed_records(tmp_path, 53.0, flat, 36, 65)
    for missing in ("taps", "early"):
        lines = [text for text in open(path).read().splitlines() if not text.startswith(missing)]
        other = tmp_path / f"without_{missing}.txt"
        other.write_text("\n".join(lines) + "\n")
        with pytest.raises(tdc.MeasureError):
            calibration.figures(calibration.read_runs(str(other)))


def test_timed_bin_ignores_the_order_of_the_halvings(tmp_path):
    path, _, _ = timed_records(tmp_path, 53.0, late_hits_strobe_later, 36, 65)
    forward = calibration.figures(calibration.read_runs(path))
    lines = open(path).read().splitlines()
    halvings = [index for index, text in enumerate(lines) if text.startswith("late")][1:]
    for index, text in zip(halvings, [lines[index] for index in reversed(halvings)]):
        lines[index] = text
    other = tmp_path / "reversed.txt"
    other.write_text("\n".join(lines) + "\n")
    backward = calibration.figures(calibration.read_runs(str(other)))
    assert backward["bin_ps"] == pytest.approx(forward["bin_ps"])
    assert backward["offset_ps"] == pytest.approx(forward["offset_ps"])


def test_timed_taps_are_refused_where_no_swept_edge_is_read(tmp_path):
    path, _, _ = timed_records(tmp_path, 53.0, flat, 36, 65)
    with pytest.raises(tdc.MeasureError):
        calibration.read_runs(path, kinds=("late", "early", "cal1", "cal2"))
