import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_table as dt

CASES = os.path.join(ROOT, "tests", "cases")


def test_worst_follows_the_limit_in_both_orders():
    assert dt.worst([53.5, 53.8], {"max": 100}) == 53.8
    assert dt.worst([53.8, 53.5], {"max": 100}) == 53.8
    assert dt.worst([41.1, 40.3], {"min": 19}) == 40.3
    assert dt.worst([0.02, -0.081], {"min": -0.1, "max": 0.1}) == -0.081
    assert dt.worst([-0.05, 0.09], {"min": -0.1, "max": 0.1}) == 0.09


def test_margin_and_miss():
    assert dt.margin(80.7, {"max": 100}) == pytest.approx(19.3)
    assert dt.margin(40.3, {"min": 19}) == pytest.approx(21.3)
    assert dt.margin(63.9, {"max": 60}) == pytest.approx(-3.9)


def test_table_from_known_records():
    text = dt.table(os.path.join(CASES, "table_config.toml"), os.path.join(CASES, "table_values.csv"))
    lines = text.splitlines()
    assert lines[2] == "| bin | at most 100 ps | 53.8 | 80.7 | 40.3 | 19.3 | extracted |"
    assert lines[3] == "| floor | at least 19 ps | 53.5 |  | 40.3 | 21.3 | extracted |"
    assert lines[4].startswith("| skew | at least -0.1 and at most 0.1 | 0.076 | -0.081 | 0.02 | 0.019 |")
    assert "not measured" in lines[5]


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbin,tt,fifty,ps,schematic\n")
    with pytest.raises(ValueError):
        dt.read_values(path)
    path.write_text("name,value\nbin,1\n")
    with pytest.raises(ValueError):
        dt.read_values(path)
    with pytest.raises(OSError):
        dt.read_values(tmp_path / "missing.csv")


def test_qualified_cells_replace_or_keep_the_figure(monkeypatch):
    monkeypatch.setattr(dt, "QUALIFIED", {
        ("skew", "slow"): "misses (see below)",
        ("bin", "tt"): "{} (low, see below)",
        ("bin", "margin"): "{} (high, see below)",
        ("floor", "source"): "{}; reads low",
    })
    lines = dt.table(os.path.join(CASES, "table_config.toml"),
                     os.path.join(CASES, "table_values.csv")).splitlines()
    assert lines[2] == ("| bin | at most 100 ps | 53.8 (low, see below) | 80.7 | 40.3 | "
                        "19.3 (high, see below) | extracted |")
    assert lines[3] == "| floor | at least 19 ps | 53.5 |  | 40.3 | 21.3 | extracted; reads low |"
    assert lines[4].startswith("| skew | at least -0.1 and at most 0.1 | 0.076 | misses (see below) | 0.02 |")


def test_qualified_cells_name_rows_and_columns_of_the_sign_off():
    names = {row["name"] for row in dt.rows(os.path.join(ROOT, "signoff", "hipstrobe.toml"))}
    for row, where in dt.QUALIFIED:
        assert row in names, row
        assert where in dt.CORNERS + ("margin", "source"), where
