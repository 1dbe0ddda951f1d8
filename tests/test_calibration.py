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


# LINE MODEL
# Sampler k passes a hit at lead L when L + s(L) >= BASE + k * tap + margin[k % 8], s(L) being the TOA
# strobe's time after T less its nominal time, so that a late hit's strobe may leave later.

CAL_EDGE_DELAY_PS = 600.0


class Line:
    def __init__(self, tap_ps, base_ps, strobe=None, margins=(0.0,) * 8):
        self.tap_ps = tap_ps
        self.base_ps = base_ps
        self.strobe = strobe or (lambda lead_ps: 0.0)
        self.margins = margins

    def threshold(self, k):
        return self.base_ps + k * self.tap_ps + self.margins[k % 8]

    def volts(self, lead_ps):
        reach = lead_ps + self.strobe(lead_ps)
        return [VDD if reach >= self.threshold(k) else 0.0 for k in range(tdc.TAPS)]

    def step(self, k):
        """Lead at which sampler k steps, solved by bisection on L + s(L)."""
        low, high = -5000.0, 5000.0
        for _ in range(200):
            middle = (low + high) / 2
            if middle + self.strobe(middle) < self.threshold(k):
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def line(self, kind, lead_ps):
        return line(kind, lead_ps, self.volts(lead_ps), strobe_ps=STROBES[kind] + self.strobe(lead_ps))


def uniform(bin_ps, offset_ps):
    """Taps passed = floor((lead + offset) / bin), so sampler k steps at (k + 1) x bin - offset."""
    return Line(bin_ps, bin_ps - offset_ps)


def line(kind, lead_ps, volts, peak=VDD, strobe_ps=None):
    if strobe_ps is None:
        strobe_ps = STROBES[kind] + (lead_ps if kind in ("cal1", "cal2") else 0.0)
    return " ".join([kind, repr(lead_ps), repr(peak), repr(strobe_ps)] + [repr(value) for value in volts])


def first_unpassed(volts):
    return next(k for k, value in enumerate(volts) if value == 0.0)


def cal_lines(kind, code):
    volts = [VDD if k < code else 0.0 for k in range(tdc.TAPS)]
    edge = STROBES[kind] + CAL_EDGE_DELAY_PS
    return [line(kind, 0.0, volts), f"edge {kind} {code} {edge - 50.0!r} {edge!r}"]


def margin_line(kind, first):
    return f"margin {kind} {first} -20.0 30.0"


