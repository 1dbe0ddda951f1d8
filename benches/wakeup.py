import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_measure as tdc

WORST_PHASE_NS = (0.8, 2.5)
VALID_LSB = 1.5


def wake_ns(table, edges=None):
    """From the fall of PD to the CLK fall that registers the first TOA code.

    The code must be valid: its TOA_PS, converted with its own CAL1 and CAL2 codes, lies within
    VALID_LSB of the edge time. READY must rise within WORST_PHASE_NS after a CLK rise at the
    pin, or the run did not take the worst phase.
    """
    vdd = tdc.column(table, "vdd")[0]
    timing = edges if edges is not None else table
    edge_time = tdc.column(timing, "time")
    releases = tdc.crossings(edge_time, tdc.column(timing, "pd"), vdd / 2, False)
    ready = tdc.crossings(edge_time, tdc.column(timing, "ready"), vdd / 2, True)
    if len(releases) != 1 or not ready or ready[0] < releases[0]:
        raise tdc.MeasureError("PD must fall once and READY rise after it")

    # PHASE OF READY AGAINST CLK
    rises = [rise for rise in tdc.crossings(edge_time, tdc.column(timing, "clk"), vdd / 2, True) if rise < ready[0]]
    if not rises:
        raise tdc.MeasureError("no CLK rise before READY")
    phase = (ready[0] - rises[-1]) * 1e9
    if not WORST_PHASE_NS[0] <= phase <= WORST_PHASE_NS[1]:
        delay = (ready[0] - releases[0]) * 1e9
        raise tdc.MeasureError(f"READY rises {delay:.2f} ns after PD and {phase:.2f} ns after a CLK rise, "
                               f"outside the worst phase of {WORST_PHASE_NS[0]} to {WORST_PHASE_NS[1]} ns")

    # FIRST CODE AND ITS CALIBRATION
    records = tdc.periods(table, vdd, start=ready[0], edges=edges)
    codes = [record for record in records if tdc.mode_name(record) == "toa" and record["strobed"]]
    if not codes:
        raise tdc.MeasureError("no TOA code after wake-up")
    first = codes[0]
    hits = [hit for hit in tdc.measured_hits(records) if hit["rise"] == first["rise"]]
    if not hits:
        raise tdc.MeasureError(f"the first code at {first['rise'] * 1e9:.2f} ns has no calibration")
    error = tdc.window_error_lsb(hits)
    if error > VALID_LSB:
        raise tdc.MeasureError(f"the first code after wake-up is {error:.2f} LSB from its edge time")
    return (first["fall"] - releases[0]) * 1e9, (ready[0] - releases[0]) * 1e9, phase, error


if __name__ == "__main__":
    try:
        folder = os.environ["SIGNOFF_DIR"]
        table = tdc.read_table(os.path.join(folder, "wakeup.txt"))
        edges = tdc.read_table(os.path.join(folder, "wakeup_edges.txt"))
        wake, ready, phase, error = wake_ns(table, edges)
        tdc.print_figures({"wake_ns": wake, "ready_ns": ready, "ready_phase_ns": phase, "first_code_error_lsb": error})
    except (tdc.MeasureError, KeyError) as error:
        sys.exit(f"wakeup: {error}")
