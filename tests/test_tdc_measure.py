import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)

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


def timed_hit(rise_ns, lead_ps):
    return {"rise": rise_ns * 1e-9, "edge": rise_ns * 1e-9 - lead_ps * 1e-12, "lead_ps": lead_ps}


def test_interval_pair_takes_hits_one_ns_apart_in_either_order():
    early, late, end = timed_hit(45.0, 2000.0), timed_hit(145.0, 1000.0), timed_hit(220.0, 50.0)
    assert tdc.interval_pair([early, late, end]) == (early, late)
    assert tdc.interval_pair([end, late, early]) == (early, late)
    with pytest.raises(tdc.MeasureError):
        tdc.interval_pair([early, end])
    with pytest.raises(tdc.MeasureError):
        tdc.interval_pair([timed_hit(45.0, 2000.0), timed_hit(145.0, 1500.0)])


def test_require_leads_at_both_window_ends():
    hits = [timed_hit(45.0, 1990.0), timed_hit(145.0, 1000.0), timed_hit(220.0, 60.0)]
    tdc.require_leads(hits, (2000.0, 50.0))
    with pytest.raises(tdc.MeasureError, match="50 ps"):
        tdc.require_leads(hits[:2], (2000.0, 50.0))
    with pytest.raises(tdc.MeasureError, match="2000 ps"):
        tdc.require_leads(hits[1:], (2000.0, 50.0))


def test_quiet_hit_skips_a_hit_with_a_stray_pulse():
    first, second = timed_hit(45.0, 2000.0), timed_hit(145.0, 1000.0)
    own = [first["edge"], first["edge"] + 1e-9, second["edge"], second["edge"] + 1e-9]
    stray = [47e-9, 48e-9]
    edges = sorted(own + stray)
    assert tdc.quiet_hit([first, second], edges, 9e-9, 75e-9) is second
    assert tdc.quiet_hit([second, first], edges, 9e-9, 75e-9) is second
    assert tdc.quiet_hit([first, second], sorted(own), 9e-9, 75e-9) is first
    with pytest.raises(tdc.MeasureError):
        tdc.quiet_hit([first], edges, 9e-9, 75e-9)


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
        {"mode": "toa", "strobed": True, "taps": tdc.TAPS, "pulse": [1.0]},
        {"mode": "toa", "strobed": False, "taps": 0},
    ]
    records = tdc.periods(synthetic.table(plan), synthetic.VDD)
    assert tdc.sequence_errors(records) == []


# BENCH FIGURES

# The macro bench's plan: bin 1562.5 / 39 ps, offset about 0.32 ns. Hit A at lead 2.0 ns with
# stray pulses 2 ns after T and just after the CLK fall, an idle T with a pulse 3 ns after it,
# hit B at lead 1.0 ns, an overflow hit 8.5 ns before T, hit C at lead 0.05 ns, and two idle periods.
MACRO_PLAN = [
    {"mode": "toa", "strobed": False, "taps": 0},
    {"mode": "toa", "strobed": True, "taps": 59, "pulse": [2.0, -2.0]},
    {"mode": "cal1", "strobed": True, "taps": 28, "pulse": [12.0]},
    {"mode": "cal2", "strobed": True, "taps": 67},
    {"mode": "toa", "strobed": False, "taps": 0, "pulse": [-3.0]},
    {"mode": "toa", "strobed": True, "taps": 33, "pulse": [1.0]},
    {"mode": "cal1", "strobed": True, "taps": 28},
    {"mode": "cal2", "strobed": True, "taps": 67},
    {"mode": "toa", "strobed": True, "taps": tdc.TAPS, "pulse": [8.5]},
    {"mode": "toa", "strobed": True, "taps": 9, "pulse": [0.05]},
    {"mode": "cal1", "strobed": True, "taps": 28},
    {"mode": "cal2", "strobed": True, "taps": 67},
    {"mode": "toa", "strobed": False, "taps": 0},
    {"mode": "toa", "strobed": False, "taps": 0},
]


