"""Function and timing of the logic cells, read from the runs of benches/logic.sp.

A sampled output is right only when it lies on the expected side of VDD/2 by at least
10% of VDD, so a level between 0.4 and 0.6 VDD is an error whichever value was expected.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .bench import CheckError

MARGIN = 0.1


def level_error(value, expected, vdd):
    """True when `value` does not read as the logic level `expected` with the margin."""
    if not np.isfinite(value):
        return True
    if expected:
        return value < (0.5 + MARGIN) * vdd
    return value > (0.5 - MARGIN) * vdd


def least_passing(grid, passes):
    """The least grid point from which this point and every later one pass.

    The first point must fail and the last pass, or the grid did not bracket the answer.
    Also returns the passing points that an earlier failure made worthless."""
    grid = list(grid)
    passes = [bool(value) for value in passes]
    if len(grid) < 2 or len(grid) != len(passes):
        raise CheckError("a search needs two grid points or more, one result each")
    if any(later <= earlier for earlier, later in zip(grid, grid[1:])):
        raise CheckError("the search grid does not increase")
    if passes[0]:
        raise CheckError(f"the search passes at its first point {grid[0]:g}, so it did not bracket its answer")
    if not passes[-1]:
        raise CheckError(f"the search fails at its last point {grid[-1]:g}, so it did not bracket its answer")
    index = len(passes) - 1
    while passes[index - 1]:
        index -= 1
    stray = [point for point, passed in zip(grid[:index], passes[:index]) if passed]
    return grid[index], stray


def read_run(folder, name):
    """Vectors of one raw file that the deck wrote, with its supply."""
    try:
        waves = spice.read_raw(Path(folder) / name)
    except spice.SimulationError as error:
        raise CheckError(str(error)) from None
    except Exception as error:
        raise CheckError(f"{name} cannot be read: {error}") from None
    if "time" not in waves or "v(vdd)" not in waves:
        raise CheckError(f"{name} holds no time or no v(vdd)")
    for vector_name, values in waves.items():
        if not np.all(np.isfinite(values)):
            raise CheckError(f"{name} holds a value of {vector_name} that is not a number")
    vdd = float(waves["v(vdd)"][0])
    if not 0.5 < vdd < 3:
        raise CheckError(f"{name} gives a supply of {vdd} V")
    return waves, vdd


def vector(waves, node):
    values = waves.get(f"v({node})")
    if values is None:
        raise CheckError(f"the run holds no v({node})")
    return values


def level_at(waves, node, at_ns):
    time = waves["time"]
    if not time[0] <= at_ns * 1e-9 <= time[-1]:
        raise CheckError(f"the run does not reach {at_ns} ns")
    return float(np.interp(at_ns * 1e-9, time, vector(waves, node)))


def peak_in(waves, node, start_ns, stop_ns):
    time = waves["time"]
    inside = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
    if np.count_nonzero(inside) < 2:
        raise CheckError(f"the run holds no points between {start_ns} and {stop_ns} ns")
    return float(vector(waves, node)[inside].max())


def edge_time(waves, node, vdd, after_ns, falling=False, within_ns=1.0):
    """50% crossing of `node` after `after_ns`, ns; it must come within `within_ns`.
    The wave must first be seen on the near side, so that a search started on a crossing
    finds the next one."""
    time, wave = waves["time"], vector(waves, node)
    level = vdd / 2
    beyond = wave < level if falling else wave > level
    start = int(np.searchsorted(time, after_ns * 1e-9))
    near = np.nonzero(~beyond[start:])[0]
    if near.size:
        first = start + int(near[0])
        past = np.nonzero(beyond[first:])[0]
        if past.size:
            index = first + int(past[0])
            t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
            at = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)) * 1e9
            if at <= after_ns + within_ns:
                return at
    sense = "fall" if falling else "rise"
    raise CheckError(f"v({node}) does not {sense} through vdd/2 within {within_ns} ns of {after_ns:.4f} ns")


# function run: ns, then the inputs and the output expected there
GATES = [(0.9, 0, 0), (1.9, 0, 1), (2.9, 1, 0), (3.9, 1, 1), (5.9, 0, 0)]

# pulse: (kind, start, stop, expected); a level is read at stop, a peak over the window
PULSE = [("level", None, 1.9, 0), ("peak", 2.0, 3.9, 1), ("level", None, 3.9, 0), ("peak", 4.0, 5.9, 0)]

# latch: ns, D, G, CLR, Q
LATCH = [(0.9, 0, 0, 1, 0), (1.9, 0, 0, 0, 0),
         (2.9, 1, 1, 0, 1), (3.9, 0, 1, 0, 0), (4.9, 1, 1, 0, 1),
         (5.9, 1, 0, 0, 1), (6.9, 0, 0, 0, 1), (7.9, 1, 0, 0, 1), (8.9, 0, 0, 0, 1),
         (9.9, 0, 1, 0, 0), (10.9, 0, 0, 0, 0), (11.9, 1, 0, 0, 0), (12.9, 0, 0, 0, 0), (13.9, 1, 0, 0, 0),
         (14.9, 1, 1, 0, 1), (15.9, 1, 0, 0, 1),
         (16.9, 1, 0, 1, 0), (17.9, 1, 0, 0, 0), (18.9, 0, 0, 0, 0), (19.9, 1, 0, 0, 0)]

# flip-flop: ns, D, CK, R, Q
FLIP_FLOP = [(0.9, 0, 0, 1, 0), (1.9, 0, 0, 0, 0), (2.9, 1, 0, 0, 0),
             (3.9, 1, 1, 0, 1), (4.9, 0, 1, 0, 1), (5.9, 0, 0, 0, 1),
             (6.9, 0, 1, 0, 0), (7.9, 1, 1, 0, 0), (8.9, 1, 0, 0, 0),
             (9.9, 1, 1, 0, 1), (10.9, 1, 1, 1, 0), (11.9, 1, 1, 0, 0), (12.9, 1, 0, 0, 0),
             (13.9, 1, 1, 0, 1), (14.9, 1, 0, 0, 1), (15.9, 1, 0, 1, 0), (16.9, 1, 0, 0, 0),
             (17.9, 1, 1, 0, 1)]

# clock edges (ns) that change Q, and its new value
CAPTURES = [(3.0, 1), (6.0, 0), (9.0, 1), (13.0, 1), (17.0, 1)]

DELAY_EDGES = [(2.0, False), (4.0, True)]
PULSE_EDGE = 2.0


@dataclass
class Sample:
    cell: str
    at: float
    expected: int
    value: float


def check_inputs(waves, vdd, rows, nodes):
    """The deck's sources must hold the levels that the tables assume."""
    for row in rows:
        for node, level in zip(nodes, row[1:1 + len(nodes)]):
            if level_error(level_at(waves, node, row[0]), level, vdd):
                raise CheckError(f"v({node}) is not {level} at {row[0]} ns: the deck and the tables disagree")


