"""Plumbing shared by the check commands that signoff runs on extracted netlists."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from ..model.encoding import nand_encode
from ..model.estimates import EstimateError, equivalent_resistance, ramp_capacitance
from . import spice
from .waves import resistance_deck

# a node is ramped from vdd to vdd/2 between these times to weigh its capacitance
RAMP_START, RAMP_END = 0.5e-9, 1.5e-9
RAMP = "pwl(0 {vdd} 0.5n {vdd} 1.5n {vdd/2} 2n {vdd/2})"


class CheckError(RuntimeError):
    """A check could not be completed."""


# replica contents are wired in the cells, so a preset there would hide a power-up fault
REPLICA_NET = re.compile(r"(^|[._])x?replica", re.IGNORECASE)


def initial_condition(node, value):
    """One .ic line; a node inside a replica instance is refused."""
    if not node or REPLICA_NET.search(node):
        raise CheckError(f"no initial condition may be set on {node!r}")
    return f".ic v({node})={{{value}}}"


def pair_levels(prefix, column, stored):
    """Levels of the value and mask latches of one column of a NAND pair that stores
    0, 1 or X."""
    if stored not in ("0", "1", "X"):
        raise CheckError(f"{prefix} column {column} cannot store {stored!r}")
    value, mask = nand_encode(0, 1) if stored == "X" else nand_encode(int(stored), 0)
    return {f"{prefix}v{column}": value, f"{prefix}vb{column}": 1 - value,
            f"{prefix}m{column}": mask, f"{prefix}mb{column}": 1 - mask}


def vector(waves, name):
    """One vector of a run; a missing one, or one holding a value that is not a number, fails."""
    values = waves.get(name)
    if values is None:
        raise CheckError(f"the transient holds no {name}")
    if not np.all(np.isfinite(values)):
        raise CheckError(f"{name} holds a value that is not a number")
    return values


def extracted_netlist(header, netlist, cell):
    """Text of the netlist, after making sure that both inputs exist and hold `cell`."""
    for path in (Path(header), Path(netlist)):
        if not path.is_file():
            raise CheckError(f"missing input {path}")
    text = Path(netlist).read_text()
    if f".subckt {cell.lower()}" not in text.lower():
        raise CheckError(f"{netlist} holds no subcircuit {cell}")
    return text


def parameter_names(header):
    return {match.lower() for match in re.findall(r"^\s*\.param\s+(\w+)\s*=", Path(header).read_text(),
                                                   re.IGNORECASE | re.MULTILINE)}


def check_port_positions(ports, parameters, limit=99):
    """ngspice 45 loses a subcircuit port that shares its name with a .param once the port
    stands 100th or later in the list, and leaves the net inside unconnected without a
    word.  signoff's header defines vdd, so such a port must come early."""
    for index, port in enumerate(ports):
        if index >= limit and port.lower() in parameters:
            raise CheckError(f"port {port} stands {index + 1}th, where ngspice drops a name that a .param shares")


