import os
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the encoder bench cannot run")
    return path


def test_encoder_directed_bench(tmp_path):
    models = [os.path.join(KIT_VERILOG, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for model in models:
        assert os.path.isfile(model), f"kit cell model {model} is missing"

    image = tmp_path / "encoder_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "encoder_tb", "-o", str(image),
         *models, os.path.join(ROOT, "rtl", "tdc_encoder.sv"), os.path.join(HERE, "encoder_tb.sv")],
        capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "MISMATCH" not in output, output
    assert "ENCODER BENCH PASS" in output, output
