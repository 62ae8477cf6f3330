from pathlib import Path

import numpy as np
import pytest
from synthetic import VDD, deck_sources, levels, step, timeline, write_raw

from pipit_tcam.sim import logic_check as check

DECK = Path(__file__).resolve().parents[1] / "benches" / "logic.sp"


def rising_edges(time, wave):
    high = wave > VDD / 2
    return [float(time[index]) for index in np.nonzero(high[1:] & ~high[:-1])[0] + 1]


def function_waves(clock_to_q=0.1e-9, delay=0.15e-9, pulse=0.3e-9, gate=0.02e-9):
    """The function run of a set of cells that work as the circuits say."""
    sources = deck_sources(DECK.read_text(), offset=0.0)
    time = timeline(sources, 20e-9)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for node in ("a", "b", "ld", "lg", "lclr", "fd", "fck", "fr"):
        waves[f"v({node})"] = levels(time, sources[node])

    def logic(node, at):
        return int(np.interp(at, time, waves[f"v({node})"]) > VDD / 2)

    def follow(function, shift):
        changes, last = [], function(0.0)
        for at in time:
            value = function(at)
            if value != last:
                changes.append((at + shift, value))
                last = value
        return step(time, changes, function(0.0))

    waves["v(inv_y)"] = follow(lambda at: 1 - logic("a", at), gate)
    waves["v(nand_y)"] = follow(lambda at: 1 - (logic("a", at) & logic("b", at)), gate)
    waves["v(nor_y)"] = follow(lambda at: 1 - (logic("a", at) | logic("b", at)), gate)
    waves["v(delay_y)"] = follow(lambda at: logic("a", at), delay)
    pulses = []
    for at in rising_edges(time, waves["v(a)"]):
        pulses += [(at + gate, 1), (at + gate + pulse, 0)]
    waves["v(pulse_y)"] = step(time, pulses, 0)

    latch, changes = 0, []
    for at in time:
        if logic("lclr", at) and not logic("lg", at):
            value = 0
        elif logic("lg", at):
            value = logic("ld", at)
        else:
            value = latch
        if value != latch:
            changes.append((at + gate, value))
            latch = value
    waves["v(latch_q)"] = step(time, changes, 0)

    flop, changes, clocks = 0, [], set(rising_edges(time, waves["v(fck)"]))
    for index, at in enumerate(time):
        if logic("fr", at):
            value = 0
        elif at in clocks:
            value = logic("fd", time[index - 1])
        else:
            value = flop
        if value != flop:
            changes.append((at + (gate if logic("fr", at) else clock_to_q), value))
            flop = value
    waves["v(dff_q)"] = step(time, changes, 0)
    return waves


def search_waves(offset, thresholds, clock_to_q=0.1e-9):
    """One point of the setup and hold grid; a flop passes once the offset reaches its
    threshold (ns)."""
    sources = deck_sources(DECK.read_text(), offset=offset * 1e-9)
    time = timeline(sources, 4e-9)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(sck)": levels(time, sources["sck"])}
    for flop, (old, setup) in check.SEARCHES.items():
        waves[f"v({flop}_d)"] = levels(time, sources[f"{flop}_d"])
        passed = offset >= thresholds[flop] - 1e-9
        final = (1 - old if passed else old) if setup else (old if passed else 1 - old)
        waves[f"v({flop}_q)"] = step(time, [(0.5e-9, old), (3.025e-9 + clock_to_q, final)], old)
    return waves


THRESHOLDS = {"setup_rise": 0.06, "setup_fall": 0.11, "hold_rise": -0.05, "hold_fall": -0.1}


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    write_raw(folder / "logic.raw", function_waves())
    for index, offset in enumerate(check.grid()):
        write_raw(folder / f"search_{index}.raw", search_waves(offset, THRESHOLDS))
    return folder


def test_a_level_must_clear_the_margin_on_its_own_side():
    for vdd in (1.62, 1.8, 1.98):
        high, low = 0.6 * vdd, 0.4 * vdd
        assert not check.level_error(high + 1e-3, 1, vdd)
        assert check.level_error(high - 1e-3, 1, vdd)
        assert not check.level_error(low - 1e-3, 0, vdd)
        assert check.level_error(low + 1e-3, 0, vdd)
        assert check.level_error(vdd, 0, vdd) and check.level_error(0.0, 1, vdd)
    assert check.level_error(float("nan"), 1, VDD)


def test_the_deck_and_the_tables_agree_and_working_cells_pass():
    waves = function_waves()
    samples = check.function_samples(waves, VDD)
    assert len(samples) == 4 * len(check.GATES) + len(check.PULSE) + len(check.LATCH) + len(check.FLIP_FLOP)
    assert [sample for sample in samples if check.level_error(sample.value, sample.expected, VDD)] == []
    timing = check.function_timing(waves, VDD)
    # the model reacts at the first point past the input's midpoint, 5 ps late, and
    # crosses half way up its own 20 ps ramp
    assert timing["delay"] == pytest.approx(0.165, abs=2e-3)
    assert timing["pulse"] == pytest.approx(0.3, abs=2e-3)
    assert timing["clk_to_q_rise"] == pytest.approx(0.115, abs=5e-3)


def test_a_sample_just_past_the_margin_counts():
    waves = function_waves()
    time = waves["time"]
    for level, expected_errors in ((0.6 * VDD + 1e-3, 0), (0.6 * VDD - 1e-3, 1)):
        latch = waves["v(latch_q)"].copy()
        near = np.abs(time - 2.9e-9) < 5e-11
        latch[near] = level
        samples = check.function_samples(dict(waves, **{"v(latch_q)": latch}), VDD)
        assert sum(check.level_error(s.value, s.expected, VDD) for s in samples) == expected_errors
    for level, expected_errors in ((0.4 * VDD - 1e-3, 0), (0.4 * VDD + 1e-3, 1)):
        flop = waves["v(dff_q)"].copy()
        flop[np.abs(time - 6.9e-9) < 5e-11] = level
        samples = check.function_samples(dict(waves, **{"v(dff_q)": flop}), VDD)
        assert sum(check.level_error(s.value, s.expected, VDD) for s in samples) == expected_errors


