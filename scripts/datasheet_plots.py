import csv
import glob
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_figures as mf
import tdc_measure as tdc

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
HIT_RATE = 400e3
CONFIG = os.path.join(ROOT, "signoff", "hipstrobe.toml")
ENCODER_FIGURE = "flow.encoder_energy_pj"
ENERGY_BLOCKS = (
    ("line", "line"),
    ("shaper", "edge shaper"),
    ("control", "run control"),
    ("header", "power header"),
    ("encoder", "encoder input load"),
)
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
HIT_LEAD = re.compile(r"hit(\d+)_lead_ps")
SIZE_INCHES = (6.0, 4.0)
DPI = 100


# RECORDS
def read_figures(path):
    """A post script's log, every line of it a figure printed as name = number."""
    try:
        with open(path) as log:
            lines = log.readlines()
    except OSError as error:
        raise mf.MeasureError(f"no record {path}: {error}") from error
    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not FIGURE_NAME.fullmatch(name):
            raise mf.MeasureError(f"{path}, line {number}: not a figure: {line.strip()!r}")
        try:
            value = float(text)
        except ValueError as error:
            raise mf.MeasureError(f"{path}, line {number}: {name} is not a number: {text.strip()!r}") from error
        if not math.isfinite(value):
            raise mf.MeasureError(f"{path}, line {number}: {name} is {text.strip()}")
        if name in figures:
            raise mf.MeasureError(f"{path}, line {number}: {name} printed twice")
        figures[name] = value
    if not figures:
        raise mf.MeasureError(f"{path} holds no figure")
    return figures


def find_figure(path, name):
    """One figure from a command's log, which also holds the tools' own output."""
    with open(path) as log:
        lines = log.readlines()
    pattern = re.compile(rf"\s*{re.escape(name)}\s*=(.*)")
    found = []
    for number, line in enumerate(lines, start=1):
        match = pattern.fullmatch(line.rstrip("\n"))
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError as error:
            raise mf.MeasureError(f"{path}, line {number}: {name} is not a number") from error
        if not math.isfinite(value):
            raise mf.MeasureError(f"{path}, line {number}: {name} is {match.group(1).strip()}")
        found.append(value)
    if len(set(found)) > 1:
        raise mf.MeasureError(f"{path} prints {name} {len(found)} times with different values")
    return found[0] if found else None


def read_values(path):
    try:
        with open(path, newline="") as table:
            rows = list(csv.reader(table))
    except OSError as error:
        raise mf.MeasureError(f"no record {path}: {error}") from error
    if not rows or rows[0] != VALUES_COLUMNS:
        raise mf.MeasureError(f"{path} does not begin with the columns {','.join(VALUES_COLUMNS)}")
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_COLUMNS):
            raise mf.MeasureError(f"{path}, line {number}: {len(fields)} fields")
        row = dict(zip(VALUES_COLUMNS, fields))
        try:
            row["value"] = float(row["value"])
        except ValueError as error:
            raise mf.MeasureError(f"{path}, line {number}: {row['value']!r} is not a number") from error
        values.append(row)
    return values


def rows_of_figure(config, figure):
    """Names of the specification rows that judge a figure, over the configuration and its includes."""
    names = []
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as source:
                settings = tomllib.load(source)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise mf.MeasureError(f"cannot read the configuration {path}: {error}") from error
        include = settings.get("include", [])
        pending += [os.path.join(ROOT, name) for name in ([include] if isinstance(include, str) else include)]
        names += [row["name"] for row in settings.get("spec", []) if row.get("figure") == figure]
    return names


# MODEL WORDS
def edge_time_ps(lead_ps):
    """Edge time after T - 2 ns for a hit that leads the CLK rise T by lead_ps."""
    return mf.WINDOW_PS - lead_ps


def run_words(folder):
    """The words of one model run, checked against the hit leads that the bench fed it, without the
    hits that got no word."""
    try:
        with open(os.path.join(folder, "model_hits.txt")) as hits:
            leads = [float(line) for line in hits if line.strip()]
    except OSError as error:
        raise mf.MeasureError(f"no record {folder}/model_hits.txt: {error}") from error
    except ValueError as error:
        raise mf.MeasureError(f"{folder}/model_hits.txt: {error}") from error
    path = os.path.join(folder, "model_words.txt")
    words = mf.read_words(path, len(leads))
    kept = []
    for number, (lead, word) in enumerate(zip(leads, words), start=1):
        if abs(word["lead_ps"] - lead) > 1e-3:
            raise mf.MeasureError(f"{path}, word {number}: lead {word['lead_ps']} ps against {lead} ps fed")
        codes = [word[name] for name in ("toa", "cal1", "cal2", "toa_ps")]
        if codes == [-1] * 4:
            continue
        if min(codes) < 0:
            raise mf.MeasureError(f"{path}, word {number}: a negative code beside real ones")
        kept.append(word)
    return kept


