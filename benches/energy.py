import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_measure as tdc

BLOCKS = ("shaper", "line", "control", "encoder")
SLICES = tdc.TAPS // 8
HIT_PERIODS = ("toa", "cal1", "cal2")
RESET_WINDOW_NS = 3.0


def period_energy(table, vdd, name, rise):
    """A block's energy over the period of CLK rise T, from the fall before T to the fall after it."""
    half = tdc.PERIOD_NS * 1e-9 / 2
    time, charge = tdc.column(table, "time"), tdc.column(table, name)
    return vdd * (tdc.value_at(time, charge, rise + half) - tdc.value_at(time, charge, rise - half))


def window_energy(table, vdd, name, start, stop):
    time, charge = tdc.column(table, "time"), tdc.column(table, name)
    if stop < start:
        raise tdc.MeasureError(f"{name}: window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns runs backwards")
    return vdd * (tdc.value_at(time, charge, stop) - tdc.value_at(time, charge, start))


def block_energies(table, vdd, rise):
    """Each block's energy in one period, the header's as the supply's charge less the branches."""
    energies = {block: period_energy(table, vdd, f"{block}_charge", rise) for block in BLOCKS}
    energies["header"] = period_energy(table, vdd, "supply_charge", rise) - sum(energies.values())
    return energies


def first_between(times, start, stop, name):
    inside = [when for when in times if start <= when < stop]
    if not inside:
        raise tdc.MeasureError(f"no {name} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return inside[0]


def line_events(table, vdd, rise):
    """The line's energy in one active period, split at LAUNCH, the strobe's rise and fall and LRST.

    Windows: the edge from LAUNCH to the strobe's rise, the strobe while high, its fall up to LRST,
    and the line reset over RESET_WINDOW_NS from LRST. The edge runs on while the strobe is high,
    so the strobe windows hold what the edge costs after the strobe's rise.
    """
    time = tdc.column(table, "time")
    half = vdd / 2
    start, stop = rise - tdc.PERIOD_NS * 1e-9 / 2, rise + tdc.PERIOD_NS * 1e-9 / 2
    launch = first_between(tdc.crossings(time, tdc.column(table, "launch"), half, True), start, stop, "launch")
    strobe_rise = first_between(tdc.crossings(time, tdc.column(table, "strobe"), half, True), launch, stop, "strobe rise")
    strobe_fall = first_between(tdc.crossings(time, tdc.column(table, "strobe"), half, False), strobe_rise, stop,
                                "strobe fall")
    reset = first_between(tdc.crossings(time, tdc.column(table, "lrst"), half, True), strobe_rise, stop, "LRST rise")
    if reset < strobe_fall:
        raise tdc.MeasureError(f"LRST rises {(strobe_fall - reset) * 1e12:.0f} ps before the strobe falls")
    reset_end = min(reset + RESET_WINDOW_NS * 1e-9, stop)
    return {
        "edge": window_energy(table, vdd, "line_charge", launch, strobe_rise),
        "strobe_high": window_energy(table, vdd, "line_charge", strobe_rise, strobe_fall),
        "strobe_fall": window_energy(table, vdd, "line_charge", strobe_fall, reset),
        "reset": window_energy(table, vdd, "line_charge", reset, reset_end),
        "strobe_width_ns": (strobe_fall - strobe_rise) * 1e9,
    }


def figures(table):
    vdd = tdc.column(table, "vdd")[0]
    time = tdc.column(table, "time")
    rises = tdc.crossings(time, tdc.column(table, "clk"), vdd / 2, True)
    pulses = tdc.crossings(time, tdc.column(table, "pulse"), vdd / 2, True)
    if len(pulses) != 1:
        raise tdc.MeasureError(f"{len(pulses)} PULSE rises, expected the one hit")
    hit = [rise for rise in rises if 0 < rise - pulses[0] <= tdc.WINDOW_PS * 1e-12]
    if not hit:
        raise tdc.MeasureError("the hit lies in no window")
    active = [rises.index(hit[0]) + offset for offset in range(3)]
    idle_index = active[-1] + 2
    if idle_index >= len(rises) or rises[idle_index] + tdc.PERIOD_NS * 1e-9 / 2 > time[-1]:
        raise tdc.MeasureError("the record ends before the second idle period")

    idle = block_energies(table, vdd, rises[idle_index])
    periods = [block_energies(table, vdd, rises[index]) for index in active]
    result = {}
    for block, energy in idle.items():
        result[f"{block}_idle_fj"] = energy * 1e15
    for block in idle:
        result[f"{block}_hit_pj"] = sum(period[block] - idle[block] for period in periods) * 1e12
    idle_total = sum(idle.values())
    hit_total = sum(result[f"{block}_hit_pj"] for block in idle) * 1e-12
    result["idle_uw"] = idle_total / (tdc.PERIOD_NS * 1e-9) * 1e6
    result["hit_energy_pj"] = hit_total * 1e12
    result["power_uw"] = tdc.average_power_w(idle_total, hit_total) * 1e6

    # LINE EVENTS, A SLICE
    for name, index in zip(HIT_PERIODS, active):
        events = line_events(table, vdd, rises[index])
        result[f"{name}_edge_pj"] = events["edge"] * 1e12
        result[f"{name}_strobe_slice_fj"] = (events["strobe_high"] + events["strobe_fall"]) / SLICES * 1e15
        result[f"{name}_strobe_fall_slice_fj"] = events["strobe_fall"] / SLICES * 1e15
        result[f"{name}_reset_pj"] = events["reset"] * 1e12
        result[f"{name}_strobe_width_ns"] = events["strobe_width_ns"]
    return result


if __name__ == "__main__":
    try:
        table = tdc.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "energy.txt"))
        tdc.print_figures(figures(table))
    except (tdc.MeasureError, KeyError) as error:
        sys.exit(f"energy: {error}")
