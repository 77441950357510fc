#!/usr/bin/env python3
import re
import sys


class FigureError(Exception):
    pass


def route_violations(log_text):
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FigureError("the router's log reports no violation count")
    return int(counts[-1])


def worst_slack_ns(slack_text):
    values = {}
    for kind in ("setup", "hold"):
        match = re.search(rf"^slack_{kind} = (\S+)$", slack_text, re.MULTILINE)
        if not match:
            raise FigureError(f"no {kind} slack in the timing report")
        try:
            values[kind] = float(match.group(1))
        except ValueError:
            raise FigureError(f"unreadable {kind} slack {match.group(1)!r}")
    # OpenSTA reports seconds
    return 1e9 * min(values.values())


def main(arguments):
    if len(arguments) != 3:
        raise FigureError("usage: figures.py ROUTE_LOG SLOW_SLACK FAST_SLACK")
    texts = []
    for path in arguments:
        try:
            texts.append(open(path).read())
        except OSError as error:
            raise FigureError(str(error))
    print(f"route_violations = {route_violations(texts[0])}")
    print(f"slack_slow_ns = {worst_slack_ns(texts[1]):.4f}")
    print(f"slack_fast_ns = {worst_slack_ns(texts[2]):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        sys.exit(1)