def macro_record(plan, **options):
    """The macro bench's two records: READY rises at 11 ns, before the first CLK rise."""
    table = synthetic.table(plan, pd_release=1e-9, ready_delay=10e-9, **options)
    return table, synthetic.edges(plan, ready_at=11e-9)


def test_macro_figures_known_answer():
    table, edges = macro_record(MACRO_PLAN, idle_watts=10e-6, hit_joules=30e-12)
    result = macro.figures(table, edges)
    bin_ps = 1562.5 / 39
    assert result["hits"] == 3
    assert result["hit1_toa_ps"] == pytest.approx(1218.75 - 31 * bin_ps)
    assert result["hit2_toa_ps"] == pytest.approx(1218.75 - 5 * bin_ps)
    assert result["hit1_lead_ps"] - result["hit2_lead_ps"] == pytest.approx(1000.0, abs=6.0)
    spacing = result["hit1_lead_ps"] - result["hit2_lead_ps"]
    assert result["interval_error_lsb"] == pytest.approx(abs(26 * bin_ps - spacing) / bin_ps, abs=0.01)
    errors = [abs(1218.75 - (taps - 28) * bin_ps - (2000.0 - result[f"hit{number}_lead_ps"])) / bin_ps
              for number, taps in ((1, 59), (2, 33), (3, 9))]
    assert errors[2] > errors[0] > errors[1]
    assert result["toa_error_lsb"] == pytest.approx(errors[2], abs=0.01)
    assert result["energy_hit_lead_ps"] == pytest.approx(1000.0, abs=1.0)
    assert result["power_uw"] == pytest.approx(10.0 + 12.0, rel=0.02)
    assert result["idle_uw"] == pytest.approx(10.0, rel=0.02)
    assert result["overflow_recoveries"] == 1


def test_macro_hit_energy_from_the_quiet_hit():
    table, edges = macro_record(MACRO_PLAN, idle_watts=10e-6, hit_joules=30e-12)
    # Extra charge at the stray pulse after hit A's strobe lands in A's window only.
    for row, when in enumerate(table["time"]):
        if when >= 50e-9:
            table["charge"][row] += 60e-12 / synthetic.VDD
    result = macro.figures(table, edges)
    assert result["hit_energy_pj"] == pytest.approx(30.0, rel=0.02)


def test_macro_refuses_a_missing_code():
    plan = [dict(entry) for entry in MACRO_PLAN]
    plan[6]["strobed"] = False
    with pytest.raises(tdc.MeasureError):
        macro.figures(*macro_record(plan))


def test_macro_refuses_a_hit_read_as_overflow():
    plan = [dict(entry) for entry in MACRO_PLAN]
    plan[5] = {"mode": "toa", "strobed": True, "taps": tdc.TAPS, "pulse": [1.0]}
    plan[6] = {"mode": "toa", "strobed": False, "taps": 0}
    plan[7] = {"mode": "toa", "strobed": False, "taps": 0}
    with pytest.raises(tdc.MeasureError, match="not measured"):
        macro.figures(*macro_record(plan))


def test_macro_refuses_a_missing_window_end():
    plan = [dict(entry) for entry in MACRO_PLAN]
    plan[9] = dict(plan[9], pulse=[0.5])
    with pytest.raises(tdc.MeasureError, match="50 ps"):
        macro.figures(*macro_record(plan))


def test_macro_refuses_a_busy_last_period():
    plan = MACRO_PLAN[:-1]
    with pytest.raises(tdc.MeasureError):
        macro.figures(*macro_record(plan))


def test_macro_refuses_a_record_without_ready():
    table, edges = macro_record(MACRO_PLAN)
    del edges["ready"]
    with pytest.raises(tdc.MeasureError, match="ready"):
        macro.figures(table, edges)
    edges = synthetic.edges(MACRO_PLAN, ready_at=1.0)
    with pytest.raises(tdc.MeasureError, match="READY"):
        macro.figures(table, edges)


