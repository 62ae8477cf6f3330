"""Bank enables of tcam_bank_enable behind tcam_strobe, read from the runs of
benches/bank_enable.sp, and the least STB1 pulse that its latches capture.

BEN0..2 are sampled four times in every search cycle: after STB1, after clk falls and
the match lines and the replica have precharged, just before the next clk rise, and
between the end of the next clear pulse and the next STB1. Levels are judged as in the
logic check, with the 10% margin.
"""

from .bench import CheckError
from .logic_check import edge_time, least_passing, level_at, level_error, post, read_run

# search cycles: clk rise (ns) and the match lines (ML0, ML1)
PERIOD, HIGH = 10.0, 3.0
CYCLES = [(1.0, (1, 1)), (11.0, (1, 0)), (21.0, (0, 1)), (31.0, (0, 0))]
PRECHARGED = 1.0
BEFORE_RISE = 0.1

# the clear pulse and STB1 must leave this much time between them for the fourth sample
LEAST_GAP = 0.02

OUTPUTS = ("ben0", "ben1", "ben2")


def expected_enables(lines):
    first, second = lines
    return (first, second, int(not first and not second))


def sample_times(waves, vdd, rise):
    """The four sample times (ns) of the cycle whose clk rises at `rise`, and the width
    of its STB1 pulse; None for the fourth when the next clear pulse runs into STB1."""
    clock = edge_time(waves, "clk", vdd, rise - 0.1, within_ns=0.3)
    strobe = edge_time(waves, "stb1", vdd, clock, within_ns=HIGH - 0.2)
    strobe_end = edge_time(waves, "stb1", vdd, strobe, falling=True, within_ns=HIGH - 0.2)
    after_strobe = rise + HIGH - BEFORE_RISE
    if strobe_end >= after_strobe:
        raise CheckError(f"STB1 of the cycle at {rise} ns ends after {after_strobe} ns, where BEN is sampled")
    times = [after_strobe, rise + HIGH + PRECHARGED, rise + PERIOD - BEFORE_RISE]

    next_clock = edge_time(waves, "clk", vdd, rise + PERIOD - 0.1, within_ns=0.3)
    clear = edge_time(waves, "xbank.clr", vdd, next_clock)
    clear_end = edge_time(waves, "xbank.clr", vdd, clear, falling=True, within_ns=HIGH - 0.2)
    next_strobe = edge_time(waves, "stb1", vdd, next_clock, within_ns=HIGH - 0.2)
    times.append((clear_end + next_strobe) / 2 if next_strobe - clear_end >= LEAST_GAP else None)
    return times, strobe_end - strobe


def function_samples(waves, vdd):
    """(cycle, sample, output, expected, value) of every sample, value None where the
    sample has no time; and the STB1 widths, ns."""
    samples, widths = [], []
    for index, (rise, lines) in enumerate(CYCLES):
        for node, level in zip(("ml0", "ml1"), lines):
            if level_error(level_at(waves, node, rise + HIGH - BEFORE_RISE), level, vdd):
                raise CheckError(f"v({node}) is not {level} in the cycle at {rise} ns: the deck and the table disagree")
        times, width = sample_times(waves, vdd, rise)
        widths.append(width)
        held = expected_enables(lines)
        for sample, at in enumerate(times):
            expected = held if sample < 3 else (0, 0, 0)
            for output, level in zip(OUTPUTS, expected):
                value = None if at is None else level_at(waves, output, at)
                samples.append((index, sample, output, level, value))
    return samples, widths


def sample_error(sample, vdd):
    *_, expected, value = sample
    return value is None or level_error(value, expected, vdd)


# capture grid of benches/bank_enable.sp, ns
GRID_START, GRID_STEP, GRID_POINTS = 0.02, 0.01, 29
MAX_STEP = 0.01
CLEARED, CAPTURED = 2.45, 3.9
CAPTURES = {"high": (1, 1, 0), "low": (0, 0, 1)}


def grid():
    return [round(GRID_START + index * GRID_STEP, 6) for index in range(GRID_POINTS)]


def capture_point(waves, vdd, width, name):
    """Whether both instances capture their match lines at one grid point."""
    rise = edge_time(waves, "cap_stb1", vdd, CLEARED, within_ns=0.2)
    fall = edge_time(waves, "cap_stb1", vdd, rise, falling=True, within_ns=0.5)
    if abs(fall - rise - width) > 1e-3:
        raise CheckError(f"{name}: the STB1 pulse is {fall - rise:.4f} ns wide, not {width:.4f}")
    passed = True
    for instance, expected in CAPTURES.items():
        if level_error(level_at(waves, f"xcapture_{instance}.clr", CLEARED), 0, vdd):
            raise CheckError(f"{name}: the clear pulse of xcapture_{instance} has not ended before STB1")
        for output, level in zip(OUTPUTS, expected):
            node = f"{instance}_{output}"
            if level_error(level_at(waves, node, CLEARED), 0, vdd):
                raise CheckError(f"{name}: {node} is not cleared before STB1")
            passed &= not level_error(level_at(waves, node, CAPTURED), level, vdd)
    return passed


def capture_width(folder):
    points = grid()
    if max(later - earlier for earlier, later in zip(points, points[1:])) > MAX_STEP + 1e-9:
        raise CheckError(f"the capture grid is coarser than {MAX_STEP} ns")
    passes = []
    for index, width in enumerate(points):
        name = f"capture_{index}.raw"
        waves, vdd = read_run(folder, name)
        passes.append(capture_point(waves, vdd, width, name))
    return least_passing(points, passes)


def evaluate(folder):
    waves, vdd = read_run(folder, "bank_enable.raw")
    samples, widths = function_samples(waves, vdd)
    width, stray = capture_width(folder)
    return dict(vdd=vdd, samples=samples, stb1=min(widths), capture=width, stray=stray)


SAMPLES = ("after STB1", "after precharge", "before the next clk", "after the next clear")


def report(result):
    vdd = result["vdd"]
    wrong = [sample for sample in result["samples"] if sample_error(sample, vdd)]
    for cycle, sample, output, expected, value in wrong:
        seen = "no window between the clear pulse and STB1" if value is None else f"{value:.3f} V"
        print(f"* cycle {cycle} {SAMPLES[sample]}: {output} {expected} expected, {seen}")
    if result["stray"]:
        print(f"* also captured at {result['stray']} ns")
    print(f"ben_errors = {len(wrong)}")
    print(f"stb1_width_ns = {result['stb1']:.4f}")
    print(f"capture_width_ns = {result['capture']:.4f}")
    print(f"capture_margin = {result['stb1'] / result['capture']:.4f}")


def main(argv=None):
    return post("benches/bank_enable_post.py", "bank enable check", evaluate, report, argv)