def fo4_deck(header):
    """A chain of inverters (pfet 0.84 um over nfet 0.42 um) in which the middle stage
    drives four copies of itself; prints the mean of its rise and fall delays."""
    lines = ["* fan-out-of-4 inverter delay", f".include {header}",
             ".subckt fo4_inverter a y vdd vss",
             "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
             "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", ".ends",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vin in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)",
             "xshape in a vdd vss fo4_inverter"]
    for stage, (source, target) in enumerate((("a", "b"), ("b", "c"), ("c", "d"))):
        for copy in range(4):
            name = target if copy == 0 else f"{target}{copy}"
            lines.append(f"x{target}{copy} {source} {name} vdd vss fo4_inverter")
            if stage < 2 and copy:
                lines.append(f"x{target}{copy}load {name} {name}_load vdd vss fo4_inverter")
    lines += [".control", "tran 1p 5n", "let half = 0.5 * v(vdd)[0]",
              "meas tran b_rise when v(b)=$&half rise=1", "meas tran c_fall when v(c)=$&half fall=1",
              "meas tran b_fall when v(b)=$&half fall=1", "meas tran c_rise when v(c)=$&half rise=1",
              "let fo4_ns = ((c_fall - b_rise) + (c_rise - b_fall)) / 2 * 1e9", "print fo4_ns", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed_value(log_text, name):
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise CheckError(f"no readable {name} in the log")


def gate_delay(header, folder):
    """Fan-out-of-4 inverter delay at the corner of `header`, ns."""
    log = spice.run(fo4_deck(header), Path(folder) / "fo4", "fo4")
    value = printed_value(log.read_text(errors="replace"), "fo4_ns")
    if not 0 < value < 10:
        raise CheckError(f"fan-out-of-4 delay of {value} ns is not a delay")
    return value


def switching_resistance(header, width, length, folder, vdd):
    folder = Path(folder) / f"device_{width}_{length}"
    spice.run(resistance_deck(header, width, length), folder, "resistance")
    sweep = spice.read_raw(folder / "resistance.raw")
    return equivalent_resistance(sweep["v(drain)"], sweep["i(vdrain)"], vdd)


def switching_resistance_pmos(header, width, length, folder, vdd):
    """The same for a pfet charging its drain from 0 to vdd/2, taken over its
    source-drain voltage."""
    folder = Path(folder) / f"pdevice_{width}_{length}"
    spice.run(resistance_deck(header, width, length, "pfet"), folder, "resistance")
    sweep = spice.read_raw(folder / "resistance.raw")
    return equivalent_resistance(vdd - sweep["v(drain)"], sweep["i(vdrain)"], vdd)


def ramp_switches(nodes, step):
    """Switches from the ramp source to each node, and the control lines that close
    them one at a time and write ramp<index>.raw for ramped_capacitance."""
    elements = [f"vramp ramp 0 {RAMP}"] + [f"rswitch{index} ramp {node} 1e12" for index, node in enumerate(nodes)]
    control = []
    for index, node in enumerate(nodes):
        control += [f"alter rswitch{index} 1e-3", f"tran {step} 2n", f"write ramp{index}.raw v({node}) i(vramp)",
                    f"alter rswitch{index} 1e12"]
    return elements, control


def ramped_capacitance(raw_path, node, source="vramp"):
    ramp = spice.read_raw(raw_path)
    window = (ramp["time"] >= RAMP_START) & (ramp["time"] <= RAMP_END)
    # the source's current is positive into its plus terminal, so the node receives minus it
    return ramp_capacitance(ramp["time"][window], -ramp[f"i({source})"][window], ramp[f"v({node})"][window])


def report_hand(hand, name):
    """The inputs of a two-term 0.69 RC hand estimate and its ratio, as `name`_hand_ns and
    `name`_hand_ratio."""
    for node, value in hand["capacitances"].items():
        print(f"* capacitance of {node} {value * 1e15:.2f} fF")
    for device, value in hand["resistances"].items():
        width, length = hand["devices"][device]
        print(f"* switching resistance of the {device} device, W {width} L {length}: {value:.0f} ohm")
    print(f"{name}_hand_ns = {hand['estimate'] * 1e9:.4f}")
    print(f"{name}_hand_ratio = {hand['ratio']:.4f}")


def corner_option(parser):
    """--corner, from signoff's environment, which decides whether a hand estimate is made."""
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="the corner run, which decides whether the hand estimates are made")


def command(prog, label, run, report, argv=None, arguments=None):
    """Run a check from signoff's environment; print its figures, or its error and exit 1.
    `arguments` adds options to the parser, and their values go to `run` by name."""
    parser = argparse.ArgumentParser(prog=prog)
    if arguments is not None:
        arguments(parser)
    options = vars(parser.parse_args(argv))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = run(header, netlist, folder, vdd, **options)
    except KeyError as missing:
        print(f"{label}: {missing} is not set", file=sys.stderr)
        return 1
    except (CheckError, EstimateError, spice.SimulationError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0
