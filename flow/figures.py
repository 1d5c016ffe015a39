"""Stock flow figures"""
import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")

# skip cells without logic
PHYSICAL_CLASSES = ("fill_cell", "tap_cell", "endcap_cell")

# reject untimed slack
# OpenSTA answers about 1e30 for a corner or check with no path, which would read as a pass.
UNTIMED_SLACK = 1e6


class FlowError(Exception):
    pass


# read numbers and files

def parse_number(text, where):
    """A finite float from text, or FlowError naming where it was read."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: not finite: {text!r}")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text(errors="replace")


# read metrics json

def read_metrics(path):
    """The flat metrics object of a flow step's json."""
    text = read_text(path)
    # keep the last of repeated keys
    # The route step writes the antenna counts once for each antenna check; the last is final.
    try:
        metrics = json.loads(text, object_pairs_hook=dict)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not json: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a json object")
    return metrics


def metric(metrics, key, where):
    """A number from the metrics; a string, a boolean or a missing key fails."""
    if key not in metrics:
        raise FlowError(f"{where}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where}: {key} is not a number: {value!r}")
    return parse_number(value, f"{where}: {key}")


def count(metrics, key, where):
    """A whole, non-negative count from the metrics."""
    value = metric(metrics, key, where)
    if value < 0 or value != int(value):
        raise FlowError(f"{where}: {key} is not a count: {value!r}")
    return int(value)


# count violations

def last_violation_count(path):
    """The last 'Number of violations = N.' of a detailed route log."""
    found = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", read_text(path), re.MULTILINE)
    if not found:
        raise FlowError(f"{path}: no 'Number of violations' line")
    value = parse_number(found[-1], f"{path}: Number of violations")
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: Number of violations is not a count: {found[-1]!r}")
    return int(value)


def route_violations(route_json, route_log):
    """Final routing DRC errors and antenna nets and pins; the json and the log must agree."""
    metrics = read_metrics(route_json)
    drc = count(metrics, "detailedroute__route__drc_errors", route_json)
    logged = last_violation_count(route_log)
    if logged != drc:
        raise FlowError(f"{route_json} says {drc} routing violations, {route_log} says {logged}")
    nets = count(metrics, "detailedroute__antenna__violating__nets", route_json)
    pins = count(metrics, "detailedroute__antenna__violating__pins", route_json)
    return {"drc": drc, "antenna_nets": nets, "antenna_pins": pins, "total": drc + nets + pins}


# pick the worst corner

def read_corner_slack(text, where="slack report"):
    """{(corner, 'setup'|'hold'): ns} from 'corner_slack CORNER KIND VALUE' lines."""
    slack = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "corner_slack":
            continue
        if len(words) != 4 or words[2] not in ("setup", "hold"):
            raise FlowError(f"{where}: unreadable line: {line!r}")
        key = (words[1], words[2])
        if key in slack:
            raise FlowError(f"{where}: {words[1]} {words[2]} given twice")
        value = parse_number(words[3], f"{where}: {words[1]} {words[2]}")
        if abs(value) >= UNTIMED_SLACK:
            raise FlowError(f"{where}: {words[1]} {words[2]} times no path ({words[3]})")
        slack[key] = value
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            if (corner, kind) not in slack:
                raise FlowError(f"{where}: no {kind} slack at {corner}")
    return slack


def worst_corner(values):
    """The corner with the least slack and that slack, from {corner: ns}."""
    if not values:
        raise FlowError("no corners to pick from")
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]


def worst_slack(slack, kind):
    return worst_corner({corner: slack[(corner, kind)] for corner in CORNERS})


def flow_slack(report_json):
    """The flow's own worst setup and hold slack over its corners, ns."""
    metrics = read_metrics(report_json)
    return {
        "setup": metric(metrics, "finish__timing__setup__ws", report_json),
        "hold": metric(metrics, "finish__timing__hold__ws", report_json),
    }


def check_agreement(ours, flows, tolerance, what):
    if abs(ours - flows) > tolerance:
        raise FlowError(f"{what}: OpenSTA gives {ours:.4f} ns, the flow's report {flows:.4f} ns")


# read area and power

def logic_cells(report_json):
    """Cell count and area without fill, tap and endcap cells."""
    metrics = read_metrics(report_json)
    prefix_count = "finish__design__instance__count__class:"
    prefix_area = "finish__design__instance__area__class:"
    classes = [key[len(prefix_count):] for key in metrics if key.startswith(prefix_count)]
    if not classes:
        raise FlowError(f"{report_json}: no cell classes")
    cells = 0
    area = 0.0
    every = 0
    for name in classes:
        number = count(metrics, prefix_count + name, report_json)
        if name == "fill_cell":
            continue
        every += number
        if name not in PHYSICAL_CLASSES:
            cells += number
            area += metric(metrics, prefix_area + name, report_json)
    # check that the classes cover the flow's own total
    total = count(metrics, "finish__design__instance__count__stdcell", report_json)
    if every != total:
        raise FlowError(f"{report_json}: classes hold {every} cells without fill, the total is {total}")
    return {"cells": cells, "area_um2": area}


def read_power(path):
    """{corner: total W} from the report_power tables of a finish report."""
    text = read_text(path)
    header = re.search(r"^\S+ report_power\s*$", text, re.MULTILINE)
    if not header:
        raise FlowError(f"{path}: no report_power section")
    power = {}
    corner = None
    for line in text[header.end():].splitlines():
        if line.startswith("=" * 10):
            break
        words = line.split()
        if words[:1] == ["Group"] and not line.rstrip().endswith("Total"):
            raise FlowError(f"{path}: unexpected power columns: {line!r}")
        if "Power (" in line and "(Watts)" not in line:
            raise FlowError(f"{path}: power not in watts: {line!r}")
        if words[:1] == ["Corner:"] and len(words) == 2:
            corner = words[1]
        elif words[:1] == ["Total"] and corner is not None:
            if len(words) < 5:
                raise FlowError(f"{path}: unreadable power total: {line!r}")
            if corner in power:
                raise FlowError(f"{path}: power at {corner} given twice")
            power[corner] = parse_number(words[4], f"{path}: total power at {corner}")
            if power[corner] <= 0:
                raise FlowError(f"{path}: total power at {corner} is {words[4]}")
            corner = None
    for name in CORNERS:
        if name not in power:
            raise FlowError(f"{path}: no total power at {name}")
    return power


def read_fields(text, key, size, where="slack report"):
    """The words after key on the one line that starts with key."""
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [key]]
    if not found:
        raise FlowError(f"{where}: no {key} line")
    if len(found) > 1:
        raise FlowError(f"{where}: {key} given twice")
    if len(found[0]) != size:
        raise FlowError(f"{where}: {key} has {len(found[0])} fields, expected {size}")
    return found[0]


def read_activity(text, where="slack report"):
    """Input toggles a clock cycle, duty and origin, and the clock period in ns."""
    density, duty, origin = read_fields(text, "input_activity", 3, where)
    (period,) = read_fields(text, "clock_period_ns", 1, where)
    period = parse_number(period, f"{where}: clock period")
    if period <= 0:
        raise FlowError(f"{where}: clock period {period} ns")
    density = parse_number(density, f"{where}: input activity")
    return {"per_cycle": density * period * 1e-9, "per_second": density,
            "duty": parse_number(duty, f"{where}: duty"), "origin": origin, "period_ns": period}
