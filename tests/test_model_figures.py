import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import model_bench as mb
import model_figures as mf
import model_sampler

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# CROSSINGS
def test_crossing_of_a_ramp_and_of_two_taps():
    time = [0.0, 1.0, 2.0, 3.0]
    rising = [0.0, 0.0, 1.8, 1.8]
    falling = [1.8, 1.8, 0.0, 0.0]
    assert mf.first_crossing(time, rising, 0.9) == pytest.approx(1.5)
    assert mf.first_crossing(time, rising, 0.9, rising=False) is None
    assert mf.first_crossing(time, falling, 0.45, rising=False) == pytest.approx(1.75)
    assert mf.pair_crossing(time, rising, falling) == pytest.approx(1.5)
    late = [0.0, 0.0, 0.0, 1.8]
    assert mf.pair_crossing(time, late, falling) == pytest.approx(2.0)


# LINEARITY
def words_for(counts, valid=1, error_ps=0.0):
    words = []
    for code, count in counts.items():
        for i in range(count):
            lead = 1000.0 - (code - 12) * 400.0
            words.append({"lead_ps": lead, "toa": code, "cal1": 35, "cal2": 64,
                          "toa_ps": round(2000.0 - lead + error_ps.get(code, 0.0) if isinstance(error_ps, dict)
                                          else 2000.0 - lead + error_ps), "valid": valid, "overflow": 0})
    return words


def test_density_drops_the_end_codes_and_finds_a_wide_bin():
    bins, mean = mf.density(words_for({10: 50, 11: 100, 12: 200, 13: 100, 14: 50}))
    assert sorted(bins) == [11, 12, 13]
    assert bins[12] == pytest.approx(800.0)
    assert mean == pytest.approx(1600.0 / 3)
    assert mf.dnl_lsb(bins, mean) == pytest.approx(0.5)


def test_dnl_takes_the_larger_deviation_in_both_orders():
    wide_first = {20: 10, 21: 300, 22: 150, 23: 150, 24: 10}
    narrow_first = {20: 10, 21: 150, 22: 150, 23: 300, 24: 10}
    for counts in (wide_first, narrow_first):
        bins, mean = mf.density(words_for(counts))
        assert mf.dnl_lsb(bins, mean) == pytest.approx(0.5)
    narrow = {20: 10, 21: 200, 22: 20, 23: 200, 24: 10}
    bins, mean = mf.density(words_for(narrow))
    assert mf.dnl_lsb(bins, mean) == pytest.approx(20 / (420 / 3) - 1)
    assert mf.dnl_lsb(bins, mean) < 0


def test_inl_is_the_mean_error_by_code_in_bins():
    counts = {10: 50, 11: 100, 12: 100, 13: 100, 14: 50}
    words = words_for(counts, error_ps={12: 300.0, 13: -100.0})
    bins, mean = mf.density(words)
    assert mean == pytest.approx(2000.0 / 4)
    assert mf.inl_lsb(words, bins, mean) == pytest.approx(0.6)
    words = words_for(counts, error_ps={12: 100.0, 13: -300.0})
    assert mf.inl_lsb(words, bins, mean) == pytest.approx(-0.6)


def test_inl_needs_valid_words():
    counts = {10: 50, 11: 100, 12: 100, 13: 100, 14: 50}
    words = words_for(counts, valid=0)
    bins, mean = mf.density(words)
    with pytest.raises(mf.MeasureError):
        mf.inl_lsb(words, bins, mean)


def test_density_needs_codes():
    with pytest.raises(mf.MeasureError):
        mf.density(words_for({10: 5, 11: 5}))


def test_code_errors_in_both_orders_and_lengths():
    assert mf.code_errors([10, 20, 32], [10, 21, 30]) == 2
    assert mf.code_errors([10, 22, 31], [10, 20, 32]) == 2
    assert mf.code_errors([10, 22, 31], [10, 20, 30]) == 2
    assert mf.code_errors([10, 18, 31], [10, 20, 30]) == -2
    with pytest.raises(mf.MeasureError):
        mf.code_errors([10, 20], [10])


