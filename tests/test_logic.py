import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")

spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed, so the logic bench cannot run")


# LOGIC BENCH

def test_logic_bench_passes(tmp_path):
    tool("iverilog")
    tool("vvp")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py")], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines, result.stdout
    assert "unknown_outputs = 0" in lines, result.stdout


def test_logic_bench_catches_the_bubble_fault(tmp_path):
    tool("iverilog")
    tool("vvp")
    tool("patch")
    copy = tmp_path / "copy"
    for folder in ("rtl", "model", "benches"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder)
    shutil.copytree(CASES, copy / "tests" / "cases")
    with open(os.path.join(HERE, "faults", "encoder_bubble_off_by_one.patch")) as handle:
        patched = subprocess.run(["patch", "-p1"], cwd=copy, stdin=handle, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    run = tmp_path / "run"
    run.mkdir()
    result = subprocess.run([sys.executable, str(copy / "benches" / "logic.py")], cwd=copy,
                            env={**os.environ, "SIGNOFF_DIR": str(run)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    failures = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(failures) == 1 and int(failures[0].split("=")[1]) > 0, result.stdout
    assert "model_skewed: miss: bubbles" in result.stdout


# SUMMARY READER

GOOD_SUMMARY = """case window: words 63, failures 0
words = 63
failures = 2
unknown_outputs = 1
logic_tb finished
"""


def test_summary_reader_takes_the_counts():
    assert logic.read_summary(GOOD_SUMMARY) == {"failures": 2, "unknown_outputs": 1}


@pytest.mark.parametrize("text", [
    "",
    GOOD_SUMMARY.replace("logic_tb finished\n", ""),
    GOOD_SUMMARY.replace("unknown_outputs = 1\n", ""),
    GOOD_SUMMARY.replace("failures = 2", "failures = two"),
    GOOD_SUMMARY.replace("failures = 2", "failures = -2"),
    GOOD_SUMMARY + "failures = 0\n",
])
def test_summary_reader_fails_on_a_missing_or_garbled_summary(text):
    with pytest.raises(logic.BenchError):
        logic.read_summary(text)


# CODE-DENSITY TESTBENCH

@pytest.fixture(scope="module")
def density_image(tmp_path_factory):
    tool("iverilog")
    image = str(tmp_path_factory.mktemp("density") / "density_tb.vvp")
    logic.compile_image("density_tb", image)
    return image


def density(image, folder, params, leads):
    hits = folder / "hits.txt"
    hits.write_text("".join(f"{lead}\n" for lead in leads))
    record = folder / "record.txt"
    result = subprocess.run([shutil.which("vvp"), "-n", image, f"+params={params}", f"+hits={hits}",
                             f"+record={record}"], capture_output=True, text=True)
    return result, record


def test_density_codes_by_hand(density_image, tmp_path):
    # Uniform taps of 53.6 ps. CAL1 runs 781.25 + 660 - 170 = 1271.25 ps, 23 taps, and
    # CAL2 runs 3125 - 781.25 + 660 - 170 = 2833.75 ps, 52 taps, so a bin is 1562.5 / 29 ps.
    # The TOA strobe leaves 625 ps after T at a lead of 2000 ps, 631.67 ps at 1000 and 637.67 ps at 100.
    #   lead 2000: 2000 + 625 - 150 = 2475 ps, 46 taps, code 50, TOA_PS -20.5 clamped to 0 and valid
    #   lead 1000: 1481.67 ps, 27 taps, code 69, TOA_PS 1218.75 - 4 x 53.88 = 1003.2
    #   lead 100: 587.67 ps, 10 taps, code 86, TOA_PS 1218.75 + 13 x 53.88 = 1919.2
    # A lead after T launches nothing and gives no word.
    tool("vvp")
    result, record = density(density_image, tmp_path, os.path.join(CASES, "model_uniform.params"),
                             ["2000", "1000", "100", "-50"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert record.read_text().splitlines() == [
        "2000 50 23 52 0 1 0",
        "1000 69 23 52 1003 1 0",
        "100 86 23 52 1919 1 0",
        "-50 -1 -1 -1 -1 0 0",
    ]


@pytest.mark.parametrize("name", ["model_garbled.params", "model_missing.params", None])
def test_density_fails_on_a_bad_parameter_file(density_image, tmp_path, name):
    tool("vvp")
    params = os.path.join(CASES, name) if name else str(tmp_path / "absent.params")
    result, record = density(density_image, tmp_path, params, ["1000"])
    assert result.returncode != 0, result.stdout


def test_density_fails_on_a_garbled_hit_list(density_image, tmp_path):
    tool("vvp")
    result, record = density(density_image, tmp_path, os.path.join(CASES, "model_uniform.params"),
                             ["1000", "10O0"])
    assert result.returncode != 0, result.stdout
