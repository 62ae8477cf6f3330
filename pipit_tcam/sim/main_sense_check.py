"""Sense check of the extracted tcam_nor_sense: one main-bank word and the replica row.

Each deck presets the word's latches, then precharges and searches once a cycle.  The
word's MLS must stay high through the evaluation of a match and fall for a one-bit
mismatch, and the replica's MLS must fall in every search.  The replica must sense no
sooner than the slowest one-bit mismatch of the word.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..model.encoding import nor_encode
from . import spice
from .bench import CheckError, command, extracted_netlist, initial_condition
from .waves import crossing, step_wave

CELL = "tcam_nor_sense"
BITS = 4
LINES = ("sl", "slb", "blx", "blxb", "bly", "blyb")

# cycle events, ns from the start of a cycle
PERIOD = 4.0
PRECHARGE_OFF, SEARCH_ON, SAMPLE, SEARCH_OFF, PRECHARGE_ON = 1.0, 1.2, 2.9, 3.0, 3.2
SETTLE = 0.8

# the main bank's search-line drivers each load a few rows of the bank, and its clock
# driver every row's precharge gate, so their edges are those of a modest buffer
SEARCH_EDGE = 0.1
PRECHARGE_EDGE = 0.1

# MLS drives one latch input of the bank enable, the replica's MLS the strobe's inverter
SENSE_LOAD = "5f"


@dataclass(frozen=True)
class Deck:
    name: str
    word: str
    keys: tuple


def flipped(word, bit):
    return "".join(("1" if value == "0" else "0") if index == bit else value for index, value in enumerate(word))


def decks():
    """Words are written bit 0 first.  The first two decks mismatch every bit position with
    each polarity (a stored 0 searched with 1, a stored 1 searched with 0)."""
    found = []
    for name, word in (("a", "0110"), ("b", "1001")):
        found.append(Deck(name, word, (word,) + tuple(flipped(word, bit) for bit in range(BITS))))
    found.append(Deck("dont_care", "X10X", ("0100", "1101", "0101", "1100", "1000")))
    return found


def stored(word):
    return [nor_encode(0, 1) if bit == "X" else nor_encode(int(bit), 0) for bit in word]


def mismatches(word, key):
    """Bit positions at which a stack of the word conducts for the key."""
    wrong = []
    for bit, (x, y) in enumerate(stored(word)):
        search = int(key[bit])
        if (search and x) or (not search and y):
            wrong.append(bit)
    return wrong


def rising_line(key, bit):
    return f"sl_b{bit}" if key[bit] == "1" else f"slb_b{bit}"


def cycle_start(index):
    return index * PERIOD


def stop_time(deck):
    return cycle_start(len(deck.keys) - 1) + PRECHARGE_ON + SETTLE


def port_order(netlist_text):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == CELL:
            return [word.lower() for word in words[2:]]
    raise CheckError(f"no .subckt {CELL} line")


def expected_ports():
    ports = {"vdd", "vss", "preb", "wl", "ml", "mls", "wl_replica", "ml_replica", "mls_replica"}
    return ports | {f"{line}_b{bit}" for bit in range(BITS) for line in LINES}


def control_waves(deck):
    precharge = []
    search = {f"{line}_b{bit}": [] for bit in range(BITS) for line in ("sl", "slb")}
    for index, key in enumerate(deck.keys):
        start = cycle_start(index)
        precharge += [(start + PRECHARGE_OFF, 1), (start + PRECHARGE_ON, 0)]
        for bit in range(BITS):
            search[rising_line(key, bit)] += [(start + SEARCH_ON, 1), (start + SEARCH_OFF, 0)]
    return precharge, search


def storage_conditions(word):
    lines = []
    for bit, (x, y) in enumerate(stored(word)):
        for net, level in (("x", x), ("xb", 1 - x), ("y", y), ("yb", 1 - y)):
            lines.append(initial_condition(f"xdut.xw{bit}_{net}", f"{level}*vdd"))
    return lines


def deck_text(header, netlist, ports, deck):
    if set(ports) != expected_ports():
        missing, extra = sorted(expected_ports() - set(ports)), sorted(set(ports) - expected_ports())
        raise CheckError(f"{CELL} ports differ from the bench's: missing {missing}, unexpected {extra}")
    precharge, search = control_waves(deck)
    lines = [f"* sense check of {CELL}, deck {deck.name}", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vss vss 0 0", f"xdut {' '.join(ports)} {CELL}",
             "vwl wl 0 0", "vwl_replica wl_replica 0 0",
             f"cmls mls 0 {SENSE_LOAD}", f"cmls_replica mls_replica 0 {SENSE_LOAD}",
             f"vpreb preb 0 {step_wave(precharge, PRECHARGE_EDGE)}"]
    for bit in range(BITS):
        for line in ("blx", "blxb", "bly", "blyb"):
            lines.append(f"v{line}_b{bit} {line}_b{bit} 0 {{vdd}}")
    for name, events in search.items():
        lines.append(f"v{name} {name} 0 {step_wave(events, SEARCH_EDGE)}")
    lines += storage_conditions(deck.word)
    vectors = ["v(preb)", "v(ml)", "v(mls)", "v(ml_replica)", "v(mls_replica)"] + [f"v({name})" for name in search]
    lines += [".control", f"tran 2p {stop_time(deck):.4f}n", f"write {deck.name}.raw {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vector(waves, name):
    wave = waves.get(f"v({name})")
    if wave is None:
        raise CheckError(f"the transient holds no v({name})")
    return np.asarray(wave, dtype=float)


def window(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise CheckError(f"no time point between {start * 1e9:.3f} ns and {end * 1e9:.3f} ns")
    return wave[inside]


def sense_delay(time, line, output, start, end, vdd):
    """Search-line rise to sense-output fall, both at vdd/2, or None when either is missing."""
    rise = crossing(time, line, vdd / 2, start, falling=False)
    fall = crossing(time, output, vdd / 2, start)
    if rise is None or fall is None or fall > end or fall < rise:
        return None
    return fall - rise


def evaluate(waves, deck, vdd):
    """Errors, with a line for each, and the delays of the deck in seconds."""
    time = waves.get("time")
    if time is None:
        raise CheckError("the transient holds no time vector")
    time = np.abs(np.asarray(time, dtype=float))
    preb = vector(waves, "preb")
    outputs = {"word": vector(waves, "mls"), "replica": vector(waves, "mls_replica")}
    lines = {"word": vector(waves, "ml"), "replica": vector(waves, "ml_replica")}
    errors, notes = 0, []
    delays = dict(mismatch={}, replica={}, precharge={})
    for index, key in enumerate(deck.keys):
        start = cycle_start(index) * 1e-9
        search_on = start + SEARCH_ON * 1e-9
        end = start + SEARCH_OFF * 1e-9
        wrong = mismatches(deck.word, key)
        word_sense = outputs["word"]
        evaluation = window(time, word_sense, search_on, end)
        at_sample = float(np.interp(start + SAMPLE * 1e-9, time, word_sense))
        if not wrong:
            lowest = float(evaluation.min())
            if lowest <= vdd / 2:
                errors += 1
                notes.append(f"deck {deck.name} key {key}: MLS fell to {lowest:.3f} V on a match")
        elif at_sample >= vdd / 2:
            errors += 1
            notes.append(f"deck {deck.name} key {key}: MLS at {at_sample:.3f} V after a mismatch")
        if len(wrong) == 1:
            bit = wrong[0]
            line = vector(waves, rising_line(key, bit))
            delay = sense_delay(time, line, word_sense, search_on - SEARCH_EDGE * 1e-9, end, vdd)
            if delay is None:
                errors += 1
                notes.append(f"deck {deck.name} key {key}: no MLS fall after the mismatch at bit {bit}")
            else:
                delays["mismatch"][(deck.name, key)] = delay

        line = vector(waves, rising_line(key, 0))
        delay = sense_delay(time, line, outputs["replica"], search_on - SEARCH_EDGE * 1e-9, end, vdd)
        if delay is None:
            errors += 1
            notes.append(f"deck {deck.name} key {key}: the replica's MLS did not fall")
        else:
            delays["replica"][(deck.name, key)] = delay

        # precharge after the search, of each match line that was pulled down
        release = crossing(time, preb, vdd / 2, start + PRECHARGE_ON * 1e-9 - PRECHARGE_EDGE * 1e-9)
        for row, match_line in lines.items():
            low = float(window(time, match_line, search_on, end).min())
            if low > vdd / 2:
                continue
            if release is None:
                raise CheckError(f"deck {deck.name}: PREB did not fall after key {key}")
            charged = crossing(time, match_line, 0.9 * vdd, release, falling=False)
            if charged is None:
                errors += 1
                notes.append(f"deck {deck.name} key {key}: the {row} match line did not precharge to 90%")
            else:
                delays["precharge"][(deck.name, key, row)] = charged - release
    return errors, notes, delays


def slowest(delays, what):
    if not delays:
        raise CheckError(f"no {what} delay was measured")
    return max(delays.values())


def fastest(delays, what):
    if not delays:
        raise CheckError(f"no {what} delay was measured")
    return min(delays.values())


def summary(errors, delays):
    """The printed figures; the replica is compared at its fastest sense against the
    word's slowest one-bit mismatch."""
    mismatch = slowest(delays["mismatch"], "one-bit mismatch")
    replica = fastest(delays["replica"], "replica")
    if mismatch <= 0:
        raise CheckError(f"a one-bit mismatch sense delay of {mismatch * 1e9:.4f} ns is not a delay")
    return dict(errors=errors, precharge=slowest(delays["precharge"], "precharge"), mismatch=mismatch,
                replica=replica, replica_slowest=slowest(delays["replica"], "replica"), margin=replica / mismatch)


