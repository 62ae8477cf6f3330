"""Match-line check of the extracted tcam_nor_cell_2x2.

Each row is a two-bit word on its own match line.  The bench precharges the match lines
through its own pMOS, as the main-bank precharge cell will, then drives the search lines
and samples the match lines: a one-bit mismatch of either polarity must discharge its
line, and a match or a stored don't care must leave it high.
"""

from pathlib import Path

import numpy as np

from ..model.encoding import nor_encode
from ..model.estimates import fifty_percent_delay
from . import spice
from .bench import (RAMP, CheckError, command, extracted_netlist, initial_condition, ramped_capacitance,
                    switching_resistance)
from .waves import crossing, step_wave

CELL = "tcam_nor_cell_2x2"
PORTS = ("WL_R0 ML_R0 WL_R1 ML_R1 SL_B0 SLB_B0 BLX_B0 BLXB_B0 BLY_B0 BLYB_B0 "
         "SL_B1 SLB_B1 BLX_B1 BLXB_B1 BLY_B1 BLYB_B1 VDD VSS").split()

# stored words and search keys, bit 0 first
CONTENTS = {0: "01", 1: "X1"}
KEYS = ("01", "11", "00")

PERIOD = 4e-9
PRECHARGE_OFF, SEARCH_ON, SAMPLE, SEARCH_OFF, PRECHARGE_ON = 1.0, 1.2, 3.5, 3.6, 3.7
EDGE = 0.1

# the search lines switch as a near step, as the 0.69 RC estimate assumes
SEARCH_EDGE = 0.02
PRECHARGE_W, PRECHARGE_L = 0.42, 0.15


def match_line(row):
    return f"ml_r{row}"


def stored(word):
    return [nor_encode(0, 1) if bit == "X" else nor_encode(int(bit), 0) for bit in word]


def expected_match(word, key):
    # a stack conducts when its search line and its storage node are both high
    for bit, (x, y) in enumerate(stored(word)):
        search = int(key[bit])
        if (search and x) or (not search and y):
            return False
    return True


def one_bit_mismatches():
    """(row, cycle) of every search that mismatches its word at exactly one bit."""
    cases = []
    for row, word in CONTENTS.items():
        for cycle, key in enumerate(KEYS):
            wrong = [bit for bit in range(2) if word[bit] != "X" and word[bit] != key[bit]]
            if len(wrong) == 1:
                cases.append((row, cycle))
    return cases


def control_waves():
    precharge = []
    search = {(bit, polarity): [] for bit in range(2) for polarity in (0, 1)}
    for cycle, key in enumerate(KEYS):
        start = cycle * PERIOD * 1e9
        precharge += [(start + PRECHARGE_OFF, 1), (start + PRECHARGE_ON, 0)]
        for bit in range(2):
            value = int(key[bit])
            search[(bit, 1)] += [(start + SEARCH_ON, value), (start + SEARCH_OFF, 0)]
            search[(bit, 0)] += [(start + SEARCH_ON, 1 - value), (start + SEARCH_OFF, 0)]
    return precharge, search


def storage_conditions():
    lines = []
    for row, word in CONTENTS.items():
        for bit, (x, y) in enumerate(stored(word)):
            prefix = f"xdut.xr{row}b{bit}_"
            for net, level in (("x", x), ("xb", 1 - x), ("y", y), ("yb", 1 - y)):
                lines.append(initial_condition(f"{prefix}{net}", f"{level}*vdd"))
    return lines


def circuit(header, netlist):
    lines = [f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}", "vss vss 0 0",
             f"xdut {' '.join(port.lower() for port in PORTS)} {CELL}"]
    for row in range(2):
        lines.append(f"vwl_r{row} wl_r{row} 0 0")
        lines.append(f"xprecharge{row} {match_line(row)} pchb vdd vdd sky130_fd_pr__pfet_01v8 "
                     f"w={PRECHARGE_W} l={PRECHARGE_L}")
    for bit in range(2):
        for line in ("blx", "blxb", "bly", "blyb"):
            lines.append(f"v{line}_b{bit} {line}_b{bit} 0 {{vdd}}")
    return lines


