import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_measure as tdc

QUIET_BEFORE_RISE_NS = 9.0
WINDOW_ENDS_PS = (2000.0, 50.0)
IDLE_PERIODS = 2


def figures(table, edges=None):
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
    first, second = tdc.interval_pair(hits)
    tdc.require_leads(hits, WINDOW_ENDS_PS)

    # HIT ENERGY AGAINST AN IDLE PERIOD
    # The reference is the second of two idle periods, so that nothing of the last hit is left in it.
    idle = records[-1]
    for record in records[-IDLE_PERIODS:]:
        if tdc.mode_name(record) != "toa" or record["strobed"] or record["hits"]:
            raise tdc.MeasureError(f"the last {IDLE_PERIODS} periods are not idle")
    quiet = QUIET_BEFORE_RISE_NS * 1e-9
    period = tdc.PERIOD_NS * 1e-9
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


if __name__ == "__main__":
    try:
        folder = os.environ["SIGNOFF_DIR"]
        table = tdc.read_table(os.path.join(folder, "macro.txt"))
        edges = tdc.read_table(os.path.join(folder, "macro_edges.txt"))
        tdc.print_figures(figures(table, edges))
    except (tdc.MeasureError, KeyError) as error:
        sys.exit(f"macro: {error}")
