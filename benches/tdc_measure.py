import math

PERIOD_NS = 25.0
CAL_SPACING_PS = 1562.5
CAL1_STROBE_LEAD_PS = 781.25
WINDOW_PS = 2000.0
TAPS = 96
READ_BEFORE_FALL_NS = 0.25


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path} repeats a column name")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path} line {number}: '{field}' is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {name} is {field}")
            columns[name].append(value)
    time = columns.get("time")
    if time is None:
        raise MeasureError(f"{path} has no time column")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


# WAVEFORMS

def crossings(time, values, level, rising):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def logic_level(volts, vdd, name="a node"):
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise MeasureError(f"{name} is undecided at {volts:.3f} V")


def thermometer(bits):
    """Returns the count of ones and the count of bubbles (a one after a zero)."""
    bubbles = sum(1 for earlier, later in zip(bits, bits[1:]) if earlier == 0 and later == 1)
    return sum(bits), bubbles


# PERIODS

def periods(table, vdd, taps=TAPS, start=None, edges=None):
    """One record for each CLK rise T after start that has a following fall, read at that fall.

    Edge times come from edges, a record of clk and pulse at the simulator's own time points,
    where one is given, since a resampled grid moves an edge between its points.
    """
    time = column(table, "time")
    half = vdd / 2
    timing = edges if edges is not None else table
    edge_time = column(timing, "time")
    rises = crossings(edge_time, column(timing, "clk"), half, True)
    falls = crossings(edge_time, column(timing, "clk"), half, False)
    pulse_edges = crossings(edge_time, column(timing, "pulse"), half, True) if "pulse" in timing else []
    records = []
    for rise in rises:
        if start is not None and rise < start:
            continue
        following = [fall for fall in falls if fall > rise]
        if not following:
            continue
        fall = following[0]
        earlier = [edge for edge in falls if edge < rise]
        opened = earlier[-1] if earlier else time[0]
        read = fall - READ_BEFORE_FALL_NS * 1e-9
        bits = [logic_level(value_at(time, column(table, f"therm{k}"), read), vdd, f"therm{k}")
                for k in range(taps)]
        ones, bubbles = thermometer(bits)
        records.append({
            "rise": rise,
            "fall": fall,
            "cal1": logic_level(value_at(time, column(table, "cal1"), rise), vdd, "cal1"),
            "cal2": logic_level(value_at(time, column(table, "cal2"), rise), vdd, "cal2"),
            "strobed": logic_level(value_at(time, column(table, "strobed"), read), vdd, "strobed"),
            "taps": ones,
            "bubbles": bubbles,
            "hits": [edge for edge in pulse_edges if opened < edge <= rise],
        })
    return records


def mode_name(record):
    if record["cal1"] and record["cal2"]:
        raise MeasureError(f"both calibration modes at {record['rise'] * 1e9:.2f} ns")
    return "cal1" if record["cal1"] else "cal2" if record["cal2"] else "toa"


def sequence_errors(records, taps=TAPS):
    """Compares each period with the plan: one launch a period, and CAL1 and CAL2 after a hit."""
    errors = []
    expected = "toa"
    for record in records:
        mode = mode_name(record)
        stamp = f"period at {record['rise'] * 1e9:.2f} ns"
        if mode != expected:
            errors.append(f"{stamp}: mode {mode}, expected {expected}")
        should_strobe = expected != "toa" or bool(record["hits"])
        if bool(record["strobed"]) != should_strobe:
            errors.append(f"{stamp}: strobed {record['strobed']}, expected {int(should_strobe)}")
        if expected == "toa":
            expected = "cal1" if should_strobe and record["taps"] < taps else "toa"
        else:
            expected = "cal2" if expected == "cal1" else "toa"
    return errors


# CONVERSION

def toa_ps(taps, cal1, cal2):
    if cal2 <= cal1:
        raise MeasureError(f"calibration codes {cal1} and {cal2} do not rise")
    return 1218.75 - (taps - cal1) * CAL_SPACING_PS / (cal2 - cal1)


