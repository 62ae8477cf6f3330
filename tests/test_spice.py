import pytest

from pipit_tcam.sim import spice

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
c1 b 0 1p
{ic}
.control
tran 1n 5n
write run.raw v(b)
.endc
.end
"""


def test_clean_run_is_read_back(tmp_path):
    spice.run(DIVIDER.format(ic=".ic v(b)=0.5"), tmp_path, "run")
    waves = spice.read_raw(tmp_path / "run.raw")
    assert waves["v(b)"][-1] == pytest.approx(0.5, abs=1e-3)


def test_initial_condition_on_a_missing_node_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="non-existent node"):
        spice.run(DIVIDER.format(ic=".ic v(nowhere)=0.5"), tmp_path, "run")


def test_net_named_error_in_the_initial_solution_passes(tmp_path):
    deck = DIVIDER.replace("b", "error").format(ic=".ic v(error)=0.5")
    spice.run(deck, tmp_path, "run")
    assert "error" in (tmp_path / "run.log").read_text().lower()


def test_solution_rows_are_told_from_messages():
    assert spice.solution_row("error                              2.61289e-07")
    assert not spice.solution_row("Error: no such vector")
    assert not spice.solution_row("error 2.6e-07 at node x")
    assert not spice.solution_row("doAnalyses: TRAN:  Timestep too small")


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.format(ic="r3 b").replace("tran 1n 5n", "tran"), tmp_path, "run")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "none.raw")


def test_device_size_is_read_and_garbled_lines_fail():
    line = "X3 a g b VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=0.84 l=0.15"
    assert spice.device_size(line, "sky130_fd_pr__nfet_01v8", "g", ("b", "a")) == (0.84, 0.15)
    with pytest.raises(spice.SimulationError):
        spice.device_size(line.replace("w=0.84", "w=wide"), "sky130_fd_pr__nfet_01v8", "g", ("a", "b"))
    with pytest.raises(spice.SimulationError):
        spice.device_size(line, "sky130_fd_pr__pfet_01v8", "g", ("a", "b"))
