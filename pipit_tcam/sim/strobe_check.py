"""Strobe check of the extracted tcam_strobe.

REP falls as the replica match line would, and STB drives the STB2 inputs of four
main-match cells and the strobe line, 40 fF in all. The bench gives the width of the
STB pulse and its delay from the fall of REP.

At the typical corner the delay is also compared with a hand estimate over the nine
stages from REP to STB. Each stage takes 0.69 R C for a step at its input, where R is the
switching resistance of the devices that make its edge (series devices add, parallel
ones divide) and C is its output node as extracted, plus the load on STB. Each node is
weighed with the bench's ramp while every device with a drain or source on it is held
off through its gate (nfet gates to VSS, pfet gates to VDD), so that the drivers keep
their junctions and overlaps and the ramp no longer fights an on device.

A step input makes every stage about twice as fast as the chain really is, because each
input ramp takes longer than the stage's own edge. Each stage therefore also gets the
input-slope term of the alpha-power law (T. Sakurai and A. R. Newton, "Alpha-power law
MOSFET model and its applications to CMOS inverter delay and other formulas", IEEE JSSC
25(2), 1990): (1/2 - (1 - VT/VDD) / (1 + alpha)) times the input's transition time. VT
and alpha of the switching device are read from a gate sweep at the corner. The first
input is the 0.1 ns ramp of REP, and every later one is the edge of the stage before,
taken as a linear ramp with the 10% to 90% time of a single pole (2.2 R C / 0.8). The
step-input sum is printed beside the estimate.
"""

import re
from pathlib import Path

import numpy as np

from ..model.estimates import fifty_percent_delay
from . import spice
from .bench import (CheckError, command, corner_option, extracted_netlist, ramp_switches, ramped_capacitance,
                    switching_resistance, switching_resistance_pmos)
from .logic_check import edge_time
from .waves import pwl

CELL = "tcam_strobe"
PORTS = ("rep", "stb", "vdd", "vss")
LOAD = 40e-15

# REP events, ns; its edges take 0.1 ns
FALL_AT, RISE_AT, STOP, EDGE = 1.0, 4.0, 7.0, 0.1

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# the stages from the fall of REP to the rise of STB: the kind of device that makes the
# edge, and for each device in series its gate and channel; the last net is the output
STAGES = [
    ("sense", "p", [("rep", ("rs", "vdd"))], "rs"),
    ("delay 1", "n", [("rs", ("xmargin_n1", "vss"))], "xmargin_n1"),
    ("delay 2", "p", [("xmargin_n1", ("xmargin_n2", "vdd"))], "xmargin_n2"),
    ("delay 3", "n", [("xmargin_n2", ("xmargin_n3", "vss"))], "xmargin_n3"),
    ("delay 4", "p", [("xmargin_n3", ("md", "vdd"))], "md"),
    ("pulse nand", "n", [("md", ("xpulse_yb", "xpulse_n1")), ("xpulse_d3", ("xpulse_n1", "vss"))], "xpulse_yb"),
    ("pulse output", "p", [("xpulse_yb", ("py", "vdd"))], "py"),
    ("buffer", "n", [("py", ("stbb", "vss"))], "stbb"),
    ("drive", "p", [("stbb", ("stb", "vdd"))], "stb"),
]

HAND_CORNER = "tt"


def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CheckError(f"nested .subckt {words[1]}")
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
    return cells


def element_name(name, prefix):
    # the element's letter stays first, since it tells ngspice what the element is
    return f"{name[0]}{prefix}_{name[1:]}" if prefix else name