def measured_hits(records):
    """Hits whose TOA, CAL1 and CAL2 periods were all strobed, with their leads from the PULSE edge."""
    hits = []
    for index, record in enumerate(records[:-2]):
        if mode_name(record) != "toa" or not record["strobed"] or not record["hits"]:
            continue
        first, second = records[index + 1], records[index + 2]
        if mode_name(first) != "cal1" or mode_name(second) != "cal2":
            continue
        if not first["strobed"] or not second["strobed"]:
            raise MeasureError(f"the hit at {record['rise'] * 1e9:.2f} ns lost a calibration code")
        lead = (record["rise"] - record["hits"][0]) * 1e12
        hits.append({
            "rise": record["rise"],
            "edge": record["hits"][0],
            "lead_ps": lead,
            "taps": record["taps"],
            "cal1": first["taps"],
            "cal2": second["taps"],
            "toa_ps": toa_ps(record["taps"], first["taps"], second["taps"]),
            "bin_ps": CAL_SPACING_PS / (second["taps"] - first["taps"]),
        })
    return hits


def overflow_recoveries(records, hits, taps=TAPS):
    """Overflow periods (a hit that passed every tap) followed at once by a measured hit."""
    measured = {hit["rise"] for hit in hits}
    count = 0
    for record, following in zip(records, records[1:]):
        overflow = mode_name(record) == "toa" and record["strobed"] and record["hits"] and record["taps"] >= taps
        if overflow and following["rise"] in measured:
            count += 1
    return count


def unmeasured_hits(records, hits):
    """TOA periods with an edge inside the window that gave no calibrated hit."""
    measured = {hit["rise"] for hit in hits}
    missed = []
    for record in records:
        if mode_name(record) != "toa" or not record["hits"]:
            continue
        lead = (record["rise"] - record["hits"][0]) * 1e12
        if 0 < lead <= WINDOW_PS and record["rise"] not in measured:
            missed.append(f"lead {lead:.0f} ps at {record['rise'] * 1e9:.2f} ns")
    return missed


def interval_error_lsb(first, second):
    """Error of the measured interval between two hits, in bins of their own calibrations."""
    measured = second["toa_ps"] - first["toa_ps"]
    actual = first["lead_ps"] - second["lead_ps"]
    bin_ps = (first["bin_ps"] + second["bin_ps"]) / 2
    return abs(measured - actual) / bin_ps


def interval_pair(hits, spacing_ps=1000.0, tolerance_ps=50.0):
    """The first two hits, in time, whose leads differ by spacing_ps."""
    ordered = sorted(hits, key=lambda hit: hit["rise"])
    for index, first in enumerate(ordered):
        for second in ordered[index + 1:]:
            if abs(abs(first["lead_ps"] - second["lead_ps"]) - spacing_ps) <= tolerance_ps:
                return first, second
    raise MeasureError(f"no two measured hits {spacing_ps:.0f} ps apart")


def require_leads(hits, leads_ps, tolerance_ps=50.0):
    """Fails unless every lead in leads_ps has a measured hit within tolerance_ps."""
    for lead in leads_ps:
        if not any(abs(hit["lead_ps"] - lead) <= tolerance_ps for hit in hits):
            raise MeasureError(f"no measured hit {lead:.0f} ps before T")


def quiet_hit(hits, pulse_edges, before_s, length_s):
    """The first hit whose energy window holds no PULSE edge but its own rise and fall.

    pulse_edges is every PULSE crossing, rising and falling, in time order.
    """
    for hit in sorted(hits, key=lambda hit: hit["rise"]):
        start = hit["rise"] - before_s
        inside = [edge for edge in pulse_edges if start <= edge <= start + length_s]
        if len(inside) == 2 and inside[0] == hit["edge"]:
            return hit
    raise MeasureError("every hit has another PULSE edge in its energy window")


def window_error_lsb(hits):
    """Worst error of TOA_PS against the edge time after T - 2 ns, in bins."""
    if not hits:
        raise MeasureError("no measured hit")
    return max(abs(hit["toa_ps"] - (WINDOW_PS - hit["lead_ps"])) / hit["bin_ps"] for hit in hits)


def energy_j(table, start, stop, vdd):
    """Supply energy between two instants from the cumulative supply charge."""
    time, charge = column(table, "time"), column(table, "charge")
    return vdd * (value_at(time, charge, stop) - value_at(time, charge, start))


