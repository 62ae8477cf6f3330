import re
from pathlib import Path

import numpy as np
import pytest

from pipit_tcam.cells import nand_pair, nand_replica, row
from pipit_tcam.model.rows import BLOCKS, replica_row_name
from pipit_tcam.sheets import nand_replica as replica_sheet
from pipit_tcam.sheets import row as row_sheet
from pipit_tcam.sim import replica_check as check
from pipit_tcam.sim.bench import CheckError
from pipit_tcam.sim.row_check import EVAL_ON, stored_levels

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\S+)", path.read_text(), re.MULTILINE)


# cells

def test_replica_ports_follow_the_symbol():
    names = list(dict.fromkeys(port.name for port in nand_replica.build().ports))
    assert names == symbol_pins(ROOT / "xschem" / "tcam_nand_replica.sym")
    assert names == symbol_pins(ROOT / "xschem" / "tcam_nand_pair.sym")


def test_replica_is_the_pair_with_ties():
    pair, replica = nand_pair.build(), nand_replica.build()
    assert replica.boundary == pair.boundary
    assert [(port.name, port.layer, port.box) for port in replica.ports] == \
        [(port.name, port.layer, port.box) for port in pair.ports]
    shapes = {(layer, box) for layer, box in pair.shapes}
    added = [(layer, box) for layer, box in replica.shapes if (layer, box) not in shapes]
    assert shapes <= {(layer, box) for layer, box in replica.shapes}
    assert {layer for layer, _ in added} == {"li", "mcon", "m1"}


def test_replica_sheet_ties_value_high_and_mask_low():
    points = {what: net for *_, net, what in replica_sheet.draw().points}
    for column in (0, 1):
        assert points[f"MCSN{column}.G"] == "VDD"
        assert points[f"MCBP{column}.G"] == "VDD"
        assert points[f"MDC{column}.G"] == "VSS"
    nets = set(points.values())
    assert not nets & {"V0", "V1", "M0", "M1"}


@pytest.mark.parametrize("block", BLOCKS)
def test_replica_row_ports_are_the_schematic_ports(block):
    layout = {port.name for port in row.build(block, replica=True).ports}
    symbol = symbol_pins(ROOT / "xschem" / f"{replica_row_name(block)}.sym")
    assert layout == set(symbol)
    assert symbol == row_sheet.ports(block, replica=True)
    assert {"P0", "P1"} <= layout
    assert row.build(block, replica=True).boundary == row.build(block).boundary


# deck

def test_committed_deck_is_the_generator_output():
    assert (ROOT / check.DECK).read_text() == check.deck(), \
        "benches/replica_nand.sp is stale: run python3 benches/replica_nand_deck.py"


def test_deck_presets_every_real_latch_and_no_replica_net():
    presets = [line for line in check.deck().splitlines() if line.startswith(".ic")]
    assert not [line for line in presets if "replica" in line]
    expected = sum(len(stored_levels(block, ("1" * 2 * block,) * 2)) * len(check.words(block)) for block in BLOCKS)
    assert len(presets) == expected


def test_real_rows_store_the_key_in_both_columns():
    for block in BLOCKS:
        for word in check.words(block):
            nets = check.row_nets(block, word.bits, ("a", "b"))
            for bit, stored in enumerate(word.bits):
                index = row_sheet.ports(block).index(f"SL_B{bit}")
                assert nets[index:index + 2] == (["hit", "vss"] if stored == "1" else ["vss", "hit"])


def test_replica_row_searches_ones():
    nets = check.row_nets(6, "1" * 12, ("a", "b"), replica=True)
    names = row_sheet.ports(6, replica=True)
    assert all(nets[index] == "hit" for index, name in enumerate(names) if name.startswith("SL_"))
    assert all(nets[index] == "vss" for index, name in enumerate(names) if name.startswith("SLB_"))


# post script on synthetic runs

