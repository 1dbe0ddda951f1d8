import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import energy
import tdc_measure as tdc

VDD = 1.8
PERIOD = 25e-9
FIRST_RISE = 20e-9
HIT_RISE = 70e-9


def record(idle_watts, hit_joules, lrst_after_fall=0.3e-9, periods=7, pulses=(69e-9,)):
    """An energy record with a constant idle power in every branch and each active period's extra
    energy drawn by the line as a step 0.3 ns after its strobe rises. The header draws idle power only."""
    step = 0.05e-9
    stop = FIRST_RISE + periods * PERIOD
    time = [index * step for index in range(int(stop / step) + 1)]
    active = [HIT_RISE + index * PERIOD for index in range(3)]

    def square(when, edges):
        return VDD if any(start <= when < end for start, end in edges) else 0.0

    clock = [(FIRST_RISE + index * PERIOD, FIRST_RISE + index * PERIOD + PERIOD / 2) for index in range(periods)]
    launch = [(rise - 1.0e-9, rise + 3e-9) for rise in active]
    strobe = [(rise + 0.5e-9, rise + 2.0e-9) for rise in active]
    lrst = [(rise + 2.0e-9 + lrst_after_fall, rise + 12e-9) for rise in active]
    table = {name: [] for name in ("time", "vdd", "clk", "pulse", "launch", "strobe", "lrst",
                                   "supply_charge", "shaper_charge", "line_charge", "control_charge",
                                   "encoder_charge")}
    for when in time:
        table["time"].append(when)
        table["vdd"].append(VDD)
        table["clk"].append(square(when, clock))
        table["pulse"].append(square(when, [(edge, edge + 1e-9) for edge in pulses]))
        table["launch"].append(square(when, launch))
        table["strobe"].append(square(when, strobe))
        table["lrst"].append(square(when, lrst))
        base = idle_watts * when / VDD
        extra = sum(hit_joules / 3 / VDD for rise in active if when >= rise + 0.8e-9)
        for block in energy.BLOCKS:
            table[f"{block}_charge"].append(base + (extra if block == "line" else 0.0))
        table["supply_charge"].append(5 * base + extra)
    return table


def test_known_answer():
    result = energy.figures(record(2e-6, 60e-12))
    for block in energy.BLOCKS + ("header",):
        assert result[f"{block}_idle_fj"] == pytest.approx(2e-6 * PERIOD * 1e15, rel=1e-3)
    assert result["line_hit_pj"] == pytest.approx(60.0, rel=1e-3)
    assert result["shaper_hit_pj"] == pytest.approx(0.0, abs=1e-3)
    assert result["header_hit_pj"] == pytest.approx(0.0, abs=1e-3)
    assert result["idle_uw"] == pytest.approx(10.0, rel=1e-3)
    assert result["power_uw"] == pytest.approx(10.0 + 0.4 * 60.0, rel=1e-3)
    # each period's 20 pJ falls inside the strobe window, none in the edge window
    assert result["toa_strobe_slice_fj"] == pytest.approx((20e-12 + 2e-6 * 1.5e-9) / energy.SLICES * 1e15, rel=1e-2)
    assert result["cal2_edge_pj"] == pytest.approx(2e-6 * 1.5e-9 * 1e12, rel=1e-2)
    assert result["cal1_strobe_width_ns"] == pytest.approx(1.5, abs=0.06)


def test_header_share_is_what_the_branches_do_not_draw():
    table = record(2e-6, 60e-12)
    table["supply_charge"] = [value + 3e-6 * when / VDD for value, when in zip(table["supply_charge"], table["time"])]
    result = energy.figures(table)
    assert result["header_idle_fj"] == pytest.approx(5e-6 * PERIOD * 1e15, rel=1e-3)
    assert result["line_idle_fj"] == pytest.approx(2e-6 * PERIOD * 1e15, rel=1e-3)


def test_lrst_before_the_strobe_falls_is_refused():
    with pytest.raises(tdc.MeasureError, match="before the strobe falls"):
        energy.figures(record(2e-6, 60e-12, lrst_after_fall=-0.2e-9))


def test_a_record_without_the_second_idle_period_is_refused():
    with pytest.raises(tdc.MeasureError, match="second idle period"):
        energy.figures(record(2e-6, 60e-12, periods=6))


def test_a_second_pulse_is_refused():
    with pytest.raises(tdc.MeasureError, match="PULSE"):
        energy.figures(record(2e-6, 60e-12, pulses=(69e-9, 120e-9)))


def test_garbled_record_is_refused(tmp_path):
    path = tmp_path / "energy.txt"
    path.write_text("time vdd clk\n0 1.8 0\n1e-9 1.8 x\n")
    with pytest.raises(tdc.MeasureError):
        tdc.read_table(str(path))
