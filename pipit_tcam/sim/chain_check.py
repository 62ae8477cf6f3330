"""Chain check of the extracted tcam_nand_pair_2x2.

The two rows give four two-cell chains (column 0 and column 1 of each row).  Each chain
gets a starter and a left-node precharge from the bench, as the starter cell will give
it, and the bench runs three search cycles.  The far end of every chain must be low
after a full match and high otherwise, as the NAND encoding says.
"""

from pathlib import Path

import numpy as np

from ..model.encoding import nand_encode
from ..model.estimates import fifty_percent_delay
from . import spice
from .bench import (CheckError, command, extracted_netlist, initial_condition, ramp_switches, ramped_capacitance,
                    switching_resistance)
from .waves import crossing, step_wave

CELL = "tcam_nand_pair_2x2"
PORTS = ("WL0_R0 WL1_R0 PCHB_R0 WL0_R1 WL1_R1 PCHB_R1 SL_B0 SLB_B0 BLV_B0 BLVB_B0 BLM_B0 BLMB_B0 "
         "SL_B1 SLB_B1 BLV_B1 BLVB_B1 BLM_B1 BLMB_B1 ML0L_R0 ML0R_R0 ML1L_R0 ML1R_R0 ML0L_R1 ML0R_R1 "
         "ML1L_R1 ML1R_R1 VDD VSS").split()

# stored words and search keys, bit 0 first
CONTENTS = {(0, 0): "01", (0, 1): "11", (1, 0): "00", (1, 1): "X1"}
KEYS = ("01", "11", "00")

PERIOD = 6e-9
SEARCH_ON, PRECHARGE_OFF, EVAL_ON, SAMPLE, EVAL_OFF, PRECHARGE_ON = 1.0, 1.5, 1.7, 4.9, 5.0, 5.3
EDGE = 0.1

# the starter is driven by a near step, as the Elmore estimate assumes; the precharge and
# search-line edges stay realistic because they set the chain-node lift
EVAL_EDGE = 0.02
STARTER_W, STARTER_L = 0.84, 0.15


def chains():
    return sorted(CONTENTS)


def nodes(row, column):
    return f"ml{column}l_r{row}", f"xdut.ml{column}_r{row}_mid", f"ml{column}r_r{row}"


def stored(word):
    return [nand_encode(0, 1) if bit == "X" else nand_encode(int(bit), 0) for bit in word]


def expected_match(word, key):
    # the chain conducts through a cell when G (key equals V) or M is high
    return all(int(key[bit]) == value or mask for bit, (value, mask) in enumerate(stored(word)))


def control_waves():
    cycles = len(KEYS)
    pchb, evaluate = [], []
    search = {(bit, polarity): [] for bit in range(2) for polarity in (0, 1)}
    for cycle, key in enumerate(KEYS):
        start = cycle * PERIOD * 1e9
        pchb += [(start + PRECHARGE_OFF, 1), (start + PRECHARGE_ON, 0)]
        evaluate += [(start + EVAL_ON, 1), (start + EVAL_OFF, 0)]
        for bit in range(2):
            value = int(key[bit])
            search[(bit, 1)] += [(start + SEARCH_ON, value), (start + EVAL_OFF, 0)]
            search[(bit, 0)] += [(start + SEARCH_ON, 1 - value), (start + EVAL_OFF, 0)]
    return cycles, pchb, evaluate, search


def storage_conditions():
    lines = []
    for (row, column), word in CONTENTS.items():
        for bit, (value, mask) in enumerate(stored(word)):
            prefix = f"xdut.xr{row}b{bit}_"
            for net, level in ((f"v{column}", value), (f"vb{column}", 1 - value),
                               (f"m{column}", mask), (f"mb{column}", 1 - mask)):
                lines.append(initial_condition(f"{prefix}{net}", f"{level}*vdd"))
    return lines


