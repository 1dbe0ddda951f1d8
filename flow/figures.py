import argparse
import math
import re
import sys
from pathlib import Path

HIT_RATE = 400e3  # hits a second, the specification's average power rate


class FigureError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_number(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FigureError(f"{where}: no line matches {pattern!r}")
    try:
        return float(found[-1])
    except ValueError:
        raise FigureError(f"{where}: {found[-1]!r} is not a number") from None


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


# TIMING

def worst_slack(text, check, where):
    """Slack in ns of report_worst_slack -max (setup) or -min (hold)."""
    slack = last_number(rf"^worst slack {check} (\S+)\s*$", text, where)
    # OpenSTA reports an infinite slack when no path is constrained.
    if not math.isfinite(slack):
        raise FigureError(f"{where}: worst {check} slack is {slack}")
    return slack


def worst(figures):
    """The worst of the corners' slacks, and the corner that set it."""
    if not figures:
        raise FigureError("no corner to compare")
    corner = min(figures, key=lambda name: figures[name])
    return figures[corner], corner


# ROUTED LAYOUT

def route_violations(text, where):
    """Violations left after the last iteration of detailed routing."""
    return int(last_number(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", text, where))


def report_violations(text):
    """Markers in detailed routing's DRC report."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def antenna_violations(text, where):
    """Nets that break the antenna rule in check_antennas."""
    return int(last_number(r"\[INFO ANT-0002\] Found (\S+) net violations\.", text, where))


# POWER

def encoder_power(text, where):
    """Encoder's power in W from a session that read a VCD, every pin annotated."""
    annotated = last_number(r"^Annotated (\S+) pin activities\.", text, where)
    unannotated = last_number(r"^unannotated\s+(\S+)\s*$", text, where)
    if annotated <= 0 or unannotated != 0:
        raise FigureError(f"{where}: {annotated:.0f} pins annotated, {unannotated:.0f} not")
    return last_number(rf"^encoder power {NUMBER} W\s*$", text, where)


def vcd_span(text, where):
    """Time from the first to the last timestamp of a VCD, in s."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise FigureError(f"{where}: no timescale")
    unit = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    step = int(scale.group(1)) * unit[scale.group(2)]
    times = [int(t) for t in re.findall(r"^#(\d+)\s*$", text, re.MULTILINE)]
    if len(times) < 2 or times[-1] <= times[0]:
        raise FigureError(f"{where}: no time span")
    return (times[-1] - times[0]) * step


def hit_energy(power_hit, power_idle, span_hit, span_idle):
    """Energy of one hit in J: the power with the hit less the power without, over one span."""
    if abs(span_hit - span_idle) > 1e-3 * span_hit:
        raise FigureError(f"spans differ: {span_hit:g} s with the hit, {span_idle:g} s without")
    energy = (power_hit - power_idle) * span_hit
    if energy <= 0:
        raise FigureError(f"hit energy {energy:g} J is not positive")
    return energy


# FIGURES

def figures(work):
    work = Path(work)
    result = {}

    setup = {}
    hold = {}
    for corner in ("slow", "fast"):
        name = f"timing_{corner}.log"
        text = read(work / name)
        setup[corner] = worst_slack(text, "max", name)
        hold[corner] = worst_slack(text, "min", name)
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
    result["setup_slack_ns"] = worst(setup)[0]
    result["hold_slack_ns"] = worst(hold)[0]

    route_log = read(work / "route.log")
    route_report = read(work / "route_drc.rpt")
    drc = route_violations(route_log, "route.log")
    if report_violations(route_report) != drc:
        raise FigureError(f"route_drc.rpt holds {report_violations(route_report)} markers, "
                          f"the routing log {drc}")
    antenna = antenna_violations(read(work / "layout.log"), "layout.log")
    result["drc_violations"] = drc
    result["antenna_violations"] = antenna
    result["violations"] = drc + antenna

    power = {}
    span = {}
    for run in ("hit", "idle"):
        power[run] = encoder_power(read(work / f"power_{run}.log"), f"power_{run}.log")
        span[run] = vcd_span(read(work / f"{run}.vcd"), f"{run}.vcd")
    energy = hit_energy(power["hit"], power["idle"], span["hit"], span["idle"])
    result["encoder_energy_pj"] = energy * 1e12
    result["encoder_power_uw"] = energy * HIT_RATE * 1e6
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the logic's flow from its logs")
    parser.add_argument("work", help="folder of the flow's logs")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
