"""Replica chains of the NAND rows against the slowest full match of real rows, read
from the run of benches/replica_nand.sp, which benches/replica_nand_deck.py writes.

Every row of the deck sees the same EVAL, PCHB and search-line sources. A real row
stores one word in both columns and is searched with that word, so both columns match
with no don't care. The replica row holds its 1 in wiring, and its two partial-match
outputs drive the NAND whose falling edge the strobe senses.
"""

from dataclasses import dataclass

from ..model.rows import BLOCKS, replica_row_name, row_name
from ..sheets.row import ports
from .bench import CheckError, initial_condition, vector
from .logic_check import post, read_run
from .row_check import (EDGE, EVAL_EDGE, EVAL_OFF, EVAL_ON, PERIOD, PRECHARGE_EDGE, PRECHARGE_OFF, PRECHARGE_ON,
                        SEARCH_ON, STROBE_EDGE, WARM_UP, CLEAR_END, stored_levels)
from .waves import crossing, step_wave

DECK = "benches/replica_nand.sp"
RAW = "replica_nand.raw"
CYCLES = 2


@dataclass(frozen=True)
class Word:
    label: str
    bits: str


def words(block):
    width = 2 * block
    return [Word("ones", "1" * width), Word("zeros", "0" * width),
            Word("alternate", "".join(str(bit % 2) for bit in range(width)))]


def real_instance(block, word):
    return f"xreal{block}_{word.label}"


def replica_net(block, name):
    return f"replica{block}_{name}"


def cycle_start(index):
    return WARM_UP + index * PERIOD


def stop_time():
    return cycle_start(CYCLES) + PRECHARGE_OFF


def sources():
    """Every row's EVAL, PCHB and rising search line, one source each."""
    search, pchb, evaluate = [], [], []
    for index in range(CYCLES):
        start = cycle_start(index)
        search += [(start + SEARCH_ON, 1), (start + EVAL_OFF, 0)]
        pchb += [(start + PRECHARGE_OFF, 1), (start + PRECHARGE_ON, 0)]
        evaluate += [(start + EVAL_ON, 1), (start + EVAL_OFF, 0)]
    return [f"vhit hit 0 {step_wave(search, EDGE)}",
            f"vpchb pchb 0 {step_wave(pchb, PRECHARGE_EDGE)}",
            f"veval eval 0 {step_wave(evaluate, EVAL_EDGE)}",
            f"vclr clr 0 {step_wave([(0.0, 1), (CLEAR_END, 0)], STROBE_EDGE)}"]


def row_nets(block, key, outputs, replica=False):
    """Nets of a row's ports in order: key bit 1 raises SL and holds SLB low, key bit 0
    the other way round."""
    fixed = {"vdd": "vdd", "vss": "vss", "wl0": "vss", "wl1": "vss", "pchb": "pchb", "eval": "eval",
             "stb2": "vss", "clr": "clr", "mlout0": outputs[0], "mlout1": outputs[1]}
    if replica:
        fixed.update(p0=replica_net(block, "p0"), p1=replica_net(block, "p1"))
    nets = []
    for port in (name.lower() for name in ports(block, replica)):
        if port in fixed:
            nets.append(fixed[port])
            continue
        line, bit = port.rsplit("_b", 1)
        if line in ("sl", "slb"):
            high = key[int(bit)] == "1"
            nets.append("hit" if high == (line == "sl") else "vss")
        else:
            nets.append("bl")
    return nets


