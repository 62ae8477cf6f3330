"""Plumbing shared by the check commands that signoff runs on extracted netlists."""

import argparse
import os
import re
import sys
from pathlib import Path

from ..model.estimates import EstimateError, equivalent_resistance, ramp_capacitance
from . import spice
from .waves import resistance_deck

# a node is ramped from vdd to vdd/2 between these times to weigh its capacitance
RAMP_START, RAMP_END = 0.5e-9, 1.5e-9
RAMP = "pwl(0 {vdd} 0.5n {vdd} 1.5n {vdd/2} 2n {vdd/2})"


class CheckError(RuntimeError):
    """A check could not be completed."""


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


def ramped_capacitance(raw_path, node, source="vramp"):
    ramp = spice.read_raw(raw_path)
    window = (ramp["time"] >= RAMP_START) & (ramp["time"] <= RAMP_END)
    # the source's current is positive into its plus terminal, so the node receives minus it
    return ramp_capacitance(ramp["time"][window], -ramp[f"i({source})"][window], ramp[f"v({node})"][window])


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
