"""Value change dump reader"""
import re
from bisect import bisect_left
from pathlib import Path

import numpy as np

from .measure import MeasureError

UNIT_SECONDS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
TIMESCALE = re.compile(r"^\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*$")


class Trace:
    """Value changes of one signal: times in seconds and values as integers, None where x or z."""

    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.times = []
        self.values = []

    def before(self, time):
        """Value from the last change strictly before time."""
        index = bisect_left(self.times, time) - 1
        if index < 0:
            raise MeasureError(f"{self.name} has no value before {time * 1e9:.4f} ns")
        value = self.values[index]
        if value is None:
            raise MeasureError(f"{self.name} is x or z before {time * 1e9:.4f} ns")
        return value

    def rising(self):
        """Times at which a one-bit signal goes from 0 to 1."""
        if self.width != 1:
            raise MeasureError(f"{self.name} is {self.width} bits wide, not a clock")
        return np.array([time for time, old, new in zip(self.times[1:], self.values, self.values[1:])
                         if old == 0 and new == 1])


def _value(text, line):
    if re.fullmatch(r"[01]+", text):
        return int(text, 2)
    if re.fullmatch(r"[01xXzZ]+", text):
        return None
    raise MeasureError(f"garbled value line {line!r}")


def read(path, names):
    """Traces of the named signals (full hierarchical names joined by dots) and the last time.

    Every name must be declared once in the dump. Returns ({name: Trace}, end time in seconds).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no VCD at {path}")
    text = path.read_text(errors="replace")
    header, marker, body = text.partition("$enddefinitions")
    if not marker or "$end" not in body:
        raise MeasureError(f"{path}: no $enddefinitions, so the dump is not a VCD")
    body = body.split("$end", 1)[1]

    # Read the time unit
    found = re.search(r"\$timescale(.*?)\$end", header, re.S)
    unit = TIMESCALE.match(found.group(1)) if found else None
    if unit is None:
        raise MeasureError(f"{path}: no readable $timescale")
    scale = float(unit.group(1)) * UNIT_SECONDS[unit.group(2)]

    # Map identifier codes to the wanted names
    wanted = set(names)
    traces, codes = {}, {}
    scope = []
    for token in re.finditer(r"\$scope\s+\S+\s+(\S+)\s+\$end|\$upscope\s+\$end|\$var\s+(.*?)\$end", header, re.S):
        if token.group(1):
            scope.append(token.group(1))
        elif token.group(0).startswith("$upscope"):
            if not scope:
                raise MeasureError(f"{path}: $upscope outside any scope")
            scope.pop()
        else:
            fields = token.group(2).split()
            if len(fields) < 4 or not fields[1].isdigit():
                raise MeasureError(f"{path}: garbled declaration {token.group(0)!r}")
            name = ".".join(scope + [fields[3].split("[")[0]])
            if name in wanted:
                if name in traces:
                    raise MeasureError(f"{path}: {name} is declared twice")
                traces[name] = Trace(name, int(fields[1]))
                codes.setdefault(fields[2], []).append(traces[name])
    missing = sorted(wanted - set(traces))
    if missing:
        raise MeasureError(f"{path}: no signal {', '.join(missing)} in the VCD")

    # Walk the value changes
    time, end = 0, None
    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        head = line[0]
        if head == "#":
            if not line[1:].isdigit():
                raise MeasureError(f"{path}: garbled time {line!r}")
            if int(line[1:]) < time:
                raise MeasureError(f"{path}: time runs backwards at {line!r}")
            time = int(line[1:])
            end = time
            continue
        if head in "01xXzZ":
            value, code = head, line[1:].strip()
        elif head in "bB":
            parts = line[1:].split()
            if len(parts) != 2:
                raise MeasureError(f"{path}: garbled value line {line!r}")
            value, code = parts
        elif head in "rR":
            continue
        else:
            raise MeasureError(f"{path}: garbled line {line!r}")
        for trace in codes.get(code, ()):
            number = _value(value, line)
            seconds = time * scale
            if trace.times and trace.times[-1] == seconds:
                trace.values[-1] = number
            else:
                trace.times.append(seconds)
                trace.values.append(number)
    if end is None:
        raise MeasureError(f"{path}: no time in the VCD")
    return traces, end * scale
