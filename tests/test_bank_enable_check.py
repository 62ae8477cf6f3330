from pathlib import Path

import numpy as np
import pytest

from synthetic import VDD, deck_sources, levels, step, timeline, write_raw

from pipit_tcam.sim import bank_enable_check as check

DECK = Path(__file__).resolve().parents[1] / "benches" / "bank_enable.sp"

# the strobe model: STB1 rises this long after REP crosses vdd/2, the clear pulse after clk
STROBE_DELAY, CLEAR_DELAY, CLEAR_WIDTH = 0.4e-9, 0.05e-9, 0.3e-9


def crossings(time, wave, falling):
    above = wave > VDD / 2
    edges = np.nonzero((above[:-1] & ~above[1:]) if falling else (~above[:-1] & above[1:]))[0] + 1
    return [float(time[index]) for index in edges]


def function_waves(widths=(0.3, 0.3, 0.3, 0.3, 0.3), level_strobe=False, clear_width=CLEAR_WIDTH):
    """The function run of a strobe and bank enable that work as the circuits say; the
    STB1 pulse of each cycle is `widths` ns wide."""
    sources = deck_sources(DECK.read_text(), width=0.1e-9)
    time = timeline(sources, 43e-9)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for node in ("clk", "rep", "ml0", "ml1"):
        waves[f"v({node})"] = levels(time, sources[node])
    strobe, clear = [], []
    for at, width in zip(crossings(time, waves["v(rep)"], True), widths):
        strobe += [(at + STROBE_DELAY, 1), (at + STROBE_DELAY + width * 1e-9, 0)]
    for at in crossings(time, waves["v(clk)"], False):
        clear += [(at + CLEAR_DELAY, 1), (at + CLEAR_DELAY + clear_width, 0)]
    waves["v(stb1)"] = step(time, strobe, 0)
    waves["v(xbank.clr)"] = step(time, clear, 0)

    # a level strobe stays open until the replica has precharged again
    gate = waves["v(stb1)"] > VDD / 2
    if level_strobe:
        open_at = crossings(time, waves["v(stb1)"], False)
        for start, stop in zip(open_at, crossings(time, waves["v(rep)"], False)[: len(open_at)]):
            gate |= (time >= start) & (time <= stop + 0.1e-9)
    cleared = waves["v(xbank.clr)"] > VDD / 2
    ml0, ml1 = waves["v(ml0)"] > VDD / 2, waves["v(ml1)"] > VDD / 2
    for output, data in (("ben0", ml0), ("ben1", ml1), ("ben2", ~ml0 & ~ml1)):
        state, changes = 0, []
        for index, at in enumerate(time):
            value = int(data[index]) if gate[index] else (0 if cleared[index] else state)
            if value != state:
                changes.append((at + 0.02e-9, value))
                state = value
        waves[f"v({output})"] = step(time, changes, 0)
    return waves


def capture_waves(width, least, clear_end=1.5e-9):
    sources = deck_sources(DECK.read_text(), width=width * 1e-9)
    time = timeline(sources, 4e-9)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for node in ("cap_clk", "cap_stb1"):
        waves[f"v({node})"] = levels(time, sources[node])
    passed = least(width)
    for instance, expected in check.CAPTURES.items():
        waves[f"v(xcapture_{instance}.clr)"] = step(time, [(0.4e-9, 1), (clear_end, 0)], 0)
        for output, level in zip(check.OUTPUTS, expected):
            waves[f"v({instance}_{output})"] = step(time, [(2.6e-9, level if passed else 0)], 0)
    return waves


def write_run(folder, least=lambda width: width >= 0.08 - 1e-9, **function):
    write_raw(folder / "bank_enable.raw", function_waves(**function))
    for index, width in enumerate(check.grid()):
        write_raw(folder / f"capture_{index}.raw", capture_waves(width, least))


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bank_enable")
    write_run(folder)
    return folder


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_the_expected_enables_follow_the_match_lines():
    assert [check.expected_enables(lines) for _, lines in check.CYCLES] == [(1, 1, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1)]


