import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pipit_tcam.check.guard_ring import (DIFF, LI, LICON, NSDM, NWELL, POLY, PSDM, TAP, CheckError, check,
                                         main)

ROOT = Path(__file__).resolve().parents[1]

# the ring's hole spans (0, 0) to (60, 40) um, and gates sit on y = 20
WIDTH, HEIGHT = 60.0, 40.0
HALF_GATE = 0.075


class Sketch:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def transistor(self, x, y=20.0):
        self.box(DIFF, x - 0.3, y - 0.21, x + 0.3, y + 0.21)
        self.box(POLY, x - HALF_GATE, y - 0.4, x + HALF_GATE, y + 0.4)

    def tap(self, x1, y1, x2, y2, implant=PSDM):
        self.box(TAP, x1, y1, x2, y2)
        self.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box(LI, x1, y1, x2, y2)
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        self.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def ring(self, gap=0.0, width=0.5):
        self.tap(-width, -width, WIDTH + width, 0)
        self.tap(-width, HEIGHT, WIDTH + width, HEIGHT + width)
        self.tap(WIDTH, 0, WIDTH + width, HEIGHT)
        if gap:
            # the gap is in the tap alone, so the implant and li still run across it
            self.tap(-width, 0, 0, HEIGHT / 2)
            self.tap(-width, HEIGHT / 2 + gap, 0, HEIGHT)
            self.box(LI, -width, 0, 0, HEIGHT)
            self.box(PSDM, -width - 0.125, 0, 0.125, HEIGHT)
        else:
            self.tap(-width, 0, 0, HEIGHT)

    def pfet_well(self, x1=20.0, x2=50.0):
        self.box(NWELL, x1, 10, x2, 30)


def layout():
    result = db.Layout()
    result.dbu = 0.001
    return result


def write(path, layout):
    layout.write(str(path))
    return path


def nfet_bank(layout, name, distance, ring=True):
    sketch = Sketch(layout, name)
    if ring:
        sketch.ring()
    sketch.transistor(distance - HALF_GATE)
    return sketch


def pfet_bank(layout, name, distance):
    sketch = Sketch(layout, name)
    sketch.ring()
    sketch.pfet_well()
    sketch.tap(21.0, 19.5, 21.5, 20.5, implant=NSDM)
    sketch.transistor(21.5 + distance - HALF_GATE)
    return sketch


# ring
def test_ring_passes(tmp_path):
    result = check(write(tmp_path / "bank.gds", nfet_bank(layout(), "bank", 5.0).layout), ["bank"])
    assert result.error_count == 0
    assert result.worst_um == pytest.approx(5.0)


def test_missing_ring_fails(tmp_path):
    sketch = nfet_bank(layout(), "bank", 5.0, ring=False)
    sketch.tap(2.0, 19.5, 2.5, 20.5)
    result = check(write(tmp_path / "bank.gds", sketch.layout), ["bank"])
    assert result.error_count == 1
    assert "no closed p+ guard ring" in result.cells[0].errors[0]


def test_ring_with_one_grid_step_gap_fails(tmp_path):
    sketch = Sketch(layout(), "bank")
    sketch.ring(gap=0.005)
    sketch.transistor(5.0)
    result = check(write(tmp_path / "bank.gds", sketch.layout), ["bank"])
    assert result.error_count == 1
    assert "no closed p+ guard ring" in result.cells[0].errors[0]


def test_ring_touching_at_corners_fails(tmp_path):
    sketch = Sketch(layout(), "bank")
    sketch.tap(0, -0.5, WIDTH, 0)
    sketch.tap(WIDTH, 0, WIDTH + 0.5, HEIGHT)
    sketch.tap(0, HEIGHT, WIDTH, HEIGHT + 0.5)
    sketch.tap(-0.5, 0, 0, HEIGHT)
    sketch.transistor(5.0)
    result = check(write(tmp_path / "bank.gds", sketch.layout), ["bank"])
    assert result.error_count == 1


