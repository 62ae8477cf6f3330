import numpy as np
import pytest

from pipit_tcam.sim import row_check as check
from pipit_tcam.sim.waves import crossing

VDD = 1.8
BLOCK = 6


def levels_of(events, time):
    """A 0/vdd wave with instant edges from (ns, level) events."""
    wave = np.zeros_like(time)
    for at, level in sorted(events):
        wave[time >= at * 1e-9] = level * VDD
    return wave


def synthetic(deck, block=BLOCK, delays=None, ends=None, peaks=None, outputs=None):
    """Waves of a row that behaves as the model says: P rises `delays[(cycle, column)]`
    after EVAL in every matching cycle, MLOUT follows the strobe."""
    stop = check.stop_time(deck)
    time = np.linspace(0, stop * 1e-9, 40001)
    controls = check.control_waves(deck, block)
    waves = {"time": time}
    # instant edges at the 50% points of the bench's ramps
    for name, edge in (("pchb", check.PRECHARGE_EDGE), ("eval", check.EVAL_EDGE)):
        waves[f"v({name})"] = levels_of([(at + edge / 2, level) for at, level in controls[name]], time)
    mlout = {0: [(0.0, 0)], 1: [(0.0, 0)]}
    partial = {0: [(0.0, 0)], 1: [(0.0, 0)]}
    delays = delays or {}
    for index, key in enumerate(deck.keys):
        start = check.cycle_start(index)
        expected = check.expected_outputs(deck.words, key)
        at = start + check.STROBE_ON + (check.STROBE_WIDTH if key == check.CLEAR else 0) + 0.05
        for column in (0, 1):
            mlout[column].append((at, expected[column]))
            if key != check.CLEAR and check.matches(deck.words[column], key):
                fired = start + check.EVAL_ON + check.EVAL_EDGE / 2
                partial[column] += [(fired + delays.get((index, column), 0.3), 1), (start + check.PRECHARGE_ON, 0)]
    for column in (0, 1):
        waves[f"v(mlout{column})"] = levels_of(mlout[column], time)
        waves[f"v(xdut.p{column})"] = levels_of(partial[column], time)
    for column in (0, 1):
        for side in "ab":
            for node in check.chain_nodes(block, column)[side]:
                waves[f"v(xdut.{node})"] = np.full_like(time, VDD)
    for node, level in (ends or {}).items():
        waves[f"v(xdut.{node})"] = np.full_like(time, level)
    for node, level in (peaks or {}).items():
        waves[f"v(xdut.{node})"][len(time) // 2] = level
    for column, (index, level) in (outputs or {}).items():
        start = check.cycle_start(index)
        window = (time >= (start + check.STROBE_ON + 0.1) * 1e-9) & (time < (start + check.PERIOD + 2.35) * 1e-9)
        waves[f"v(mlout{column})"][window] = level
    return waves


def finals_of(deck, block=BLOCK):
    return {net: level * VDD for net, level in check.stored_levels(block, deck.words).items()}


def test_decks_hold_every_case_the_row_needs():
    for block in (6, 8):
        width = 2 * block
        found = set()
        for deck in check.decks(block):
            for index, key in enumerate(deck.keys):
                if key == check.CLEAR:
                    continue
                for column, word in enumerate(deck.words):
                    visible = column == 0 or not check.matches(deck.words[0], key)
                    wrong = [bit for bit in range(width) if word[bit] != "X" and word[bit] != key[bit]]
                    if len(wrong) == 1 and visible:
                        found.add(("miss", column, wrong[0], word[wrong[0]]))
                    if not wrong and visible:
                        found.add(("match", column))
                        for bit in range(width):
                            if word[bit] == "X" and key[bit] == "1":
                                found.add(("x", column, bit))
                if all(check.matches(word, key) for word in deck.words):
                    found.add(("both",))
        for column in (0, 1):
            assert ("match", column) in found
            for bit in range(width):
                assert ("miss", column, bit, "0") in found and ("miss", column, bit, "1") in found
                assert ("x", column, bit) in found
        assert ("both",) in found


def test_the_starter_side_miss_follows_a_full_match_in_every_block():
    for block in (6, 8):
        deck = check.decks(block)[0]
        for column in (0, 1):
            word = deck.words[column]
            for first in (0, block):
                followed = any(
                    deck.keys[index - 1] == word and check.matches(word, deck.keys[index - 1])
                    and [bit for bit in range(2 * block) if deck.keys[index][bit] != word[bit]] == [first]
                    for index in range(1, len(deck.keys)) if deck.keys[index] != check.CLEAR)
                assert followed, (block, column, first)


def test_column_one_is_searched_only_behind_a_column_zero_miss():
    for deck in check.decks(8)[:2]:
        for key in deck.keys:
            if check.matches(deck.words[1], key) or sum(a != b for a, b in zip(deck.words[1], key)) == 1:
                assert not check.matches(deck.words[0], key) or key == deck.words[0]


def test_priority_and_clear_in_the_model():
    words = ("XX", "11")
    assert check.expected_outputs(words, "11") == (1, 0)
    assert check.expected_outputs(("00", "X1"), "11") == (0, 1)
    assert check.expected_outputs(words, check.CLEAR) == (0, 0)


def test_a_clean_row_has_no_errors():
    for deck in check.decks(BLOCK):
        result = check.evaluate(synthetic(deck), deck, BLOCK, VDD, finals_of(deck))
        assert result.errors == 0


def test_an_output_just_past_the_decision_level():
    deck = check.decks(BLOCK)[0]
    # cycle 1 expects MLOUT0 low; held just above vdd/2 over both of its samples
    high = check.evaluate(synthetic(deck, outputs={0: (1, VDD / 2 + 0.01)}), deck, BLOCK, VDD)
    low = check.evaluate(synthetic(deck, outputs={0: (1, VDD / 2 - 0.01)}), deck, BLOCK, VDD)
    assert high.errors == 2 and low.errors == 0


def test_a_disturbed_storage_node_is_an_error():
    deck = check.decks(BLOCK)[0]
    finals = finals_of(deck)
    net = next(iter(finals))
    finals[net] = VDD - finals[net]
    assert check.evaluate(synthetic(deck), deck, BLOCK, VDD, finals).errors == 1


def test_slowest_match_in_either_order():
    deck = check.decks(BLOCK)[0]
    for slow, fast in ((0, 2), (2, 0)):
        waves = synthetic(deck, delays={(slow, 0): 0.9, (fast, 0): 0.2})
        result = check.evaluate(waves, deck, BLOCK, VDD)
        slowest = max(result.match_delays)
        assert slowest[0] == pytest.approx(0.9e-9, abs=2e-12) and slowest[2] == slow


def test_a_match_that_resolves_after_the_strobe_is_an_error():
    deck = check.decks(BLOCK)[0]
    late = check.STROBE_ON - check.EVAL_ON + 0.1
    result = check.evaluate(synthetic(deck, delays={(0, 0): late}), deck, BLOCK, VDD)
    assert result.errors == 1


def test_lowest_precharge_and_highest_peak_in_either_order():
    deck = check.decks(BLOCK)[0]
    ends = check.chain_ends(BLOCK)
    for low, high in ((ends[0], ends[3]), (ends[3], ends[0])):
        result = check.evaluate(synthetic(deck, ends={low: 0.79 * VDD, high: 0.95 * VDD}), deck, BLOCK, VDD)
        lowest = min(result.precharge_levels)
        assert lowest[0] == pytest.approx(0.79) and lowest[3] == low
    nodes = check.chain_nodes(BLOCK, 0)["a"]
    for top, other in ((nodes[1], nodes[-1]), (nodes[-1], nodes[1])):
        result = check.evaluate(synthetic(deck, peaks={top: 2.05, other: 1.97}), deck, BLOCK, VDD)
        assert result.peak == pytest.approx(2.05)


def test_missing_vectors_and_levels_fail():
    deck = check.decks(BLOCK)[0]
    waves = synthetic(deck)
    del waves["v(xdut.p1)"]
    with pytest.raises(check.CheckError, match="p1"):
        check.evaluate(waves, deck, BLOCK, VDD)
    with pytest.raises(check.CheckError, match="no final level"):
        check.final_levels("final_xa0_v0 = 1.8\n", check.stored_levels(BLOCK, deck.words))
    with pytest.raises(check.CheckError, match="unreadable"):
        check.final_levels("final_xa0_v0 = high\n", check.stored_levels(BLOCK, deck.words))


def test_energy_windows_and_the_sense_of_each_current():
    deck = check.Deck("e", ("0" * 12, "1" * 12), ["0" * 12, "0" * 12, "0" * 12])
    time = np.linspace(0, check.stop_time(deck) * 1e-9, 20001)
    waves = {"time": time}
    # the supply delivers 1 mA only while precharging (i(vdd) is negative when it delivers)
    supply = np.zeros_like(time)
    for index in range(len(deck.keys)):
        start = check.cycle_start(index)
        inside = (time >= (start + check.PRECHARGE_ON) * 1e-9) & (time < (start + check.PERIOD + check.PRECHARGE_OFF) * 1e-9)
        supply[inside] = -1e-3
    waves["i(vdd)"] = supply
    for name in ["i(vpchb)", "i(veval)", "i(vstb2)", "i(vclr)"]:
        waves[name] = np.zeros_like(time)
    for bit in range(12):
        # slb delivers 10 uA for 1 ns in each cycle, sl only sinks
        line = np.zeros_like(time)
        for index in range(len(deck.keys)):
            start = check.cycle_start(index) + check.SEARCH_ON
            line[(time >= start * 1e-9) & (time < (start + 1) * 1e-9)] = -10e-6
        waves[f"i(vslb_b{bit})"] = line
        waves[f"i(vsl_b{bit})"] = -line
    energy = check.search_energy(waves, deck, 6, VDD)
    precharge = (check.PERIOD + check.PRECHARGE_OFF - check.PRECHARGE_ON) * 1e-9
    assert energy["chain_precharge"] == pytest.approx(VDD * 1e-3 * precharge, rel=0.01)
    assert energy["search_lines"] == pytest.approx(12 * VDD * 10e-6 * 1e-9, rel=0.01)
    assert energy["rest"] == pytest.approx(0, abs=1e-18)


def test_susceptance_is_read_or_fails():
    value = check.admittance_capacitance("susceptance = 6.283185e-05\n")
    assert value == pytest.approx(10e-15)
    with pytest.raises(check.CheckError):
        check.admittance_capacitance("susceptance = -1.0e-05\n")
    with pytest.raises(check.CheckError):
        check.admittance_capacitance("no such line\n")


def test_ports_must_be_the_rows():
    ports = ["wl0", "wl1", "pchb", "eval", "stb2", "clr", "mlout0", "mlout1", "vdd", "vss"]
    ports += [f"{line}_b{bit}" for bit in range(12) for line in ("sl", "slb", "blv", "blvb", "blm", "blmb")]
    assert check.circuit("h", "n", ports, 6)
    with pytest.raises(check.CheckError, match="missing"):
        check.circuit("h", "n", ports[:-1], 6)
    with pytest.raises(check.CheckError):
        check.port_order(".subckt other a b\n", "tcam_nand_row6")


def test_crossing_sense():
    time = np.linspace(0, 1, 11)
    rising = np.linspace(0, 1, 11)
    assert crossing(time, rising, 0.5, 0.0, falling=False) == pytest.approx(0.5)
    assert crossing(time, rising, 0.5, 0.0, falling=True) is None


def test_a_port_named_like_a_parameter_must_stand_early(tmp_path):
    from pipit_tcam.sim.bench import check_port_positions, parameter_names
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param MC_MM_SWITCH=0\n.param vdd=1.8\n")
    names = parameter_names(header)
    assert names == {"mc_mm_switch", "vdd"}
    late = [f"p{index}" for index in range(99)] + ["vdd"]
    check_port_positions(late[:-2] + ["vdd"], names)
    with pytest.raises(check.CheckError, match="100th"):
        check_port_positions(late, names)


def test_slowest_repeater_in_either_order():
    deck = check.decks(BLOCK)[0]
    nodes = check.chain_nodes(BLOCK, 0)["a"]
    entry, exit_ = nodes[BLOCK // 2], nodes[BLOCK // 2 + 1]
    for slow, fast in ((0, 2), (2, 0)):
        waves = synthetic(deck)
        time = waves["time"]
        for cycle, delay in ((slow, 0.12), (fast, 0.05)):
            start = check.cycle_start(cycle) + check.EVAL_ON + check.EVAL_EDGE
            for node, at in ((entry, start + 0.2), (exit_, start + 0.2 + delay)):
                wave = waves[f"v(xdut.{node})"]
                window = (time >= at * 1e-9) & (time < (check.cycle_start(cycle) + check.PRECHARGE_ON) * 1e-9)
                wave[window] = 0.0
        result = check.evaluate(waves, deck, BLOCK, VDD)
        slowest = max(result.repeater_delays)
        assert slowest[0] == pytest.approx(0.12e-9, abs=3e-12) and slowest[2] == slow


def test_the_strobe_follows_the_gate_delay_and_fits_the_cycle():
    assert check.strobe_width(0.103) == pytest.approx(3.5 * 0.103)
    assert check.strobe_width(0.103) > check.strobe_width(0.070) > check.strobe_width(0.052)
    with pytest.raises(check.CheckError, match="does not fit"):
        check.strobe_width(0.15)
    with pytest.raises(check.CheckError):
        check.strobe_width(0.0)
    deck = check.decks(BLOCK)[2]
    waves = check.control_waves(deck, BLOCK, check.strobe_width(0.103))
    rise, fall = waves["stb2"][0][0], waves["stb2"][1][0]
    start = check.cycle_start(0)
    assert fall - rise == pytest.approx(0.3605)
    assert fall - start < check.EVAL_OFF < check.PRECHARGE_ON


def test_the_gate_delay_is_read_or_fails():
    from pipit_tcam.sim.bench import printed_value
    assert printed_value("fo4_ns = 1.032705e-01\n", "fo4_ns") == pytest.approx(0.1032705)
    with pytest.raises(check.CheckError):
        printed_value("fo4_ns = nan(ind)\n", "fo4_ns")
    with pytest.raises(check.CheckError):
        printed_value("nothing here\n", "fo4_ns")
