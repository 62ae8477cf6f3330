"""Search-line check of the extracted tcam_sl_column: the driver and the seven pairs of
the extra bank's longest search line above it.

The word lines are low, PCHB is high and the bitlines are at VDD. Every chain node is
held at VSS, as after a full match, so that each match device whose compare node rises
is inverted and the lines carry their heaviest load. The pairs store a mix of 0, 1 and
X in which SL reaches nine compare nodes and SLB five. KEY is set before EN, and EN
rises and falls once for each key value.

At the typical corner the rise of SL is compared with a hand estimate of two stages,
each 0.69 R C for a step at its input:

    t = 0.69 (Rn(EN) + Rn(KEY)) C(SLN) + 0.69 Rp C(SL)

The first term is the NAND pulling SLN down through its two series nfets, the second
the output pfets (fingers taken as one device of their total width) charging SL. Each R
is the switching resistance of the kit's device at the extracted W and L. Each C is
weighed with the bench's ramp in a copy of the column in which the devices that drive
the node are held off through their gates, so that they keep their junctions and
overlaps and the ramp does not fight them. The compare gates on SL stay as in the search.
"""

from pathlib import Path

import numpy as np

from . import spice
from .bench import (CheckError, command, corner_option, extracted_netlist, initial_condition, pair_levels,
                    ramp_switches, ramped_capacitance, report_hand, switching_resistance, switching_resistance_pmos,
                    vector)
from .row_check import delivered_charge, port_order
from .row_check import final_levels as row_final_levels
from .strobe_check import NFET, PFET, flat_elements, stage_devices
from .waves import crossing, pwl

CELL = "tcam_sl_column"
ROWS = 7
BITLINES = ("blv", "blvb", "blm", "blmb")
ROW_PORTS = ("wl0", "wl1", "pchb", "ml0l", "ml0r", "ml1l", "ml1r")

# stored (column 0, column 1) of each row, bottom row first
WORDS = (("1", "0"), ("1", "X"), ("0", "1"), ("1", "1"), ("1", "1"), ("0", "X"), ("1", "1"))
KEYS = (1, 0)

# times, ns from the start of each search
WARM_UP, PERIOD = 0.5, 3.0
KEY_AT, EN_ON, EN_OFF, EDGE = 0.1, 0.5, 1.8, 0.1
HIGH_SAMPLE, LOW_SAMPLE = EN_OFF - 0.05, PERIOD - 0.1
STOP = WARM_UP + len(KEYS) * PERIOD

HAND_CORNER = "tt"
DRIVER = "xdriver"


def expected_ports():
    ports = ["key", "en", "sl", "slb", *BITLINES]
    ports += [f"{name}_r{row}" for row in range(ROWS) for name in ROW_PORTS]
    return ports + ["vdd", "vss"]


def check_ports(ports):
    if sorted(ports) != sorted(expected_ports()):
        missing = sorted(set(expected_ports()) - set(ports))
        extra = sorted(set(ports) - set(expected_ports()))
        raise CheckError(f"{CELL} ports differ from the bench's: missing {missing}, unexpected {extra}")


def port_nets(ports, renamed=None):
    """The net each port meets in the bench: word lines and chain nodes at VSS, PCHB and
    the bitlines at VDD, the rest by their own names unless `renamed` says otherwise."""
    nets = []
    for port in ports:
        name = port.split("_r")[0]
        if name in ("wl0", "wl1", "ml0l", "ml0r", "ml1l", "ml1r"):
            nets.append("vss")
        elif name == "pchb" or port in BITLINES:
            nets.append("vdd")
        else:
            nets.append((renamed or {}).get(port, port))
    return nets


def stored_levels(words=WORDS):
    levels = {}
    for row, pair in enumerate(words):
        for column, stored in enumerate(pair):
            levels.update(pair_levels(f"xpair{row}_", column, stored))
    return levels


def initial_conditions(instance):
    return [initial_condition(f"{instance}.{net}", f"{level}*vdd") for net, level in stored_levels().items()]


def search_start(index):
    return WARM_UP + index * PERIOD


def input_waves():
    key, enable = [(0.0, 0)], [(0.0, 0)]
    level = 0
    for index, value in enumerate(KEYS):
        start = search_start(index)
        if value != level:
            key += [(start + KEY_AT, "{vdd}" if level else 0), (start + KEY_AT + EDGE, "{vdd}" if value else 0)]
            level = value
        enable += [(start + EN_ON, 0), (start + EN_ON + EDGE, "{vdd}"),
                   (start + EN_OFF, "{vdd}"), (start + EN_OFF + EDGE, 0)]
    return pwl(key), pwl(enable)