# LINEARITY BY CODE
def dnl_by_code(bins, mean):
    return {code: width / mean - 1.0 for code, width in sorted(bins.items())}


def inl_by_code(words, bins, mean):
    """Mean error of TOA_PS against the edge time, by code, in LSB of the mean bin, over the valid
    words of the codes with full bins."""
    errors = {}
    for word in words:
        if not word["valid"] or word["overflow"] or word["toa"] not in bins:
            continue
        errors.setdefault(word["toa"], []).append(word["toa_ps"] - edge_time_ps(word["lead_ps"]))
    return {code: sum(values) / len(values) / mean for code, values in sorted(errors.items())}


def linearity(words):
    bins, mean = mf.density(words)
    dnl = dnl_by_code(bins, mean)
    inl = inl_by_code(words, bins, mean)
    worst_dnl, worst_inl = mf.dnl_lsb(bins, mean), mf.inl_lsb(words, bins, mean)
    if not math.isclose(max(map(abs, dnl.values())), abs(worst_dnl), rel_tol=1e-9, abs_tol=1e-12) or \
            not math.isclose(max(map(abs, inl.values())), abs(worst_inl), rel_tol=1e-9, abs_tol=1e-12):
        raise mf.MeasureError("the per-code lists disagree with the worst DNL and INL")
    return {"mean_bin_ps": mean, "dnl": dnl, "inl": inl, "worst_dnl": worst_dnl, "worst_inl": worst_inl}


# MACRO HITS
def macro_hits(figures, path, taps=tdc.TAPS):
    """The bench's hits from its printed figures. The encoder's words are taken where the log holds
    them, else the bench's own decoding of THERM."""
    numbers = sorted(int(match.group(1)) for match in map(HIT_LEAD.fullmatch, figures) if match)
    if not numbers:
        raise mf.MeasureError(f"{path} holds no hitN_lead_ps")
    hits = []
    for number in numbers:
        prefix = f"hit{number}_"
        lead = figures[prefix + "lead_ps"]
        if prefix + "word_toa_ps" in figures and prefix + "word_toa_code" in figures:
            if figures.get(prefix + "word_overflow", 0) or not figures.get(prefix + "word_valid", 1):
                continue
            hits.append({"lead_ps": lead, "toa_code": figures[prefix + "word_toa_code"],
                         "toa_ps": figures[prefix + "word_toa_ps"], "source": "encoder word"})
        elif prefix + "toa_ps" in figures and prefix + "taps" in figures:
            hits.append({"lead_ps": lead, "toa_code": taps - figures[prefix + "taps"],
                         "toa_ps": figures[prefix + "toa_ps"], "source": "decoded THERM"})
        else:
            raise mf.MeasureError(f"{path}: hit {number} has a lead but no TOA_CODE and TOA_PS")
    if not hits:
        raise mf.MeasureError(f"{path} holds no valid hit")
    return hits


# WAKE-UP
def wakeup_trace(folder):
    table = tdc.read_table(os.path.join(folder, "wakeup.txt"))
    for name in ("vdd", "pd", "clk", "ready"):
        tdc.column(table, name)
    trace = {"table": table, "first_code_s": None, "note": ""}
    log = os.path.join(folder, "post.log")
    if not os.path.exists(log):
        trace["note"] = "the run has no post.log, so the first registered code is not marked"
        return trace
    figures = read_figures(log)
    if "wake_ns" not in figures:
        trace["note"] = "post.log holds no wake_ns, so the first registered code is not marked"
        return trace
    vdd = table["vdd"][0]
    releases = tdc.crossings(table["time"], table["pd"], vdd / 2, False)
    if len(releases) != 1:
        raise mf.MeasureError(f"{folder}/wakeup.txt: PD falls {len(releases)} times")
    trace["release_s"] = releases[0]
    trace["first_code_s"] = releases[0] + figures["wake_ns"] * 1e-9
    return trace


# POWER
def hit_power_uw(idle_fj, hit_pj, rate=HIT_RATE):
    """Idle energy a CLK period and energy a hit, as average power in uW at a hit rate."""
    return tdc.average_power_w(idle_fj * 1e-15, hit_pj * 1e-12, rate) * 1e6