def flat_elements(text, cell):
    """Devices and capacitors of `cell` with the hierarchy flattened as the extraction
    names it (net n of instance x1 becomes x1_n); each is (name, nets, model, rest)."""
    cells = subcircuits(text)
    if cell not in cells:
        raise CheckError(f"the netlist holds no subcircuit {cell}")
    elements = []

    def expand(name, mapping, prefix, depth):
        if depth > 8:
            raise CheckError(f"{cell} nests deeper than 8 levels")
        ports, body = cells[name]

        def net(local):
            local = local.lower()
            if local in mapping:
                return mapping[local]
            if local == "0":
                return local
            return f"{prefix}_{local}" if prefix else local

        for line in body:
            words = line.split()
            letter = words[0][0].lower()
            if letter == "x":
                plain = [word for word in words[1:] if "=" not in word]
                model = plain[-1].lower()
                nets = plain[:-1]
                rest = " ".join(word for word in words[1:] if "=" in word)
                if model in cells:
                    inner_ports = cells[model][0]
                    if len(inner_ports) != len(nets):
                        raise CheckError(f"{words[0]} gives {len(nets)} nets to {model}, which has {len(inner_ports)}")
                    inner = words[0].lower()
                    expand(model, dict(zip(inner_ports, (net(item) for item in nets))),
                           f"{prefix}_{inner}" if prefix else inner, depth + 1)
                    continue
                elements.append((element_name(words[0], prefix), [net(item) for item in nets], model, rest))
            elif letter in "cr":
                if len(words) < 4:
                    raise CheckError(f"unreadable element: {line}")
                elements.append((element_name(words[0], prefix), [net(words[1]), net(words[2])], None,
                                 " ".join(words[3:])))
            else:
                raise CheckError(f"an element the strobe check cannot flatten: {line}")

    top_ports = cells[cell][0]
    expand(cell, {port: port for port in top_ports}, "", 0)
    return top_ports, elements


def device_parameters(rest):
    """W, L and multiplier of a device from its parameters."""
    values = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", rest.lower()))
    try:
        width, length, copies = float(values["w"]), float(values["l"]), float(values.get("m", 1))
    except (KeyError, ValueError):
        raise CheckError(f"a device without a readable w, l or m: {rest}") from None
    if copies < 1 or copies != int(copies):
        raise CheckError(f"a device with a multiplier of {copies}: {rest}")
    return width, length, int(copies)


def stage_devices(elements, kind, gate, channel):
    """W and L of every device of `kind` with `gate` between the two nets of `channel`,
    once for each of its multiplier's copies."""
    model = NFET if kind == "n" else PFET
    wanted = set(channel)
    found = []
    for _, nets, element_model, rest in elements:
        if element_model == model and len(nets) == 4 and nets[1] == gate and {nets[0], nets[2]} == wanted:
            width, length, copies = device_parameters(rest)
            found += [(width, length)] * copies
    if not found:
        raise CheckError(f"no {model} with gate {gate} between {' and '.join(sorted(wanted))}")
    return found