def circuit(header, netlist):
    lines = [f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}", "vss vss 0 0"]
    connections = []
    for port in PORTS:
        lowered = port.lower()
        if lowered.startswith("pchb"):
            connections.append("pchb")
        else:
            connections.append(lowered)
    lines.append(f"xdut {' '.join(connections)} {CELL}")
    for row in range(2):
        for word_line in (f"wl0_r{row}", f"wl1_r{row}"):
            lines.append(f"v{word_line} {word_line} 0 0")
    for bit in range(2):
        for line in ("blv", "blvb", "blm", "blmb"):
            lines.append(f"v{line}_b{bit} {line}_b{bit} 0 {{vdd}}")
    for row, column in chains():
        left = nodes(row, column)[0]
        lines.append(f"xstart{row}{column} {left} eval vss vss sky130_fd_pr__nfet_01v8 "
                     f"w={STARTER_W} l={STARTER_L}")
        lines.append(f"xfill{row}{column} {left} pchb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
    return lines


def transient_deck(header, netlist):
    cycles, pchb, evaluate, search = control_waves()
    lines = [f"* chain check of {CELL}"] + circuit(header, netlist)
    lines.append(f"vpchb pchb 0 {step_wave(pchb, EDGE)}")
    lines.append(f"veval eval 0 {step_wave(evaluate, EVAL_EDGE)}")
    for bit in range(2):
        lines.append(f"vsl_b{bit} sl_b{bit} 0 {step_wave(search[(bit, 1)], EDGE)}")
        lines.append(f"vslb_b{bit} slb_b{bit} 0 {step_wave(search[(bit, 0)], EDGE)}")
    lines += storage_conditions()
    vectors = ["v(eval)", "v(pchb)"] + [f"v({node})" for chain in chains() for node in nodes(*chain)]
    stop = cycles * PERIOD * 1e9
    lines += [".control", f"tran 5p {stop:.4g}n", f"write chain.raw {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(header, netlist):
    """Ramps each node of chain (0, 0) from vdd to vdd/2 in turn, with every chain device off."""
    lines = [f"* node capacitance of chain 0 of {CELL}"] + circuit(header, netlist)
    lines += ["vpchb pchb 0 {vdd}", "veval eval 0 0"]
    for bit in range(2):
        lines += [f"vsl_b{bit} sl_b{bit} 0 0", f"vslb_b{bit} slb_b{bit} 0 0"]
    lines += storage_conditions()
    elements, control = ramp_switches(nodes(0, 0), "2p")
    lines += elements + [initial_condition(node, "vdd") for node in nodes(0, 0)]
    lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def match_device_size(netlist_text, row=0, column=0, bit=0):
    """W and L of the match device of one cell, read from the extracted netlist."""
    chain = [node.removeprefix("xdut.") for node in nodes(row, column)]
    try:
        return spice.device_size(netlist_text, "sky130_fd_pr__nfet_01v8", f"xr{row}b{bit}_g{column}",
                                 chain[bit:bit + 2])
    except spice.SimulationError as error:
        raise CheckError(f"match device: {error}") from None


def evaluate(waves, vdd):
    """Errors, the slowest full-match fall and the peak chain-node voltage."""
    time = waves.get("time")
    if time is None:
        raise CheckError("the transient holds no time vector")
    errors, falls, report = 0, {}, []
    for row, column in chains():
        far = waves.get(f"v({nodes(row, column)[2]})")
        if far is None:
            raise CheckError(f"the transient holds no v({nodes(row, column)[2]})")
        for cycle, key in enumerate(KEYS):
            start = cycle * PERIOD
            sample = float(np.interp(start + SAMPLE * 1e-9, time, far))
            expected = expected_match(CONTENTS[(row, column)], key)
            seen = sample < vdd / 2
            if seen != expected:
                errors += 1
            report.append((row, column, cycle, key, expected, sample))
            if expected:
                evaluate_edge = start + (EVAL_ON + EVAL_EDGE / 2) * 1e-9
                fall = crossing(time, far, vdd / 2, evaluate_edge)
                if fall is None or fall > start + SAMPLE * 1e-9:
                    # low at the sample without falling after the starter fired
                    if seen:
                        errors += 1
                else:
                    falls[(row, column, cycle)] = fall - evaluate_edge
    # the left node belongs to the bench's starter, the other two to the pairs
    peak = max(float(np.max(waves[f"v({node})"])) for chain in chains() for node in nodes(*chain)[1:])
    start_peak = max(float(np.max(waves[f"v({nodes(*chain)[0]})"])) for chain in chains())
    return errors, falls, (peak, start_peak), report


def run_check(header, netlist, folder, vdd):
    netlist_text = extracted_netlist(header, netlist, CELL)
    folder = Path(folder)

    spice.run(transient_deck(header, netlist), folder, "chain")
    waves = spice.read_raw(folder / "chain.raw")
    errors, falls, peak, report = evaluate(waves, vdd)
    if (0, 0, 0) not in falls:
        raise CheckError("chain 0 did not fall in the first cycle, so no delay can be compared")

    spice.run(capacitance_deck(header, netlist), folder, "ramp")
    capacitances = [ramped_capacitance(folder / f"ramp{index}.raw", node) for index, node in enumerate(nodes(0, 0))]
    width, length = match_device_size(netlist_text)
    resistances = [switching_resistance(header, *size, folder, vdd)
                   for size in ((STARTER_W, STARTER_L), (width, length), (width, length))]

    fired = (EVAL_ON + EVAL_EDGE / 2) * 1e-9
    start = float(np.interp(fired, waves["time"], waves[f"v({nodes(0, 0)[2]})"]))
    estimate = fifty_percent_delay(resistances, capacitances, vdd, start)
    return dict(errors=errors, falls=falls, peak=peak, report=report, estimate=estimate,
                resistances=resistances, capacitances=capacitances, simulated=falls[(0, 0, 0)])


def report(result):
    for row, column, cycle, key, expected, sample in result["report"]:
        print(f"* chain r{row}c{column} word {CONTENTS[(row, column)]} key {key}: "
              f"{'match' if expected else 'mismatch'} expected, far end {sample:.3f} V")
    print(f"* resistances {', '.join(f'{value:.0f}' for value in result['resistances'])} ohm, "
          f"capacitances {', '.join(f'{value * 1e15:.2f}' for value in result['capacitances'])} fF")
    print(f"chain_errors = {result['errors']}")
    print(f"chain_fall_ns = {max(result['falls'].values()) * 1e9:.4f}")
    print(f"chain_elmore_ns = {result['estimate'] * 1e9:.4f}")
    print(f"chain_elmore_ratio = {result['simulated'] / result['estimate']:.4f}")
    print(f"chain_peak_v = {result['peak'][0]:.4f}")
    print(f"chain_start_peak_v = {result['peak'][1]:.4f}")


def main(argv=None):
    return command("benches/chain_nand.py", "chain check", run_check, report, argv)
