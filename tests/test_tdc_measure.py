import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)

import calibration
import macro
import synthetic
import tdc_measure as tdc
import wakeup

CASES = os.path.join(HERE, "cases")


# WAVEFORMS

def test_crossing_of_a_ramp_by_edge():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    volts = [0.0, 0.0, 1.8, 1.8, 0.0]
    assert tdc.crossings(time, volts, 0.9, True) == pytest.approx([1.5e-9])
    assert tdc.crossings(time, volts, 0.9, False) == pytest.approx([3.5e-9])


def test_value_at_interpolates_and_refuses_outside():
    assert tdc.value_at([0.0, 1.0], [0.0, 2.0], 0.25) == pytest.approx(0.5)
    with pytest.raises(tdc.MeasureError):
        tdc.value_at([0.0, 1.0], [0.0, 2.0], 1.5)


def test_undecided_level_fails():
    assert tdc.logic_level(1.7, 1.8) == 1
    assert tdc.logic_level(0.1, 1.8) == 0
    with pytest.raises(tdc.MeasureError):
        tdc.logic_level(0.9, 1.8)


def test_thermometer_counts_ones_and_bubbles():
    assert tdc.thermometer([1, 1, 1, 0, 0]) == (3, 0)
    assert tdc.thermometer([1, 1, 0, 1, 0]) == (3, 1)


# TABLES

def test_read_table_good():
    table = tdc.read_table(os.path.join(CASES, "wrdata_good.txt"))
    assert table["therm0"] == [1.8, 1.8, 0.0]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_time_back.txt", "missing.txt"])
def test_read_table_refuses_bad_input(name):
    with pytest.raises(tdc.MeasureError):
        tdc.read_table(os.path.join(CASES, name))


# CONVERSION

def test_toa_ps_known_answer():
    # bin 31.25 ps, offset 312.5 ps: CAL1 = 35, CAL2 = 85, a lead of 1 ns passes 42 taps
    assert tdc.toa_ps(42, 35, 85) == pytest.approx(1000.0)
    assert tdc.toa_ps(35, 35, 85) == pytest.approx(1218.75)
    with pytest.raises(tdc.MeasureError):
        tdc.toa_ps(42, 85, 35)


