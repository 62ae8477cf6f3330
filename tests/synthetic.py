"""Raw files and deck sources for the tests of the post scripts, without ngspice."""

import re
from pathlib import Path

import numpy as np

VDD = 1.8


def write_raw(path, vectors):
    """An ngspice ASCII raw file of `vectors` (name -> array, time first)."""
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def deck_sources(text, **parameters):
    """Corner points (s, V) of every pwl source of the deck, by node."""
    joined = re.sub(r"\n\+", " ", text)
    values = dict(vdd=VDD, **parameters)

    def number(token):
        expression = re.sub(r"(\d+(?:\.\d+)?)n\b", r"(\1e-9)", token.strip("{}"))
        return float(eval(expression, {"__builtins__": {}}, values))

    sources = {}
    for line in joined.splitlines():
        found = re.match(r"^v\w+\s+(\w+)\s+0\s+pwl\((.*)\)\s*$", line.strip())
        if found:
            tokens = found.group(2).split()
            sources[found.group(1)] = [(number(tokens[k]), number(tokens[k + 1])) for k in range(0, len(tokens), 2)]
    return sources


def timeline(sources, stop, extra=()):
    corners = {time for points in sources.values() for time, _ in points} | set(extra)
    return np.unique(np.concatenate([np.arange(0, stop + 1e-15, 10e-12), [t for t in corners if t <= stop]]))


def levels(time, points):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def step(time, events, initial):
    """A wave that moves to each (s, level) event with a 20 ps ramp."""
    wave = np.full_like(time, initial * VDD)
    points = [(0.0, initial * VDD)]
    for at, level in events:
        points += [(at, points[-1][1]), (at + 20e-12, level * VDD)]
    return np.interp(time, [t for t, _ in points], [v for _, v in points]) if events else wave
