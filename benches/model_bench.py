import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_figures as mf
import model_sampler

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
READY_NS = 20.0
SAMPLER_COPIES = 2
SAMPLER_SEED_BASE = 7001


class BenchError(Exception):
    pass


# SIMULATION
def kit_cells(folder, names=("sky130_fd_sc_hd__inv_1",)):
    """The kit cells that the fixture uses, copied from the kit's own SPICE."""
    path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
    out, keep = [], False
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if fields[:1] and fields[0].lower() == ".subckt" and fields[1] in names:
                keep = True
            if keep:
                out.append(line)
            if keep and fields[:1] and fields[0].lower() == ".ends":
                keep = False
    target = os.path.join(folder, "kit_cells.spice")
    with open(target, "w") as cells:
        cells.writelines(out)
    if sum(line.lower().startswith(".subckt") for line in out) != len(names):
        raise BenchError(f"kit cells missing from {path}")
    return target


def ngspice(folder, deck_name, text, record):
    deck = os.path.join(folder, deck_name)
    with open(deck, "w") as out:
        out.write(text)
    log = deck[:-3] + ".log"
    if os.path.exists(os.path.join(folder, record)):
        os.remove(os.path.join(folder, record))
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    with open(log) as text_log:
        for line in text_log:
            if line.startswith(("Error: no such", "Fatal", "ERROR")) or "simulation(s) aborted" in line \
                    or "Timestep too small" in line:
                raise BenchError(f"{log}: {line.strip()}")
    return os.path.join(folder, record)


# LINE RUNS
def read_line_record(path):
    """Runs of the line deck: pin edges, launch, slice clocks, crossings and codes."""
    runs, crossings, vdd = {}, {}, None
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise mf.MeasureError(f"no line record {path}: {error}") from error
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "vdd" and len(fields) == 2:
                vdd = float(fields[1])
            elif fields[0] == "run" and len(fields) == 9:
                names = ("clock_rise", "calclk_rise", "calclk_fall1", "calclk_fall2", "pulse_rise", "launch")
                runs[int(fields[1])] = dict(kind=fields[2], clocks={}, code=None,
                                            **{n: float(v) for n, v in zip(names, fields[3:])})
            elif fields[0] == "clock" and len(fields) == 4:
                runs[int(fields[1])]["clocks"][int(fields[2])] = float(fields[3])
            elif fields[0] == "crossing" and len(fields) == 3:
                crossings[int(fields[1])] = float(fields[2])
            elif fields[0] == "code" and len(fields) == 3:
                runs[int(fields[1])]["code"] = int(fields[2])
            elif fields[0] == "bit" and len(fields) == 4 and fields[3] in ("0", "1"):
                runs[int(fields[1])].setdefault("bits", {})[int(fields[2])] = int(fields[3])
            else:
                raise ValueError("unknown line")
        except (ValueError, KeyError) as error:
            raise mf.MeasureError(f"garbled line record line {line!r}: {error}") from error
    if vdd is None or 0 not in runs or len(crossings) != mf.TAPS:
        raise mf.MeasureError(f"line record {path} is incomplete")
    for number, run in runs.items():
        if len(run["clocks"]) != mf.SLICES or min(run["clocks"].values()) <= 0 or run["launch"] <= 0:
            raise mf.MeasureError(f"run {number} of {path} lacks its launch or a slice clock")
        bits = run.get("bits", {})
        if sorted(bits) != list(range(mf.TAPS)) or sum(bits.values()) != run["code"]:
            raise mf.MeasureError(f"run {number} of {path} lacks its thermometer")
        run["bits"] = [bits[k] for k in range(mf.TAPS)]
    if min(crossings.values()) <= runs[0]["launch"]:
        raise mf.MeasureError("a tap crossing of the line run is missing or before its launch")
    return vdd, runs, crossings


def latencies(runs, crossings):
    """Threshold times and the launch and strobe latencies, in ps, from the runs of the line deck."""
    ps = 1e12
    line = runs[0]
    params = {"taps": mf.TAPS, "slices": mf.SLICES, "ready_ns": READY_NS,
              "threshold_ps": [(crossings[k] - line["launch"]) * ps for k in range(mf.TAPS)]}
    toa = [run for run in runs.values() if run["kind"] in ("line", "toa")]
    cal = [run for run in runs.values() if run["kind"] in ("cal1", "cal2")]
    if len(toa) < 3 or len(cal) != 2:
        raise mf.MeasureError("the line deck needs the line run, a CAL pair and two TOA hits")
    for run in toa:
        if run["pulse_rise"] <= 0 or run["clock_rise"] <= 0:
            raise mf.MeasureError(f"a {run['kind']} run lacks its PULSE or CLK edge")
    params["toa_launch_ps"] = sum((run["launch"] - run["pulse_rise"]) * ps for run in toa) / len(toa)
    params["cal_launch_ps"] = sum((run["launch"] - run["calclk_rise"]) * ps for run in cal) / len(cal)
    rows = {}
    for number in (0, 3, 4):
        run = runs[number]
        lead = (run["clock_rise"] - run["pulse_rise"]) * ps
        rows[round(lead, 3)] = [(run["clocks"][j] - run["clock_rise"]) * ps for j in range(mf.SLICES)]
    params["toa_strobe_ps"] = rows
    for number, kind, fall in ((1, "cal1", "calclk_fall1"), (2, "cal2", "calclk_fall2")):
        run = runs[number]
        if run["kind"] != kind:
            raise mf.MeasureError(f"run {number} is {run['kind']}, not {kind}")
        params[f"{kind}_strobe_ps"] = [(run["clocks"][j] - run[fall]) * ps for j in range(mf.SLICES)]
    return params


