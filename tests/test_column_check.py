import math

import numpy as np
import pytest

from pipit_tcam.model import encoding
from pipit_tcam.sim import column_check as check
from pipit_tcam.sim.bench import CheckError
from synthetic import VDD, write_raw

from pipit_tcam.sim import spice

# ideal column: the word line follows PHASE after 0.2 ns, a write flips its latches
# 0.3 ns after the word line, SAE rises 0.8 ns after the word line with the bitlines 0.3 V apart
WORD_LINE_DELAY = 0.2e-9
FLIP = 0.3e-9
SENSE = 0.8e-9
SPLIT = 0.3
SENSE_SPLIT = 0.5


def ramp(time, points):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def steps(time, events, initial=0.0):
    points = [(0.0, initial)]
    for when, level in sorted(events):
        points += [(when, points[-1][1]), (when + 20e-12, level)]
    return ramp(time, points)


def ideal_waves(kind, deck, flip=FLIP, split=SPLIT, sense_split=SENSE_SPLIT):
    stop = check.stop_time(deck) * 1e-9
    time = np.arange(0, stop + 1e-15, 10e-12)
    waves = {"time": time}
    for name, events in check.input_waves(kind, deck).items():
        waves[f"v({name})"] = steps(time, [(when * 1e-9, level * VDD) for when, level in events])

    for name in kind.outputs:
        waves[f"v({name})"] = np.zeros_like(time)
    waves["v(sae)"] = np.zeros_like(time)
    for pair in kind.bitlines:
        for line in pair:
            waves[f"v({line})"] = np.full_like(time, VDD)
    for word in kind.words:
        waves[f"v({kind.word_line(word)})"] = np.zeros_like(time)

    def set_latches(word, symbol, events):
        for (true, bar), level in zip(kind.nodes(word), check.contents(kind, symbol)):
            events.setdefault(true, []).append(level * VDD)
            events.setdefault(bar, []).append((1 - level) * VDD)

    for word, symbol in deck.background.items():
        for (true, bar), level in zip(kind.nodes(word), check.contents(kind, symbol)):
            waves[f"v(xdut.{true})"] = np.full_like(time, level * VDD)
            waves[f"v(xdut.{bar})"] = np.full_like(time, (1 - level) * VDD)

    states = check.states(deck)
    latch_events = {}
    for (true, bar), level in zip(kind.nodes(deck.target), check.contents(kind, states[0])):
        latch_events[true] = [(0.0, level * VDD)]
        latch_events[bar] = [(0.0, (1 - level) * VDD)]
    word_lines = {word: [] for word in kind.words}
    sense = []
    outputs = {name: [] for name in kind.outputs}
    for true, bar in kind.sense:
        waves[f"v(xdut.{true})"] = np.full_like(time, VDD)
        waves[f"v(xdut.{bar})"] = np.full_like(time, VDD)
    for cycle, operation in enumerate(deck.operations, start=1):
        start = check.cycle_start(cycle) * 1e-9
        rise = start + check.PHASE_ON * 1e-9 + WORD_LINE_DELAY
        word_lines[deck.word(operation)] += [(rise - 10e-12, VDD),
                                             (start + check.PHASE_OFF * 1e-9 + WORD_LINE_DELAY, 0.0)]
        if operation.startswith("W"):
            for (true, bar), level in zip(kind.nodes(deck.target), check.contents(kind, states[cycle])):
                latch_events[true].append((rise + flip - 10e-12, level * VDD))
                latch_events[bar].append((rise + flip - 10e-12, (1 - level) * VDD))
        else:
            symbol = deck.background[deck.other] if operation == "Ro" else states[cycle]
            enable = rise + SENSE
            sense += [(start + check.READ_ON * 1e-9 + 0.1e-9, 0.0), (enable - 10e-12, VDD)]
            for name, level in check.expected_read(kind, symbol).items():
                outputs[name].append((enable + 0.1e-9, level * VDD))
            inside = (time >= start) & (time < start + check.PERIOD * 1e-9)
            for (true, bar), level in zip(kind.sense, check.contents(kind, symbol)):
                waves[f"v(xdut.{bar if level else true})"][inside] = VDD - sense_split
            for (true, bar), level in zip(kind.bitlines, check.contents(kind, symbol)):
                low = bar if level else true
                fall = [(0.0, VDD), (rise, VDD), (enable, VDD - split), (start + check.PHASE_OFF * 1e-9, VDD - 2 * split),
                        (start + check.PRECHARGE_ON * 1e-9 + 0.2e-9, VDD), (stop, VDD)]
                shape = ramp(time, fall)
                inside = (time >= start) & (time < start + check.PERIOD * 1e-9)
                waves[f"v({low})"][inside] = shape[inside]
    for word, events in word_lines.items():
        waves[f"v({kind.word_line(word)})"] = steps(time, events)
    waves["v(sae)"] = steps(time, sense)
    for name, events in outputs.items():
        waves[f"v({name})"] = steps(time, events)
    for node, events in latch_events.items():
        waves[f"v(xdut.{node})"] = steps(time, events[1:], events[0][1])
    return waves