# OFFSETS
def test_spread_and_draws():
    means, sigma = mf.spread({0: [-100.0, -110.0], 1: [-120.0, -124.0]})
    assert means == {0: pytest.approx(-105.0), 1: pytest.approx(-122.0)}
    assert sigma == pytest.approx(((25 + 25 + 4 + 4) / 2) ** 0.5)
    draws = mf.draw_offsets({0: -100.0, 1: -120.0}, 0.0, 5)
    assert draws[0] == -100.0 and draws[1] == -120.0 and len(draws) == 96
    again = mf.draw_offsets({0: -100.0, 1: -120.0}, 5.0, 5)
    assert again == mf.draw_offsets({0: -100.0, 1: -120.0}, 5.0, 5)
    assert again != mf.draw_offsets({0: -100.0, 1: -120.0}, 5.0, 6)
    with pytest.raises(mf.MeasureError):
        mf.spread({0: [], 1: [1.0]})


def test_sampler_record(tmp_path):
    path = tmp_path / "model_sampler.txt"
    path.write_text("offset 0_0 1 -108.5\noffset 1_0 1 -124.0\n")
    assert model_sampler.read(path, 1) == {0: [-108.5], 1: [-124.0]}
    path.write_text("offset 0_0 0 -108.5\noffset 1_0 1 -124.0\n")
    with pytest.raises(ValueError):
        model_sampler.read(path, 1)
    path.write_text("offset 0_0 1 -108.5\n")
    with pytest.raises(ValueError):
        model_sampler.read(path, 1)
    path.write_text("offset 0_0 1 minus\n")
    with pytest.raises(ValueError):
        model_sampler.read(path, 1)


# LINE RECORD
TAP_PS = 50.0
LAUNCH = 2e-9


def line_record(path, drop=None):
    """Taps every 50 ps from 30 ps after the launch, slice clocks 1 ns after each run's edge,
    thermometers as an offset of -100 ps reads them."""
    lines = ["vdd 1.8"]
    runs = [("line", 11e-9, -1, -1, -1, 1.5e-9), ("cal1", -1, 2.875e-9, 3.656e-9, 5.219e-9, -1),
            ("cal2", -1, 2.875e-9, 3.656e-9, 5.219e-9, -1), ("toa", 6e-9, 2.875e-9, 3.656e-9, 5.219e-9, 4e-9),
            ("toa", 6e-9, 2.875e-9, 3.656e-9, 5.219e-9, 5.95e-9)]
    for number, (kind, clock, rise, fall1, fall2, pulse) in enumerate(runs):
        start = {"line": pulse, "toa": pulse, "cal1": rise, "cal2": rise}[kind] + 0.3e-9
        edge = {"line": clock, "toa": clock, "cal1": fall1, "cal2": fall2}[kind] + 1e-9
        lines.append(f"run {number} {kind} {clock} {rise} {fall1} {fall2} {pulse} {start}")
        lines += [f"clock {number} {j} {edge + j * 1e-13}" for j in range(12)]
        passed = [1 if edge - start >= 30e-12 + k * TAP_PS * 1e-12 - 100e-12 else 0 for k in range(96)]
        lines += [f"bit {number} {k} {bit}" for k, bit in enumerate(passed)]
        lines.append(f"code {number} {sum(passed)}")
        if number == 0:
            lines += [f"crossing {k} {start + 30e-12 + k * TAP_PS * 1e-12}" for k in range(96)]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_latencies_from_a_known_record(tmp_path):
    vdd, runs, crossings = mb.read_line_record(line_record(tmp_path / "model_line.txt"))
    params = mb.latencies(runs, crossings)
    assert vdd == 1.8
    assert params["threshold_ps"][0] == pytest.approx(30.0)
    assert params["threshold_ps"][95] == pytest.approx(30.0 + 95 * TAP_PS)
    assert params["toa_launch_ps"] == pytest.approx(300.0)
    assert params["cal_launch_ps"] == pytest.approx(300.0)
    assert sorted(params["toa_strobe_ps"]) == [pytest.approx(50.0), pytest.approx(2000.0), pytest.approx(9500.0)]
    assert params["toa_strobe_ps"][2000.0][11] == pytest.approx(1000.0 + 11 * 0.1, abs=1e-3)
    assert params["cal1_strobe_ps"][0] == pytest.approx(1000.0)
    assert params["cal2_strobe_ps"][0] == pytest.approx(1000.0)


