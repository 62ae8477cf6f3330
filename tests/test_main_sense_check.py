import re
from pathlib import Path

import numpy as np
import pytest

from pipit_tcam.cells import nor_cell, nor_sense, precharge
from pipit_tcam.sim import main_sense_check as check
from pipit_tcam.sim.bench import CheckError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
STEP = 1e-12


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\S+)", path.read_text(), re.MULTILINE)


@pytest.mark.parametrize("cell", [nor_cell.build_replica(), nor_cell.build_replica_idle(), precharge.build(),
                                  precharge.build(load=True), nor_sense.build()], ids=lambda cell: cell.name)
def test_ports_follow_the_symbol(cell):
    names = list(dict.fromkeys(port.name for port in cell.ports))
    assert sorted(names) == sorted(symbol_pins(ROOT / "xschem" / f"{cell.name}.sym"))


def test_replica_rows_match_the_word_in_width():
    assert precharge.build().boundary == precharge.build(load=True).boundary
    assert nor_cell.build_replica().boundary == nor_cell.build().boundary


def test_decks_cover_every_bit_in_both_polarities():
    covered, matches, dont_care = set(), 0, 0
    for deck in check.decks():
        for key in deck.keys:
            wrong = check.mismatches(deck.word, key)
            if len(wrong) == 1:
                covered.add((wrong[0], key[wrong[0]]))
            if not wrong:
                matches += 1
                dont_care += "X" in deck.word
    assert covered == {(bit, value) for bit in range(check.BITS) for value in "01"}
    assert matches >= 3 and dont_care >= 2


def ramp(time, start, duration, high_to_low=True):
    level = np.clip((time - start) / duration, 0, 1)
    return VDD * (1 - level) if high_to_low else VDD * level


def synthetic_waves(deck, mismatch=None, replica=None, match_dip=None, late_level=None):
    """Outputs that fall `mismatch[key]` (word) or `replica[key]` seconds after the
    search-line rise crosses vdd/2, and match lines that precharge in 100 ps."""
    mismatch, replica = mismatch or {}, replica or {}
    time = np.arange(0, check.stop_time(deck) * 1e-9, STEP)
    waves = {"time": time, "v(preb)": np.zeros_like(time)}
    for name in ("ml", "mls", "ml_replica", "mls_replica"):
        waves[f"v({name})"] = np.full_like(time, VDD)
    for bit in range(check.BITS):
        for line in ("sl", "slb"):
            waves[f"v({line}_b{bit})"] = np.zeros_like(time)
    edge = check.SEARCH_EDGE * 1e-9
    for index, key in enumerate(deck.keys):
        start = check.cycle_start(index) * 1e-9
        on, off = start + check.SEARCH_ON * 1e-9, start + check.SEARCH_OFF * 1e-9
        release = start + check.PRECHARGE_ON * 1e-9
        cycle = (time >= start) & (time < start + check.PERIOD * 1e-9)
        high = (time >= start + check.PRECHARGE_OFF * 1e-9) & (time < release)
        waves["v(preb)"][cycle & high] = VDD
        for bit in range(check.BITS):
            name = f"v({check.rising_line(key, bit)})"
            window = cycle & (time < off)
            waves[name][window] = ramp(time[window], on, edge, high_to_low=False)
        half = on + edge / 2
        outputs = [("replica", replica.get(key, 300e-12))]
        if check.mismatches(deck.word, key):
            outputs.append(("", mismatch.get(key, 280e-12)))
        for row, delay in outputs:
            suffix = f"_{row}" if row else ""
            window = cycle & (time >= on)
            fall = ramp(time[window], half + delay - 20e-12, 40e-12)
            waves[f"v(mls{suffix})"][window] = np.where(time[window] < release, fall, VDD)
            line = ramp(time[window], half, 2 * delay)
            waves[f"v(ml{suffix})"][window] = np.where(time[window] < release, line,
                                                        ramp(time[window], release, 100e-12, high_to_low=False))
        if match_dip is not None and not check.mismatches(deck.word, key):
            waves["v(mls)"][cycle & (time > on + 0.5e-9) & (time < on + 0.6e-9)] = match_dip
        if late_level is not None and check.mismatches(deck.word, key):
            window = cycle & (time >= on) & (time < release)
            waves["v(mls)"][window] = late_level
    return waves


