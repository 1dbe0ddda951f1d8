import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import figures

CASES = os.path.join(HERE, "cases", "flow")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# A VCD of 325 ns, written by each test since the project commits no waveforms
VCD = """$timescale
	1ps
$end
$scope module energy_bench $end
$scope module dut $end
$var wire 1 ! CLK $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
$end
#12500
1!
#25000
0!
#325000
0!
"""


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASES, folder)
    for run in ("hit", "idle"):
        (folder / f"{run}.vcd").write_text(VCD)
    return folder


# TIMING

def test_slack_of_a_known_report():
    text = read("timing_slow.log")
    assert figures.worst_slack(text, "max", "slow") == pytest.approx(-22.4057)
    assert figures.worst_slack(text, "min", "slow") == pytest.approx(0.7539)


def test_worse_corner_in_both_orders():
    assert figures.worst({"slow": -0.5, "fast": 0.2}) == (-0.5, "slow")
    assert figures.worst({"fast": 0.2, "slow": -0.5}) == (-0.5, "slow")
    assert figures.worst({"slow": 0.3, "fast": 0.1}) == (0.1, "fast")
    assert figures.worst({"fast": 0.1, "slow": 0.3}) == (0.1, "fast")


def test_corners_swapped_give_the_same_worst(work):
    before = figures.figures(work)
    os.rename(work / "timing_slow.log", work / "swap.log")
    os.rename(work / "timing_fast.log", work / "timing_slow.log")
    os.rename(work / "swap.log", work / "timing_fast.log")
    after = figures.figures(work)
    assert before["setup_slack_ns"] == after["setup_slack_ns"] == pytest.approx(-22.4057)
    assert before["hold_slack_ns"] == after["hold_slack_ns"] == pytest.approx(0.2289)
    assert after["setup_slack_fast_ns"] == before["setup_slack_slow_ns"]


@pytest.mark.parametrize("text", [
    "worst slack max abc\nworst slack min 0.2\n",
    "worst slack max INF\nworst slack min 0.2\n",
    "worst slack min 0.2\n",
    "",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(figures.FigureError):
        figures.worst_slack(text, "max", "slow")


def test_missing_corner_fails(work):
    os.remove(work / "timing_fast.log")
    with pytest.raises(figures.FigureError):
        figures.figures(work)


# ROUTED LAYOUT

def test_violations_of_a_known_report():
    assert figures.route_violations(read("route_violations.log"), "route") == 2
    assert figures.report_violations(read("route_violations_drc.rpt")) == 2
    assert figures.route_violations(read("route.log"), "route") == 0
    assert figures.antenna_violations("[INFO ANT-0002] Found 3 net violations.\n", "layout") == 3


def test_violations_add_up(work):
    shutil.copy(work / "route_violations.log", work / "route.log")
    shutil.copy(work / "route_violations_drc.rpt", work / "route_drc.rpt")
    (work / "layout.log").write_text("[INFO ANT-0002] Found 3 net violations.\n"
                                     "[INFO ANT-0001] Found 4 pin violations.\n")
    result = figures.figures(work)
    assert (result["drc_violations"], result["antenna_violations"], result["violations"]) == (2, 3, 5)


def test_report_and_log_that_disagree_fail(work):
    shutil.copy(work / "route_violations_drc.rpt", work / "route_drc.rpt")
    with pytest.raises(figures.FigureError):
        figures.figures(work)


@pytest.mark.parametrize("name", ["route.log", "route_drc.rpt", "layout.log"])
def test_missing_layout_report_fails(work, name):
    os.remove(work / name)
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_garbled_layout_reports_fail():
    with pytest.raises(figures.FigureError):
        figures.route_violations("[INFO DRT-0199]   Number of violations = many.\n", "route")
    with pytest.raises(figures.FigureError):
        figures.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n", "layout")


# ENERGY

def test_energy_of_known_powers():
    # 2.5 mW more with the hit over 100 ns is 250 pJ
    energy = figures.hit_energy(3.0e-3, 0.5e-3, 100e-9, 100e-9)
    assert energy == pytest.approx(250e-12)


def test_energy_of_the_case_flow(work):
    result = figures.figures(work)
    # (303.2717 - 60.02238) uW over 325 ns
    assert result["encoder_energy_pj"] == pytest.approx(79.056, rel=1e-4)
    assert result["encoder_power_uw"] == pytest.approx(31.622, rel=1e-4)


def test_hit_and_idle_swapped_fail():
    with pytest.raises(figures.FigureError):
        figures.hit_energy(0.5e-3, 3.0e-3, 100e-9, 100e-9)


def test_vcd_span_in_its_own_unit():
    assert figures.vcd_span(VCD, "hit") == pytest.approx(325e-9)
    text = VCD.replace("1ps", "1ns").replace("#12500", "#12").replace(
        "#25000", "#25").replace("#325000", "#325")
    assert figures.vcd_span(text, "hit") == pytest.approx(325e-9)


def test_unequal_spans_fail(work):
    text = (work / "idle.vcd").read_text().replace("#325000", "#650000")
    (work / "idle.vcd").write_text(text)
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_unannotated_pins_fail():
    text = read("power_hit.log").replace("unannotated     0", "unannotated     12")
    with pytest.raises(figures.FigureError):
        figures.encoder_power(text, "hit")


@pytest.mark.parametrize("name", ["power_idle.log", "hit.vcd"])
def test_missing_energy_input_fails(work, name):
    os.remove(work / name)
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_garbled_power_fails():
    text = read("power_hit.log").replace("encoder power 3.032717e-04 W", "encoder power nan W")
    with pytest.raises(figures.FigureError):
        figures.encoder_power(text, "hit")


# COMMAND

def test_figures_printed_as_name_and_number(work, capsys):
    assert figures.main([str(work)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["setup_slack_ns"]) == pytest.approx(-22.41)
    assert float(lines["hold_slack_ns"]) == pytest.approx(0.2289)
    assert lines["violations"] == "0"
    assert float(lines["encoder_energy_pj"]) == pytest.approx(79.06)


def test_command_fails_without_its_logs(tmp_path, capsys):
    assert figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_flow_script_fails_when_the_stock_flow_cannot_run(tmp_path):
    script = os.path.join(HERE, "..", "flow", "run.sh")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "noflow"))
    done = subprocess.run(["bash", script], env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "the stock flow failed" in done.stderr