def deck():
    lines = ["* replica chains of the sub-bank and extra-bank rows against the slowest full match of real rows",
             "* written by benches/replica_nand_deck.py", "",
             ".options klu", "vdd vdd 0 {vdd}", "vss vss 0 0", "vbl bl 0 {vdd}"]
    lines += sources()
    vectors = ["v(vdd)", "v(eval)", "v(pchb)", "v(hit)"]
    presets = []
    for block in BLOCKS:
        lines += ["", f"* {2 * block}-bit rows"]
        for word in words(block):
            name = real_instance(block, word)
            outputs = [f"{name[1:]}_out{column}" for column in (0, 1)]
            lines.append(f"{name} {' '.join(row_nets(block, word.bits, outputs))} {row_name(block)}")
            lines += [f"c{output} {output} 0 10f" for output in outputs]
            vectors += [f"v({name}.p0)", f"v({name}.p1)"]
            presets += [initial_condition(f"{name}.{net}", f"{level}*vdd")
                        for net, level in stored_levels(block, (word.bits, word.bits)).items()]
        outputs = [replica_net(block, f"out{column}") for column in (0, 1)]
        sense = replica_net(block, "sense")
        lines.append(f"xreplica{block} {' '.join(row_nets(block, '1' * 2 * block, outputs, True))} "
                     f"{replica_row_name(block)}")
        lines += [f"c{output} {output} 0 10f" for output in outputs]
        lines.append(f"xsense{block} {replica_net(block, 'p0')} {replica_net(block, 'p1')} {sense} vdd vss "
                     "tcam_logic_nand2")
        lines.append(f"xstrobe{block} {sense} strobe{block} vdd vss tcam_strobe")
        vectors += [f"v({replica_net(block, 'p0')})", f"v({replica_net(block, 'p1')})", f"v({sense})"]
    lines += ["", "* real storage only; the replica's is wired"] + presets
    lines += ["", ".control", f"tran 5p {stop_time():.4f}n 0 20p uic"]
    lines += [f"write {RAW} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge(time, wave, level, start, end, falling, what):
    """Time of the first crossing after start, which must come before end."""
    at = crossing(time, wave, level, start, falling)
    if at is None or at > end:
        raise CheckError(f"{what} did not {'fall' if falling else 'rise'} through {level:.3f} V before EVAL fell")
    return at


def delays(waves, vdd, block):
    """(replica delays, real delays) of every cycle in seconds: EVAL 50% rise to the
    replica sense's 50% fall, and to the later P of each real row."""
    time = vector(waves, "time")
    evaluate = vector(waves, "v(eval)")
    half = vdd / 2
    replica, real = [], []
    for index in range(CYCLES):
        start = cycle_start(index) * 1e-9
        end = (cycle_start(index) + EVAL_OFF) * 1e-9
        fired = edge(time, evaluate, half, start, end, False, f"EVAL of cycle {index}")
        sense = vector(waves, f"v({replica_net(block, 'sense')})")
        replica.append(edge(time, sense, half, fired, end, True, f"the {block}-cell replica sense") - fired)
        for word in words(block):
            name = real_instance(block, word)
            rises = [edge(time, vector(waves, f"v({name}.p{column})"), half, fired, end, False,
                          f"P{column} of {name}, cycle {index}") for column in (0, 1)]
            real.append((max(rises) - fired, word.label, index))
    return replica, real


def margins(replica, real):
    """Fastest replica and slowest real delay, and their ratio."""
    if not replica or not real:
        raise CheckError("no delay to compare")
    fastest = min(replica)
    slowest = max(real)
    if fastest <= 0 or slowest[0] <= 0:
        raise CheckError("a delay is not positive")
    return fastest, slowest, fastest / slowest[0]


def evaluate(folder):
    waves, vdd = read_run(folder, RAW)
    result = {}
    for block in BLOCKS:
        result[block] = margins(*delays(waves, vdd, block))
    return result


def report(result):
    for block, (replica, slowest, margin) in result.items():
        print(f"* slowest real full match of {row_name(block)}: word {slowest[1]}, cycle {slowest[2]}")
        print(f"replica{block}_ns = {replica * 1e9:.4f}")
        print(f"real{block}_ns = {slowest[0] * 1e9:.4f}")
        print(f"replica{block}_margin = {margin:.4f}")


def main(argv=None):
    return post("benches/replica_nand_post.py", "replica check", evaluate, report, argv)