def block_powers(figures, path, rate=HIT_RATE):
    """Each block's idle power plus the rate times its energy a hit, in uW."""
    powers = {}
    for block, _ in ENERGY_BLOCKS:
        try:
            idle, hit = figures[f"{block}_idle_fj"], figures[f"{block}_hit_pj"]
        except KeyError as error:
            raise mf.MeasureError(f"{path} holds no {error.args[0]}") from error
        powers[block] = hit_power_uw(idle, hit, rate)
    if "power_uw" not in figures:
        raise mf.MeasureError(f"{path} holds no power_uw")
    if not math.isclose(sum(powers.values()), figures["power_uw"], rel_tol=1e-3, abs_tol=0.01):
        raise mf.MeasureError(f"{path}: the blocks add up to {sum(powers.values()):.3f} uW, "
                              f"the bench's power_uw is {figures['power_uw']:.3f} uW")
    return powers


def encoder_energy(spec_folder, config=CONFIG):
    """The flow's encoder energy a hit in pJ and where it was found, or None for both."""
    names = rows_of_figure(config, ENCODER_FIGURE)
    if names:
        found = {row["value"] for row in read_values(os.path.join(spec_folder, "values.csv"))
                 if row["row"] in names}
        if len(found) > 1:
            raise mf.MeasureError(f"values.csv holds {len(found)} different values of {ENCODER_FIGURE}")
        if found:
            return found.pop(), "values.csv"
    bench, figure = ENCODER_FIGURE.split(".")
    logs = sorted(glob.glob(os.path.join(spec_folder, bench, "*", "command.log")))
    found = {}
    for log in logs:
        value = find_figure(log, figure)
        if value is not None:
            found[os.path.relpath(log, spec_folder)] = value
    if len(set(found.values())) > 1:
        raise mf.MeasureError(f"the flow's runs disagree on {figure}: {found}")
    if found:
        source = sorted(found)[0]
        return found[source], source
    return None, None


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "lines.linewidth": 0.8, "axes.grid": True, "grid.linewidth": 0.3})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_transfer(plt, runs, hits, path):
    figure, (codes, times) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    for corner in CORNERS:
        words = sorted(runs[corner], key=lambda word: edge_time_ps(word["lead_ps"]))
        edges = [edge_time_ps(word["lead_ps"]) for word in words]
        codes.plot(edges, [word["toa"] for word in words], color=COLOURS[corner], label=f"{corner}, model")
        valid = [(edge, word["toa_ps"]) for edge, word in zip(edges, words) if word["valid"] and not word["overflow"]]
        times.plot([edge for edge, _ in valid], [value for _, value in valid], color=COLOURS[corner])
        marks = [edge_time_ps(hit["lead_ps"]) for hit in hits[corner]]
        codes.plot(marks, [hit["toa_code"] for hit in hits[corner]], "o", markerfacecolor="none",
                   color=COLOURS[corner], label=f"{corner}, transistors")
        times.plot(marks, [hit["toa_ps"] for hit in hits[corner]], "o", markerfacecolor="none", color=COLOURS[corner])
    codes.set_ylabel("TOA_CODE")
    times.set_ylabel("TOA_PS")
    times.set_xlabel("edge time after T - 2 ns (ps)")
    codes.legend(ncol=3, fontsize=6)
    codes.set_title("Transfer curve")
    save(plt, figure, path)


def plot_linearity(plt, figures, path):
    figure, (dnl, inl) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    for corner in CORNERS:
        result = figures[corner]
        label = f"{corner}, bin {result['mean_bin_ps']:.1f} ps"
        dnl.step(list(result["dnl"]), list(result["dnl"].values()), where="mid", color=COLOURS[corner],
                 label=f"{label}, worst {result['worst_dnl']:+.2f}")
        inl.plot(list(result["inl"]), list(result["inl"].values()), ".-", markersize=2, color=COLOURS[corner],
                 label=f"{corner}, worst {result['worst_inl']:+.2f}")
    dnl.set_ylabel("DNL (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("TOA_CODE")
    for axis in (dnl, inl):
        axis.margins(y=0.3)
        axis.legend(ncol=3, fontsize=6, loc="upper center")
    dnl.set_title("Model linearity by code, code density")
    save(plt, figure, path)


def plot_wakeup(plt, trace, path):
    table = trace["table"]
    time = [when * 1e9 for when in table["time"]]
    traces = [("vddv", "VDDV")] if "vddv" in table else []
    traces += [("ready", "READY"), ("pd", "PD"), ("clk", "CLK")]
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=SIZE_INCHES)
    for axis, (name, label) in zip(axes, traces):
        axis.plot(time, table[name], color="black")
        axis.set_ylabel(f"{label} (V)")
        if trace["first_code_s"] is not None:
            axis.axvline(trace["release_s"] * 1e9, color="tab:blue", linestyle="--")
            axis.axvline(trace["first_code_s"] * 1e9, color="tab:red", linestyle="--")
    if trace["first_code_s"] is not None:
        wake = (trace["first_code_s"] - trace["release_s"]) * 1e9
        axes[0].set_title(f"Wake-up at slow: PD release (blue) to the first registered code (red), {wake:.1f} ns")
    else:
        axes[0].set_title("Wake-up at slow")
    axes[-1].set_xlabel("time (ns)")
    save(plt, figure, path)


