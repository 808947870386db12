# ------------------------------------------------------------------------------
# figures.py  Slack and violations from the flow's reports
# ------------------------------------------------------------------------------
"""Print the flow's slack and violation counts as bench figures.

Every number comes from a report of the finished run. A report, a key or a
line that is missing or unreadable stops the script with an error, so no
count is ever taken as zero by default.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path
from xml.etree import ElementTree

CORNERS = ("slow", "fast")

# metrics file, key, figure
COUNTS = [
    ("5_2_route.json", "detailedroute__route__drc_errors",        "drc_route"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets", "antenna_nets"),
    ("5_2_route.json", "detailedroute__antenna__violating__pins", "antenna_pins"),
    ("6_report.json",  "finish__timing__drv__max_slew",           "slew"),
    ("6_report.json",  "finish__timing__drv__max_cap",            "capacitance"),
    ("6_report.json",  "finish__timing__drv__max_fanout",         "fanout"),
]

SLACKS = [
    ("6_report.json", "finish__timing__setup__ws", "setup_slack_ns"),
    ("6_report.json", "finish__timing__hold__ws",  "hold_slack_ns"),
]


class ReportError(Exception):
    pass


def load_metrics(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error


def metric(metrics, path, key):
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}")
    return value


def count(value, path, key):
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def klayout_markers(reports):
    """Markers of the kit's KLayout deck, split into rules and density.

    The deck's density and coverage rules hold over the whole chip or over
    800 um windows, larger than this block, and are judged on the chip after
    its fill. They are counted apart and printed, and every other marker is
    a violation. The split must account for every marker that the flow
    itself counted.
    """
    database = reports / "6_drc.lyrdb"
    counted = reports / "6_drc_count.rpt"
    try:
        root = ElementTree.parse(database).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{database}: {error}") from error
    try:
        text = counted.read_text().strip()
    except OSError as error:
        raise ReportError(f"{counted}: {error}") from error
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{counted}: {text!r} is not a count")

    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip()] = category.findtext("description") or ""
    items = root.find("items")
    if not descriptions or items is None:
        raise ReportError(f"{database}: no categories or no items")

    rules = density = values = 0
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in descriptions:
            raise ReportError(f"{database}: marker of unknown rule {name!r}")
        if re.search(r"density|coverage", descriptions[name], re.I):
            density += 1
        else:
            rules += 1
        values += len(item.findall("values/value"))
    if values != int(text):
        raise ReportError(f"{database}: {values} markers against {text} counted by the flow")
    return rules, density


def corner_slacks(path):
    """Worst slack by corner from slack.tcl's log, every line required."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error
    found = {}
    for name, value in re.findall(r"^(\w+_slack_\w+_ns) (\S+)$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{path}: {name} is {value!r}") from None
        if not math.isfinite(number):
            raise ReportError(f"{path}: {name} is {value!r}")
        found[name] = number
    wanted = [f"{prefix}{kind}_slack_{corner}_ns" for prefix in ("", "port_")
              for kind in ("setup", "hold") for corner in CORNERS]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def figures(metrics_dir, reports_dir, slack_log):
    metrics_dir = Path(metrics_dir)
    reports_dir = Path(reports_dir)
    loaded = {}

    def value(name, key):
        path = metrics_dir / name
        if name not in loaded:
            loaded[name] = load_metrics(path)
        return metric(loaded[name], path, key)

    result = {}
    for name, key, figure in SLACKS:
        result[figure] = value(name, key)

    # The flow's slack is the worst over both corners, so it must equal
    # the lower of the two that slack.tcl reports.
    by_corner = corner_slacks(slack_log)
    for kind in ("setup", "hold"):
        worst = min(by_corner[f"{kind}_slack_{corner}_ns"] for corner in CORNERS)
        if abs(worst - result[f"{kind}_slack_ns"]) > 0.002:
            raise ReportError(f"{kind} slack {result[f'{kind}_slack_ns']} of the flow "
                              f"against {worst} by corner")
    result.update(by_corner)

    total = 0
    for name, key, figure in COUNTS:
        number = count(value(name, key), metrics_dir / name, key)
        result[f"violations_{figure}"] = number
        total += number
    rules, density = klayout_markers(reports_dir)
    result["violations_drc_klayout"] = rules
    total += rules
    result["violations"] = total
    result["drc_density_markers"] = density
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--metrics", required=True, help="the flow's logs folder")
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--slack", required=True, help="log of slack.tcl")
    args = parser.parse_args(argv)
    try:
        result = figures(args.metrics, args.reports, args.slack)
    except ReportError as error:
        print(f"error: {error}")
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.4f}" if isinstance(number, float) else f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