def test_a_working_bank_enable_passes(run_folder, capsys):
    assert check.main(["--dir", str(run_folder)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["ben_errors"] == "0"
    assert float(figures["stb1_width_ns"]) == pytest.approx(0.3, abs=0.02)
    assert float(figures["capture_width_ns"]) == pytest.approx(0.08)
    assert float(figures["capture_margin"]) == pytest.approx(float(figures["stb1_width_ns"]) / 0.08, rel=1e-3)


def test_every_cycle_is_sampled_four_times_per_output():
    samples, widths = check.function_samples(function_waves(), VDD)
    assert len(samples) == len(check.CYCLES) * 4 * 3
    assert len(widths) == len(check.CYCLES)
    assert not [sample for sample in samples if check.sample_error(sample, VDD)]


def test_the_narrowest_strobe_is_reported_in_either_order():
    for widths in ((0.3, 0.22, 0.3, 0.3, 0.3), (0.22, 0.3, 0.3, 0.3, 0.3), (0.3, 0.3, 0.3, 0.22, 0.3)):
        _, seen = check.function_samples(function_waves(widths=widths), VDD)
        assert min(seen) == pytest.approx(0.22, abs=0.02)
        assert max(seen) == pytest.approx(0.3, abs=0.02)


def test_a_level_strobe_lets_the_precharge_through():
    samples, _ = check.function_samples(function_waves(level_strobe=True), VDD)
    wrong = [sample for sample in samples if check.sample_error(sample, VDD)]
    # every output that held a 0 from a falling match line reads 1 after the precharge
    assert wrong and all(sample[1] >= 1 for sample in wrong)
    assert {(cycle, output) for cycle, _, output, _, _ in wrong} >= {(1, "ben1"), (2, "ben0"), (3, "ben0")}


def test_a_clear_pulse_that_runs_into_stb1_counts():
    samples, _ = check.function_samples(function_waves(clear_width=1.2e-9), VDD)
    wrong = [sample for sample in samples if check.sample_error(sample, VDD)]
    assert len(wrong) == 3 * len(check.CYCLES)
    assert all(sample[1] == 3 and sample[4] is None for sample in wrong)


def test_a_margin_sample_is_judged_on_each_side():
    waves = function_waves()
    samples, _ = check.function_samples(waves, VDD)
    cycle, sample, output, expected, _ = samples[0]
    assert (cycle, sample, output, expected) == (0, 0, "ben0", 1)
    at = check.CYCLES[0][0] + check.HIGH - check.BEFORE_RISE
    for level, wrong in ((0.6 * VDD + 1e-3, False), (0.6 * VDD - 1e-3, True)):
        ben0 = waves["v(ben0)"].copy()
        ben0[np.abs(waves["time"] - at * 1e-9) < 5e-11] = level
        first = check.function_samples(dict(waves, **{"v(ben0)": ben0}), VDD)[0][0]
        assert check.sample_error(first, VDD) == wrong


@pytest.mark.parametrize("least, message", [
    (lambda width: False, "last point"),
    (lambda width: True, "first point"),
])
def test_a_capture_grid_that_does_not_bracket_fails(tmp_path, least, message, capsys):
    write_run(tmp_path, least=least)
    assert check.main(["--dir", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_a_capture_that_fails_again_is_not_the_least_width(tmp_path, capsys):
    write_run(tmp_path, least=lambda width: width >= 0.06 - 1e-9 and abs(width - 0.1) > 1e-6)
    assert check.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(printed(out)["capture_width_ns"]) == pytest.approx(0.11)
    assert "also captured at" in out


def test_a_clear_pulse_that_runs_into_the_capture_pulse_fails(tmp_path, capsys):
    write_run(tmp_path)
    write_raw(tmp_path / "capture_8.raw", capture_waves(0.1, lambda width: True, clear_end=2.6e-9))
    assert check.main(["--dir", str(tmp_path)]) == 1
    assert "has not ended" in capsys.readouterr().err


def test_latches_that_were_not_cleared_fail(tmp_path, capsys):
    write_run(tmp_path)
    waves = capture_waves(0.1, lambda width: True)
    waves["v(low_ben2)"] = np.full_like(waves["time"], VDD)
    write_raw(tmp_path / "capture_8.raw", waves)
    assert check.main(["--dir", str(tmp_path)]) == 1
    assert "not cleared" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["missing function", "garbled function", "missing capture", "garbled capture",
                                    "wrong width"])
def test_a_missing_or_garbled_raw_file_fails(run_folder, tmp_path, damage, capsys):
    for path in run_folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    target = tmp_path / ("bank_enable.raw" if "function" in damage else "capture_5.raw")
    if damage.startswith("missing"):
        target.unlink()
    elif damage.startswith("garbled"):
        target.write_text(target.read_text()[:3000])
    else:
        target.write_bytes((run_folder / "capture_6.raw").read_bytes())
    assert check.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