def plot_power(plt, powers, encoder_uw, path):
    labels = [label for _, label in ENERGY_BLOCKS]
    values = [powers[block] for block, _ in ENERGY_BLOCKS]
    if encoder_uw is not None:
        labels.append("encoder (flow)")
        values.append(encoder_uw)
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    bars = axis.bar(range(len(values)), values, color="tab:blue")
    axis.bar_label(bars, fmt="%.2f", fontsize=7)
    axis.set_xticks(range(len(values)), labels)
    axis.set_ylabel("power (uW)")
    encoder = "with" if encoder_uw is not None else "without"
    axis.set_title(f"Power at tt, 400 k hits/s with calibration runs: {sum(values):.1f} uW {encoder} the encoder")
    save(plt, figure, path)


# MAIN
def main(arguments):
    if len(arguments) not in (2, 3):
        raise SystemExit("usage: datasheet_plots.py SPEC_FOLDER OUT_FOLDER [ENERGY_FOLDER]")
    spec, out = arguments[0], arguments[1]
    energy = arguments[2] if len(arguments) == 3 else None

    # READ EVERY RECORD BEFORE ANY PLOT
    runs, hits, linearities, sources = {}, {}, {}, {}
    for corner in CORNERS:
        runs[corner] = run_words(os.path.join(spec, "model_dnl", f"{corner}_sample_1"))
        linearities[corner] = linearity(runs[corner])
        log = os.path.join(spec, "macro", corner, "post.log")
        hits[corner] = macro_hits(read_figures(log), log)
        sources[corner] = hits[corner][0]["source"]
    trace = wakeup_trace(os.path.join(spec, "wakeup", "slow"))
    if energy is not None:
        log = os.path.join(energy, "spec", "energy", "tt", "post.log")
        powers = block_powers(read_figures(log), log)
        encoder_pj, encoder_source = encoder_energy(spec)

    # PLOT
    plt = pyplot()
    os.makedirs(out, exist_ok=True)
    plot_transfer(plt, runs, hits, os.path.join(out, "transfer.png"))
    words = ", ".join(f"{corner} {len(runs[corner])}" for corner in CORNERS)
    marks = ", ".join(f"{corner} {len(hits[corner])} from {sources[corner]}" for corner in CORNERS)
    print(f"transfer.png: model_dnl/CORNER_sample_1/model_words.txt (model words: {words}); "
          f"macro/CORNER/post.log (transistor hits: {marks})")

    plot_linearity(plt, linearities, os.path.join(out, "dnl_inl.png"))
    worst = ", ".join(f"{corner} DNL {linearities[corner]['worst_dnl']:+.3f} INL {linearities[corner]['worst_inl']:+.3f}"
                      for corner in CORNERS)
    print(f"dnl_inl.png: model_dnl/CORNER_sample_1/model_words.txt, code density ({worst} LSB)")

    plot_wakeup(plt, trace, os.path.join(out, "wakeup.png"))
    shown = "VDDV, READY, PD, CLK" if "vddv" in trace["table"] else "READY, PD, CLK (wakeup.txt holds no VDDV)"
    marked = "first registered code from post.log wake_ns" if trace["first_code_s"] is not None else trace["note"]
    print(f"wakeup.png: wakeup/slow/wakeup.txt, transistors ({shown}); {marked}")

    if energy is None:
        print("power.png: skipped, no energy folder was given")
        return
    encoder_uw = hit_power_uw(0.0, encoder_pj) if encoder_pj is not None else None
    plot_power(plt, powers, encoder_uw, os.path.join(out, "power.png"))
    encoder = f"encoder from {encoder_source} ({ENCODER_FIGURE} = {encoder_pj:g} pJ)" if encoder_pj is not None \
        else f"no encoder bar, {ENCODER_FIGURE} is missing from values.csv and flow/*/command.log"
    print(f"power.png: {os.path.join(energy, 'spec', 'energy', 'tt', 'post.log')}, transistors "
          f"({sum(powers.values()):.2f} uW before the encoder); {encoder}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (mf.MeasureError, tdc.MeasureError, OSError) as error:
        sys.exit(f"datasheet_plots: {error}")
