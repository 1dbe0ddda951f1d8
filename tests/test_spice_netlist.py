import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import spice_netlist  # noqa: E402

KIT = CASES / "netlist_kit.spice"


def run(tmp_path, design, *extra):
    source = tmp_path / "design.json"
    if isinstance(design, Path):
        source = design
    else:
        source.write_text(json.dumps(design))
    output = tmp_path / "out.spice"
    code = spice_netlist.main([str(source), "-o", str(output), "--kit", str(KIT), "--port", "q_n=QB", *extra])
    return code, output


def tiny():
    return json.loads((CASES / "netlist_tiny.json").read_text())


def cells(design):
    return design["modules"]["tiny"]["cells"]


def fails(tmp_path, capsys, design, words):
    code, output = run(tmp_path, design)
    assert code == 1
    assert not output.exists()
    message = capsys.readouterr().err
    assert "error" in message and words in message


# KNOWN ANSWER

def test_tiny_matches_known_answer(tmp_path):
    code, output = run(tmp_path, CASES / "netlist_tiny.json")
    assert code == 0
    assert output.read_text() == (CASES / "netlist_tiny.spice").read_text()


def test_pin_order_comes_from_kit_not_json(tmp_path):
    design = tiny()
    for cell in cells(design).values():
        cell["connections"] = dict(reversed(list(cell["connections"].items())))
        cell["port_directions"] = dict(reversed(list(cell["port_directions"].items())))
    code, output = run(tmp_path, design)
    assert code == 0
    assert output.read_text() == (CASES / "netlist_tiny.spice").read_text()


def test_constants_tie_to_rails(tmp_path):
    design = tiny()
    cells(design)["$abc$3$auto$blifparse.cc:397:parse_blif$9"]["connections"]["B"] = ["0"]
    code, output = run(tmp_path, design)
    assert code == 0
    assert "Xnand2_1_1 D VSS VSS VSS VDDV VDDV net8 sky130_fd_sc_hd__nand2_1" in output.read_text()


def test_real_kit_pin_order():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit netlist cannot be read"
    pins = spice_netlist.read_kit(spice_netlist.default_kit_spice())
    assert pins["sky130_fd_sc_hd__dfrtn_1"] == ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__dlclkp_1"] == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]


# BAD INPUT

def test_garbled_json_fails(tmp_path, capsys):
    fails(tmp_path, capsys, CASES / "netlist_garbled.json", "not valid JSON")


def test_json_without_modules_fails(tmp_path, capsys):
    fails(tmp_path, capsys, {"creator": "nothing"}, "no Yosys modules")


def test_unknown_cell_fails(tmp_path, capsys):
    design = tiny()
    cells(design)["data_inverter"]["type"] = "$_NOT_"
    fails(tmp_path, capsys, design, "not a kit cell")


def test_cell_missing_from_kit_fails(tmp_path, capsys):
    design = tiny()
    cells(design)["data_inverter"]["type"] = "sky130_fd_sc_hd__inv_2"
    fails(tmp_path, capsys, design, "not a kit cell")


def test_missing_pin_fails(tmp_path, capsys):
    design = tiny()
    del cells(design)["$auto$ff.cc:337:slice$7"]["connections"]["RESET_B"]
    fails(tmp_path, capsys, design, "misses pin RESET_B")


def test_unknown_pin_fails(tmp_path, capsys):
    design = tiny()
    cells(design)["out_inverter"]["connections"]["Z"] = [6]
    fails(tmp_path, capsys, design, "no signal pin Z")


def test_constant_output_port_fails(tmp_path, capsys):
    design = tiny()
    design["modules"]["tiny"]["ports"]["q_n"]["bits"] = ["0"]
    cells(design)["out_inverter"]["connections"]["Y"] = [9]
    fails(tmp_path, capsys, design, "cannot be tied")


def test_constant_on_cell_output_fails(tmp_path, capsys):
    design = tiny()
    cells(design)["data_inverter"]["connections"]["Y"] = ["1"]
    fails(tmp_path, capsys, design, "cannot be tied")


def test_undriven_constant_fails(tmp_path, capsys):
    design = tiny()
    cells(design)["data_inverter"]["connections"]["A"] = ["x"]
    fails(tmp_path, capsys, design, "cannot be tied")


def test_undriven_net_fails(tmp_path, capsys):
    design = tiny()
    del cells(design)["$abc$3$auto$blifparse.cc:397:parse_blif$9"]
    fails(tmp_path, capsys, design, "net8 is undriven")


def test_two_drivers_fail(tmp_path, capsys):
    design = tiny()
    cells(design)["out_inverter"]["connections"]["Y"] = [7]
    design["modules"]["tiny"]["ports"]["q_n"]["bits"] = [7]
    fails(tmp_path, capsys, design, "has drivers")


def test_missing_direction_fails(tmp_path, capsys):
    design = tiny()
    del cells(design)["out_inverter"]["port_directions"]["A"]
    fails(tmp_path, capsys, design, "direction None")


def test_net_name_clashing_with_port_in_case_is_replaced(tmp_path):
    design = tiny()
    netnames = design["modules"]["tiny"]["netnames"]
    netnames["Clk"] = netnames.pop("d_buffered")
    code, output = run(tmp_path, design)
    assert code == 0
    assert "Xdata_inverter net8 VSS VSS VDDV VDDV net7 sky130_fd_sc_hd__inv_1" in output.read_text()