@pytest.fixture(params=[check.NAND, check.NOR], ids=["nand", "nor"])
def kind(request):
    return request.param


def test_ideal_column_passes_with_its_write_time_and_split(kind):
    for deck in check.decks(kind):
        result = check.evaluate(kind, ideal_waves(kind, deck), deck, VDD)
        assert (result.write_errors, result.read_errors) == (0, 0), result.notes
        assert max(result.write_times.values()) == pytest.approx(FLIP, abs=25e-12)
        assert min(result.splits.values()) == pytest.approx(SPLIT, abs=0.01)
        assert max(result.sense_times.values()) == pytest.approx(SENSE, abs=25e-12)
        assert max(result.word_lines.values()) == pytest.approx(WORD_LINE_DELAY, abs=25e-12)
        assert min(result.sense_splits.values()) == pytest.approx(SENSE_SPLIT, abs=0.01)
        margin = (check.PRECHARGE_OFF - check.READ_ON - 0.1) * 1e-9
        assert min(result.margins.values()) == pytest.approx(margin, abs=25e-12)


def test_every_latch_of_the_target_flips_both_ways(kind):
    for deck in check.decks(kind):
        moves = set()
        states = check.states(deck)
        for before, after in zip(states, states[1:]):
            for latch, old, new in zip(kind.latches, check.contents(kind, before), check.contents(kind, after)):
                if old != new:
                    moves.add((latch[0], old))
        assert moves == {(latch[0], level) for latch in kind.latches for level in (0, 1)}


def test_each_symbol_is_written_from_other_contents(kind):
    for deck in check.decks(kind):
        states = check.states(deck)
        written = {after for before, after, operation in zip(states, states[1:], deck.operations)
                   if operation.startswith("W") and before != after}
        assert written == {"0", "1", "X"}


def latch_of(kind, deck):
    true, _ = kind.nodes(deck.target)[0]
    return f"v(xdut.{true})"


@pytest.mark.parametrize("offset, errors", [(0.09, 0), (0.11, 1)])
def test_latch_just_inside_and_just_past_the_margin(kind, offset, errors):
    deck = check.decks(kind)[0]
    waves = ideal_waves(kind, deck)
    word = next(iter(deck.background))
    (true, _), level = kind.nodes(word)[0], check.contents(kind, deck.background[word])[0]
    waves[f"v(xdut.{true})"] = waves[f"v(xdut.{true})"] + (-offset if level else offset) * VDD
    result = check.evaluate(kind, waves, deck, VDD)
    assert result.write_errors == errors * (len(deck.operations) + 1)


def test_write_that_does_not_flip_fails(kind):
    deck = check.decks(kind)[0]
    waves = ideal_waves(kind, deck, flip=3.5e-9)
    result = check.evaluate(kind, waves, deck, VDD)
    assert result.write_errors > 0
    assert any("did not flip" in note for note in result.notes)


