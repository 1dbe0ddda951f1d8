import math
import random

WINDOW_PS = 2000.0
TAPS = 96
SLICES = 12
TAP_NODES = ["tin"] + [f"t{k}" for k in range(TAPS)]


class MeasureError(Exception):
    pass


# RECORDS
def read_table(path):
    """wrdata with wr_vecnames and wr_singlescale: a header of names, then rows of numbers."""
    try:
        with open(path) as table:
            lines = [line.split() for line in table if line.strip()]
    except OSError as error:
        raise MeasureError(f"no record {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"record {path} holds fewer than two rows")
    names = lines[0]
    columns = {name: [] for name in names}
    previous = -math.inf
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields against {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}, line {number}: {error}") from error
        if values[0] < previous:
            raise MeasureError(f"{path}, line {number}: time runs backwards")
        previous = values[0]
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def first_crossing(time, signal, level, after=-math.inf, rising=None):
    """First time after 'after' where signal crosses level (rising True, falling False, either None)."""
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        a, b = signal[i - 1] - level, signal[i] - level
        if a == b or (a < 0) == (b < 0) and a != 0:
            continue
        if rising is True and not b > a:
            continue
        if rising is False and not b < a:
            continue
        if a == 0:
            return time[i - 1]
        return time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
    return None


def pair_crossing(time, first, second, after=-math.inf):
    """First time after 'after' where two taps cross each other."""
    difference = [a - b for a, b in zip(first, second)]
    return first_crossing(time, difference, 0.0, after)


# MODEL PARAMETERS
def draw_offsets(means, sigma, seed, taps=TAPS):
    """Each sampler's own offset: its parity's mean plus a seeded draw from the spread."""
    generator = random.Random(seed)
    return [means[k % 2] + sigma * generator.gauss(0.0, 1.0) for k in range(taps)]


def spread(offsets):
    """Mean of each parity and the pooled sigma about them."""
    means, squares, count = {}, 0.0, 0
    for parity, values in offsets.items():
        if len(values) < 1:
            raise MeasureError(f"no sampler offset of parity {parity}")
        means[parity] = sum(values) / len(values)
        squares += sum((value - means[parity]) ** 2 for value in values)
        count += len(values) - 1
    sigma = math.sqrt(squares / count) if count > 0 else 0.0
    return means, sigma


def write_params(path, params):
    order = ["taps", "slices", "threshold_ps", "offset_ps", "toa_launch_ps", "cal_launch_ps"]
    with open(path, "w") as out:
        out.write("# hipstrobe model parameters, written by the model benches from their own simulations\n")
        for key in order:
            value = params[key]
            values = value if isinstance(value, (list, tuple)) else [value]
            out.write(key + " " + " ".join(f"{v:.3f}" if isinstance(v, float) else str(v) for v in values) + "\n")
        for lead, strobes in sorted(params["toa_strobe_ps"].items()):
            out.write(f"toa_strobe_ps {lead:.3f} " + " ".join(f"{v:.3f}" for v in strobes) + "\n")
        for key in ("cal1_strobe_ps", "cal2_strobe_ps"):
            out.write(key + " " + " ".join(f"{v:.3f}" for v in params[key]) + "\n")
        out.write(f"ready_ns {params['ready_ns']:.3f}\n")


# HITS AND WORDS
def hit_leads(count, seed, low=0.0, high=WINDOW_PS):
    generator = random.Random(seed)
    return [generator.uniform(low, high) for _ in range(count)]


def read_words(path, count):
    """One word a hit from the density testbench: lead toa cal1 cal2 toa_ps valid overflow."""
    words = []
    try:
        with open(path) as record:
            for number, line in enumerate(record, start=1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 7:
                    raise MeasureError(f"{path}, line {number}: expected 7 fields, got {len(fields)}")
                try:
                    lead = float(fields[0])
                    codes = [int(field) for field in fields[1:]]
                except ValueError as error:
                    raise MeasureError(f"{path}, line {number}: {error}") from error
                words.append({"lead_ps": lead, "toa": codes[0], "cal1": codes[1], "cal2": codes[2],
                              "toa_ps": codes[3], "valid": codes[4], "overflow": codes[5]})
    except OSError as error:
        raise MeasureError(f"no word record {path}: {error}") from error
    if len(words) != count:
        raise MeasureError(f"{path} holds {len(words)} words for {count} hits")
    return words


# LINEARITY
def density(words, window=WINDOW_PS):
    """Code density of TOA_CODE over hits spread evenly across the window. The lowest and
    highest codes are cut by the window's ends and are left out, as are hits that gave no word. Returns the bins in ps by
    code and the mean bin."""
    counts = {}
    for word in words:
        if word["overflow"] or word["toa"] < 0:
            continue
        counts[word["toa"]] = counts.get(word["toa"], 0) + 1
    total = sum(counts.values())
    if total == 0 or len(counts) < 4:
        raise MeasureError(f"code density over {len(counts)} codes cannot give a DNL")
    low, high = min(counts), max(counts)
    bins = {code: window * counts.get(code, 0) / total for code in range(low + 1, high)}
    mean = sum(bins.values()) / len(bins)
    return bins, mean


def dnl_lsb(bins, mean):
    """Largest DNL in LSB against the mean bin, with its sign."""
    worst = 0.0
    for width in bins.values():
        value = width / mean - 1.0
        if abs(value) > abs(worst):
            worst = value
    return worst


def inl_lsb(words, bins, mean, window=WINDOW_PS):
    """Largest mean error of TOA_PS against the edge time after T - 2 ns, by code, in LSB of the
    mean bin. Only valid words of codes with full bins count, so that each code's mean is taken
    over its whole bin."""
    errors = {}
    for word in words:
        if not word["valid"] or word["overflow"] or word["toa"] not in bins:
            continue
        errors.setdefault(word["toa"], []).append(word["toa_ps"] - (window - word["lead_ps"]))
    if len(errors) < len(bins) / 2:
        raise MeasureError(f"only {len(errors)} of {len(bins)} codes have valid words")
    worst = 0.0
    for values in errors.values():
        value = sum(values) / len(values) / mean
        if abs(value) > abs(worst):
            worst = value
    return worst


def code_errors(model_codes, transistor_codes):
    """Largest code difference between model and transistors over the same hits."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise MeasureError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    worst = 0
    for model, transistor in zip(model_codes, transistor_codes):
        if abs(model - transistor) > abs(worst):
            worst = model - transistor
    return worst


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