DECK = check.decks()[0]


def test_clean_deck():
    errors, notes, delays = check.evaluate(synthetic_waves(DECK), DECK, VDD)
    assert (errors, notes) == (0, [])
    assert len(delays["mismatch"]) == check.BITS
    assert len(delays["replica"]) == len(DECK.keys)
    assert max(delays["mismatch"].values()) == pytest.approx(280e-12, abs=3e-12)
    assert check.slowest(delays["precharge"], "precharge") == pytest.approx(90e-12, abs=5e-12)


def test_match_output_just_past_half_supply():
    errors, _, _ = check.evaluate(synthetic_waves(DECK, match_dip=VDD / 2 - 0.01), DECK, VDD)
    assert errors == 1
    errors, _, _ = check.evaluate(synthetic_waves(DECK, match_dip=VDD / 2 + 0.01), DECK, VDD)
    assert errors == 0


def test_mismatch_output_just_past_half_supply():
    errors, _, _ = check.evaluate(synthetic_waves(DECK, late_level=VDD / 2 + 0.01), DECK, VDD)
    assert errors == 2 * check.BITS
    errors, _, delays = check.evaluate(synthetic_waves(DECK, late_level=VDD / 2 - 0.01), DECK, VDD)
    assert errors == check.BITS


def test_replica_that_never_falls_is_an_error():
    waves = synthetic_waves(DECK)
    waves["v(mls_replica)"][:] = VDD
    errors, notes, delays = check.evaluate(waves, DECK, VDD)
    assert errors == len(DECK.keys) and not delays["replica"]
    assert all("replica" in note for note in notes)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_mismatch_and_fastest_replica_in_either_order(order):
    keys = [key for key in DECK.keys if check.mismatches(DECK.word, key)][:2]
    slow, fast = (keys[0], keys[1]) if order == 0 else (keys[1], keys[0])
    waves = synthetic_waves(DECK, mismatch={slow: 320e-12, fast: 250e-12}, replica={slow: 400e-12, fast: 340e-12})
    _, _, delays = check.evaluate(waves, DECK, VDD)
    result = check.summary(0, delays)
    assert result["mismatch"] == pytest.approx(320e-12, abs=3e-12)
    assert result["replica"] == pytest.approx(300e-12, abs=3e-12)
    assert result["replica_slowest"] == pytest.approx(400e-12, abs=3e-12)


def test_margin_just_past_one():
    delays = dict(mismatch={("a", "1"): 300e-12, ("a", "2"): 250e-12}, replica={("a", "1"): 297e-12},
                  precharge={("a", "1", "word"): 1e-10})
    assert check.summary(0, delays)["margin"] == pytest.approx(0.99)
    delays["replica"] = {("a", "1"): 303e-12, ("a", "2"): 400e-12}
    assert check.summary(0, delays)["margin"] == pytest.approx(1.01)


def test_missing_delays_and_vectors_fail():
    with pytest.raises(CheckError):
        check.summary(0, dict(mismatch={}, replica={("a", "1"): 1e-10}, precharge={("a", "1", "word"): 1e-10}))
    waves = synthetic_waves(DECK)
    del waves["v(mls_replica)"]
    with pytest.raises(CheckError):
        check.evaluate(waves, DECK, VDD)
    with pytest.raises(CheckError):
        check.evaluate({}, DECK, VDD)


def test_missing_or_garbled_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(CheckError):
        check.run_check(str(header), str(tmp_path / "absent.spice"), str(tmp_path), VDD)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt tcam_nor_cell a b\n.ends\n")
    with pytest.raises(CheckError):
        check.run_check(str(header), str(garbled), str(tmp_path), VDD)
    with pytest.raises(CheckError):
        check.port_order(".subckt tcam_nor_sense\n")


def test_ports_that_differ_are_refused():
    ports = sorted(check.expected_ports() - {"mls_replica"})
    with pytest.raises(CheckError):
        check.deck_text("header", "netlist", ports, DECK)


def test_no_initial_condition_on_the_replica():
    text = check.deck_text("header", "netlist", sorted(check.expected_ports()), DECK)
    conditions = [line for line in text.splitlines() if line.startswith(".ic")]
    assert len(conditions) == 4 * check.BITS
    assert not any("replica" in line for line in conditions)
