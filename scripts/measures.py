"""Measurement records of ngspice runs."""

import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


class MeasureError(Exception):
    """A record is missing, garbled or not a finite number."""


def read_values(text):
    """Return {name: value} for every 'name = number' line of a text; the last one wins."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def read_log(path):
    """Return {name: value} for every 'name = number' line of a log; the last one wins."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log at {path}")
    return read_values(path.read_text(errors="replace"))


def need(values, name):
    """Return a finite value, or raise when it is absent."""
    if name not in values:
        raise MeasureError(f"{name} was not measured")
    value = values[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def run_log():
    """The log of the ngspice run that sign-off made in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / "run.log"


def main(compute):
    """Print the figures that compute() returns from the run's log, or fail."""
    try:
        figures = compute(read_log(run_log()))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
