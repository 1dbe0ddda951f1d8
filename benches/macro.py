import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_measure as tdc

QUIET_BEFORE_RISE_NS = 9.0
WINDOW_ENDS_PS = (2000.0, 50.0)
IDLE_PERIODS = 2


def decode(table, edges=None):
    """The supply, the periods after READY and the measured hits, as the bench reads them from THERM."""
    vdd = tdc.column(table, "vdd")[0]
    timing = edges if edges is not None else table
    ready = tdc.crossings(tdc.column(timing, "time"), tdc.column(timing, "ready"), vdd / 2, True)
    if not ready:
        raise tdc.MeasureError("READY never rises")
    records = tdc.periods(table, vdd, start=ready[0], edges=edges)
    errors = tdc.sequence_errors(records)
    if errors:
        raise tdc.MeasureError("; ".join(errors))
    hits = tdc.measured_hits(records)
    missed = tdc.unmeasured_hits(records, hits)
    if missed:
        raise tdc.MeasureError("hits inside the window were not measured: " + ", ".join(missed))
    return vdd, records, hits


def figures(table, edges=None):
    vdd, records, hits = decode(table, edges)
    first, second = tdc.interval_pair(hits)
    tdc.require_leads(hits, WINDOW_ENDS_PS)

    # HIT ENERGY AGAINST AN IDLE PERIOD
    # The reference is the last period whose energy window the record holds. It and the period
    # before it must be idle, so that nothing of the last hit is left in it.
    quiet = QUIET_BEFORE_RISE_NS * 1e-9
    period = tdc.PERIOD_NS * 1e-9
    end = tdc.column(table, "time")[-1]
    held = [index for index, record in enumerate(records) if record["rise"] - quiet + period <= end]
    if not held or held[-1] + 1 < IDLE_PERIODS:
        raise tdc.MeasureError(f"the record ends before {IDLE_PERIODS} idle periods")
    idle = records[held[-1]]
    for record in records[held[-1] + 1 - IDLE_PERIODS:held[-1] + 1]:
        if tdc.mode_name(record) != "toa" or record["strobed"] or record["hits"]:
            raise tdc.MeasureError(f"the last {IDLE_PERIODS} periods are not idle")
    timing = edges if edges is not None else table
    idle_energy = tdc.energy_j(table, idle["rise"] - quiet, idle["rise"] - quiet + period, vdd)
    pulse_edges = sorted(tdc.crossings(tdc.column(timing, "time"), tdc.column(timing, "pulse"), vdd / 2, True)
                         + tdc.crossings(tdc.column(timing, "time"), tdc.column(timing, "pulse"), vdd / 2, False))
    energy_hit = tdc.quiet_hit(hits, pulse_edges, quiet, 3 * period)
    start = energy_hit["rise"] - quiet
    hit_energy = tdc.energy_j(table, start, start + 3 * period, vdd) - 3 * idle_energy

    result = {
        "interval_error_lsb": tdc.interval_error_lsb(first, second),
        "toa_error_lsb": tdc.window_error_lsb(hits),
        "power_uw": tdc.average_power_w(idle_energy, hit_energy) * 1e6,
        "idle_uw": idle_energy / period * 1e6,
        "hit_energy_pj": hit_energy * 1e12,
        "energy_hit_lead_ps": energy_hit["lead_ps"],
        "hits": len(hits),
        "overflow_recoveries": tdc.overflow_recoveries(records, hits),
        "bubbles": max(record["bubbles"] for record in records if record["strobed"]),
    }
    for number, hit in enumerate(hits, start=1):
        result[f"hit{number}_lead_ps"] = hit["lead_ps"]
        result[f"hit{number}_taps"] = hit["taps"]
        result[f"hit{number}_cal1"] = hit["cal1"]
        result[f"hit{number}_cal2"] = hit["cal2"]
        result[f"hit{number}_toa_ps"] = hit["toa_ps"]
    return result


def word_figures(table, edges=None):
    """The figures with the function rows taken from the encoder's words.

    The rows from the bench's own THERM decoding stay beside them as decoded_*, and every word
    must carry the codes that the bench decoded.
    """
    result = figures(table, edges)
    vdd, records, hits = decode(table, edges)
    words = tdc.encoder_words(table, vdd)
    encoded = tdc.encoded_hits(records, hits, tdc.words_of_hits(records, words))
    first, second = tdc.interval_pair(encoded)

    decoded = {"decoded_interval_error_lsb": result["interval_error_lsb"],
               "decoded_toa_error_lsb": result["toa_error_lsb"]}
    result["interval_error_lsb"] = tdc.interval_error_lsb(first, second)
    result["toa_error_lsb"] = tdc.window_error_lsb(encoded)
    result.update(decoded)
    result["words"] = len(words)
    result["overflow_words"] = sum(word["overflow"] for word in words)
    for number, hit in enumerate(encoded, start=1):
        for name in ("toa_code", "cal1_code", "cal2_code", "toa_ps", "valid", "overflow"):
            result[f"hit{number}_word_{name}"] = hit["word"][name]
    return result


if __name__ == "__main__":
    try:
        folder = os.environ["SIGNOFF_DIR"]
        table = tdc.read_table(os.path.join(folder, "macro.txt"))
        edges = tdc.read_table(os.path.join(folder, "macro_edges.txt"))
        tdc.print_figures(word_figures(table, edges))
    except (tdc.MeasureError, KeyError) as error:
        sys.exit(f"macro: {error}")