def test_a_stuck_pulse_or_a_missed_capture_counts():
    waves = function_waves()
    stuck = dict(waves, **{"v(pulse_y)": np.zeros_like(waves["time"])})
    wrong = [s for s in check.function_samples(stuck, VDD) if check.level_error(s.value, s.expected, VDD)]
    assert [sample.cell for sample in wrong] == ["pulse"]
    inverted = dict(waves, **{"v(dff_q)": VDD - waves["v(dff_q)"]})
    wrong = [s for s in check.function_samples(inverted, VDD) if check.level_error(s.value, s.expected, VDD)]
    assert len(wrong) == len(check.FLIP_FLOP)


def test_a_source_off_its_table_fails():
    waves = function_waves()
    with pytest.raises(check.CheckError, match="disagree"):
        check.function_samples(dict(waves, **{"v(lg)": np.zeros_like(waves["time"])}), VDD)


def test_the_least_passing_point_needs_every_later_point_to_pass():
    grid = [0.0, 0.01, 0.02, 0.03, 0.04]
    assert check.least_passing(grid, [0, 0, 1, 1, 1]) == (0.02, [])
    assert check.least_passing(grid, [0, 0, 0, 1, 1]) == (0.03, [])
    assert check.least_passing(grid, [0, 1, 0, 1, 1]) == (0.03, [0.01])
    assert check.least_passing(grid, [0, 1, 1, 0, 1]) == (0.04, [0.01, 0.02])


@pytest.mark.parametrize("passes", [[0, 0, 0, 0], [1, 1, 1, 1], [1, 0, 1, 1], [0, 1, 1, 0]])
def test_a_search_that_does_not_bracket_fails(passes):
    with pytest.raises(check.CheckError, match="bracket"):
        check.least_passing([0.0, 0.01, 0.02, 0.03], passes)


def test_a_grid_that_does_not_increase_fails():
    with pytest.raises(check.CheckError):
        check.least_passing([0.0, 0.02, 0.01], [0, 1, 1])
    with pytest.raises(check.CheckError):
        check.least_passing([0.0], [1])


def test_the_grid_is_fine_enough_and_brackets_zero():
    points = check.grid()
    assert max(b - a for a, b in zip(points, points[1:])) <= check.MAX_STEP + 1e-9
    assert points[0] < 0 < points[-1]


def test_the_slower_polarity_gives_setup_hold_and_clock_to_q():
    base = dict(vdd=VDD, samples=[], timing=dict(delay=0.1, pulse=0.3, clk_to_q_rise=0.08, clk_to_q_fall=0.15))
    for first, second in ((0.05, 0.11), (0.11, 0.05)):
        searches = {"setup_rise": (first, []), "setup_fall": (second, []),
                    "hold_rise": (-first, []), "hold_fall": (-second, [])}
        figures = check.figures(dict(base, searches=searches))
        assert figures["dff_setup_ns"] == 0.11
        assert figures["dff_hold_ns"] == -0.05
    for rise, fall in ((0.08, 0.15), (0.15, 0.08)):
        timing = dict(base["timing"], clk_to_q_rise=rise, clk_to_q_fall=fall)
        searches = {flop: (0.0, []) for flop in check.SEARCHES}
        assert check.figures(dict(base, timing=timing, searches=searches))["dff_clk_to_q_ns"] == 0.15


def test_the_post_script_reads_a_whole_run(run_folder, capsys):
    assert check.main(["--dir", str(run_folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["logic_errors"] == "0"
    assert float(printed["dff_setup_ns"]) == pytest.approx(0.11)
    assert float(printed["dff_hold_ns"]) == pytest.approx(-0.05)
    assert float(printed["delay_ns"]) == pytest.approx(0.165, abs=2e-3)


def test_each_search_point_is_read_with_its_own_offset(run_folder, tmp_path, capsys):
    for path in run_folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    (tmp_path / "search_3.raw").write_bytes((run_folder / "search_4.raw").read_bytes())
    assert check.main(["--dir", str(tmp_path)]) == 1
    assert "not -0.3700" in capsys.readouterr().err


def test_a_search_past_the_grid_fails(tmp_path, capsys):
    write_raw(tmp_path / "logic.raw", function_waves())
    late = dict(THRESHOLDS, setup_fall=0.5)
    for index, offset in enumerate(check.grid()):
        write_raw(tmp_path / f"search_{index}.raw", search_waves(offset, late))
    assert check.main(["--dir", str(tmp_path)]) == 1
    assert "did not bracket" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["missing logic", "garbled logic", "missing search", "garbled search",
                                    "missing vector"])
def test_a_missing_or_garbled_raw_file_fails(run_folder, tmp_path, damage, capsys):
    for path in run_folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    target = tmp_path / ("logic.raw" if "logic" in damage or "vector" in damage else "search_40.raw")
    if damage.startswith("missing") and "vector" not in damage:
        target.unlink()
    elif damage.startswith("garbled"):
        target.write_text(target.read_text()[:5000])
    else:
        waves = function_waves()
        del waves["v(dff_q)"]
        write_raw(target, waves)
    assert check.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_no_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert check.main([]) == 1
    assert check.main(["--dir", str(tmp_path / "absent")]) == 1