def average_power_w(idle_energy, hit_energy, hits_per_second=400e3):
    return idle_energy / (PERIOD_NS * 1e-9) + hits_per_second * hit_energy


# ENCODER WORDS

WORD_DELAY_NS = 137.5
WORD_READ_NS = 1.0
WORD_FIELDS = (("toa_code", 8), ("cal1_code", 8), ("cal2_code", 8), ("toa_ps", 12))


def encoder_words(table, vdd):
    """The encoder's words, one at each rising edge of VALID or OVERFLOW, read 1 ns after it."""
    time = column(table, "time")
    flags = [(edge, name) for name in ("valid", "overflow")
             for edge in crossings(time, column(table, name), vdd / 2, True)]
    words = []
    for edge, flag in sorted(flags):
        if words and edge - words[-1]["time"] < WORD_READ_NS * 1e-9:
            raise MeasureError(f"two words at {edge * 1e9:.2f} ns")
        read = edge + WORD_READ_NS * 1e-9
        word = {"time": edge}
        for name, width in WORD_FIELDS:
            bits = [logic_level(value_at(time, column(table, f"{name}{bit}"), read), vdd, f"{name}{bit}")
                    for bit in range(width)]
            word[name] = sum(level << bit for bit, level in enumerate(bits))
        for name in ("valid", "overflow"):
            word[name] = logic_level(value_at(time, column(table, name), read), vdd, name)
        if not word[flag]:
            raise MeasureError(f"{flag.upper()} rose at {edge * 1e9:.2f} ns and did not stay high")
        words.append(word)
    return words


def words_of_hits(records, words):
    """The word of each strobed TOA period, due 137.5 ns after its T; a word left over fails."""
    found = {}
    left = list(words)
    for record in records:
        if mode_name(record) != "toa" or not record["strobed"]:
            continue
        due = record["rise"] + WORD_DELAY_NS * 1e-9
        matches = [word for word in left if abs(word["time"] - due) < WORD_READ_NS * 1e-9]
        if len(matches) != 1:
            raise MeasureError(f"the hit at {record['rise'] * 1e9:.2f} ns gave {len(matches)} words "
                               f"at {due * 1e9:.2f} ns")
        found[record["rise"]] = matches[0]
        left.remove(matches[0])
    if left:
        raise MeasureError("words without a hit at " + ", ".join(f"{word['time'] * 1e9:.2f} ns" for word in left))
    return found


def encoded_hits(records, hits, words, taps=TAPS):
    """Measured hits with TOA_PS and the bin from their words, each word checked against THERM.

    A measured hit's word must be VALID with the codes that the bench reads from THERM, and an
    overflow hit's word must be OVERFLOW.
    """
    measured = {hit["rise"]: hit for hit in hits}
    encoded = []
    for record in records:
        word = words.get(record["rise"])
        if word is None:
            continue
        stamp = f"the word of the hit at {record['rise'] * 1e9:.2f} ns"
        hit = measured.get(record["rise"])
        if hit is None:
            if record["taps"] < taps or not word["overflow"] or word["valid"]:
                raise MeasureError(f"{stamp}: VALID {word['valid']} and OVERFLOW {word['overflow']} "
                                   f"after {record['taps']} taps with no calibration")
            continue
        if not word["valid"] or word["overflow"]:
            raise MeasureError(f"{stamp}: VALID {word['valid']} and OVERFLOW {word['overflow']}")
        codes = (word["toa_code"], word["cal1_code"], word["cal2_code"])
        decoded = (taps - hit["taps"], hit["cal1"], hit["cal2"])
        if codes != decoded:
            raise MeasureError(f"{stamp}: codes {codes} against {decoded} read from THERM")
        if word["cal2_code"] <= word["cal1_code"]:
            raise MeasureError(f"{stamp}: VALID with CAL2_CODE {word['cal2_code']} not above CAL1_CODE {word['cal1_code']}")
        encoded.append(dict(hit, word=word, toa_ps=word["toa_ps"],
                            bin_ps=CAL_SPACING_PS / (word["cal2_code"] - word["cal1_code"])))
    return encoded


# FIGURES

def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