def test_swept_bin_known_answer_in_either_order():
    leads = [125.0 * index for index in range(17)]
    taps = [int((lead + 300.0) // 40.0) for lead in leads]
    bin_ps, offset = tdc.swept_bin(leads, taps)
    assert bin_ps == pytest.approx(40.0, rel=0.01)
    assert offset == pytest.approx(300.0, abs=25.0)
    assert tdc.swept_bin(leads[::-1], taps[::-1]) == pytest.approx((bin_ps, offset))
    with pytest.raises(tdc.MeasureError):
        tdc.swept_bin(leads, taps[::-1])
    with pytest.raises(tdc.MeasureError):
        tdc.swept_bin(leads[:2], taps[:2])


def hit(lead_ps, toa_ps, bin_ps=40.0):
    return {"lead_ps": lead_ps, "toa_ps": toa_ps, "bin_ps": bin_ps}


def test_interval_error_in_bins_in_either_order():
    early, late = hit(1500.0, 500.0), hit(500.0, 1500.0)
    assert tdc.interval_error_lsb(early, late) == pytest.approx(0.0)
    shifted = hit(500.0, 1540.0)
    assert tdc.interval_error_lsb(early, shifted) == pytest.approx(1.0)
    assert tdc.interval_error_lsb(shifted, early) == pytest.approx(1.0)


def test_window_error_picks_the_worst_in_either_order():
    good, bad = hit(1000.0, 1020.0), hit(500.0, 1580.0)
    assert tdc.window_error_lsb([good, bad]) == pytest.approx(2.0)
    assert tdc.window_error_lsb([bad, good]) == pytest.approx(2.0)
    with pytest.raises(tdc.MeasureError):
        tdc.window_error_lsb([])


def test_power_known_answer():
    assert tdc.average_power_w(25e-15, 10e-12) == pytest.approx(1e-6 + 4e-6)


# PERIODS AND SEQUENCE

PLAN = [
    {"mode": "toa", "strobed": False, "taps": 0},
    {"mode": "toa", "strobed": True, "taps": 57, "pulse": [1.5]},
    {"mode": "cal1", "strobed": True, "taps": 29},
    {"mode": "cal2", "strobed": True, "taps": 68},
    {"mode": "toa", "strobed": True, "taps": 32, "pulse": [0.5]},
    {"mode": "cal1", "strobed": True, "taps": 29},
    {"mode": "cal2", "strobed": True, "taps": 68},
    {"mode": "toa", "strobed": False, "taps": 0},
]


def test_periods_read_codes_modes_and_leads():
    records = tdc.periods(synthetic.table(PLAN), synthetic.VDD)
    assert [record["taps"] for record in records] == [0, 57, 29, 68, 32, 29, 68, 68]
    assert [tdc.mode_name(record) for record in records] == [entry["mode"] for entry in PLAN]
    assert (records[1]["rise"] - records[1]["hits"][0]) * 1e12 == pytest.approx(1500.0, abs=1.0)
    assert tdc.sequence_errors(records) == []


def test_periods_take_edges_from_the_fine_record():
    table = synthetic.table(PLAN)
    fine = synthetic.edges(PLAN, shift=130e-12)
    coarse_lead = (lambda record: (record["rise"] - record["hits"][0]) * 1e12)(tdc.periods(table, synthetic.VDD)[1])
    fine_lead = (lambda record: (record["rise"] - record["hits"][0]) * 1e12)(tdc.periods(table, synthetic.VDD, edges=fine)[1])
    assert coarse_lead == pytest.approx(1500.0, abs=1.0)
    assert fine_lead == pytest.approx(1370.0, abs=6.0)


def test_sequence_error_on_a_lost_calibration_strobe():
    plan = [dict(entry) for entry in PLAN]
    plan[3]["strobed"] = False
    records = tdc.periods(synthetic.table(plan), synthetic.VDD)
    assert len(tdc.sequence_errors(records)) == 1
    with pytest.raises(tdc.MeasureError):
        tdc.measured_hits(records)


def test_sequence_error_on_a_strobe_without_a_hit():
    plan = [dict(entry) for entry in PLAN]
    plan[7] = {"mode": "toa", "strobed": True, "taps": 40}
    records = tdc.periods(synthetic.table(plan), synthetic.VDD)
    assert any("strobed 1, expected 0" in error for error in tdc.sequence_errors(records))


def test_sequence_overflow_takes_no_calibration():
    plan = [
        {"mode": "toa", "strobed": True, "taps": 144, "pulse": [1.0]},
        {"mode": "toa", "strobed": False, "taps": 0},
    ]
    records = tdc.periods(synthetic.table(plan), synthetic.VDD)
    assert tdc.sequence_errors(records) == []


# BENCH FIGURES

def test_macro_figures_known_answer():
    result = macro.figures(synthetic.table(PLAN, idle_watts=10e-6, hit_joules=30e-12))
    bin_ps = 1562.5 / 39
    assert result["hit1_toa_ps"] == pytest.approx(1218.75 - 28 * bin_ps)
    assert result["interval_error_lsb"] == pytest.approx(abs(25 * bin_ps - 1000.0) / bin_ps, abs=0.05)
    assert result["power_uw"] == pytest.approx(10.0 + 12.0, rel=0.02)
    assert result["idle_uw"] == pytest.approx(10.0, rel=0.02)


def test_macro_refuses_a_missing_code():
    plan = [dict(entry) for entry in PLAN]
    plan[6]["strobed"] = False
    with pytest.raises(tdc.MeasureError):
        macro.figures(synthetic.table(plan))


def test_macro_refuses_a_hit_read_as_overflow():
    plan = [dict(entry) for entry in PLAN]
    plan[4] = {"mode": "toa", "strobed": True, "taps": 144, "pulse": [0.5]}
    plan[5] = {"mode": "toa", "strobed": False, "taps": 0}
    plan[6] = {"mode": "toa", "strobed": False, "taps": 0}
    with pytest.raises(tdc.MeasureError, match="not measured"):
        macro.figures(synthetic.table(plan))


def test_macro_refuses_a_busy_last_period():
    plan = PLAN[:-1]
    with pytest.raises(tdc.MeasureError):
        macro.figures(synthetic.table(plan))


def runs_file(tmp_path, lines):
    path = tmp_path / "calibration.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run_line(kind, lead, taps, vdd=1.8):
    return " ".join([kind, str(lead)] + [str(vdd if k < taps else 0.0) for k in range(144)])


def test_calibration_known_answer(tmp_path):
    lines = ["vdd 1.8"]
    for index in range(16):
        lead = 50.0 + 130.0 * index
        lines.append(run_line("toa", lead, int((lead + 400.0) // 40.0)))
    lines += [run_line("cal1", 0, int((781.25 + 400.0) // 40.0)), run_line("cal2", 0, int((2343.75 + 400.0) // 40.0))]
    result = calibration.figures(calibration.read_runs(runs_file(tmp_path, lines)))
    assert result["bin_ps"] == pytest.approx(40.0, rel=0.01)
    assert result["cal2_code"] - result["cal1_code"] == 39
    assert result["error_codes"] < 0.5
    assert abs(result["offset_error_ps"]) < 40.0


def test_calibration_refuses_garbled_and_missing_runs(tmp_path):
    good = ["vdd 1.8", run_line("toa", 100, 10), run_line("toa", 500, 20), run_line("toa", 900, 30)]
    with pytest.raises(tdc.MeasureError):
        calibration.figures(calibration.read_runs(runs_file(tmp_path, good)))
    garbled = good + [run_line("cal1", 0, 20)[:-10], run_line("cal2", 0, 60)]
    with pytest.raises(tdc.MeasureError):
        calibration.read_runs(runs_file(tmp_path, garbled))
    with pytest.raises(tdc.MeasureError):
        calibration.read_runs(runs_file(tmp_path, ["toa 1 2"]))


def test_wakeup_counts_to_the_first_matching_code():
    plan = [
        {"mode": "toa", "strobed": False, "taps": 0},
        {"mode": "toa", "strobed": True, "taps": 45, "pulse": [1.0]},
        {"mode": "cal1", "strobed": True, "taps": 29},
        {"mode": "cal2", "strobed": True, "taps": 68},
        {"mode": "toa", "strobed": True, "taps": 51, "pulse": [1.0]},
        {"mode": "cal1", "strobed": True, "taps": 29},
        {"mode": "cal2", "strobed": True, "taps": 68},
        {"mode": "toa", "strobed": True, "taps": 50, "pulse": [1.0]},
    ]
    table = synthetic.table(plan, pd_release=2e-9, ready_delay=10e-9)
    wake, ready = wakeup.wake_ns(table)
    assert ready == pytest.approx(10.0, abs=0.3)
    assert wake == pytest.approx(20.0 + 4 * 25.0 + 12.5 - 2.0, abs=0.3)
