import numpy as np


def pwl(points):
    # times are given to 0.1 ps, so that long decks keep edges a few ps apart distinct
    return "pwl(" + " ".join(f"{time:.4f}n {value}" for time, value in points) + ")"


def step_wave(events, edge):
    """A waveform from (time in ns, 0 or 1) events, each change taking `edge` ns."""
    level = 0
    points = [(0.0, 0)]
    for time, new in events:
        if new == level:
            continue
        points += [(time, "{vdd}" if level else 0), (time + edge, "{vdd}" if new else 0)]
        level = new
    return pwl(points)


def crossing(time, wave, level, start, falling=True):
    """First time after `start` at which `wave` crosses `level`, linearly interpolated."""
    after = time >= start
    t, v = time[after], wave[after]
    if t.size < 2:
        return None
    beyond = v < level if falling else v > level
    hits = np.nonzero(beyond)[0]
    if hits.size == 0 or hits[0] == 0:
        return None
    index = hits[0]
    t0, t1, v0, v1 = t[index - 1], t[index], v[index - 1], v[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def resistance_deck(header, width, length, kind="nfet"):
    """DC sweep of one kit device switched fully on, for its switching resistance: an
    nfet with its gate at vdd and its source at 0, or a pfet with its gate at 0 and its
    source at vdd."""
    if kind == "nfet":
        device = [f"xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}", "vgate gate 0 {vdd}"]
    elif kind == "pfet":
        device = [f"xdevice drain gate supply supply sky130_fd_pr__pfet_01v8 w={width} l={length}",
                  "vgate gate 0 0", "vsupply supply 0 {vdd}"]
    else:
        raise ValueError(f"no device kind {kind!r}")
    return "\n".join([
        f"* switching resistance of one {kind}",
        f".include {header}",
        "vdd vdd 0 {vdd}",
        *device,
        "vdrain drain 0 0",
        ".control",
        "op",
        "let supply = v(vdd)",
        "set sweep_top = $&supply",
        "dc vdrain 0 $sweep_top 5m",
        "write resistance.raw v(drain) i(vdrain)",
        ".endc",
        ".end",
    ]) + "\n"
