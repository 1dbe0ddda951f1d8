import csv
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")

# Benches that hold the line of drawn slices simulate its extraction.
SOURCES = {
    "slice": "extracted", "parity": "extracted", "calibration": "extracted", "cal_pair": "extracted",
    "macro": "extracted, encoder as RTL", "wakeup": "extracted", "powerdown": "extracted",
    "sampler_offset": "schematic", "shaper": "schematic", "header": "schematic",
    "run_control": "schematic", "enable_latch": "schematic",
    "model_dnl": "model (extracted line)", "model_agreement": "model against extracted",
    "logic": "RTL in Icarus", "flow": "OpenROAD flow",
}

# Cells whose figure the bench is known to misstate, keyed by row and by corner, "margin" or
# "source", with the words that the table gives instead; "{}" stands for the computed text. The
# datasheet's section "What was not run, and what is not met" gives the reasons of the cells
# marked "see below"; the powerdown cell carries its own.
QUALIFIED = {
    # The parity bench strobes for 1 ns, which at slow ends before the drawn samplers decide.
    ("parity_skew", "slow"): "misses (see below)",
    ("parity_skew", "margin"): "misses at slow (see below)",
    # The model gives every sampler one offset and so leaves out the drawn samplers' own offsets.
    ("dnl", "tt"): "{} (low, see below)",
    ("dnl", "slow"): "{} (low, see below)",
    ("dnl", "margin"): "{} (high, see below)",
    ("dnl_stretch", "tt"): "{} (low, see below)",
    ("dnl_stretch", "slow"): "{} (low, see below)",
    ("dnl_stretch", "margin"): "missed (see below)",
    ("dnl_slow", "slow"): "{} (low, see below)",
    ("dnl_slow", "margin"): "{} (high, see below)",
    # The powerdown bench averages within 100 ns of a start with VDDV and every latch at 0 V.
    ("powerdown", "source"): "{}; taken within 100 ns of a start from 0 V, before the leakage "
                             "settles, so it reads low",
}


def qualify(row_name, where, text):
    """A cell's text, with the words that QUALIFIED gives for it, if any."""
    words = QUALIFIED.get((row_name, where))
    return text if words is None else words.format(text)


def rows(config_path):
    """Every row of a configuration and the files it includes, in order."""
    with open(config_path, "rb") as config:
        data = tomllib.load(config)
    found = []
    include = data.get("include")
    if include:
        found += rows(include)
    return found + data.get("spec", [])


def read_values(path):
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} is not a sign-off values table")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError as error:
                raise ValueError(f"{path}: row {line['row']} has no number: {line['value']!r}") from error
            corner = line["where"].split()[0].strip(",")
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return values


def worst(values, row):
    """The value nearest a limit: the largest under a lone max, the smallest under a lone min,
    and the nearer of the two ends where both bound the row."""
    high, low = row.get("max"), row.get("min")
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    return min(values, key=lambda value: min(high - value, value - low))


def margin(value, row):
    high, low = row.get("max"), row.get("min")
    margins = [limit - value for limit in [high] if limit is not None] + \
              [value - limit for limit in [low] if limit is not None]
    return min(margins)


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def table(config_path, values_path):
    values = read_values(values_path)
    lines = ["| row | limit | tt | slow | fast | margin | source |", "|---|---|---|---|---|---|---|"]
    for row in rows(config_path):
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        found = values.get(row["name"], {})
        cells, worsts = [], []
        for corner in CORNERS:
            if corner in found:
                value = worst(found[corner], row)
                worsts.append(value)
                cells.append(qualify(row["name"], corner, f"{value:.4g}"))
            else:
                cells.append("")
        if worsts:
            value = worst(worsts, row)
            spare = margin(value, row)
            cells.append(qualify(row["name"], "margin", f"{spare:.3g}" + (" (missed)" if spare < 0 else "")))
        else:
            cells.append("not measured")
        source = qualify(row["name"], "source", SOURCES.get(row["figure"].split(".")[0], ""))
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        sys.stdout.write(table(sys.argv[1], sys.argv[2]))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet_table: {error}")