def held_off_netlist(ports, elements, node, name):
    """A flat copy of the cell in which every device touching `node` is held off."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for index, (element, nets, model, rest) in enumerate(elements):
        nets = list(nets)
        if model in (NFET, PFET) and len(nets) == 4 and node in (nets[0], nets[2]):
            nets[1] = "vss" if model == NFET else "vdd"
        label = f"{element[0].lower()}{index}"
        lines.append(" ".join([label] + nets + ([model] if model else []) + ([rest] if rest else [])))
    lines.append(".ends")
    return lines


def check_ports(ports):
    if sorted(ports) != sorted(PORTS):
        raise CheckError(f"{CELL} has ports {' '.join(ports)}, the bench expects {' '.join(PORTS)}")


def transient_deck(header, netlist, ports):
    events = [(0, "{vdd}"), (FALL_AT, "{vdd}"), (FALL_AT + EDGE, 0), (RISE_AT, 0), (RISE_AT + EDGE, "{vdd}")]
    lines = [f"* strobe check of {CELL}", f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}",
             "vss vss 0 0", f"vrep rep 0 {pwl(events)}", f"xdut {' '.join(ports)} {CELL}",
             f"cload stb 0 {LOAD * 1e15:g}f",
             ".control", f"tran 1p {STOP}n 0 5p", "write strobe.raw v(rep) v(stb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def evaluate(waves, vdd):
    """Width of the STB pulse and its delay from the fall of REP, seconds."""
    for name in ("time", "v(rep)", "v(stb)"):
        if name not in waves:
            raise CheckError(f"the transient holds no {name}")
        if not np.all(np.isfinite(waves[name])):
            raise CheckError(f"the transient holds a value of {name} that is not a number")
    time, stb = waves["time"], waves["v(stb)"]
    before = (time >= 0.5e-9) & (time <= FALL_AT * 1e-9)
    if not before.any() or stb[before].max() > 0.4 * vdd:
        raise CheckError("STB is not low before REP falls")
    fell = edge_time(waves, "rep", vdd, FALL_AT - 0.1, falling=True)
    rise = edge_time(waves, "stb", vdd, fell, within_ns=RISE_AT - fell)
    fall = edge_time(waves, "stb", vdd, rise, falling=True, within_ns=RISE_AT - rise)
    if stb[time >= RISE_AT * 1e-9].max() > 0.4 * vdd:
        raise CheckError("STB pulses when REP rises")
    return dict(width=(fall - rise) * 1e-9, delay=(rise - fell) * 1e-9)


def capacitance_deck(header, ports, elements):
    """Every stage's output node ramped in turn, each in its own copy of the cell."""
    lines = [f"* node capacitance of {CELL}", f".include {header}", "vdd vdd 0 {vdd}", "vss vss 0 0",
             "vrep rep 0 {vdd}"]
    nodes = []
    for index, (*_, node) in enumerate(STAGES):
        # each copy drives its own STB, so that ramping one moves nothing in the others
        outer = {port: f"stb{index}" if port == "stb" else port for port in ports}
        name = f"strobe_held{index}"
        lines += held_off_netlist(ports, elements, node, name)
        lines.append(f"xcopy{index} {' '.join(outer[port] for port in ports)} {name}")
        nodes.append(outer[node] if node in outer else f"xcopy{index}.{node}")
    switches, control = ramp_switches(nodes, "2p")
    lines += switches + [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def gate_sweep_deck(header, kind, width, length):
    """Drain current of one device over its gate voltage, with the full supply across it."""
    if kind == "n":
        device = [f"xdevice drain gate 0 0 {NFET} w={width} l={length}", "vdrain drain 0 {vdd}"]
    else:
        device = [f"xdevice drain gate supply supply {PFET} w={width} l={length}", "vsupply supply 0 {vdd}",
                  "vdrain drain 0 0"]
    return "\n".join([f"* gate sweep of one {kind}fet", f".include {header}", "vdd vdd 0 {vdd}", "vgate gate 0 0",
                      *device, ".control", "op", "let supply = v(vdd)", "set sweep_top = $&supply",
                      "dc vgate 0 $sweep_top 5m", "write gate.raw v(gate) i(vdrain)", ".endc", ".end"]) + "\n"


# the threshold is read where the drain current reaches this many amperes per square
THRESHOLD_CURRENT = 1e-7


def alpha_power(gate, current, vdd, width, length, kind):
    """Threshold and velocity-saturation index of the alpha-power law, from a gate sweep:
    the threshold at a constant current of 100 nA per square, alpha from the currents at
    full and at half overdrive."""
    try:
        gate, current = np.asarray(gate, dtype=float), np.abs(np.asarray(current, dtype=float))
    except (TypeError, ValueError):
        raise CheckError("the gate sweep is not numeric") from None
    if gate.ndim != 1 or gate.shape != current.shape or gate.size < 10 or not np.all(np.isfinite(current)):
        raise CheckError("the gate sweep is not a usable curve")
    overdrive = gate if kind == "n" else vdd - gate
    order = np.argsort(overdrive)
    overdrive, current = overdrive[order], current[order]
    if np.any(np.diff(current) < 0):
        raise CheckError("the drain current does not grow with the gate voltage")
    target = THRESHOLD_CURRENT * width / length
    if not current[0] < target < current[-1]:
        raise CheckError("the gate sweep does not cross the threshold current")
    threshold = float(np.interp(target, current, overdrive))
    full = float(np.interp(vdd, overdrive, current))
    half = float(np.interp((vdd + threshold) / 2, overdrive, current))
    alpha = float(np.log(full / half) / np.log(2))
    if not 0 < threshold < vdd / 2 or not 0.5 < alpha < 2.5:
        raise CheckError(f"a threshold of {threshold:.3f} V and an alpha of {alpha:.2f} are not a kit device's")
    return threshold, alpha


def slope_coefficient(threshold, alpha, vdd):
    """Share of the input transition time that the input slope adds to a stage's delay."""
    return 0.5 - (1 - threshold / vdd) / (1 + alpha)


# a single-pole edge takes 2.2 RC from 10% to 90%, as long as a linear ramp across the
# whole swing of 2.2 RC / 0.8
RAMP_OF_EDGE = 2.2 / 0.8


def hand_estimate(header, netlist_text, ports, folder, vdd):
    _, elements = flat_elements(netlist_text, CELL)
    deck, nodes = capacitance_deck(header, ports, elements)
    spice.run(deck, folder, "ramp")
    capacitances = [ramped_capacitance(folder / f"ramp{index}.raw", node) for index, node in enumerate(nodes)]
    resistances, laws, stages = {}, {}, []
    transition = EDGE * 1e-9
    for (name, kind, series, node), capacitance in zip(STAGES, capacitances):
        total, switching = 0.0, None
        for gate, channel in series:
            conductance = 0.0
            for width, length in stage_devices(elements, kind, gate, channel):
                key = (kind, width, length)
                if key not in resistances:
                    measure = switching_resistance if kind == "n" else switching_resistance_pmos
                    resistances[key] = measure(header, width, length, folder, vdd)
                conductance += 1 / resistances[key]
                switching = switching or key
            total += 1 / conductance
        if switching not in laws:
            sweep_folder = folder / f"gate_{kind}_{switching[1]}_{switching[2]}"
            spice.run(gate_sweep_deck(header, *switching), sweep_folder, "gate")
            sweep = spice.read_raw(sweep_folder / "gate.raw")
            laws[switching] = alpha_power(sweep["v(gate)"], sweep["i(vdrain)"], vdd, switching[1], switching[2], kind)
        load = capacitance + (LOAD if node == "stb" else 0.0)
        step = fifty_percent_delay([total], [load])
        slope = slope_coefficient(*laws[switching], vdd) * transition
        stages.append(dict(name=name, node=node, resistance=total, capacitance=load, step=step, slope=slope,
                           transition=transition, delay=step + slope, law=laws[switching]))
        transition = RAMP_OF_EDGE * total * load
    return stages


def run_check(header, netlist, folder, vdd, corner=None):
    netlist_text = extracted_netlist(header, netlist, CELL)
    ports = subcircuits(netlist_text)[CELL][0]
    check_ports(ports)
    folder = Path(folder)

    spice.run(transient_deck(header, netlist, ports), folder, "strobe")
    waves = spice.read_raw(folder / "strobe.raw")
    result = dict(evaluate(waves, vdd), stages=None)
    if corner == HAND_CORNER:
        result["stages"] = hand_estimate(header, netlist_text, ports, folder, vdd)
    return result


def report(result):
    print(f"strobe_width_ns = {result['width'] * 1e9:.4f}")
    print(f"strobe_delay_ns = {result['delay'] * 1e9:.4f}")
    stages = result["stages"]
    if stages is None:
        return
    for stage in stages:
        print(f"* {stage['name']}: {stage['resistance']:.0f} ohm, {stage['node']} {stage['capacitance'] * 1e15:.2f} fF,"
              f" step {stage['step'] * 1e12:.1f} ps, input {stage['transition'] * 1e12:.0f} ps adds"
              f" {stage['slope'] * 1e12:.1f} ps (threshold {stage['law'][0]:.3f} V, alpha {stage['law'][1]:.2f})")
    step = sum(stage["step"] for stage in stages)
    estimate = sum(stage["delay"] for stage in stages)
    print(f"* step-input estimate {step * 1e9:.4f} ns, simulated over it {result['delay'] / step:.4f}")
    print(f"* hand estimate {estimate * 1e9:.4f} ns")
    print(f"strobe_hand_ratio = {result['delay'] / estimate:.4f}")


def main(argv=None):
    return command("benches/strobe.py", "strobe check", run_check, report, argv, corner_option)