def transient_deck(header, netlist):
    precharge, search = control_waves()
    lines = [f"* match-line check of {CELL}"] + circuit(header, netlist)
    lines.append(f"vpchb pchb 0 {step_wave(precharge, EDGE)}")
    for bit in range(2):
        lines.append(f"vsl_b{bit} sl_b{bit} 0 {step_wave(search[(bit, 1)], SEARCH_EDGE)}")
        lines.append(f"vslb_b{bit} slb_b{bit} 0 {step_wave(search[(bit, 0)], SEARCH_EDGE)}")
    lines += storage_conditions()
    vectors = ["v(sl_b0)", "v(slb_b0)", "v(sl_b1)", "v(slb_b1)"] + [f"v({match_line(row)})" for row in range(2)]
    stop = len(KEYS) * PERIOD * 1e9
    lines += [".control", f"tran 5p {stop:.4g}n", f"write match.raw {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(header, netlist):
    """Ramps match line 0 from vdd to vdd/2 with both search lines of every bit low."""
    lines = [f"* match-line capacitance of {CELL}"] + circuit(header, netlist)
    lines += ["vpchb pchb 0 {vdd}"]
    for bit in range(2):
        lines += [f"vsl_b{bit} sl_b{bit} 0 0", f"vslb_b{bit} slb_b{bit} 0 0"]
    lines += storage_conditions()
    lines += [f"vramp ramp 0 {RAMP}",
              f"rswitch ramp {match_line(0)} 1e-3", initial_condition(match_line(1), "vdd"),
              ".control", "tran 2p 2n", f"write ramp.raw v({match_line(0)}) i(vramp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def evaluate(waves, vdd):
    """Errors and the discharge time of every one-bit mismatch."""
    time = waves.get("time")
    if time is None:
        raise CheckError("the transient holds no time vector")
    errors, discharges, report = 0, {}, []
    for row, word in CONTENTS.items():
        line = waves.get(f"v({match_line(row)})")
        if line is None:
            raise CheckError(f"the transient holds no v({match_line(row)})")
        for cycle, key in enumerate(KEYS):
            start = cycle * PERIOD
            sample = float(np.interp(start + SAMPLE * 1e-9, time, line))
            expected = expected_match(word, key)
            seen = sample > vdd / 2
            if seen != expected:
                errors += 1
            report.append((row, cycle, key, expected, sample))
            if (row, cycle) in one_bit_mismatches():
                fired = start + (SEARCH_ON + SEARCH_EDGE / 2) * 1e-9
                fall = crossing(time, line, vdd / 2, fired)
                if fall is not None and fall < start + SAMPLE * 1e-9:
                    discharges[(row, cycle)] = fall - fired
    return errors, discharges, report


def stack_device_sizes(netlist_text):
    """W and L of the search-line and storage devices of the SL stack of cell (0, 0)."""
    devices = []
    for line in netlist_text.splitlines():
        found = spice.DEVICE.match(line.strip())
        if found and found.group(5).lower() == "sky130_fd_pr__nfet_01v8":
            drain, gate, source = (net.lower() for net in found.group(1, 2, 3))
            devices.append((gate, {drain, source}, line.strip()))
    search = [(terminals, line) for gate, terminals, line in devices
              if gate == "sl_b0" and match_line(0) in terminals]
    if len(search) != 1:
        raise CheckError(f"expected one search-line device on {match_line(0)} with gate sl_b0, found {len(search)}")
    inner = (search[0][0] - {match_line(0)}).pop()
    storage = [line for gate, terminals, line in devices if gate == "xr0b0_x" and terminals == {inner, "vss"}]
    if len(storage) != 1:
        raise CheckError(f"expected one storage device between {inner} and vss, found {len(storage)}")
    sizes = []
    for line in (search[0][1], storage[0]):
        try:
            sizes.append(spice.device_size(line, "sky130_fd_pr__nfet_01v8", spice.DEVICE.match(line).group(2),
                                           spice.DEVICE.match(line).group(1, 3)))
        except spice.SimulationError as error:
            raise CheckError(str(error)) from None
    return sizes


def run_check(header, netlist, folder, vdd):
    netlist_text = extracted_netlist(header, netlist, CELL)
    folder = Path(folder)

    spice.run(transient_deck(header, netlist), folder, "match")
    waves = spice.read_raw(folder / "match.raw")
    errors, discharges, report = evaluate(waves, vdd)
    first = one_bit_mismatches()[0]
    if first not in discharges:
        raise CheckError(f"row {first[0]} did not discharge in cycle {first[1]}, so no delay can be compared")

    spice.run(capacitance_deck(header, netlist), folder, "ramp")
    capacitance = ramped_capacitance(folder / "ramp.raw", match_line(0))
    resistance = sum(switching_resistance(header, *size, folder, vdd) for size in stack_device_sizes(netlist_text))

    row, cycle = first
    fired = cycle * PERIOD + (SEARCH_ON + SEARCH_EDGE / 2) * 1e-9
    start = float(np.interp(fired, waves["time"], waves[f"v({match_line(row)})"]))
    estimate = fifty_percent_delay([resistance], [capacitance], vdd, start)
    return dict(errors=errors, discharges=discharges, report=report, estimate=estimate,
                resistance=resistance, capacitance=capacitance, simulated=discharges[first])


def report(result):
    for row, cycle, key, expected, sample in result["report"]:
        print(f"* row {row} word {CONTENTS[row]} key {key}: {'match' if expected else 'mismatch'} "
              f"expected, match line {sample:.3f} V")
    print(f"* stack resistance {result['resistance']:.0f} ohm, "
          f"match-line capacitance {result['capacitance'] * 1e15:.2f} fF")
    print(f"ml_errors = {result['errors']}")
    print(f"ml_discharge_ns = {max(result['discharges'].values()) * 1e9:.4f}")
    print(f"ml_estimate_ns = {result['estimate'] * 1e9:.4f}")
    print(f"ml_estimate_ratio = {result['simulated'] / result['estimate']:.4f}")


def main(argv=None):
    return command("benches/match_nor.py", "match-line check", run_check, report, argv)