# PD falls at 2 ns and READY rises 1.5 ns after the CLK rise at 45 ns. The first flop takes the
# rise at 70 ns, the first window ends at 95 ns and its code is registered at 107.5 ns.
WAKE_PLAN = [
    {"mode": "toa", "strobed": False, "taps": 0},
    {"mode": "toa", "strobed": False, "taps": 0},
    {"mode": "toa", "strobed": False, "taps": 0, "pulse": [1.0]},
    {"mode": "toa", "strobed": True, "taps": 33, "pulse": [1.0]},
    {"mode": "cal1", "strobed": True, "taps": 28},
    {"mode": "cal2", "strobed": True, "taps": 67},
]


def test_wakeup_known_answer():
    table = synthetic.table(WAKE_PLAN, pd_release=2e-9, ready_delay=44.5e-9)
    wake, ready, phase, error = wakeup.wake_ns(table)
    assert wake == pytest.approx(105.5, abs=0.3)
    assert ready == pytest.approx(44.5, abs=0.3)
    assert phase == pytest.approx(1.5, abs=0.3)
    assert error == pytest.approx(abs(1218.75 - 5 * 1562.5 / 39 - 1000.0) / (1562.5 / 39), abs=0.1)


def test_wakeup_refuses_a_wrong_first_code():
    plan = [dict(entry) for entry in WAKE_PLAN]
    plan[3]["taps"] = 40
    with pytest.raises(tdc.MeasureError, match="LSB from its edge time"):
        wakeup.wake_ns(synthetic.table(plan, pd_release=2e-9, ready_delay=44.5e-9))


def test_wakeup_refuses_a_phase_that_is_not_the_worst():
    with pytest.raises(tdc.MeasureError, match="worst phase"):
        wakeup.wake_ns(synthetic.table(WAKE_PLAN, pd_release=2e-9, ready_delay=47.0e-9))
    with pytest.raises(tdc.MeasureError, match="worst phase"):
        wakeup.wake_ns(synthetic.table(WAKE_PLAN, pd_release=2e-9, ready_delay=42.5e-9))


def test_wakeup_refuses_a_first_code_without_calibration():
    with pytest.raises(tdc.MeasureError, match="no calibration"):
        wakeup.wake_ns(synthetic.table(WAKE_PLAN[:5], pd_release=2e-9, ready_delay=44.5e-9))
    plan = [dict(entry) for entry in WAKE_PLAN]
    plan[5]["strobed"] = False
    with pytest.raises(tdc.MeasureError):
        wakeup.wake_ns(synthetic.table(plan, pd_release=2e-9, ready_delay=44.5e-9))


def test_overflow_recovery_counts_only_a_measured_hit_next():
    plan = [dict(entry) for entry in MACRO_PLAN]
    records = tdc.periods(synthetic.table(plan), synthetic.VDD)
    assert tdc.overflow_recoveries(records, tdc.measured_hits(records)) == 1
    plan[9] = {"mode": "toa", "strobed": False, "taps": 0}
    plan[10] = {"mode": "toa", "strobed": False, "taps": 0}
    plan[11] = {"mode": "toa", "strobed": False, "taps": 0}
    records = tdc.periods(synthetic.table(plan), synthetic.VDD)
    assert tdc.overflow_recoveries(records, tdc.measured_hits(records)) == 0


def test_macro_refuses_a_lock_up_after_an_overflow_hit():
    # the flag stays set and every later period reads every tap, as before the mode was decided at the fall
    plan = [dict(entry) for entry in MACRO_PLAN]
    for index in range(9, len(plan)):
        plan[index] = {"mode": "toa", "strobed": True, "taps": tdc.TAPS, "pulse": plan[index].get("pulse", [])}
    with pytest.raises(tdc.MeasureError, match="expected 0"):
        macro.figures(*macro_record(plan))


def test_macro_refuses_an_energy_reference_right_after_a_hit():
    plan = [dict(entry) for entry in MACRO_PLAN][:-1]
    with pytest.raises(tdc.MeasureError, match="not idle"):
        macro.figures(*macro_record(plan))
