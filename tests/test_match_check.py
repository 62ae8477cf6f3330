import numpy as np
import pytest

from pipit_tcam.sim import match_check as check

VDD = 1.8


def synthetic_waves(discharge_after=None, levels=None):
    """Match lines that fall `discharge_after[(row, cycle)]` seconds after the search
    lines switch wherever the word mismatches, and hold their precharge otherwise."""
    time = np.linspace(0, len(check.KEYS) * check.PERIOD, 12001)
    waves = {"time": time}
    discharge_after = discharge_after or {}
    for row, word in check.CONTENTS.items():
        line = np.full_like(time, VDD)
        for cycle, key in enumerate(check.KEYS):
            start = cycle * check.PERIOD
            fired = start + (check.SEARCH_ON + check.SEARCH_EDGE / 2) * 1e-9
            end = start + check.SEARCH_OFF * 1e-9
            if not check.expected_match(word, key):
                delay = discharge_after.get((row, cycle), 80e-12)
                window = (time >= fired) & (time < end)
                line[window] = np.clip(VDD - (time[window] - fired) * VDD / (2 * delay), 0, VDD)
        if levels and row in levels:
            line[:] = levels[row]
        waves[f"v({check.match_line(row)})"] = line
    return waves


def test_encoding_table_of_the_match_lines():
    assert check.expected_match("01", "01")
    assert not check.expected_match("01", "11")      # stored 0, searched 1
    assert not check.expected_match("01", "00")      # stored 1, searched 0
    assert check.expected_match("X1", "01") and check.expected_match("X1", "11")
    assert check.one_bit_mismatches() == [(0, 1), (0, 2), (1, 2)]


def test_clean_lines_and_the_slowest_discharge_in_either_order():
    for slow, fast in (((0, 1), (1, 2)), ((1, 2), (0, 1))):
        errors, discharges, _ = check.evaluate(synthetic_waves({slow: 150e-12, fast: 60e-12}), VDD)
        assert errors == 0
        assert max(discharges.values()) == pytest.approx(150e-12, rel=0.02)


def test_line_just_past_the_decision_level():
    # row 1 matches in the first two cycles and mismatches in the third
    errors, _, _ = check.evaluate(synthetic_waves(levels={1: VDD / 2 - 0.01}), VDD)
    assert errors == 2
    errors, _, _ = check.evaluate(synthetic_waves(levels={1: VDD / 2 + 0.01}), VDD)
    assert errors == 1


def test_missing_vectors_fail():
    waves = synthetic_waves()
    del waves[f"v({check.match_line(1)})"]
    with pytest.raises(check.CheckError):
        check.evaluate(waves, VDD)


def test_stack_devices_are_read_from_the_netlist():
    netlist = "\n".join([
        "X1 ML_R0 SL_B0 a_10_20# VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15",
        "X2 a_10_20# xr0b0_x VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=0.5 l=0.15",
        "X3 xr0b0_xb xr0b0_x VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=0.64 l=0.15",
    ])
    assert check.stack_device_sizes(netlist) == [(0.42, 0.15), (0.5, 0.15)]
    with pytest.raises(check.CheckError):
        check.stack_device_sizes(netlist.replace("X2 a_10_20#", "X2 a_99_99#"))
    with pytest.raises(check.CheckError):
        check.stack_device_sizes(netlist.replace("w=0.42 ", ""))


def test_missing_inputs_fail(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(check.CheckError, match="missing"):
        check.run_check(header, tmp_path / "nothing.spice", tmp_path, VDD)


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert check.main([]) == 1
    assert "ml_errors" not in capsys.readouterr().out