def function_samples(waves, vdd):
    """Every sampled output of the function run with its expected level."""
    check_inputs(waves, vdd, GATES, ("a", "b"))
    check_inputs(waves, vdd, LATCH, ("ld", "lg", "lclr"))
    check_inputs(waves, vdd, FLIP_FLOP, ("fd", "fck", "fr"))
    samples = []
    for at, a, b in GATES:
        for cell, node, expected in (("inv", "inv_y", 1 - a), ("nand2", "nand_y", 1 - (a & b)),
                                     ("nor2", "nor_y", 1 - (a | b)), ("delay", "delay_y", a)):
            samples.append(Sample(cell, at, expected, level_at(waves, node, at)))
    for kind, start, stop, expected in PULSE:
        value = level_at(waves, "pulse_y", stop) if kind == "level" else peak_in(waves, "pulse_y", start, stop)
        samples.append(Sample("pulse", stop, expected, value))
    for at, *_, expected in LATCH:
        samples.append(Sample("latch", at, expected, level_at(waves, "latch_q", at)))
    for at, *_, expected in FLIP_FLOP:
        samples.append(Sample("dff", at, expected, level_at(waves, "dff_q", at)))
    return samples


def function_timing(waves, vdd):
    """Delay of tcam_logic_delay, pulse width and clock to Q, ns."""
    delays = []
    for at, falling in DELAY_EDGES:
        start = edge_time(waves, "a", vdd, at, falling)
        delays.append(edge_time(waves, "delay_y", vdd, start, falling) - start)
    start = edge_time(waves, "pulse_y", vdd, PULSE_EDGE)
    width = edge_time(waves, "pulse_y", vdd, start, falling=True) - start
    rise, fall = [], []
    for at, value in CAPTURES:
        clock = edge_time(waves, "fck", vdd, at)
        (rise if value else fall).append(edge_time(waves, "dff_q", vdd, clock, falling=not value) - clock)
    return dict(delay=max(delays), pulse=width, clk_to_q_rise=max(rise), clk_to_q_fall=max(fall))