def margins(runs, thresholds, numbers):
    """Bounds on the samplers' offset from the thermometers of strobed runs: a passed sampler's
    offset is at most its clock less the launch and its threshold, an unpassed one's above it.
    Both parities share the bounds, because each run bounds only one parity from each side and
    four runs leave each parity's own bounds up to a bin and a half apart at slow. Returns
    (low, high) in ps; low may exceed high where mismatch crosses them."""
    low, high = -1e9, 1e9
    for number in numbers:
        run = runs[number]
        for k, bit in enumerate(run["bits"]):
            margin = (run["clocks"][k // 8] - run["launch"]) * 1e12 - thresholds[k]
            if bit:
                high = min(high, margin)
            else:
                low = max(low, margin)
    if low < -1e8 or high > 1e8:
        raise mf.MeasureError("no run bounds the sampler offset from both sides")
    return low, high


def line_runs(folder, netlist, header, extra=0):
    kit = kit_cells(folder)
    with open(os.path.join(ROOT, "benches", "model_line.sp")) as template:
        text = template.read()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@KIT@", kit), ("@ROOT@", ROOT),
                       ("@EXTRA@", str(extra))):
        text = text.replace(key, value)
    return read_line_record(ngspice(folder, "model_line.sp", text, "model_line.txt"))


def sampler_spread(folder, netlist, header, seed):
    """Pooled sigma of the sampler offset about each parity's mean, from short runs of copies of
    the schematic sampler under mismatch. Each copy has its own seed."""
    kit = kit_cells(folder)
    offsets = {0: [], 1: []}
    for copy in range(SAMPLER_COPIES):
        own_header = os.path.join(folder, f"header_sampler{copy}.spice")
        # ngspice keeps the first seed option it reads, so the header's own is replaced
        with open(header) as source:
            text = source.read()
        if not re.search(r"^\.option seed=\d+", text, re.M):
            raise BenchError(f"{header} sets no mismatch seed")
        with open(own_header, "w") as out:
            out.write(re.sub(r"^\.option seed=\d+", f".option seed={SAMPLER_SEED_BASE + 100 * int(seed) + copy}",
                             text, count=1, flags=re.M))
        text = model_sampler.deck(own_header, netlist, kit, 1)
        record = ngspice(folder, f"model_sampler{copy}.sp", text, "model_sampler.txt")
        for parity, values in model_sampler.read(record, 1).items():
            offsets[parity] += values
    return mf.spread(offsets)


# MODEL
def build_model(folder):
    kit = os.path.join(os.environ["PDK_ROOT"], KIT_VERILOG)
    binary = os.path.join(folder, "density.vvp")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-I", os.path.join(ROOT, "model"),
               "-o", binary, "-s", "density_tb",
               os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v"),
               os.path.join(ROOT, "rtl", "run_control.sv"), os.path.join(ROOT, "rtl", "tdc_encoder.sv"),
               os.path.join(ROOT, "model", "hipstrobe_model.sv"), os.path.join(ROOT, "model", "density_tb.sv")]
    with open(os.path.join(folder, "iverilog.log"), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed, see {folder}/iverilog.log")
    return binary


def run_model(folder, params_path, leads, name="model"):
    binary = build_model(folder)
    hits = os.path.join(folder, f"{name}_hits.txt")
    with open(hits, "w") as out:
        out.writelines(f"{lead:.3f}\n" for lead in leads)
    record = os.path.join(folder, f"{name}_words.txt")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["vvp", "-n", binary, f"+params={params_path}", f"+hits={hits}",
                                 f"+record={record}"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the model failed on {hits}, see {folder}/{name}.log")
    return mf.read_words(record, len(leads))


def environment():
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], \
            os.environ.get("SIGNOFF_SEED", "")
    except KeyError as error:
        raise BenchError(f"{error} is not set: the bench runs under signoff") from error
