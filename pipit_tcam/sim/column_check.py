"""Write-and-read check of the extracted bit columns tcam_nand_column and tcam_nor_column.

Each deck takes one word of the column through a fixed series of writes and reads, with
every other word of the column preset to known contents.  A write must leave every known
latch at its rail, and a read must return the bank's decode of the word on RDATA and
RMASK (and ERROR on the main bank), holding it through the next cycle.  The write time is
taken from the word line's rise to the crossing of the flipped latch's nodes, and the
bitline split at the rise of SAE.
"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..model import encoding
from . import spice
from .bench import (CheckError, command, corner_option, extracted_netlist, initial_condition, ramp_switches,
                    ramped_capacitance, report_hand, switching_resistance, vector)
from .row_check import port_order
from .sl_driver_check import held_off_copy
from .strobe_check import NFET, flat_elements, stage_devices
from .waves import crossing, step_wave

# cycle events, ns from the start of a cycle; the word line is high for the 3 ns phase.
# RD rises at the clock edge, so that SAE drops and the sense nodes charge with the
# bitlines while the precharge is still on; the phase follows the precharge release
PERIOD = 5.5
DATA, READ_ON, PRECHARGE_OFF, PHASE_ON, PHASE_OFF, PRECHARGE_ON, SAMPLE = 0.0, 0.0, 1.5, 1.5, 4.5, 5.0, 5.4
EDGE = 0.1

# a latch node or an output must lie within this share of vdd of its rail at a sample
MARGIN = 0.1

# the sense outputs each drive one input of the read-data register
OUTPUT_LOAD = "5f"

# decks run two at a time, each ngspice on one thread
WORKERS = 2

SYMBOLS = {"0": (0, 0), "1": (1, 0), "X": (0, 1)}


@dataclass(frozen=True)
class Kind:
    cell: str
    bank: str
    bit: int
    words: tuple
    targets: tuple
    latches: tuple
    bitlines: tuple
    outputs: tuple
    inputs: tuple
    tied: tuple
    # ports left on nets of their own, such as the chain ends of the pairs
    loose: tuple
    # the rest of the bank row on each word line, as a capacitance per word line
    row_load: str
    # the write of the hand check: deck, cycle, falling storage node, its latch partner and bitline
    hand: tuple
    # sense-amplifier nodes on the true and complement bitline of each pair
    sense: tuple
    # the rest of the bank's bitline cells on SAE
    sense_load: str

    def instance(self, word):
        row, column = word
        return f"xrow{row}" if self.bank != "main" else f"xrow{column}"

    def word_line(self, word):
        row, column = word
        return f"wl{column}_r{row}" if self.bank != "main" else f"wl_r{column}"

    def nodes(self, word):
        """True and complement node of each latch of the word, in the extracted netlist."""
        row, column = word
        suffix = str(column) if self.bank != "main" else ""
        return [(f"{self.instance(word)}_{true}{suffix}", f"{self.instance(word)}_{bar}{suffix}")
                for true, bar in self.latches]


NAND = Kind(
    cell="tcam_nand_column", bank="extra", bit=0,
    words=tuple((row, column) for row in range(4) for column in range(2)),
    targets=((0, 0), (0, 1), (3, 0), (3, 1)),
    latches=(("v", "vb"), ("m", "mb")),
    bitlines=(("blv", "blvb"), ("blm", "blmb")),
    outputs=("rdata", "rmask"),
    inputs=("a0", "a1", "a2", "sel", "phase", "rd", "we", "blpb", "wdata", "wmask"),
    tied=("sl", "slb") + tuple(f"pchb_r{row}" for row in range(6)),
    loose=tuple(f"{end}_r{row}" for row in range(6) for end in ("ml0l", "ml0r", "ml1l", "ml1r")),
    # the other 15 pairs of the extra-bank row, each 2.6 fF of extracted wiring and four
    # access gates of 0.42 um
    row_load="85f",
    hand=("r0c0", 1, "xrow0_v0", "xrow0_vb0", "blv"),
    sense=(("xbitline_sv", "xbitline_svb"), ("xbitline_sm", "xbitline_smb")),
    # 15 more bitline cells of the extra bank, each eight 0.84 um gates and its strip
    sense_load="195f",
)

NOR = Kind(
    cell="tcam_nor_column", bank="main", bit=15,
    words=((0, 0), (0, 1)),
    targets=((0, 0), (0, 1)),
    latches=(("x", "xb"), ("y", "yb")),
    bitlines=(("blx", "blxb"), ("bly", "blyb")),
    outputs=("rdata", "rmask", "error"),
    inputs=("a0", "a1", "a2", "sel", "phase", "rd", "we", "blpb", "wdata", "wmask"),
    tied=("sl", "slb"),
    loose=tuple(f"ml_r{row}" for row in range(4)),
    # the other three cells of the main-bank row, each 2.9 fF of wiring and four access gates
    row_load="18f",
    hand=("r0c0", 1, "xrow0_y", "xrow0_yb", "bly"),
    sense=(("xbitline_sx", "xbitline_sxb"), ("xbitline_sy", "xbitline_syb")),
    # the other three bitline cells of the main bank
    sense_load="40f",
)

KINDS = {kind.cell: kind for kind in (NAND, NOR)}

# X = Y = 1 is no ternary value, but a main-bank latch pair can power up in it
ILLEGAL = "E"


def contents(kind, symbol):
    """Latch levels (true nodes, in the kind's latch order) that the bank's write of
    `symbol` at the column's key bit leaves, or that the illegal main-bank state holds."""
    if symbol == ILLEGAL:
        if kind.bank != "main":
            raise CheckError(f"{kind.cell} has no state {ILLEGAL}")
        return (1, 1)
    if symbol not in SYMBOLS:
        raise CheckError(f"no ternary symbol {symbol!r}")
    if kind.bit not in encoding.FIELDS[kind.bank]:
        raise CheckError(f"key bit {kind.bit} lies outside the {kind.bank} bank's field")
    wdata, wmask = SYMBOLS[symbol]
    cells = encoding.encode_word(kind.bank, wdata << kind.bit, wmask << kind.bit)
    return cells[kind.bit]


def read_outputs(kind, levels):
    """RDATA, RMASK and for the main bank ERROR, as the sense amplifiers decode the latches."""
    if kind.bank == "main":
        x, y = levels
        return dict(rdata=y, rmask=int(not x and not y), error=int(x and y))
    value, mask = levels
    return dict(rdata=value, rmask=mask)


def expected_read(kind, symbol):
    """The outputs of a read of `symbol`.  For a ternary symbol they are the key-aligned
    word's bits from the encoding, which must agree with the sense decode."""
    outputs = read_outputs(kind, contents(kind, symbol))
    if symbol == ILLEGAL:
        return outputs
    rest = encoding.encode_word(kind.bank, 0, 0)
    rest[kind.bit] = contents(kind, symbol)
    rdata, rmask = encoding.decode_word(kind.bank, rest)
    word = dict(rdata=(rdata >> kind.bit) & 1, rmask=(rmask >> kind.bit) & 1)
    if any(outputs[name] != word[name] for name in word):
        raise CheckError(f"the sense decode of {symbol} differs from the {kind.bank} bank's encoding")
    return outputs


@dataclass(frozen=True)
class Deck:
    name: str
    target: tuple
    start: str
    operations: str
    background: dict
    # the word that "Ro" reads
    other: tuple = None

    def word(self, operation):
        return self.other if operation == "Ro" else self.target


def decks(kind):
    """Every target word runs write 0, 1 and X, each from the opposite contents, with a
    read after every write, a read of the other word of its row or bank between, and two
    reads in a row.  The main bank's second word starts in X = Y = 1 and is read first,
    for the error flag."""
    found = []
    for index, target in enumerate(kind.targets):
        others = [word for word in kind.words if word != target]
        background = {word: "0X1"[(2 * word[0] + word[1] + index) % 3] for word in others}
        start, operations = "1", "W0 R Ro W1 R R WX R W1 R"
        if kind.bank == "main":
            operations = "W0 R Ro W1 R R WX R W0 R"
            if target == (0, 1):
                start, operations = ILLEGAL, "R " + operations
        other = (target[0], 1 - target[1])
        found.append(Deck(f"r{target[0]}c{target[1]}", target, start, tuple(operations.split()), background,
                          other))
    return found


def cycle_start(index):
    """Cycle 0 is idle, so that the column settles from its initial conditions."""
    return index * PERIOD


def stop_time(deck):
    return cycle_start(len(deck.operations) + 1)


def states(deck):
    """Contents of the target word at the end of each cycle, the idle cycle first."""
    current = deck.start
    found = [current]
    for operation in deck.operations:
        if operation.startswith("W"):
            current = operation[1:]
        elif operation not in ("R", "Ro"):
            raise CheckError(f"no operation {operation!r}")
        found.append(current)
    return found


def address_levels(kind, word):
    row, column = word
    return dict(a0=row & 1, a1=(row >> 1) & 1, a2=column)


def input_waves(kind, deck):
    """Events (ns, level) of every input of the deck."""
    events = {name: [] for name in kind.inputs}
    for name, level in address_levels(kind, deck.target).items():
        events[name].append((PRECHARGE_OFF, level))
    events["sel"].append((PRECHARGE_OFF, 1))
    for index, operation in enumerate(deck.operations, start=1):
        start = cycle_start(index)
        for name, level in address_levels(kind, deck.word(operation)).items():
            events[name].append((start + DATA, level))
        events["blpb"] += [(start + PRECHARGE_OFF, 1), (start + PRECHARGE_ON, 0)]
        events["phase"] += [(start + PHASE_ON, 1), (start + PHASE_OFF, 0)]
        if operation.startswith("W"):
            events["we"] += [(start + PHASE_ON, 1), (start + PHASE_OFF, 0)]
        else:
            events["rd"] += [(start + READ_ON, 1), (start + PHASE_OFF, 0)]
        if operation.startswith("W"):
            wdata, wmask = SYMBOLS[operation[1:]]
            events["wdata"].append((start + DATA, wdata))
            events["wmask"].append((start + DATA, wmask))
    return events


def latch_conditions(kind, word, symbol):
    lines = []
    for (true, bar), level in zip(kind.nodes(word), contents(kind, symbol)):
        lines.append(initial_condition(f"xdut.{true}", f"{level}*vdd"))
        lines.append(initial_condition(f"xdut.{bar}", f"{1 - level}*vdd"))
    return lines


def first_read(deck):
    """Contents that the deck's first read returns."""
    contents_at = states(deck)
    for cycle, operation in enumerate(deck.operations, start=1):
        if operation == "Ro":
            return deck.background[deck.other]
        if operation == "R":
            return contents_at[cycle]
    raise CheckError(f"deck {deck.name} holds no read")


def sense_conditions(kind, deck):
    """The sense amplifiers start holding the opposite of the first read, its worst case."""
    lines = []
    for (true, bar), level in zip(kind.sense, contents(kind, first_read(deck))):
        lines.append(initial_condition(f"xdut.{true}", f"{1 - level}*vdd"))
        lines.append(initial_condition(f"xdut.{bar}", f"{level}*vdd"))
    return lines


def expected_ports(kind):
    ports = {"vdd", "vss", "sae", *kind.inputs, *kind.outputs, *kind.tied, *kind.loose}
    ports |= {line for pair in kind.bitlines for line in pair}
    ports |= {kind.word_line(word) for word in kind.words}
    return ports


def check_ports(kind, ports):
    if set(ports) != expected_ports(kind):
        missing, extra = sorted(expected_ports(kind) - set(ports)), sorted(set(ports) - expected_ports(kind))
        raise CheckError(f"{kind.cell} ports differ from the bench's: missing {missing}, unexpected {extra}")


def saved_vectors(kind):
    names = ["sae", *kind.inputs, *kind.outputs]
    names += [line for pair in kind.bitlines for line in pair]
    names += [kind.word_line(word) for word in kind.words]
    vectors = [f"v({name})" for name in names]
    for word in kind.words:
        vectors += [f"v(xdut.{node})" for pair in kind.nodes(word) for node in pair]
    vectors += [f"v(xdut.{node})" for pair in kind.sense for node in pair]
    return vectors


def deck_text(kind, header, netlist, ports, deck):
    check_ports(kind, ports)
    lines = [f"* write and read check of {kind.cell}, deck {deck.name}", f".include {header}",
             f".include {netlist}", "vdd vdd 0 {vdd}", "vss vss 0 0", f"xdut {' '.join(ports)} {kind.cell}"]
    for name, events in input_waves(kind, deck).items():
        lines.append(f"v{name} {name} 0 {step_wave(events, EDGE)}")
    for name in kind.tied:
        lines.append(f"v{name} {name} 0 0")
    for name in kind.outputs:
        lines.append(f"c{name} {name} 0 {OUTPUT_LOAD}")
    for word in kind.words:
        lines.append(f"c{kind.word_line(word)} {kind.word_line(word)} 0 {kind.row_load}")
    lines.append(f"csae sae 0 {kind.sense_load}")
    lines += latch_conditions(kind, deck.target, deck.start)
    for word, symbol in deck.background.items():
        lines += latch_conditions(kind, word, symbol)
    lines += sense_conditions(kind, deck)
    lines += [".control", f"tran 20p {stop_time(deck):.4f}n",
              f"write {deck.name}.raw {' '.join(saved_vectors(kind))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def at(time, wave, when):
    return float(np.interp(when, time, wave))


def off_rail(level, expected, vdd):
    return abs(level - expected * vdd) > MARGIN * vdd


@dataclass
class DeckResult:
    write_errors: int = 0
    read_errors: int = 0
    notes: list = None
    write_times: dict = None
    splits: dict = None
    sense_times: dict = None
    word_lines: dict = None
    margins: dict = None
    sense_splits: dict = None

    def __post_init__(self):
        self.word_lines = {} if self.word_lines is None else self.word_lines
        self.margins = {} if self.margins is None else self.margins
        self.sense_splits = {} if self.sense_splits is None else self.sense_splits
        self.notes = [] if self.notes is None else self.notes
        self.write_times = {} if self.write_times is None else self.write_times
        self.splits = {} if self.splits is None else self.splits
        self.sense_times = {} if self.sense_times is None else self.sense_times


def check_latches(kind, deck, waves, time, cycle, target_state, vdd, result):
    when = cycle_start(cycle) * 1e-9 + SAMPLE * 1e-9
    known = dict(deck.background)
    known[deck.target] = target_state
    for word, symbol in known.items():
        for (true, bar), level in zip(kind.nodes(word), contents(kind, symbol)):
            for node, expected in ((true, level), (bar, 1 - level)):
                value = at(time, vector(waves, f"v(xdut.{node})"), when)
                if off_rail(value, expected, vdd):
                    result.write_errors += 1
                    result.notes.append(f"deck {deck.name} cycle {cycle}: {node} at {value:.3f} V, "
                                        f"expected {expected * vdd:.2f} V")


def write_time(kind, deck, waves, time, cycle, before, after, vdd, result):
    """Word-line rise at vdd/2 to the crossing of each latch that the write flips."""
    start = cycle_start(cycle) * 1e-9
    line = vector(waves, f"v({kind.word_line(deck.target)})")
    rise = crossing(time, line, vdd / 2, start, falling=False)
    if rise is None or rise > start + PHASE_OFF * 1e-9:
        result.write_errors += 1
        result.notes.append(f"deck {deck.name} cycle {cycle}: the word line did not rise")
        return
    for (true, bar), old, new in zip(kind.nodes(deck.target), contents(kind, before), contents(kind, after)):
        if old == new:
            continue
        difference = vector(waves, f"v(xdut.{true})") - vector(waves, f"v(xdut.{bar})")
        flipped = crossing(time, difference if old else -difference, 0.0, start)
        if flipped is None or flipped > start + PHASE_OFF * 1e-9:
            result.write_errors += 1
            result.notes.append(f"deck {deck.name} cycle {cycle}: {true} did not flip in the word-line pulse")
            continue
        result.write_times[(deck.name, cycle, true)] = max(flipped - rise, 0.0)


def check_read(kind, deck, waves, time, cycle, symbol, vdd, result):
    """Outputs at the end of the read cycle and again at the end of the next one if that
    is a write; the split of each bitline pair and of each amplifier's nodes when SAE rises
    through vdd/2; and how long SAE has been low when the precharge is released."""
    start = cycle_start(cycle) * 1e-9
    operation = deck.operations[cycle - 1]
    expected = expected_read(kind, symbol)
    samples = [cycle_start(cycle) + SAMPLE]
    if cycle < len(deck.operations) and deck.operations[cycle].startswith("W"):
        samples.append(cycle_start(cycle + 1) + SAMPLE)
    for name, level in expected.items():
        wave = vector(waves, f"v({name})")
        for when in samples:
            value = at(time, wave, when * 1e-9)
            if off_rail(value, level, vdd):
                result.read_errors += 1
                result.notes.append(f"deck {deck.name} cycle {cycle}: {name} at {value:.3f} V at "
                                    f"{when:.1f} ns, expected {level * vdd:.2f} V for {symbol}")
    enable = vector(waves, "v(sae)")
    line = vector(waves, f"v({kind.word_line(deck.word(operation))})")
    strobe = crossing(time, line, vdd / 2, start, falling=False)
    released = crossing(time, vector(waves, "v(blpb)"), vdd / 2, start, falling=False)

    # SAE still holds the last read until RD resets it
    reset = crossing(time, enable, vdd / 2, start)
    if reset is None or reset > start + PHASE_OFF * 1e-9:
        reset = start
    phase = (time >= reset) & (time <= start + PHASE_OFF * 1e-9)
    lowest = time[phase][np.argmin(enable[phase])] if phase.any() else reset
    fired = crossing(time, enable, vdd / 2, lowest, falling=False)
    if strobe is None or fired is None or released is None or fired > start + PHASE_OFF * 1e-9:
        result.read_errors += 1
        result.notes.append(f"deck {deck.name} cycle {cycle}: the word line, BLPB or SAE did not rise "
                            f"in the read phase")
        return
    result.sense_times[(deck.name, cycle)] = fired - strobe
    result.margins[(deck.name, cycle)] = released - reset
    for true, bar in kind.bitlines:
        split = at(time, vector(waves, f"v({true})"), fired) - at(time, vector(waves, f"v({bar})"), fired)
        result.splits[(deck.name, cycle, true)] = abs(split)
    for true, bar in kind.sense:
        split = (at(time, vector(waves, f"v(xdut.{true})"), fired)
                 - at(time, vector(waves, f"v(xdut.{bar})"), fired))
        result.sense_splits[(deck.name, cycle, true)] = abs(split)


def evaluate(kind, waves, deck, vdd):
    time = waves.get("time")
    if time is None:
        raise CheckError("the transient holds no time vector")
    time = np.abs(np.asarray(time, dtype=float))
    if time[-1] < stop_time(deck) * 1e-9 * 0.999:
        raise CheckError(f"deck {deck.name} ends at {time[-1] * 1e9:.2f} ns, before its last cycle")
    result = DeckResult()
    contents_at = states(deck)
    check_latches(kind, deck, waves, time, 0, contents_at[0], vdd, result)
    phase = vector(waves, "v(phase)")
    for cycle, operation in enumerate(deck.operations, start=1):
        check_latches(kind, deck, waves, time, cycle, contents_at[cycle], vdd, result)
        start = cycle_start(cycle) * 1e-9
        line = vector(waves, f"v({kind.word_line(deck.word(operation))})")
        rise = crossing(time, phase, vdd / 2, start, falling=False)
        full = crossing(time, line, 0.9 * vdd, start, falling=False)
        if rise is not None and full is not None and full < start + PHASE_OFF * 1e-9:
            result.word_lines[(deck.name, cycle)] = full - rise
        if operation.startswith("W"):
            write_time(kind, deck, waves, time, cycle, contents_at[cycle - 1], contents_at[cycle], vdd, result)
        elif operation == "Ro":
            check_read(kind, deck, waves, time, cycle, deck.background[deck.other], vdd, result)
        else:
            check_read(kind, deck, waves, time, cycle, contents_at[cycle], vdd, result)
    return result


def slowest(values, what):
    if not values:
        raise CheckError(f"no {what} was measured")
    return max(values.values())


def least(values, what):
    if not values:
        raise CheckError(f"no {what} was measured")
    return min(values.values())


def summary(results):
    combined = DeckResult()
    for result in results:
        combined.write_errors += result.write_errors
        combined.read_errors += result.read_errors
        combined.notes += result.notes
        combined.write_times.update(result.write_times)
        combined.splits.update(result.splits)
        combined.sense_times.update(result.sense_times)
        combined.word_lines.update(result.word_lines)
        combined.margins.update(result.margins)
        combined.sense_splits.update(result.sense_splits)
    return dict(write_errors=combined.write_errors, read_errors=combined.read_errors, notes=combined.notes,
                write_time=slowest(combined.write_times, "write time"),
                split=least(combined.splits, "bitline split"),
                sense_time=slowest(combined.sense_times, "sense-enable delay"),
                word_line=slowest(combined.word_lines, "word-line rise"),
                margin=least(combined.margins, "sense-enable reset margin"),
                sense_split=least(combined.sense_splits, "sense-node split"),
                write_times=combined.write_times, splits=combined.splits)


def write_stack(elements, line):
    """(W, L) of the WE device on `line` and of the data device under it."""
    found = [(nets, rest) for _, nets, model, rest in elements
             if model == NFET and len(nets) == 4 and nets[1] == "we" and line in (nets[0], nets[2])]
    if len(found) != 1:
        raise CheckError(f"{len(found)} write-enable devices on {line}, not one")
    nets, _ = found[0]
    middle = nets[2] if nets[0] == line else nets[0]
    enable = stage_devices(elements, "n", "we", (line, middle))
    data = [nets for _, nets, model, _ in elements if model == NFET and len(nets) == 4
            and {nets[0], nets[2]} == {middle, "vss"}]
    if len(data) != 1:
        raise CheckError(f"{len(data)} data devices under the write stack of {line}, not one")
    return enable, stage_devices(elements, "n", data[0][1], (middle, "vss"))


def single(devices, what):
    if len(devices) != 1:
        raise CheckError(f"{len(devices)} {what} devices, not one")
    return devices[0]


def hand_devices(kind, elements):
    _, _, node, _, line = kind.hand
    word_line = kind.word_line(kind.targets[0])
    enable, data = write_stack(elements, line)
    return dict(access=single(stage_devices(elements, "n", word_line, (node, line)), "access"),
                enable=single(enable, "write-enable"), data=single(data, "write-data"))


def capacitance_deck(kind, header, ports, elements):
    """The bitline with the column idle and its precharge off, and the storage node with
    its own latch and access devices held off, both on one flat copy of the column."""
    _, _, node, partner, line = kind.hand
    idle = {name: "0" for name in kind.inputs}
    idle["blpb"] = "{vdd}"
    lines = [f"* bitline and storage-node capacitance of {kind.cell}", f".include {header}",
             "vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += [f"v{name} {name} 0 {level}" for name, level in idle.items()]
    lines += [f"v{name} {name} 0 0" for name in kind.tied]
    held = f"{kind.cell}_held"
    lines += held_off_copy(ports, elements, node, {partner, kind.word_line(kind.targets[0])}, held)
    renamed = [f"{port}_copy" if port not in ("vdd", "vss", *idle, *kind.tied) else port for port in ports]
    lines.append(f"xcopy {' '.join(renamed)} {held}")
    lines += [initial_condition(f"xcopy.{partner}", "0")]
    nodes = [f"{line}_copy", f"xcopy.{node}"]
    switches, control = ramp_switches(nodes, "2p")
    lines += switches + [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def hand_estimate(resistances, capacitances):
    """Elmore delay of the write path, seconds: the storage node through the access device,
    the bitline and the write stack to ground, with the word line and WE taken as one step."""
    for value in list(resistances.values()) + list(capacitances.values()):
        if not np.isfinite(value) or value <= 0:
            raise CheckError(f"a hand-estimate input of {value} is not positive")
    stack = resistances["enable"] + resistances["data"]
    return 0.69 * (resistances["access"] * capacitances["node"]
                   + stack * (capacitances["node"] + capacitances["bitline"]))


def hand_check(kind, header, netlist_text, ports, folder, vdd):
    _, elements = flat_elements(netlist_text, kind.cell)
    devices = hand_devices(kind, elements)
    deck, nodes = capacitance_deck(kind, header, ports, elements)
    spice.run(deck, folder, "ramp")
    weighed = [ramped_capacitance(Path(folder) / f"ramp{index}.raw", node) for index, node in enumerate(nodes)]
    capacitances = dict(bitline=weighed[0], node=weighed[1])
    resistances = {name: switching_resistance(header, *devices[name], folder, vdd) for name in devices}
    return dict(estimate=hand_estimate(resistances, capacitances), capacitances=capacitances,
                resistances=resistances, devices=devices)


def run_check(header, netlist, folder, vdd, cell, corner=None):
    if cell not in KINDS:
        raise CheckError(f"no column {cell!r}; the columns are {', '.join(KINDS)}")
    kind = KINDS[cell]
    netlist_text = extracted_netlist(header, netlist, kind.cell)
    ports = port_order(netlist_text, kind.cell)
    folder = Path(folder)
    found = decks(kind)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(spice.run, deck_text(kind, header, netlist, ports, deck), folder, deck.name)
                for deck in found]
        for run in runs:
            run.result()
    results = [evaluate(kind, spice.read_raw(folder / f"{deck.name}.raw"), deck, vdd) for deck in found]
    result = summary(results)
    result["hand"] = None
    if corner == "tt":
        hand = hand_check(kind, header, netlist_text, ports, folder, vdd)
        deck, cycle, node, _, _ = kind.hand
        measured = result["write_times"].get((deck, cycle, node))
        if measured is None:
            raise CheckError(f"no write time of {node} in deck {deck} cycle {cycle} to compare with the hand estimate")
        hand["measured"] = measured
        hand["ratio"] = measured / hand["estimate"]
        result["hand"] = hand
    return result


def report(result):
    for note in result["notes"]:
        print(f"* {note}")
    for (deck, cycle, node), value in sorted(result["write_times"].items()):
        print(f"* deck {deck} cycle {cycle}: {node} written in {value * 1e9:.4f} ns")
    print(f"write_errors = {result['write_errors']}")
    print(f"read_errors = {result['read_errors']}")
    print(f"write_time_ns = {result['write_time'] * 1e9:.4f}")
    print(f"bitline_split_mv = {result['split'] * 1e3:.1f}")
    print(f"sense_split_mv = {result['sense_split'] * 1e3:.1f}")
    print(f"reset_margin_ns = {result['margin'] * 1e9:.4f}")
    print(f"sense_enable_ns = {result['sense_time'] * 1e9:.4f}")
    print(f"word_line_ns = {result['word_line'] * 1e9:.4f}")
    if result["hand"] is not None:
        report_hand(result["hand"], "write")


def arguments(parser):
    parser.add_argument("cell", help="the column cell, tcam_nand_column or tcam_nor_column")
    corner_option(parser)


def main(argv=None):
    return command("benches/column_write_read.py", "write and read check", run_check, report, argv, arguments)
