"""Search check of one extracted NAND word row (tcam_nand_row6 or tcam_nand_row8)."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..model.estimates import fifty_percent_delay, ramp_capacitance
from ..model.rows import BLOCKS, cell_of_bit, row_name
from . import spice
from .bench import (CheckError, check_port_positions, command, corner_option, extracted_netlist, gate_delay,
                    initial_condition, pair_levels, parameter_names, ramp_switches, ramped_capacitance,
                    switching_resistance, switching_resistance_pmos, vector)
from .waves import crossing, step_wave

# cycle events, ns from the start of a cycle
PERIOD = 3.5
SEARCH_ON, PRECHARGE_OFF, EVAL_ON, STROBE_ON, EVAL_OFF, PRECHARGE_ON = 0.1, 0.4, 0.7, 2.3, 2.85, 3.05

# the strobe comes from an edge detector whose delay chain tracks the gate delay, so it is
# this many fan-out-of-4 delays of the corner wide; the main match needs 0.28 ns at ss
STROBE_FO4 = 3.5
STROBE_WIDTH = 0.25
EDGE, STROBE_EDGE = 0.1, 0.05

# the bank's precharge and evaluate drivers load every row, so their edges are slow; a
# fast edge would also kick the floating chain nodes further above the supply
PRECHARGE_EDGE, EVAL_EDGE = 0.3, 0.3
FIRST_SAMPLE, LAST_SAMPLE = PERIOD - 0.1, PERIOD + STROBE_ON - 0.1
WARM_UP, CLEAR_END = 1.5, 1.0
CLEAR = "clear"


@dataclass
class Deck:
    name: str
    words: tuple
    keys: list = field(default_factory=list)


def decks(block):
    """The four decks of a row with `block` cells in each half word; words and keys are
    strings of 0, 1 and X, key bit k at index k."""
    width = 2 * block
    pattern = "".join(str(k % 2) for k in range(width))
    inverse = "".join("1" if bit == "0" else "0" for bit in pattern)
    first_a, first_b = 0, block

    def flipped(word, bit):
        return word[:bit] + ("1" if word[bit] == "0" else "0") + word[bit + 1:]

    def one_bit(word, skip=()):
        return [flipped(word, bit) for bit in range(width) if bit not in skip]

    # a full match, then a miss at the cell next to each starter, before the other misses
    def sweep(word):
        return ([word, flipped(word, first_a), word, flipped(word, first_b)]
                + one_bit(word, skip=(first_a, first_b)))

    ones, zeros = "1" * width, "0" * width
    return [
        Deck("a", (pattern, inverse), sweep(pattern) + sweep(inverse)),
        Deck("b", (inverse, pattern), [inverse] + one_bit(inverse) + [pattern] + one_bit(pattern)),
        Deck("c", ("X" * width, ones), [ones, CLEAR, zeros, CLEAR]),
        Deck("d", (zeros, "X" * width), [ones, CLEAR, zeros]),
    ]


def matches(word, key):
    return all(stored == "X" or stored == bit for stored, bit in zip(word, key))


def expected_outputs(words, key):
    if key == CLEAR:
        return 0, 0
    first, second = matches(words[0], key), matches(words[1], key)
    return int(first), int(second and not first)


def chain_nodes(block, column):
    """Chain nodes of one column, starter node first, for each half word."""
    half = block // 2
    nodes = {}
    for side in "ab":
        names = [f"ml{column}{side}{k}" for k in range(half + 1)] + [f"ml{column}{side}r"]
        names += [f"ml{column}{side}{k}" for k in range(half + 1, block + 1)]
        nodes[side] = names
    return nodes


def chain_ends(block):
    return [f"ml{column}{side}{block}" for column in (0, 1) for side in "ab"]


def stored_levels(block, words):
    """Intended level (0 or 1) of every storage node of the row."""
    levels = {}
    for bit in range(2 * block):
        side, k = cell_of_bit(block, bit)
        for column, word in enumerate(words):
            levels.update(pair_levels(f"x{side}{k}_", column, word[bit]))
    return levels


def cycle_start(index):
    return WARM_UP + index * PERIOD


def strobe_width(fo4):
    width = STROBE_FO4 * fo4
    if not 0 < width < EVAL_OFF - STROBE_ON - STROBE_EDGE:
        raise CheckError(f"a strobe of {width:.3f} ns does not fit before EVAL falls")
    return width


def control_waves(deck, block, width=STROBE_WIDTH):
    """Events (ns, level) of every driven input of one deck, with strobes `width` ns long."""
    searches = {f"sl_b{bit}": [] for bit in range(2 * block)}
    searches.update({f"slb_b{bit}": [] for bit in range(2 * block)})
    pchb, evaluate, strobe, clear = [], [], [], [(0.0, 1), (CLEAR_END, 0)]
    for index, key in enumerate(deck.keys):
        start = cycle_start(index)
        if key == CLEAR:
            # a bank that is not enabled keeps its precharge and only clears its outputs
            clear += [(start + EVAL_ON, 1), (start + STROBE_ON + width, 0)]
            continue
        for bit, value in enumerate(key):
            rising = f"sl_b{bit}" if value == "1" else f"slb_b{bit}"
            searches[rising] += [(start + SEARCH_ON, 1), (start + EVAL_OFF, 0)]
        pchb += [(start + PRECHARGE_OFF, 1), (start + PRECHARGE_ON, 0)]
        evaluate += [(start + EVAL_ON, 1), (start + EVAL_OFF, 0)]
        strobe += [(start + STROBE_ON, 1), (start + STROBE_ON + width, 0)]
    return dict(searches=searches, pchb=pchb, eval=evaluate, stb2=strobe, clr=clear)


def stop_time(deck):
    return cycle_start(len(deck.keys)) + PRECHARGE_OFF


def port_order(netlist_text, cell):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [word.lower() for word in words[2:]]
    raise CheckError(f"no .subckt {cell} line")


def circuit(header, netlist, ports, block):
    expected = {"wl0", "wl1", "pchb", "eval", "stb2", "clr", "mlout0", "mlout1", "vdd", "vss"}
    for bit in range(2 * block):
        expected |= {f"{line}_b{bit}" for line in ("sl", "slb", "blv", "blvb", "blm", "blmb")}
    if set(ports) != expected:
        missing, extra = sorted(expected - set(ports)), sorted(set(ports) - expected)
        raise CheckError(f"row ports differ from the bench's: missing {missing}, unexpected {extra}")
    # KLU gave the same time points as the default solver on a row deck, 30% sooner
    lines = [f".include {header}", f".include {netlist}", ".options klu", "vdd vdd 0 {vdd}", "vss vss 0 0",
             "vwl0 wl0 0 0", "vwl1 wl1 0 0"]
    lines.append(f"xdut {' '.join(ports)} {row_name(block)}")
    for bit in range(2 * block):
        for line in ("blv", "blvb", "blm", "blmb"):
            lines.append(f"v{line}_b{bit} {line}_b{bit} 0 {{vdd}}")
    # the outputs drive the length of a bank's output wire
    lines += ["cmlout0 mlout0 0 10f", "cmlout1 mlout1 0 10f"]
    return lines


def initial_conditions(block, words):
    return [initial_condition(f"xdut.{net}", f"{level}*vdd") for net, level in stored_levels(block, words).items()]


def search_deck(header, netlist, ports, block, deck, width=STROBE_WIDTH):
    waves = control_waves(deck, block, width)
    lines = [f"* search check of {row_name(block)}, deck {deck.name}"] + circuit(header, netlist, ports, block)
    for name, events in waves["searches"].items():
        lines.append(f"v{name} {name} 0 {step_wave(events, EDGE)}")
    lines.append(f"vpchb pchb 0 {step_wave(waves['pchb'], PRECHARGE_EDGE)}")
    lines.append(f"veval eval 0 {step_wave(waves['eval'], EVAL_EDGE)}")
    lines.append(f"vstb2 stb2 0 {step_wave(waves['stb2'], STROBE_EDGE)}")
    lines.append(f"vclr clr 0 {step_wave(waves['clr'], STROBE_EDGE)}")
    lines += initial_conditions(block, deck.words)

    nodes = [node for column in (0, 1) for side in "ab" for node in chain_nodes(block, column)[side]]
    vectors = ["v(eval)", "v(pchb)", "v(mlout0)", "v(mlout1)", "v(xdut.p0)", "v(xdut.p1)"]
    vectors += [f"v(xdut.{node})" for node in nodes]
    currents = ["i(vdd)", "i(vpchb)", "i(veval)", "i(vstb2)", "i(vclr)"] + [f"i(v{name})" for name in waves["searches"]]
    stop = stop_time(deck)
    lines += [".control", f"tran 5p {stop:.4f}n 0 20p uic", f"write deck_{deck.name}.raw {' '.join(vectors + currents)}"]
    for net in stored_levels(block, deck.words):
        lines.append(f"meas tran final_{net} find v(xdut.{net}) at={stop - 0.05:.4f}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def final_levels(log_text, nets):
    """Storage-node voltages that the deck's measures printed at its end."""
    values = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].startswith("final_") and words[1] == "=":
            try:
                values[words[0].removeprefix("final_")] = float(words[2])
            except ValueError:
                raise CheckError(f"unreadable measure: {line.strip()}") from None
    missing = [net for net in nets if net not in values]
    if missing:
        raise CheckError(f"no final level printed for {', '.join(missing[:4])}")
    return values