def transient_deck(header, netlist, ports):
    key, enable = input_waves()
    lines = [f"* search-line check of {CELL}", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vss vss 0 0", f"vkey key 0 {key}", f"ven en 0 {enable}",
             f"xdut {' '.join(port_nets(ports))} {CELL}"]
    lines += initial_conditions("xdut")
    vectors = ["v(key)", "v(en)", "v(sl)", "v(slb)", "i(vdd)", "i(vkey)", "i(ven)"]
    lines += [".control", f"tran 2p {STOP:.4f}n 0 10p uic", f"write lines.raw {' '.join(vectors)}"]
    for net in stored_levels():
        lines.append(f"meas tran final_{net} find v(xdut.{net}) at={STOP - 0.05:.4f}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def final_levels(log_text):
    return row_final_levels(log_text, stored_levels())


def slowest(delays):
    """The longest of (delay, label) pairs."""
    if not delays:
        raise CheckError("no delay to pick from")
    return max(delays, key=lambda delay: delay[0])


def evaluate(waves, vdd, finals=None):
    """Rise and fall delays of the driven line in each search, and the count of lines and
    storage nodes on the wrong side of VDD/2."""
    time = vector(waves, "time")
    enable = vector(waves, "v(en)")
    lines = {"sl": vector(waves, "v(sl)"), "slb": vector(waves, "v(slb)")}
    rises, falls, errors = [], [], 0
    for index, value in enumerate(KEYS):
        start = search_start(index) * 1e-9
        driven = "sl" if value else "slb"
        on = crossing(time, enable, vdd / 2, start, falling=False)
        off = crossing(time, enable, vdd / 2, start + EN_ON * 1e-9 + EDGE * 1e-9, falling=True)
        if on is None or off is None:
            raise CheckError(f"search {index}: EN did not rise and fall")
        risen = crossing(time, lines[driven], vdd / 2, on, falling=False)
        if risen is None or risen > start + HIGH_SAMPLE * 1e-9:
            raise CheckError(f"search {index}: {driven.upper()} did not rise while EN was high")
        fallen = crossing(time, lines[driven], vdd / 2, off, falling=True)
        if fallen is None or fallen > start + LOW_SAMPLE * 1e-9:
            raise CheckError(f"search {index}: {driven.upper()} did not fall after EN fell")
        rises.append((risen - on, f"{driven.upper()} rise, key {value}"))
        falls.append((fallen - off, f"{driven.upper()} fall, key {value}"))
        for name, wave in lines.items():
            high = float(np.interp(start + HIGH_SAMPLE * 1e-9, time, wave)) > vdd / 2
            low = float(np.interp(start + LOW_SAMPLE * 1e-9, time, wave)) < vdd / 2
            errors += int(high != (name == driven)) + int(not low)
    if finals is not None:
        errors += sum((finals[net] > vdd / 2) != bool(level) for net, level in stored_levels().items())
    return dict(rises=rises, falls=falls, errors=errors)


def search_energy(waves, vdd):
    """Mean energy of one search: the charge VDD gives over the search and the charge that
    the KEY and EN sources push out, each times VDD."""
    time = vector(waves, "time")
    supply = -vector(waves, "i(vdd)")
    sources = [vector(waves, "i(vkey)"), vector(waves, "i(ven)")]
    energies = []
    for index in range(len(KEYS)):
        start = search_start(index) * 1e-9
        inside = (time >= start) & (time <= start + PERIOD * 1e-9)
        if np.count_nonzero(inside) < 2:
            raise CheckError(f"search {index} has no time points for the energy")
        charge = float(np.trapezoid(supply[inside], time[inside]))
        charge += sum(delivered_charge(time[inside], current[inside]) for current in sources)
        energies.append(vdd * charge)
    return float(np.mean(energies))


def held_off_copy(ports, elements, node, gates, name):
    """A flat copy of the column in which every device on `node` whose gate is one of
    `gates` is held off; the other devices on the node stay as in the search."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    held = 0
    for index, (_, nets, model, rest) in enumerate(elements):
        nets = list(nets)
        if model in (NFET, PFET) and node in (nets[0], nets[2]) and nets[1] in gates:
            nets[1] = "vss" if model == NFET else "vdd"
            held += 1
        letter = "x" if model else "c"
        lines.append(" ".join([f"{letter}{index}"] + nets + ([model] if model else []) + ([rest] if rest else [])))
    if not held:
        raise CheckError(f"no device drives {node} from {', '.join(sorted(gates))}")
    lines.append(".ends")
    return lines


# node weighed: the gates of the devices that drive it
DRIVEN = {"sl": {f"{DRIVER}_sln"}, f"{DRIVER}_sln": {"en", "key"}}


def capacitance_deck(header, ports, elements):
    lines = [f"* search-line and driver node capacitance of {CELL}", f".include {header}",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vkey key 0 {vdd}", "ven en 0 0"]
    nodes = []
    for index, (node, gates) in enumerate(DRIVEN.items()):
        renamed = {port: f"{port}{index}" for port in ("sl", "slb")}
        name = f"column_held{index}"
        lines += held_off_copy(ports, elements, node, gates, name)
        lines.append(f"xcopy{index} {' '.join(port_nets(ports, renamed))} {name}")
        lines += initial_conditions(f"xcopy{index}")
        nodes.append(renamed.get(node, f"xcopy{index}.{node}"))
    switches, control = ramp_switches(nodes, "2p")
    lines += switches + [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def total_width(devices):
    lengths = {length for _, length in devices}
    if len(lengths) != 1:
        raise CheckError("fingers of one device with unequal lengths")
    return round(sum(width for width, _ in devices), 4), lengths.pop()


def hand_devices(elements):
    """(W, L) of the NAND's two series nfets and of the output pfets taken together."""
    sln, n1 = f"{DRIVER}_sln", f"{DRIVER}_n1"
    enable = total_width(stage_devices(elements, "n", "en", (sln, n1)))
    key = total_width(stage_devices(elements, "n", "key", (n1, "vss")))
    output = total_width(stage_devices(elements, "p", sln, ("sl", "vdd")))
    return dict(enable=enable, key=key, output=output)


def hand_estimate(resistances, capacitances):
    """0.69 R C of the NAND stage and of the output stage, seconds."""
    for value in list(resistances.values()) + list(capacitances.values()):
        if not np.isfinite(value) or value <= 0:
            raise CheckError(f"a hand-estimate input of {value} is not positive")
    inner = 0.69 * (resistances["enable"] + resistances["key"]) * capacitances["sln"]
    outer = 0.69 * resistances["output"] * capacitances["sl"]
    return inner + outer


def hand_check(header, netlist_text, ports, folder, vdd):
    _, elements = flat_elements(netlist_text, CELL)
    devices = hand_devices(elements)
    deck, nodes = capacitance_deck(header, ports, elements)
    spice.run(deck, folder, "ramp")
    weighed = [ramped_capacitance(Path(folder) / f"ramp{index}.raw", node) for index, node in enumerate(nodes)]
    capacitances = dict(sl=weighed[0], sln=weighed[1])
    resistances = {name: switching_resistance(header, *devices[name], folder, vdd) for name in ("enable", "key")}
    resistances["output"] = switching_resistance_pmos(header, *devices["output"], folder, vdd)
    return dict(estimate=hand_estimate(resistances, capacitances), capacitances=capacitances,
                resistances=resistances, devices=devices)


def run_check(header, netlist, folder, vdd, corner=None):
    netlist_text = extracted_netlist(header, netlist, CELL)
    ports = port_order(netlist_text, CELL)
    check_ports(ports)
    folder = Path(folder)
    log = spice.run(transient_deck(header, netlist, ports), folder, "lines")
    waves = spice.read_raw(folder / "lines.raw")
    result = evaluate(waves, vdd, final_levels(log.read_text(errors="replace")))
    result.update(energy=search_energy(waves, vdd), vdd=vdd, hand=None)
    if corner == HAND_CORNER:
        hand = hand_check(header, netlist_text, ports, folder, vdd)
        rises = [delay for delay, label in result["rises"] if label == "SL rise, key 1"]
        if not rises:
            raise CheckError("no SL rise to compare with the hand estimate")
        hand["ratio"] = rises[0] / hand["estimate"]
        result["hand"] = hand
    return result


def report(result):
    rise, fall = slowest(result["rises"]), slowest(result["falls"])
    worst = slowest([rise, fall])
    for delay, label in result["rises"] + result["falls"]:
        print(f"* {label}: {delay * 1e9:.4f} ns after EN")
    print(f"sl_errors = {result['errors']}")
    print(f"sl_rise_ns = {rise[0] * 1e9:.4f}")
    print(f"sl_fall_ns = {fall[0] * 1e9:.4f}")
    print(f"sl_delay_ns = {worst[0] * 1e9:.4f}")
    print(f"sl_energy_fj = {result['energy'] * 1e15:.2f}")
    if result["hand"] is not None:
        report_hand(result["hand"], "sl")


def main(argv=None):
    return command("benches/sl_driver.py", "search-line check", run_check, report, argv, corner_option)