def run_check(header, netlist, folder, vdd):
    netlist_text = extracted_netlist(header, netlist, CELL)
    ports = port_order(netlist_text)
    folder = Path(folder)
    errors, notes = 0, []
    delays = dict(mismatch={}, replica={}, precharge={})
    for deck in decks():
        spice.run(deck_text(header, netlist, ports, deck), folder, deck.name)
        waves = spice.read_raw(folder / f"{deck.name}.raw")
        deck_errors, deck_notes, deck_delays = evaluate(waves, deck, vdd)
        errors += deck_errors
        notes += deck_notes
        for kind, values in deck_delays.items():
            delays[kind].update(values)
    result = summary(errors, delays)
    result.update(notes=notes, delays=delays)
    return result


def report(result):
    for note in result["notes"]:
        print(f"* {note}")
    for (deck, key), delay in sorted(result["delays"]["mismatch"].items()):
        print(f"* deck {deck} key {key}: one-bit mismatch sensed in {delay * 1e9:.4f} ns")
    print(f"* slowest replica sense {result['replica_slowest'] * 1e9:.4f} ns")
    print(f"sense_errors = {result['errors']}")
    print(f"precharge_ns = {result['precharge'] * 1e9:.4f}")
    print(f"sense_mismatch_ns = {result['mismatch'] * 1e9:.4f}")
    print(f"sense_replica_ns = {result['replica'] * 1e9:.4f}")
    print(f"replica_margin = {result['margin']:.4f}")


def main(argv=None):
    return command("benches/main_sense.py", "sense check", run_check, report, argv)
