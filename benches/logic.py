import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
SOURCES = ("model/hipstrobe_model.sv", "rtl/run_control.sv", "rtl/tdc_encoder.sv")

# Parameter files and the bubble hits that each must give
RUNS = (("model_uniform", 0), ("model_skewed", 1))

FINISHED = "logic_tb finished"
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_image(top, image, root=ROOT):
    """Builds a testbench of the model, the RTL and the kit cells' models from source."""
    kit = [os.path.join(KIT_VERILOG, name) for name in KIT_MODELS]
    for path in kit:
        if not os.path.isfile(path):
            raise BenchError(f"kit cell model {path} is missing")
    sources = [os.path.join(root, "model", top + ".sv")] + [os.path.join(root, name) for name in SOURCES]
    command = [tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", os.path.join(root, "model"),
               "-s", top, "-o", image, *sources, *kit]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"iverilog failed on {top}:\n{result.stderr}")


def read_summary(text):
    """Figures of one run of logic_tb, which must have reached its end."""
    lines = text.splitlines()
    if FINISHED not in (line.strip() for line in lines):
        raise BenchError("the logic bench did not finish")
    figures = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value} is not a count")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the summary lacks {', '.join(missing)}")
    return figures


def run_bench(folder, root=ROOT):
    image = os.path.join(folder, "logic_tb.vvp")
    compile_image("logic_tb", image, root)
    vvp = tool("vvp")

    totals = dict.fromkeys(FIGURES, 0)
    for name, bubble_hits in RUNS:
        params = os.path.join(root, "tests", "cases", name + ".params")
        result = subprocess.run([vvp, "-n", image, f"+params={params}", f"+bubble_hits_min={bubble_hits}"],
                                capture_output=True, text=True, cwd=folder)
        output = result.stdout + result.stderr
        with open(os.path.join(folder, f"logic_{name}.log"), "w") as handle:
            handle.write(output)
        if result.returncode != 0:
            raise BenchError(f"vvp ended with code {result.returncode} on {name}:\n{output[-2000:]}")
        figures = read_summary(result.stdout)

        for line in result.stdout.splitlines():
            if line.startswith(("FAIL", "miss:", "UNKNOWN")):
                print(f"{name}: {line}")
        print(f"{name}: {figures['failures']} failures, {figures['unknown_outputs']} unknown outputs")
        for figure in FIGURES:
            totals[figure] += figures[figure]
    return totals


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_", dir="/tmp")
    try:
        totals = run_bench(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for figure in FIGURES:
        print(f"{figure} = {totals[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