@pytest.mark.parametrize("offset, errors", [(0.09, 0), (0.11, 1)])
def test_read_output_just_inside_and_just_past_the_margin(kind, offset, errors):
    deck = check.decks(kind)[0]
    waves = ideal_waves(kind, deck)
    cycle = deck.operations.index("R") + 1
    state = check.states(deck)[cycle]
    level = check.expected_read(kind, state)["rdata"]
    when = (check.cycle_start(cycle) + check.SAMPLE) * 1e-9
    near = np.abs(waves["time"] - when) < 30e-12
    waves["v(rdata)"][near] += (-offset if level else offset) * VDD
    result = check.evaluate(kind, waves, deck, VDD)
    assert result.read_errors == errors


def test_read_data_that_does_not_hold_through_the_next_write_fails(kind):
    deck = check.decks(kind)[0]
    waves = ideal_waves(kind, deck)
    cycle = next(index for index, (operation, following) in enumerate(zip(deck.operations, deck.operations[1:]), 1)
                 if operation == "R" and following.startswith("W"))
    level = check.expected_read(kind, check.states(deck)[cycle])["rmask"]
    later = waves["time"] > (check.cycle_start(cycle + 1) + check.PHASE_OFF) * 1e-9
    later &= waves["time"] < (check.cycle_start(cycle + 2)) * 1e-9
    waves["v(rmask)"][later] = (1 - level) * VDD
    result = check.evaluate(kind, waves, deck, VDD)
    assert result.read_errors == 1


def test_missing_sense_enable_fails_the_read(kind):
    deck = check.decks(kind)[0]
    waves = ideal_waves(kind, deck)
    waves["v(sae)"] = np.zeros_like(waves["time"])
    result = check.evaluate(kind, waves, deck, VDD)
    assert result.read_errors == sum(operation.startswith("R") for operation in deck.operations)


def test_worst_write_time_and_least_split_in_both_orders(kind):
    deck = check.decks(kind)[0]
    fast = check.evaluate(kind, ideal_waves(kind, deck, flip=0.2e-9, split=0.4, sense_split=0.6), deck, VDD)
    slow = check.evaluate(kind, ideal_waves(kind, check.decks(kind)[1], flip=0.6e-9, split=0.2, sense_split=0.3),
                          check.decks(kind)[1], VDD)
    for results in ([fast, slow], [slow, fast]):
        summary = check.summary(results)
        assert summary["write_time"] == pytest.approx(0.6e-9, abs=25e-12)
        assert summary["split"] == pytest.approx(0.2, abs=0.01)
        assert summary["sense_split"] == pytest.approx(0.3, abs=0.01)


def test_late_precharge_release_is_the_margin(kind):
    deck = check.decks(kind)[0]
    waves = ideal_waves(kind, deck)
    reads = [cycle for cycle, operation in enumerate(deck.operations, 1) if operation.startswith("R")]
    start = check.cycle_start(reads[-1]) * 1e-9
    late = (waves["time"] >= start) & (waves["time"] < start + 0.5e-9)
    waves["v(sae)"][late] = VDD
    result = check.evaluate(kind, waves, deck, VDD)
    assert min(result.margins.values()) == pytest.approx((check.PRECHARGE_OFF - 0.5) * 1e-9, abs=25e-12)


def test_amplifiers_start_opposite_to_the_first_read(kind):
    for deck in check.decks(kind):
        lines = check.sense_conditions(kind, deck)
        first = check.contents(kind, check.first_read(deck))
        for (true, _), level in zip(kind.sense, first):
            assert f".ic v(xdut.{true})={{{1 - level}*vdd}}" in lines


def test_summary_without_a_measurement_fails():
    with pytest.raises(CheckError, match="write time"):
        check.summary([check.DeckResult()])


def test_missing_or_garbled_vector_fails(kind):
    deck = check.decks(kind)[0]
    waves = ideal_waves(kind, deck)
    del waves["v(sae)"]
    with pytest.raises(CheckError, match="sae"):
        check.evaluate(kind, waves, deck, VDD)
    waves = ideal_waves(kind, deck)
    waves[latch_of(kind, deck)][5] = math.nan
    with pytest.raises(CheckError, match="not a number"):
        check.evaluate(kind, waves, deck, VDD)


