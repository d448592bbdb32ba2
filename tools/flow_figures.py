"""Figures of an OpenROAD flow run: route violations and placed area from the
flow's metrics, and worst slacks from one timing report for each corner."""
import argparse
import json
import math
import re
import sys

SLACK = re.compile(r"worst slack (max|min) (\S+)$")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def route_violations(path):
    count = metric(path, "detailedroute__route__drc_errors")
    if count < 0 or count != int(count):
        raise FlowError(f"{path}: {count} is not a count of violations")
    return int(count)


def placed_area(path):
    area = metric(path, "detailedplace__design__die__area")
    if area <= 0:
        raise FlowError(f"{path}: die area {area}")
    return area


def corner_slacks(path, corner):
    """Returns (setup, hold) in ns from a report that the flow's corner script wrote."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise FlowError(f"{path} is not the report of corner {corner}")
    if lines[-1].strip() != "report end":
        raise FlowError(f"{path} is truncated")

    # setup checks
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise FlowError(f"{path} has no check_setup section") from None
    findings = [line for line in lines[begin + 1:end] if line.strip()]
    if end < begin or findings:
        raise FlowError(f"{path}: check_setup found " + "; ".join(findings[:5]))

    # worst slacks
    slacks = {}
    for line in lines:
        found = SLACK.match(line.strip())
        if not found:
            if line.startswith("worst slack"):
                raise FlowError(f"{path}: cannot read '{line.strip()}'")
            continue
        kind, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"{path}: worst slack {kind} is {text}")
        if kind in slacks:
            raise FlowError(f"{path} gives the worst {kind} slack twice")
        slacks[kind] = value
    if set(slacks) != {"max", "min"}:
        raise FlowError(f"{path} lacks a worst slack")
    return slacks["max"], slacks["min"]


def figures(route, place, corners):
    result = {"route_violations": route_violations(route)}
    for name, path in corners:
        setup, hold = corner_slacks(path, name)
        result[f"setup_slack_{name}_ns"] = setup
        result[f"hold_slack_{name}_ns"] = hold
    result["area_um2"] = placed_area(place)
    return result


def corner_argument(text):
    name, _, path = text.partition("=")
    if not name or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=REPORT")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", required=True, help="metrics of detailed routing")
    parser.add_argument("--place", required=True, help="metrics of detailed placement")
    parser.add_argument("--corner", required=True, action="append", type=corner_argument)
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.route, arguments.place, arguments.corner)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