def step(time, at, rising):
    """A 20 ps ramp through vdd/2 at `at` seconds."""
    ramp = np.clip((time - at) / 20e-12 + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def synthetic(replica=(0.9, 0.9), real=None, skip=()):
    """A run in which EVAL's 50% point comes at the same place in every cycle, the
    replica sense falls `replica` ns after it and real P's rise `real[(label, column)]` ns
    after it (0.5 ns unless told)."""
    time = np.linspace(0, check.stop_time() * 1e-9, 20001)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    fired = [(check.cycle_start(index) + EVAL_ON + 0.15) * 1e-9 for index in range(check.CYCLES)]
    evaluate = np.zeros_like(time)
    for at in fired:
        evaluate = np.maximum(evaluate, step(time, at, True) * (time < at + 2e-9))
    waves["v(eval)"] = evaluate

    def pulse(delays, rising):
        wave = np.full_like(time, 0.0 if rising else VDD)
        for at, delay in zip(fired, delays):
            window = (time > at - 0.1e-9) & (time < at + 1.8e-9)
            wave[window] = step(time, at + delay * 1e-9, rising)[window]
        return wave

    for block in BLOCKS:
        waves[f"v(replica{block}_sense)"] = pulse(replica, False)
        for word in check.words(block):
            for column in (0, 1):
                delay = (real or {}).get((word.label, column), 0.5)
                waves[f"v(xreal{block}_{word.label}.p{column})"] = pulse((delay, delay), True)
    for name in skip:
        del waves[name]
    return waves


def test_margin_of_a_synthetic_run():
    replica, real = check.delays(synthetic(), VDD, 6)
    fastest, slowest, margin = check.margins(replica, real)
    assert fastest == pytest.approx(0.9e-9, abs=2e-12)
    assert slowest[0] == pytest.approx(0.5e-9, abs=2e-12)
    assert margin == pytest.approx(1.8, rel=1e-2)


@pytest.mark.parametrize("columns", ((0.6, 0.7), (0.7, 0.6)))
def test_the_later_column_counts(columns):
    real = {("zeros", 0): columns[0], ("zeros", 1): columns[1]}
    _, delays = check.delays(synthetic(real=real), VDD, 8)
    slowest = max(delays)
    assert slowest[0] == pytest.approx(0.7e-9, abs=2e-12)
    assert slowest[1] == "zeros"


@pytest.mark.parametrize("order", ((0.8, 1.0), (1.0, 0.8)))
def test_the_fastest_replica_cycle_counts(order):
    replica, real = check.delays(synthetic(replica=order), VDD, 6)
    assert check.margins(replica, real)[0] == pytest.approx(0.8e-9, abs=2e-12)


def test_slowest_real_row_counts_in_both_orders():
    for first, second in ((("ones", 0.7), ("alternate", 0.6)), (("ones", 0.6), ("alternate", 0.7))):
        real = {(first[0], 0): first[1], (second[0], 1): second[1]}
        _, delays = check.delays(synthetic(real=real), VDD, 6)
        assert max(delays)[0] == pytest.approx(0.7e-9, abs=2e-12)


def test_margin_just_below_one_is_reported_as_it_is():
    assert check.margins([0.999e-9], [(1.0e-9, "ones", 0)])[2] == pytest.approx(0.999)


def test_edge_just_past_the_window_fails():
    time = np.linspace(0, 10e-9, 10001)
    wave = step(time, 5e-9, False)
    assert check.edge(time, wave, VDD / 2, 1e-9, 5.001e-9, True, "sense") == pytest.approx(5e-9, abs=1e-12)
    with pytest.raises(CheckError):
        check.edge(time, wave, VDD / 2, 1e-9, 4.999e-9, True, "sense")


def test_a_replica_that_never_falls_fails():
    waves = synthetic()
    waves["v(replica8_sense)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(CheckError, match="replica sense"):
        check.delays(waves, VDD, 8)


def test_a_real_row_that_never_matches_fails():
    waves = synthetic()
    waves["v(xreal6_alternate.p1)"] = np.zeros_like(waves["time"])
    with pytest.raises(CheckError, match="P1 of xreal6_alternate"):
        check.delays(waves, VDD, 6)


def test_missing_vector_fails():
    with pytest.raises(CheckError, match="no v\\(xreal6_ones.p0\\)"):
        check.delays(synthetic(skip=["v(xreal6_ones.p0)"]), VDD, 6)


def test_no_delays_or_non_positive_delays_fail():
    with pytest.raises(CheckError):
        check.margins([], [(1e-9, "ones", 0)])
    with pytest.raises(CheckError):
        check.margins([0.0], [(1e-9, "ones", 0)])


def test_missing_or_garbled_run_fails(tmp_path):
    assert check.main(["--dir", str(tmp_path)]) == 1
    (tmp_path / check.RAW).write_bytes(b"Title: garbled\nNo. Variables: x\n")
    assert check.main(["--dir", str(tmp_path)]) == 1
    assert check.main(["--dir", str(tmp_path / "absent")]) == 1
