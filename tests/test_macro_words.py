import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)

import macro
import synthetic
import tdc_measure as tdc

# The macro bench's plan with a third idle period, so that hit C's word at 382.5 ns is in the
# record: bin 1562.5 / 39 ps, hit A at lead 2.0 ns (T = 45 ns), hit B at 1.0 ns (T = 145 ns), an
# overflow hit (T = 220 ns) and hit C at 0.05 ns (T = 245 ns).
PLAN = [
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
    {"mode": "toa", "strobed": False, "taps": 0},
]

BIN_PS = 1562.5 / 39

# Words typed from TOA_PS = 1218.75 - (taps - 28) x 1562.5 / 39: hit A reads -23.2 ps, clamped
# to 0, hit B 1018.4 ps and hit C 1980.0 ps.
WORDS = [
    {"time": 182.5e-9, "toa_code": 37, "cal1_code": 28, "cal2_code": 67, "toa_ps": 0, "valid": 1, "overflow": 0},
    {"time": 282.5e-9, "toa_code": 63, "cal1_code": 28, "cal2_code": 67, "toa_ps": 1018, "valid": 1, "overflow": 0},
    {"time": 357.5e-9, "toa_code": 0, "cal1_code": 0, "cal2_code": 0, "toa_ps": 0, "valid": 0, "overflow": 1},
    {"time": 382.5e-9, "toa_code": 87, "cal1_code": 28, "cal2_code": 67, "toa_ps": 1980, "valid": 1, "overflow": 0},
]


def record(words=WORDS, plan=PLAN, undecided=None):
    """The synthetic macro record with the encoder's outputs, each word held until the next and
    its flag high for half a period. undecided names a column left at VDD / 2 from the first word on."""
    table = synthetic.table(plan, pd_release=1e-9, ready_delay=10e-9)
    time = table["time"]
    ordered = sorted(words, key=lambda word: word["time"])
    fields = [(name, bit) for name, width in tdc.WORD_FIELDS for bit in range(width)]
    for name, bit in fields:
        table[f"{name}{bit}"] = [0.0] * len(time)
    table["valid"] = [0.0] * len(time)
    table["overflow"] = [0.0] * len(time)
    for row, when in enumerate(time):
        current = [word for word in ordered if word["time"] <= when]
        if not current:
            continue
        word = current[-1]
        for name, bit in fields:
            table[f"{name}{bit}"][row] = synthetic.VDD * ((word[name] >> bit) & 1)
        for flag in ("valid", "overflow"):
            table[flag][row] = synthetic.VDD * word[flag] * (when < word["time"] + 12.5e-9)
        if undecided is not None:
            table[undecided][row] = synthetic.VDD / 2
    return table, synthetic.edges(plan, ready_at=11e-9)


def changed(index, **fields):
    words = [dict(word) for word in WORDS]
    words[index].update(fields)
    return words


# KNOWN ANSWERS

def test_word_figures_known_answer():
    table, edges = record()
    result = macro.word_figures(table, edges)
    leads = [result[f"hit{number}_lead_ps"] for number in (1, 2, 3)]
    assert result["words"] == 4
    assert result["overflow_words"] == 1
    assert [result[f"hit{number}_word_toa_ps"] for number in (1, 2, 3)] == [0, 1018, 1980]
    assert [result[f"hit{number}_word_toa_code"] for number in (1, 2, 3)] == [37, 63, 87]
    assert result["hit1_word_valid"] == 1 and result["hit1_word_overflow"] == 0
    assert result["interval_error_lsb"] == pytest.approx(abs(1018 - (leads[0] - leads[1])) / BIN_PS, abs=1e-6)
    assert result["toa_error_lsb"] == pytest.approx(abs(1980 - (2000.0 - leads[2])) / BIN_PS, abs=1e-6)
    assert result["toa_error_lsb"] == pytest.approx(0.75, abs=0.02)