# setup and hold grid of benches/logic.sp, ns
GRID_START, GRID_STEP, GRID_POINTS = -0.4, 0.01, 81
MAX_STEP = 0.01
TEST_EDGE = 3.0
BEFORE_TEST, AFTER_TEST = 2.95, 3.95


def grid():
    return [round(GRID_START + index * GRID_STEP, 6) for index in range(GRID_POINTS)]


# flip-flop, old value, whether the data edge comes before the clock (setup) or after it
SEARCHES = {"setup_rise": (0, True), "setup_fall": (1, True), "hold_rise": (0, False), "hold_fall": (1, False)}


def search_point(waves, vdd, offset, name):
    """Whether each flip-flop of the search passes at one grid point: a setup flop must
    take the new value, a hold flop keep the old one."""
    clock = edge_time(waves, "sck", vdd, TEST_EDGE - 0.1, within_ns=0.2)
    results = {}
    for flop, (old, setup) in SEARCHES.items():
        data = edge_time(waves, f"{flop}_d", vdd, TEST_EDGE - 0.5 + (-offset if setup else offset),
                         falling=bool(old))
        seen = clock - data if setup else data - clock
        if abs(seen - offset) > 1e-3:
            raise CheckError(f"{name}: the {flop} data edge is {seen:.4f} ns from the clock, not {offset:.4f}")
        if level_error(level_at(waves, f"{flop}_q", BEFORE_TEST), old, vdd):
            raise CheckError(f"{name}: {flop} does not hold {old} before the test edge")
        wanted = 1 - old if setup else old
        results[flop] = not level_error(level_at(waves, f"{flop}_q", AFTER_TEST), wanted, vdd)
    return results


def setup_hold(folder):
    points = grid()
    if max(later - earlier for earlier, later in zip(points, points[1:])) > MAX_STEP + 1e-9:
        raise CheckError(f"the setup and hold grid is coarser than {MAX_STEP} ns")
    outcomes = {flop: [] for flop in SEARCHES}
    for index, offset in enumerate(points):
        name = f"search_{index}.raw"
        waves, vdd = read_run(folder, name)
        for flop, passed in search_point(waves, vdd, offset, name).items():
            outcomes[flop].append(passed)
    return {flop: least_passing(points, passes) for flop, passes in outcomes.items()}


def evaluate(folder):
    waves, vdd = read_run(folder, "logic.raw")
    samples = function_samples(waves, vdd)
    timing = function_timing(waves, vdd)
    searches = setup_hold(folder)
    return dict(vdd=vdd, samples=samples, timing=timing, searches=searches)


def figures(result):
    """The printed figures; the slower edge, setup and hold of either data polarity."""
    vdd, timing, searches = result["vdd"], result["timing"], result["searches"]
    return {
        "logic_errors": sum(level_error(sample.value, sample.expected, vdd) for sample in result["samples"]),
        "dff_clk_to_q_ns": max(timing["clk_to_q_rise"], timing["clk_to_q_fall"]),
        "dff_setup_ns": max(searches["setup_rise"][0], searches["setup_fall"][0]),
        "dff_hold_ns": max(searches["hold_rise"][0], searches["hold_fall"][0]),
        "delay_ns": timing["delay"],
        "pulse_ns": timing["pulse"],
    }


def report(result):
    vdd = result["vdd"]
    for sample in result["samples"]:
        if level_error(sample.value, sample.expected, vdd):
            print(f"* {sample.cell} at {sample.at} ns: {sample.expected} expected, {sample.value:.3f} V")
    timing = result["timing"]
    for flop, (value, stray) in result["searches"].items():
        print(f"* {flop}: {value:.3f} ns" + (f", also passed at {stray} ns" if stray else ""))
    print(f"* clock to Q {timing['clk_to_q_rise']:.4f} ns rising, {timing['clk_to_q_fall']:.4f} ns falling")
    for name, value in figures(result).items():
        print(f"{name} = {value}" if name == "logic_errors" else f"{name} = {value:.4f}")


def post(prog, label, evaluate, report, argv=None):
    """Run a post script on the folder of a deck's run; print its figures, or its error
    and return 1."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--dir", help="the run's folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder or not Path(folder).is_dir():
            raise CheckError(f"no run folder {folder!r}: give --dir or set SIGNOFF_DIR")
        result = evaluate(folder)
    except (CheckError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


def main(argv=None):
    return post("benches/logic_post.py", "logic check", evaluate, report, argv)
