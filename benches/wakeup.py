import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_measure as tdc


def wake_ns(table, edges=None):
    """From the fall of PD to the CLK fall that would register the first TOA code within 1 LSB of the settled one."""
    vdd = tdc.column(table, "vdd")[0]
    time = tdc.column(table, "time")
    timing = edges if edges is not None else table
    releases = tdc.crossings(tdc.column(timing, "time"), tdc.column(timing, "pd"), vdd / 2, False)
    ready = tdc.crossings(time, tdc.column(table, "ready"), vdd / 2, True)
    if len(releases) != 1 or not ready or ready[0] < releases[0]:
        raise tdc.MeasureError("PD must fall once and READY rise after it")
    records = tdc.periods(table, vdd, start=ready[0], edges=edges)
    codes = [record for record in records
             if tdc.mode_name(record) == "toa" and record["strobed"] and record["hits"]]
    if len(codes) < 2:
        raise tdc.MeasureError(f"{len(codes)} TOA codes after wake-up, two needed")
    settled = codes[-1]["taps"]
    valid = [record for record in codes if abs(record["taps"] - settled) <= 1]
    first = valid[0]
    return (first["fall"] - releases[0]) * 1e9, (ready[0] - releases[0]) * 1e9


if __name__ == "__main__":
    try:
        folder = os.environ["SIGNOFF_DIR"]
        result = {}
        for phase in ("other", "worst"):
            table = tdc.read_table(os.path.join(folder, f"wakeup_{phase}.txt"))
            edges = tdc.read_table(os.path.join(folder, f"wakeup_{phase}_edges.txt"))
            wake, ready = wake_ns(table, edges)
            result[f"wake_{phase}_ns"] = wake
            result[f"ready_{phase}_ns"] = ready
        result["wake_ns"] = max(result["wake_other_ns"], result["wake_worst_ns"])
        tdc.print_figures(result)
    except (tdc.MeasureError, KeyError) as error:
        sys.exit(f"wakeup: {error}")