def test_word_figures_keep_the_decoded_rows_beside():
    table, edges = record()
    decoded = macro.figures(table, edges)
    result = macro.word_figures(table, edges)
    assert result["decoded_interval_error_lsb"] == decoded["interval_error_lsb"]
    assert result["decoded_toa_error_lsb"] == decoded["toa_error_lsb"]
    assert result["decoded_toa_error_lsb"] != result["toa_error_lsb"]
    assert result["power_uw"] == decoded["power_uw"]


def test_word_figures_take_the_worst_hit_in_either_order():
    result = macro.word_figures(*record(changed(0, toa_ps=120)))
    assert result["toa_error_lsb"] == pytest.approx(abs(120 - (2000.0 - result["hit1_lead_ps"])) / BIN_PS, abs=1e-6)
    assert result["toa_error_lsb"] > 2.5
    result = macro.word_figures(*record(changed(3, toa_ps=1800)))
    assert result["toa_error_lsb"] == pytest.approx(abs(1800 - (2000.0 - result["hit3_lead_ps"])) / BIN_PS, abs=1e-6)
    assert result["toa_error_lsb"] > 3.5


def test_word_figures_use_the_words_bin():
    # CAL codes of 28 and 67 in THERM but a factor of two in the word would fail the cross-check
    with pytest.raises(tdc.MeasureError, match="read from THERM"):
        macro.word_figures(*record(changed(1, cal2_code=106)))


# REFUSALS

def test_word_codes_must_match_the_decoded_therm():
    with pytest.raises(tdc.MeasureError, match="read from THERM"):
        macro.word_figures(*record(changed(1, toa_code=62)))
    with pytest.raises(tdc.MeasureError, match="read from THERM"):
        macro.word_figures(*record(changed(3, cal1_code=29)))


def test_measured_hit_must_give_a_valid_word():
    with pytest.raises(tdc.MeasureError, match="VALID 0 and OVERFLOW 1"):
        macro.word_figures(*record(changed(0, valid=0, overflow=1)))


def test_overflow_hit_must_give_an_overflow_word():
    with pytest.raises(tdc.MeasureError, match="no calibration"):
        macro.word_figures(*record(changed(2, valid=1, overflow=0)))


def test_missing_word_fails():
    with pytest.raises(tdc.MeasureError, match="gave 0 words"):
        macro.word_figures(*record(WORDS[:1] + WORDS[2:]))
    with pytest.raises(tdc.MeasureError, match="gave 0 words"):
        macro.word_figures(*record(changed(1, valid=0)))


def test_word_at_the_wrong_fall_fails():
    with pytest.raises(tdc.MeasureError, match="gave 0 words"):
        macro.word_figures(*record(changed(1, time=257.5e-9)))


def test_word_without_a_hit_fails():
    extra = {"time": 232.5e-9, "toa_code": 37, "cal1_code": 28, "cal2_code": 67, "toa_ps": 0, "valid": 1, "overflow": 0}
    with pytest.raises(tdc.MeasureError, match="without a hit"):
        macro.word_figures(*record(WORDS + [extra]))


def test_missing_or_undecided_encoder_column_fails():
    table, edges = record()
    del table["toa_ps11"]
    with pytest.raises(tdc.MeasureError, match="no column toa_ps11"):
        macro.word_figures(table, edges)
    with pytest.raises(tdc.MeasureError, match="undecided"):
        macro.word_figures(*record(undecided="cal2_code3"))


# IDLE REFERENCE

def test_idle_reference_is_the_last_period_the_record_holds():
    table, edges = record()
    result = macro.figures(table, edges)
    cut = [row for row, when in enumerate(table["time"]) if when <= 385e-9]
    short = {name: values[:len(cut)] for name, values in table.items()}
    result_short = macro.figures(short, edges)
    assert result_short["idle_uw"] == pytest.approx(10.0, rel=0.02)
    assert result_short["power_uw"] == pytest.approx(result["power_uw"], rel=0.02)
