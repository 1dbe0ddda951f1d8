import math

VDD = 1.8
STEP = 0.25e-9
PERIOD = 25e-9
FIRST_RISE = 20e-9
TAPS = 96


def table(plan, idle_watts=10e-6, hit_joules=30e-12, pd_release=None, ready_delay=None):
    """A record like the macro bench's, one entry of plan a CLK rise: mode, strobed, taps, pulse leads in ns."""
    stop = FIRST_RISE + len(plan) * PERIOD + 4e-9
    rows = int(stop / STEP) + 1
    time = [index * STEP for index in range(rows)]
    rises = [FIRST_RISE + index * PERIOD for index in range(len(plan))]
    columns = {"time": time, "vdd": [VDD] * rows}

    def level(condition):
        return VDD if condition else 0.0

    def period_of(when):
        return math.floor((when - (FIRST_RISE - 12.5e-9)) / PERIOD)

    def mode_at(when):
        index = period_of(when)
        return plan[index]["mode"] if 0 <= index < len(plan) else "toa"

    columns["clk"] = [level((when - FIRST_RISE) % PERIOD < 12.5e-9 and when >= FIRST_RISE - 1e-12) for when in time]
    columns["cal1"] = [level(mode_at(when) == "cal1") for when in time]
    columns["cal2"] = [level(mode_at(when) == "cal2") for when in time]

    strobes = []
    for rise, entry in zip(rises, plan):
        if entry["strobed"]:
            strobes.append((rise + (0.5e-9 if entry["mode"] == "toa" else -2e-9), rise, entry["taps"]))
    strobed, therm = [], [[] for _ in range(TAPS)]
    for when in time:
        taken = [strobe for strobe in strobes if strobe[0] <= when]
        flag = bool(taken) and when < taken[-1][1] + 12.5e-9 + 1e-9
        strobed.append(level(flag))
        ones = taken[-1][2] if taken else 0
        for k in range(TAPS):
            therm[k].append(level(k < ones))
    columns["strobed"] = strobed
    for k in range(TAPS):
        columns[f"therm{k}"] = therm[k]

    edges = [rise - lead * 1e-9 for rise, entry in zip(rises, plan) for lead in entry.get("pulse", [])]
    columns["pulse"] = [level(any(edge <= when < edge + 1e-9 for edge in edges)) for when in time]

    charge, total = [], 0.0
    for index, when in enumerate(time):
        if index:
            total += idle_watts / VDD * STEP
        for strobe in strobes:
            if time[index - 1] < strobe[0] <= when and index:
                total += hit_joules / 3 / VDD
        charge.append(total)
    columns["charge"] = charge

    if pd_release is not None:
        columns["pd"] = [level(when < pd_release) for when in time]
        columns["ready"] = [level(when >= pd_release + ready_delay) for when in time]
    return columns


def edges(plan, step=5e-12, shift=0.0, ready_at=None):
    """CLK and PULSE at a fine step, with every PULSE edge moved later by shift, and READY if given."""
    stop = FIRST_RISE + len(plan) * PERIOD + 4e-9
    time = [index * step for index in range(int(stop / step) + 1)]
    rises = [FIRST_RISE + index * PERIOD for index in range(len(plan))]
    starts = [rise - lead * 1e-9 + shift for rise, entry in zip(rises, plan) for lead in entry.get("pulse", [])]
    clk = [VDD if (when - FIRST_RISE) % PERIOD < 12.5e-9 and when >= FIRST_RISE - 1e-12 else 0.0 for when in time]
    pulse = [VDD if any(start <= when < start + 1e-9 for start in starts) else 0.0 for when in time]
    record = {"time": time, "clk": clk, "pulse": pulse}
    if ready_at is not None:
        record["ready"] = [VDD if when >= ready_at else 0.0 for when in time]
    return record