def bench_lines(model, cal1, cal2, prediction_error_ps=0.0, late_prediction_error_ps=0.0):
    """The records of the calibration deck, searched as it searches."""
    estimate = 1562.5 / (cal2 - cal1)
    lines = [f"vdd {VDD}", "settings 0.0001 5e-11"] + cal_lines("cal1", cal1) + cal_lines("cal2", cal2)
    lines.append(model.line("late", 100.0))
    late = first_unpassed(model.volts(100.0))
    lines.append(margin_line("late", late))
    lines.append(model.line("early", 1950.0))
    early = late + 8 * ((first_unpassed(model.volts(1950.0)) - 1 - late) // 8)
    lines.append(margin_line("early", first_unpassed(model.volts(1950.0))))
    limit = 0.05 * (early - late) * estimate ** 2 / 1562.5

    low, high = 100.0, 100.0 + 1.6 * estimate
    predicted_late = min(max(model.step(late) + late_prediction_error_ps, low), high)
    found, searched, step = False, False, limit
    for runs in range(9):
        if runs == 0:
            lead = max(predicted_late - limit / 2, low + limit / 2)
        elif not found:
            lead, step = min(low + step, (low + high) / 2), 2 * step
        elif not searched:
            lead, step = max(high - step, (low + high) / 2), 2 * step
        else:
            lead = (low + high) / 2
        lines.append(model.line("late", lead))
        if model.volts(lead)[late]:
            high, found = lead, True
        else:
            low, searched = lead, True
        if found and high - low <= 1.001 * limit:
            break

    predicted = model.step(early) + prediction_error_ps
    low, high, found, step = None, 1950.0, False, limit
    for runs in range(12):
        if runs == 0:
            lead = predicted - limit / 2
        elif low is None:
            lead, step = high - step, 2 * step
        elif not found:
            lead, step = low + step, 2 * step
        else:
            lead = (low + high) / 2
        lines.append(model.line("early", lead))
        if model.volts(lead)[early]:
            high, found = lead, True
        else:
            low = lead
        if low is not None and high - low <= 1.001 * limit:
            break
    lines.append(f"targets {late} {early} {predicted!r} {predicted_late!r}")
    return lines, late, early


def write(tmp_path, lines, name="calibration.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def records(tmp_path, bin_ps, offset_ps, cal1, cal2, extra=()):
    lines, _, _ = bench_lines(uniform(bin_ps, offset_ps), cal1, cal2)
    return write(tmp_path, lines + list(extra))


def figures_of(path):
    return calibration.figures(calibration.read_runs(path))


# KNOWN ANSWERS

def test_bin_and_offset_of_a_uniform_line(tmp_path):
    result = figures_of(records(tmp_path, 63.57, 612.0, 22, 46))
    assert result["bin_ps"] == pytest.approx(63.57, abs=0.05)
    assert result["offset_ps"] == pytest.approx(612.0, abs=calibration.BRACKET_LIMIT_PS / 2)
    assert result["bracket_ps"] < calibration.BRACKET_LIMIT_PS
    assert result["bracket_error_codes"] < 0.06
    assert result["cal_difference_codes"] == 24
    assert result["error_codes"] == pytest.approx(abs(24 - 1562.5 / 63.57), abs=0.01)


def test_offset_error_of_a_centred_cal1(tmp_path):
    # With the offset 300 ps, CAL1 sits at (781.25 + 300) / 40 = 27.03 bins, floor 27.
    result = figures_of(records(tmp_path, 40.0, 300.0, 27, 66))
    assert result["offset_error_ps"] == pytest.approx(27.5 * 40.0 - 781.25 - 300.0, abs=1.0)


def test_bin_of_a_fast_line_is_not_halved(tmp_path):
    slow = figures_of(records(tmp_path, 80.0, 500.0, 20, 39))
    fast = figures_of(records(tmp_path, 40.0, 500.0, 40, 79))
    assert slow["bin_ps"] == pytest.approx(80.0, abs=0.1)
    assert fast["bin_ps"] == pytest.approx(40.0, abs=0.05)


def test_both_ends_sit_at_one_place_of_their_slices(tmp_path):
    lines, late, early = bench_lines(uniform(53.0, 600.0), 36, 65)
    assert (early - late) % 8 == 0 and early - late >= 24
    targets = calibration.only(calibration.read_runs(write(tmp_path, lines)), "targets")
    assert (targets["late"], targets["early"]) == (late, early)


def late_hits_strobe_later(lead_ps):
    """24 ps later at the window's late end, settled by the middle of the window."""
    return 24.0 * math.exp(-(lead_ps - 100.0) / 200.0)


def test_bin_follows_a_strobe_that_leaves_later_for_late_hits(tmp_path):
    model = Line(53.0, -580.0, strobe=late_hits_strobe_later)
    lines, late, early = bench_lines(model, 36, 65)
    result = figures_of(write(tmp_path, lines))
    swept = (model.step(early) - model.step(late)) / (early - late)
    # the late strobe stretches the swept bin by about 0.6 ps: a wrong sign would miss by twice that
    assert swept - 53.0 > 0.5
    assert result["bin_ps"] == pytest.approx(swept, abs=0.1)
    assert result["offset_ps"] == pytest.approx((late + 1) * result["bin_ps"] - model.step(late), abs=1.5)


def test_place_margins_cancel(tmp_path):
    # parity skew and a slow seventh tap move each place's margin, but not the bin of one place
    model = Line(53.0, -580.0, margins=(0.0, 6.0, 0.0, 6.0, 0.0, 6.0, 0.0, 14.0))
    result = figures_of(write(tmp_path, bench_lines(model, 36, 65)[0]))
    assert result["bin_ps"] == pytest.approx(53.0, abs=0.1)


def test_missed_prediction_is_still_bracketed(tmp_path):
    for error_ps in (-30.0, 12.0, 70.0):
        model = uniform(53.0, 600.0)
        lines, late, early = bench_lines(model, 36, 65, prediction_error_ps=error_ps)
        result = figures_of(write(tmp_path, lines))
        assert result["bin_ps"] == pytest.approx(53.0, abs=0.1)
    for error_ps in (-60.0, -8.0, 9.0, 40.0):
        model = uniform(53.0, 600.0)
        lines, late, early = bench_lines(model, 36, 65, late_prediction_error_ps=error_ps)
        result = figures_of(write(tmp_path, lines))
        assert result["bin_ps"] == pytest.approx(53.0, abs=0.1)
        assert result["bracket_error_codes"] < 0.06


def search_runs(lines, kind):
    return sum(1 for text in lines if text.startswith(kind + " ")) - 1


def test_a_held_prediction_closes_each_end_in_two_runs(tmp_path):
    lines = bench_lines(uniform(53.0, 600.0), 36, 65)[0]
    assert (search_runs(lines, "late"), search_runs(lines, "early")) == (2, 2)
    assert figures_of(write(tmp_path, lines))["swept_runs"] == 6
    # a miss of about three brackets costs runs, not the answer
    missed = bench_lines(uniform(53.0, 600.0), 36, 65, late_prediction_error_ps=9.0)[0]
    assert 3 <= search_runs(missed, "late") <= 5


def test_boundary_ignores_the_order_of_runs():
    runs = [{"lead_ps": lead, "bits": [1] * 10 + [int(lead >= 1980.0)] + [0] * (tdc.TAPS - 11), "taps": 10, "bubbles": 0}
            for lead in (1950.0, 2000.0, 1975.0, 1987.5, 1981.25, 1978.125, 1979.6875)]
    forward = calibration.boundary(runs)
    backward = calibration.boundary(runs[:1] + runs[:0:-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx((1979.6875 + 1981.25) / 2)
    assert calibration.boundary(runs, 10) == pytest.approx(forward)


def test_bin_ignores_the_order_of_the_halvings(tmp_path):
    lines = bench_lines(Line(53.0, -580.0, strobe=late_hits_strobe_later), 36, 65)[0]
    forward = figures_of(write(tmp_path, lines))
    halvings = [index for index, text in enumerate(lines) if text.startswith("late")][1:]
    for index, text in zip(halvings, [lines[index] for index in reversed(halvings)]):
        lines[index] = text
    backward = figures_of(write(tmp_path, lines, "reversed.txt"))
    assert backward["bin_ps"] == pytest.approx(forward["bin_ps"])
    assert backward["offset_ps"] == pytest.approx(forward["offset_ps"])


def test_cal_edge_delay(tmp_path):
    runs = calibration.read_runs(records(tmp_path, 53.0, 600.0, 36, 65))
    assert calibration.edge_delay_ps(runs, "cal1") == pytest.approx(CAL_EDGE_DELAY_PS)
    assert calibration.edge_delay_ps(runs, "cal2") == pytest.approx(CAL_EDGE_DELAY_PS)
    settings = calibration.only(runs, "settings")
    assert settings["reltol"] == pytest.approx(1e-4) and settings["step_ps"] == pytest.approx(50.0)


# REFUSED INPUT

def test_swapped_ends_fail(tmp_path):
    path = records(tmp_path, 50.0, 400.0, 20, 51)
    text = open(path).read().replace("early", "swap").replace("late", "early").replace("swap", "late")
    open(path, "w").write(text)
    with pytest.raises(tdc.MeasureError):
        figures_of(path)


@pytest.mark.parametrize("bad", ["targets 13 45", "targets 13 45 2795.0", "targets 13 44 2795.0 120.0",
                                 "targets 45 13 2795.0 120.0", "targets 13.5 45 2795.0 120.0",
                                 "targets 13 x 2795.0 120.0", "targets 13 96 2795.0 120.0",
                                 "targets 14 46 2795.0 120.0", "targets 5 45 2795.0 120.0",
                                 "targets 13 45 2795.0 x"])
def test_targets_that_do_not_fit_fail(tmp_path, bad):
    lines, late, early = bench_lines(uniform(53.0, 600.0), 36, 65)
    assert (late, early) == (13, 45)
    lines = [text for text in lines if not text.startswith("targets")] + [bad]
    with pytest.raises(tdc.MeasureError):
        figures_of(write(tmp_path, lines))


def test_missing_or_repeated_targets_fail(tmp_path):
    lines = bench_lines(uniform(53.0, 600.0), 36, 65)[0]
    for changed in ([text for text in lines if not text.startswith("targets")], lines + [lines[-1]]):
        with pytest.raises(tdc.MeasureError):
            figures_of(write(tmp_path, changed))


def test_unbracketed_end_fails(tmp_path):
    lines = bench_lines(uniform(53.0, 600.0), 36, 65)[0]
    for kind in ("late", "early"):
        runs = [index for index, text in enumerate(lines) if text.startswith(kind)]
        # keep the opening and the first search run only
        kept = [text for index, text in enumerate(lines) if index not in runs[2:]]
        with pytest.raises(tdc.MeasureError):
            figures_of(write(tmp_path, kept))


@pytest.mark.parametrize("field, value", [(2, "0.3"), (3, "-1")])
def test_run_without_strobe_fails(tmp_path, field, value):
    path = records(tmp_path, 50.0, 400.0, 20, 51)
    lines = open(path).read().splitlines()
    index = max(number for number, text in enumerate(lines) if text.startswith("early"))
    fields = lines[index].split()
    fields[field] = value
    lines[index] = " ".join(fields)
    with pytest.raises(tdc.MeasureError):
        calibration.read_runs(write(tmp_path, lines))


def test_strobe_spacing_and_spread(tmp_path):
    path = records(tmp_path, 50.0, 400.0, 20, 51)
    text = open(path).read().splitlines()
    index = next(number for number, row in enumerate(text) if row.startswith("late"))
    fields = text[index].split()
    fields[3] = "6612.5"
    text[index] = " ".join(fields)
    result = figures_of(write(tmp_path, text))
    assert result["cal_strobe_spacing_ps"] == pytest.approx(1562.5)
    assert result["toa_strobe_spread_ps"] == pytest.approx(12.5)


@pytest.mark.parametrize("bad", ["early 1950 1.8 6600 0.0", "early 1950 1.8 6600 " + "x " * tdc.TAPS,
                                 "toa 1950 1.8 6600 " + "0.0 " * tdc.TAPS, "early 1950 1.8 6600 " + "0.9 " * tdc.TAPS,
                                 "early 1950 1.8 " + "0.0 " * tdc.TAPS, "settings 0.0001", "settings 0.5 5e-11",
                                 "edge cal3 36 5085.0 5135.0", "edge cal1 36.5 5085.0 5135.0", "edge cal1 36 5085.0",
                                 "margin toa 36 -20.0 30.0", "margin late 36.5 -20.0 30.0", "margin late 1 -20.0 30.0",
                                 "margin late 36 30.0 -20.0", "margin late 36 -20.0"])
def test_garbled_lines_fail(tmp_path, bad):
    path = records(tmp_path, 50.0, 400.0, 20, 51, extra=[bad])
    with pytest.raises(tdc.MeasureError):
        calibration.read_runs(path)


def test_edge_of_another_code_fails(tmp_path):
    lines = bench_lines(uniform(53.0, 600.0), 36, 65)[0]
    lines = [text.replace("edge cal2 65 ", "edge cal2 64 ") for text in lines]
    runs = calibration.read_runs(write(tmp_path, lines))
    with pytest.raises(tdc.MeasureError):
        calibration.edge_delay_ps(runs, "cal2")


def test_missing_record_and_missing_cal_run_fail(tmp_path):
    with pytest.raises(tdc.MeasureError):
        calibration.read_runs(str(tmp_path / "absent.txt"))
    path = records(tmp_path, 50.0, 400.0, 20, 51)
    lines = [text for text in open(path).read().splitlines() if not text.startswith("cal2")]
    with pytest.raises(tdc.MeasureError):
        figures_of(write(tmp_path, lines))


def test_only_the_code_edge_may_still_be_resolving():
    volts = [VDD] * 30 + [1.1] + [0.0] * 113
    bits, undecided = calibration.lean_bits(volts, VDD, "run")
    assert sum(bits) == 31 and undecided == 1
    volts = [VDD] * 30 + [0.7] + [0.0] * 113
    bits, undecided = calibration.lean_bits(volts, VDD, "run")
    assert sum(bits) == 30 and undecided == 1
    with pytest.raises(tdc.MeasureError):
        calibration.lean_bits([VDD] * 10 + [1.0] + [VDD] * 19 + [0.0] * 114, VDD, "run")


def test_record_lines_are_refused_where_no_swept_edge_is_read(tmp_path):
    path = records(tmp_path, 53.0, 600.0, 36, 65)
    with pytest.raises(tdc.MeasureError):
        calibration.read_runs(path, kinds=("late", "early", "cal1", "cal2"))
