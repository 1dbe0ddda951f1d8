import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the d_cosim check cannot run")
    return path


def test_encoder_through_d_cosim_reads_therm_in_order(tmp_path):
    # The deck names the image with a relative path because ngspice lowers the case of sim_args.
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "encoder_cosim",
         "-o", str(tmp_path / "encoder_cosim.vvp"),
         os.path.join(KIT_VERILOG, "primitives.v"), os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v"),
         os.path.join(ROOT, "rtl", "tdc_encoder.sv"), os.path.join(ROOT, "benches", "encoder_cosim.sv")],
        capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stderr
    shutil.copy(os.path.join(HERE, "cases", "encoder_cosim.sp"), tmp_path)

    run = subprocess.run([tool("ngspice"), "-b", "encoder_cosim.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "mismatched XSPICE/co-simulator" not in output, output
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}

    # TOA 40 taps, CAL1 20 and CAL2 50: 1218.75 - 20 x 1562.5 / 30 = 177.1 ps, at the fifth CLK fall
    # after the TOA fall at 57.5 ns.
    assert figures.get("toa_code") == 56, output
    assert figures.get("cal1_code") == 20, output
    assert figures.get("cal2_code") == 50, output
    assert figures.get("toa_ps") == 177, output
    assert figures.get("valid_ns") == pytest.approx(182.5, abs=0.1), output