def test_transistor_outside_ring_fails(tmp_path):
    sketch = nfet_bank(layout(), "bank", 5.0)
    sketch.transistor(WIDTH + 3.0)
    result = check(write(tmp_path / "bank.gds", sketch.layout), ["bank"])
    assert result.error_count == 1
    assert "outside the p+ guard ring" in result.cells[0].errors[0]


# n-well ring
def test_well_meeting_ring_needs_ntap_ring(tmp_path):
    sketch = pfet_bank(layout(), "bank", 5.0)
    sketch.pfet_well(x1=0.6)
    result = check(write(tmp_path / "bank.gds", sketch.layout), ["bank"])
    assert result.error_count == 1
    assert "no n-tap ring" in result.cells[0].errors[0]

    sketch.tap(0.8, 10.2, 1.1, 29.8, implant=NSDM)
    result = check(write(tmp_path / "ringed.gds", sketch.layout), ["bank"])
    assert result.error_count == 0


# tap distance
@pytest.mark.parametrize("bank", [nfet_bank, pfet_bank])
@pytest.mark.parametrize("distance, errors", [(14.9, 0), (15.1, 1)])
def test_tap_distance_limit(tmp_path, bank, distance, errors):
    result = check(write(tmp_path / "bank.gds", bank(layout(), "bank", distance).layout), ["bank"])
    assert result.worst_um == pytest.approx(distance)
    assert result.error_count == errors


def test_pfet_ignores_ptap(tmp_path):
    sketch = Sketch(layout(), "bank")
    sketch.ring()
    sketch.pfet_well()
    sketch.transistor(25.0)
    result = check(write(tmp_path / "bank.gds", sketch.layout), ["bank"])
    assert result.error_count == 1
    assert result.worst_um == float("inf")


@pytest.mark.parametrize("order", [["near", "far"], ["far", "near"]])
def test_worst_of_two_banks(tmp_path, order):
    shared = layout()
    nfet_bank(shared, "near", 12.0)
    nfet_bank(shared, "far", 14.5)
    result = check(write(tmp_path / "banks.gds", shared), order)
    assert result.worst_um == pytest.approx(14.5)
    assert result.error_count == 0


# input that must fail
def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError):
        check(tmp_path / "absent.gds", ["bank"])


@pytest.mark.parametrize("keep", [0, 0.5])
def test_truncated_file_fails(tmp_path, keep):
    path = write(tmp_path / "bank.gds", nfet_bank(layout(), "bank", 5.0).layout)
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(CheckError):
        check(path, ["bank"])


def test_missing_cell_fails(tmp_path):
    path = write(tmp_path / "bank.gds", nfet_bank(layout(), "bank", 5.0).layout)
    with pytest.raises(CheckError, match="not in the GDS"):
        check(path, ["bank", "other"])


def test_cell_without_transistors_fails(tmp_path):
    sketch = Sketch(layout(), "bank")
    sketch.ring()
    with pytest.raises(CheckError, match="no transistors"):
        check(write(tmp_path / "bank.gds", sketch.layout), ["bank"])


# command entry
def test_main_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "bank.gds", nfet_bank(layout(), "bank", 15.1).layout)
    assert main([str(path), "bank"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "guard_ring_errors = 1" in lines
    assert "tap_distance_um = 15.100" in lines


def test_bench_fails_without_input(tmp_path):
    bench = [sys.executable, str(ROOT / "benches" / "guard_ring.py")]
    path = write(tmp_path / "bank.gds", nfet_bank(layout(), "bank", 5.0).layout)
    run = subprocess.run([*bench, str(path), "bank"], capture_output=True, text=True, env=dict(os.environ))
    assert run.returncode == 0, run.stderr
    assert "guard_ring_errors = 0" in run.stdout.splitlines()

    run = subprocess.run([*bench, str(tmp_path / "absent.gds"), "bank"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "guard_ring_errors" not in run.stdout
