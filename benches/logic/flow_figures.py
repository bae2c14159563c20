import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from stavra_measure import MeasureError  # noqa: E402

CORNERS = ("slow", "fast")
DERATES = ("sdc", "none")
HEADER = ["corner", "derate", "setup_ns", "hold_ns"]
AGREEMENT_NS = 0.0005   # the corner report rounds to 0.1 ps


def corner_slacks(text):
    """Setup and hold slack of each corner, with the SDC's derate and without it, from the corner report."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise MeasureError("the corner report has no header")
    slacks = {}
    for fields in lines[1:]:
        if len(fields) != 4 or fields[0] not in CORNERS or fields[1] not in DERATES:
            raise MeasureError(f"unread line in the corner report: {' '.join(fields)!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise MeasureError(f"corner {key[0]} with derate {key[1]} appears twice")
        try:
            setup, hold = float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasureError(f"a slack is not a number: {' '.join(fields)!r}") from None
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise MeasureError(f"a slack is not finite: {' '.join(fields)!r}")
        slacks[key] = (setup, hold)
    if missing := [f"{corner} {derate}" for corner in CORNERS for derate in DERATES
                   if (corner, derate) not in slacks]:
        raise MeasureError(f"the corner report lacks {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """Worst setup and worst hold slack over the corners, as derated. Raises where the derate did not cut a slack."""
    for corner in CORNERS:
        derated, plain = slacks[(corner, "sdc")], slacks[(corner, "none")]
        if not (derated[0] < plain[0] and derated[1] < plain[1]):
            raise MeasureError(f"the derate did not reduce the slack at the {corner} corner")
    setup = min(slacks[(corner, "sdc")][0] for corner in CORNERS)
    hold = min(slacks[(corner, "sdc")][1] for corner in CORNERS)
    return setup, hold


def metric(metrics, name):
    """One number from a flow metrics file."""
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"the metric {name} is missing or not a number: {value!r}")
    return value


def route_violations(metrics):
    """Violation count of the detailed router after its last iteration."""
    count = metric(metrics, "detailedroute__route__drc_errors")
    if count != int(count) or count < 0:
        raise MeasureError(f"the router's violation count {count!r} is not a count")
    return int(count)


def check_agreement(setup, hold, metrics):
    """Raises unless the worst slacks match the flow's own final metrics."""
    for name, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        if abs(metric(metrics, name) - value) > AGREEMENT_NS:
            raise MeasureError(f"{name} is {metrics[name]} but the corner report gives {value}")


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def flow_figures(reports, logs):
    """The three figures of a finished run, and the slacks of each corner."""
    try:
        text = (Path(reports) / "6_corner_slack.rpt").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the corner report: {error}") from None
    slacks = corner_slacks(text)
    setup, hold = worst_slacks(slacks)
    check_agreement(setup, hold, read_json(Path(logs) / "6_report.json"))
    violations = route_violations(read_json(Path(logs) / "5_2_route.json"))
    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}
    return figures, slacks


def main(argv):
    if len(argv) != 3:
        print("usage: flow_figures.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        figures, slacks = flow_figures(argv[1], argv[2])
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        (setup, hold), (plain_setup, plain_hold) = slacks[(corner, "sdc")], slacks[(corner, "none")]
        print(f"corner {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns "
              f"(without the derate {plain_setup:.4f} ns and {plain_hold:.4f} ns)")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