@dataclass
class DeckResult:
    errors: int = 0
    report: list = field(default_factory=list)
    match_delays: list = field(default_factory=list)
    repeater_delays: list = field(default_factory=list)
    precharge_levels: list = field(default_factory=list)
    peak: float = 0.0
    energy: dict = field(default_factory=dict)


def sample(time, wave, at):
    return float(np.interp(at, time, wave))


def evaluate(waves, deck, block, vdd, finals=None):
    """Errors, full-match delays, precharge levels and the peak chain voltage of one deck."""
    time = vector(waves, "time")
    outputs = [vector(waves, "v(mlout0)"), vector(waves, "v(mlout1)")]
    partials = [vector(waves, "v(xdut.p0)"), vector(waves, "v(xdut.p1)")]
    evaluate_wave = vector(waves, "v(eval)")
    result = DeckResult()

    for index, key in enumerate(deck.keys):
        start = cycle_start(index) * 1e-9
        expected = expected_outputs(deck.words, key)
        # the outputs hold until the next strobe, unless the next cycle clears them
        held = index + 1 < len(deck.keys) and deck.keys[index + 1] != CLEAR
        times = [start + FIRST_SAMPLE * 1e-9] + ([start + LAST_SAMPLE * 1e-9] if held else [])
        seen = []
        for column in (0, 1):
            levels = [sample(time, outputs[column], at) for at in times]
            seen.append(levels)
            result.errors += sum((level > vdd / 2) != bool(expected[column]) for level in levels)
        result.report.append((deck.name, index, key, expected, seen))
        if key == CLEAR:
            continue
        fired = crossing(time, evaluate_wave, vdd / 2, start, falling=False)
        if fired is None:
            raise CheckError(f"deck {deck.name} cycle {index}: EVAL never rose")
        for column, word in enumerate(deck.words):
            if matches(word, key):
                rise = crossing(time, partials[column], vdd / 2, fired, falling=False)
                if rise is None or rise > start + STROBE_ON * 1e-9:
                    result.errors += 1
                else:
                    result.match_delays.append((rise - fired, deck.name, index, column))
                for side, nodes in chain_nodes(block, column).items():
                    before, after = (vector(waves, f"v(xdut.{nodes[k]})") for k in (block // 2, block // 2 + 1))
                    entered = crossing(time, before, vdd / 2, fired)
                    left = crossing(time, after, vdd / 2, fired)
                    if entered is not None and left is not None:
                        result.repeater_delays.append((left - entered, deck.name, index, f"{side}{column}"))

    pchb = vector(waves, "v(pchb)")
    for index, key in enumerate(deck.keys):
        if key == CLEAR or index == 0:
            continue
        released = crossing(time, pchb, vdd / 2, cycle_start(index) * 1e-9, falling=False)
        if released is None:
            raise CheckError(f"deck {deck.name} cycle {index}: PCHB never rose")
        for end in chain_ends(block):
            level = sample(time, vector(waves, f"v(xdut.{end})"), released)
            result.precharge_levels.append((level / vdd, deck.name, index, end))

    after_warm_up = time >= WARM_UP * 1e-9
    for column in (0, 1):
        for nodes in chain_nodes(block, column).values():
            for node in nodes:
                result.peak = max(result.peak, float(np.max(vector(waves, f"v(xdut.{node})")[after_warm_up])))

    if finals is not None:
        for net, level in stored_levels(block, deck.words).items():
            if (finals[net] > vdd / 2) != bool(level):
                result.errors += 1
                result.report.append((deck.name, "storage", net, level, finals[net]))
    return result


def delivered_charge(time, current):
    """Charge a source pushed out of its plus terminal, counting only the charging parts,
    which a CMOS driver would draw from its supply."""
    out = np.clip(-current, 0, None)
    return float(np.trapezoid(out, time))


def search_energy(waves, deck, block, vdd):
    """Energy of each search of a deck, split into search lines, chain precharge and the
    rest.  A search owns its evaluation window and the precharge that follows it."""
    time = vector(waves, "time")
    supply = -vector(waves, "i(vdd)")
    lines = [f"i(vsl_b{bit})" for bit in range(2 * block)] + [f"i(vslb_b{bit})" for bit in range(2 * block)]
    controls = ["i(vpchb)", "i(veval)", "i(vstb2)", "i(vclr)"]
    searches = []
    for index, key in enumerate(deck.keys):
        if key == CLEAR or index + 1 >= len(deck.keys) or deck.keys[index + 1] == CLEAR:
            continue
        start = cycle_start(index) * 1e-9
        evaluation = (start + PRECHARGE_OFF * 1e-9, start + PRECHARGE_ON * 1e-9)
        precharge = (evaluation[1], cycle_start(index + 1) * 1e-9 + PRECHARGE_OFF * 1e-9)
        cycle = (start, cycle_start(index + 1) * 1e-9)

        def window(bounds):
            return (time >= bounds[0]) & (time <= bounds[1])

        def integral(wave, bounds):
            inside = window(bounds)
            return float(np.trapezoid(wave[inside], time[inside]))

        search = vdd * sum(delivered_charge(time[window(cycle)], vector(waves, name)[window(cycle)]) for name in lines)
        chain = vdd * integral(supply, precharge)
        rest = vdd * integral(supply, evaluation)
        rest += vdd * sum(delivered_charge(time[window(cycle)], vector(waves, name)[window(cycle)]) for name in controls)
        searches.append(dict(search_lines=search, chain_precharge=chain, rest=rest))
    if not searches:
        raise CheckError(f"deck {deck.name} has no complete search for the energy")
    return {part: float(np.mean([energy[part] for energy in searches])) for part in searches[0]}


def device_width(netlist_text, model, gate, terminals):
    """Total W of the devices of `model` with gate `gate` between the two nets in
    `terminals` (fingers add), and their L."""
    wanted = {terminal.lower() for terminal in terminals}
    width, length = 0.0, None
    for line in netlist_text.splitlines():
        found = spice.DEVICE.match(line.strip())
        if not found:
            continue
        drain, gate_net, source, _, device_model, _ = found.groups()
        if device_model.lower() == model and gate_net.lower() == gate and {drain.lower(), source.lower()} == wanted:
            w, l = spice.device_size(line, model, gate_net, (drain, source))
            if length is not None and abs(l - length) > 1e-9:
                raise CheckError(f"fingers of one device with unequal L on {gate}")
            width, length = width + w, l
    if length is None:
        raise CheckError(f"no {model} with gate {gate} between {' and '.join(sorted(wanted))}")
    return width, length


DRIVEN = ("xra_g0", "p0")


def elmore_stages(netlist_text, block):
    """Devices and nodes of block A of column 0, EVAL to P: (kind, width, length) of each
    resistance and the node it drives, in order."""
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    nodes = chain_nodes(block, 0)["a"]
    half = block // 2
    first = [("n", *device_width(netlist_text, nfet, "eval", (nodes[0], "vss")), nodes[0])]
    for k in range(half):
        first.append(("n", *device_width(netlist_text, nfet, f"xa{k}_g0", (nodes[k], nodes[k + 1])), nodes[k + 1]))
    inverter = [("p", *device_width(netlist_text, pfet, nodes[half], ("xra_g0", "vdd")), "xra_g0")]
    second = [("n", *device_width(netlist_text, nfet, "xra_g0", (nodes[half + 1], "vss")), nodes[half + 1])]
    for k in range(half, block):
        second.append(("n", *device_width(netlist_text, nfet, f"xa{k}_g0", (nodes[k + 1], nodes[k + 2])),
                       nodes[k + 2]))
    end = nodes[-1]
    series = device_width(netlist_text, pfet, end, ("vdd", "xpm_n0"))
    partial = [("p2", *series, "p0")]
    return [first, inverter, second, partial]


def capacitance_deck(header, netlist, ports, block, nodes, words):
    """Ramps each chain node in turn from vdd to vdd/2 with every chain device off."""
    lines = [f"* node capacitance of {row_name(block)}"] + circuit(header, netlist, ports, block)
    lines += ["vpchb pchb 0 {vdd}", "veval eval 0 0", "vstb2 stb2 0 0", "vclr clr 0 0"]
    for bit in range(2 * block):
        lines += [f"vsl_b{bit} sl_b{bit} 0 0", f"vslb_b{bit} slb_b{bit} 0 0"]
    lines += initial_conditions(block, words)
    chain = [node for column in (0, 1) for side in "ab" for node in chain_nodes(block, column)[side]]
    lines += [initial_condition(f"xdut.{node}", "vdd") for node in chain]
    elements, control = ramp_switches([f"xdut.{node}" for node in nodes], "10p")
    lines += elements + [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_deck(header, netlist, ports, block, words):
    """Search line b0 ramped from 0 to vdd alone while EVAL is high, so that the match
    device it turns on is inverted as in a search."""
    lines = [f"* search-line capacitance of {row_name(block)}"] + circuit(header, netlist, ports, block)
    lines += ["vpchb pchb 0 {vdd}", "veval eval 0 {vdd}", "vstb2 stb2 0 0", "vclr clr 0 0"]
    for bit in range(2 * block):
        lines.append(f"vslb_b{bit} slb_b{bit} 0 0")
        if bit:
            lines.append(f"vsl_b{bit} sl_b{bit} 0 0")
    lines.append("vsl_b0 sl_b0 0 pwl(0 0 0.5n 0 1.5n {vdd} 2n {vdd})")
    lines += initial_conditions(block, words)
    chain = [node for column in (0, 1) for side in "ab" for node in chain_nodes(block, column)[side]]
    lines += [initial_condition(f"xdut.{node}", "vdd") for node in chain]
    lines += [".control", "tran 10p 2n", "write line.raw v(sl_b0) i(vsl_b0)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# a gate output cannot be ramped against its own driver, so its capacitance is read from
# the admittance at this frequency, with the node held at mid supply
PROBE_HZ = 1e9


def admittance_deck(header, netlist, ports, block, node, words):
    lines = [f"* capacitance of {node} in {row_name(block)}"] + circuit(header, netlist, ports, block)
    lines += ["vpchb pchb 0 {vdd}", "veval eval 0 0", "vstb2 stb2 0 0", "vclr clr 0 0"]
    for bit in range(2 * block):
        lines += [f"vsl_b{bit} sl_b{bit} 0 0", f"vslb_b{bit} slb_b{bit} 0 0"]
    lines += [f".nodeset v(xdut.{net})={{{level}*vdd}}" for net, level in stored_levels(block, words).items()]
    lines.append(f"vprobe xdut.{node} 0 dc {{vdd/2}} ac 1")
    lines += [".control", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", "let admittance = -i(vprobe)",
              "let susceptance = imag(admittance)", "print susceptance", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittance_capacitance(log_text):
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "susceptance" and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                break
            if value <= 0:
                raise CheckError(f"non-positive susceptance {value}")
            return value / (2 * np.pi * PROBE_HZ)
    raise CheckError("no susceptance printed")


def elmore_estimate(stages, resistances, capacitances, vdd=None, starts=None):
    """Sum of the 50% delays of the stages, each an Elmore ladder.  A chain stage falls
    from the level its far node holds when EVAL fires (starts), which the precharge
    release lifts above the supply; a gate's output rises from the other rail."""
    total = 0.0
    for stage in stages:
        keys = [(kind, width, length) for kind, width, length, _ in stage]
        far = stage[-1][3]
        start = (starts or {}).get(far)
        total += fifty_percent_delay([resistances[key] for key in keys], [capacitances[node] for *_, node in stage],
                                     vdd if start is not None else None, start)
    return total


def start_levels(waves, block, vdd):
    """Levels of the far nodes of block A's two chain stages, column 0, when EVAL fires in
    the first search of deck a, a full match of column 0."""
    time = vector(waves, "time")
    fired = crossing(time, vector(waves, "v(eval)"), vdd / 2, cycle_start(0) * 1e-9, falling=False)
    if fired is None:
        raise CheckError("EVAL never rose in the first search")
    nodes = chain_nodes(block, 0)["a"]
    return {node: sample(time, vector(waves, f"v(xdut.{node})"), fired) for node in (nodes[block // 2], nodes[-1])}


def line_capacitance(raw_path):
    line = spice.read_raw(raw_path)
    window = (line["time"] >= 0.5e-9) & (line["time"] <= 1.5e-9)
    return ramp_capacitance(line["time"][window], -line["i(vsl_b0)"][window], line["v(sl_b0)"][window])


# the hand estimates are compared at one point, the typical corner
HAND_CORNER = "tt"


def run_check(header, netlist, folder, vdd, block, corner=None):
    if block not in BLOCKS:
        raise CheckError(f"no row with {block} cells in a block")
    cell = row_name(block)
    netlist_text = extracted_netlist(header, netlist, cell)
    ports = port_order(netlist_text, cell)
    check_port_positions(ports, parameter_names(header))
    folder = Path(folder)

    fo4 = gate_delay(header, folder)
    width = strobe_width(fo4)
    results, energy = [], None
    for deck in decks(block):
        log = spice.run(search_deck(header, netlist, ports, block, deck, width), folder, f"deck_{deck.name}")
        waves = spice.read_raw(folder / f"deck_{deck.name}.raw")
        finals = final_levels(log.read_text(errors="replace"), stored_levels(block, deck.words))
        results.append(evaluate(waves, deck, block, vdd, finals))
        if deck.name == "a":
            energy = search_energy(waves, deck, block, vdd)
            starts = start_levels(waves, block, vdd)
    delays = [delay for result in results for delay in result.match_delays]
    if not delays or not any(result.repeater_delays for result in results):
        raise CheckError("no full match resolved through the repeaters, so no delay can be given")

    hand = None
    if corner == HAND_CORNER:
        hand = hand_estimates(header, netlist, netlist_text, ports, block, folder, vdd, starts)
    return dict(block=block, results=results, delays=delays, energy=energy, hand=hand, vdd=vdd, fo4=fo4, width=width)


def hand_estimates(header, netlist, netlist_text, ports, block, folder, vdd, starts):
    """Elmore estimate of block A from EVAL to P, and the capacitance of one search line."""
    stages = elmore_stages(netlist_text, block)
    words = decks(block)[0].words
    nodes = [node for stage in stages for *_, node in stage if node not in DRIVEN]
    spice.run(capacitance_deck(header, netlist, ports, block, nodes, words), folder, "ramp")
    capacitances = {node: ramped_capacitance(folder / f"ramp{index}.raw", f"xdut.{node}")
                    for index, node in enumerate(nodes)}
    spice.run(line_deck(header, netlist, ports, block, words), folder, "line")
    for node in DRIVEN:
        log = spice.run(admittance_deck(header, netlist, ports, block, node, words), folder, f"probe_{node}")
        capacitances[node] = admittance_capacitance(log.read_text(errors="replace"))
    resistances = {}
    for stage in stages:
        for kind, width, length, _ in stage:
            if (kind, width, length) in resistances:
                continue
            if kind == "n":
                resistances[(kind, width, length)] = switching_resistance(header, width, length, folder, vdd)
            else:
                one = switching_resistance_pmos(header, width, length, folder, vdd)
                resistances[(kind, width, length)] = 2 * one if kind == "p2" else one
    return dict(estimate=elmore_estimate(stages, resistances, capacitances, vdd, starts), starts=starts,
                line_capacitance=line_capacitance(folder / "line.raw"), capacitances=capacitances)


def report(result):
    block, vdd = result["block"], result["vdd"]
    for deck in result["results"]:
        for entry in deck.report:
            if entry[1] == "storage":
                print(f"* deck {entry[0]} storage {entry[2]} should be {entry[3]}, ends at {entry[4]:.3f} V")
                continue
            name, index, key, expected, seen = entry
            levels = " ".join(f"{level:.2f}" for column in seen for level in column)
            print(f"* deck {name} cycle {index} key {key}: mlout {expected[0]}{expected[1]} expected, seen {levels} V")
    slowest = max(result["delays"])
    lowest = min(level for deck in result["results"] for level in deck.precharge_levels)
    energy = result["energy"]
    total = sum(energy.values())
    bits = 2 * block
    print(f"* slowest full match: deck {slowest[1]} cycle {slowest[2]} column {slowest[3]}")
    print(f"* lowest precharge: deck {lowest[1]} cycle {lowest[2]} node {lowest[3]}")
    print(f"* strobe {result['width']:.3f} ns wide")
    print(f"row_fo4_ns = {result['fo4']:.4f}")
    print(f"row_errors = {sum(deck.errors for deck in result['results'])}")
    print(f"row_match_ns = {slowest[0] * 1e9:.4f}")
    repeater = max(delay for deck in result["results"] for delay in deck.repeater_delays)
    print(f"* slowest repeater: deck {repeater[1]} cycle {repeater[2]} block and column {repeater[3]}")
    print(f"row_repeater_ns = {repeater[0] * 1e9:.4f}")
    print(f"row_precharge_ratio = {lowest[0]:.4f}")
    print(f"row_peak_v = {max(deck.peak for deck in result['results']):.4f}")
    print(f"row_energy_fj = {total * 1e15:.2f}")
    print(f"row_energy_search_lines_fj = {energy['search_lines'] * 1e15:.2f}")
    print(f"row_energy_chain_precharge_fj = {energy['chain_precharge'] * 1e15:.2f}")
    print(f"row_energy_rest_fj = {energy['rest'] * 1e15:.2f}")
    print(f"row_energy_bit_fj = {total / (2 * bits) * 1e15:.3f}")
    hand = result["hand"]
    if hand is None:
        return
    line_energy = bits * hand["line_capacitance"] * vdd * vdd
    for node, value in hand["capacitances"].items():
        print(f"* node {node} {value * 1e15:.2f} fF")
    print(f"* search-line capacitance {hand['line_capacitance'] * 1e15:.2f} fF, "
          f"hand search-line energy {line_energy * 1e15:.1f} fJ")
    for node, level in hand["starts"].items():
        print(f"* node {node} starts at {level:.3f} V")
    print(f"row_elmore_ns = {hand['estimate'] * 1e9:.4f}")
    print(f"row_elmore_ratio = {slowest[0] / hand['estimate']:.4f}")
    print(f"row_energy_line_ratio = {energy['search_lines'] / line_energy:.4f}")


def arguments(parser):
    parser.add_argument("--block", type=int, required=True, help="cells in each half word (6 or 8)")
    corner_option(parser)


def main(argv=None):
    return command("benches/row_nand.py", "row check", run_check, report, argv, arguments)