def test_margins_bracket_the_offset(tmp_path):
    vdd, runs, crossings = mb.read_line_record(line_record(tmp_path / "model_line.txt"))
    params = mb.latencies(runs, crossings)
    low, high = mb.margins(runs, params["threshold_ps"], (1, 2, 3, 4))
    assert low < -100.0 <= high + 1e-6
    assert high - low < TAP_PS
    with pytest.raises(mf.MeasureError):
        mb.margins({0: dict(runs[1], bits=[1] * 96)}, params["threshold_ps"], (0,))


@pytest.mark.parametrize("drop", ["crossing 5 ", "clock 3 4 ", "bit 2 7 ", "code 1 "])
def test_incomplete_line_record_fails(tmp_path, drop):
    with pytest.raises(mf.MeasureError):
        mb.read_line_record(line_record(tmp_path / "model_line.txt", drop=drop))


def test_garbled_line_record_fails(tmp_path):
    path = line_record(tmp_path / "model_line.txt")
    path.write_text(path.read_text().replace("crossing 5 ", "crossing 5 x"))
    with pytest.raises(mf.MeasureError):
        mb.read_line_record(path)
    with pytest.raises(mf.MeasureError):
        mb.read_line_record(tmp_path / "missing.txt")


# PARAMETERS AND WORDS
def test_parameter_file_round_trip(tmp_path):
    params = {"taps": 96, "slices": 12, "threshold_ps": [30.0 + 50 * k for k in range(96)],
              "offset_ps": [-100.0] * 96, "toa_launch_ps": 300.0, "cal_launch_ps": 301.0,
              "toa_strobe_ps": {2000.0: [1000.0] * 12, 50.0: [1013.0] * 12},
              "cal1_strobe_ps": [1001.0] * 12, "cal2_strobe_ps": [1002.0] * 12, "ready_ns": 20.0}
    path = tmp_path / "model.params"
    mf.write_params(path, params)
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    keys = [fields[0] for fields in lines]
    assert keys == ["taps", "slices", "threshold_ps", "offset_ps", "toa_launch_ps", "cal_launch_ps",
                    "toa_strobe_ps", "toa_strobe_ps", "cal1_strobe_ps", "cal2_strobe_ps", "ready_ns"]
    assert len(lines[2]) == 97 and float(lines[2][96]) == pytest.approx(30.0 + 50 * 95)
    assert float(lines[6][1]) == 50.0 and float(lines[6][2]) == 1013.0


def test_words_record(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("2000.0 57 35 64 0 1 0\n50.0 22 35 64 1958 1 0\n")
    words = mf.read_words(path, 2)
    assert words[1]["toa"] == 22 and words[1]["toa_ps"] == 1958 and words[1]["valid"] == 1
    with pytest.raises(mf.MeasureError):
        mf.read_words(path, 3)
    path.write_text("2000.0 57 35 64 0 1\n")
    with pytest.raises(mf.MeasureError):
        mf.read_words(path, 1)
    path.write_text("2000.0 57 35 sixty 0 1 0\n")
    with pytest.raises(mf.MeasureError):
        mf.read_words(path, 1)