def test_truncated_run_fails(kind, tmp_path):
    deck = check.decks(kind)[0]
    waves = ideal_waves(kind, deck)
    keep = waves["time"] < check.stop_time(deck) * 1e-9 / 2
    write_raw(tmp_path / "short.raw", {name: wave[keep] for name, wave in waves.items()})
    with pytest.raises(CheckError, match="before its last cycle"):
        check.evaluate(kind, spice.read_raw(tmp_path / "short.raw"), deck, VDD)


def test_ports_must_match(kind):
    ports = sorted(check.expected_ports(kind))
    check.check_ports(kind, ports)
    with pytest.raises(CheckError, match="missing"):
        check.check_ports(kind, ports[1:])


def test_unknown_column_fails(tmp_path):
    with pytest.raises(CheckError, match="no column"):
        check.run_check("header", "netlist", tmp_path, VDD, "tcam_nokit_column")


def test_main_column_reads_its_word_at_key_bits_15_to_12():
    assert check.NOR.bit in encoding.FIELDS["main"]
    # 16'h8000 with mask 0 written to a main word stores a 1 in bit 15 and reads back 16'h8000
    assert check.contents(check.NOR, "1") == encoding.encode_word("main", 0x8000, 0)[15]
    cells = encoding.encode_word("main", 0x8000, 0)
    assert encoding.decode_word("main", cells) == (0x8000, 0)
    assert check.expected_read(check.NOR, "1") == dict(rdata=1, rmask=0, error=0)


def test_a_column_outside_its_bank_field_fails():
    moved = check.Kind(**{**check.NOR.__dict__, "bit": 3})
    with pytest.raises(CheckError, match="outside"):
        check.contents(moved, "1")


def test_sense_decode_agrees_with_the_encoding(kind):
    for symbol in check.SYMBOLS:
        outputs = check.expected_read(kind, symbol)
        wdata, wmask = check.SYMBOLS[symbol]
        assert (outputs["rdata"], outputs["rmask"]) == (wdata, wmask)


def test_error_flag_reads_only_for_both_main_latches_set():
    assert check.read_outputs(check.NOR, (1, 1))["error"] == 1
    for levels in ((0, 0), (0, 1), (1, 0)):
        assert check.read_outputs(check.NOR, levels)["error"] == 0
    with pytest.raises(CheckError):
        check.contents(check.NAND, check.ILLEGAL)
    with pytest.raises(CheckError):
        check.contents(check.NOR, "Z")


def test_main_error_flag_read_is_in_a_deck():
    assert any(deck.start == check.ILLEGAL and deck.operations[0] == "R" for deck in check.decks(check.NOR))


def element(gate, drain, source, width, model=check.NFET):
    return ("x", [drain, gate, source, "vss"], model, f"w={width} l=0.15")


def test_hand_estimate_is_the_write_path_elmore_delay():
    resistances = dict(access=8e3, enable=2e3, data=1e3)
    capacitances = dict(node=2e-15, bitline=20e-15)
    expected = 0.69 * (8e3 * 2e-15 + 3e3 * 22e-15)
    assert check.hand_estimate(resistances, capacitances) == pytest.approx(expected)
    with pytest.raises(CheckError, match="not positive"):
        check.hand_estimate(dict(resistances, data=0.0), capacitances)
    with pytest.raises(CheckError, match="not positive"):
        check.hand_estimate(resistances, dict(capacitances, node=math.nan))


def test_write_stack_and_access_are_found_once():
    elements = [element("we", "blv", "a3", 0.84), element("vb", "a3", "vss", 0.84),
                element("wl0_r0", "xrow0_v0", "blv", 0.42), element("we", "blvb", "a4", 0.84),
                element("v", "a4", "vss", 0.84)]
    devices = check.hand_devices(check.NAND, elements)
    assert devices == dict(access=(0.42, 0.15), enable=(0.84, 0.15), data=(0.84, 0.15))
    with pytest.raises(CheckError, match="write-enable devices on blv"):
        check.write_stack(elements[1:], "blv")
    with pytest.raises(CheckError, match="write-enable devices on blv"):
        check.write_stack(elements + [element("we", "blv", "a5", 0.84)], "blv")
    with pytest.raises(CheckError, match="data devices"):
        check.write_stack([elements[0]], "blv")
