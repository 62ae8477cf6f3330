import numpy as np
import pytest

from pipit_tcam.sim import chain_check as check, waves

VDD = 1.8


def synthetic_waves(fall_after=None, peaks=None, far_levels=None):
    """Far ends that fall `fall_after[chain]` seconds after the starter fires in every
    cycle where the chain matches, and hold their precharge otherwise."""
    time = np.linspace(0, len(check.KEYS) * check.PERIOD, 20001)
    waves = {"time": time}
    fall_after = fall_after or {}
    peaks = peaks or {}
    for chain in check.chains():
        left, middle, far = check.nodes(*chain)
        wave = np.full_like(time, VDD)
        for cycle, key in enumerate(check.KEYS):
            start = cycle * check.PERIOD
            fired = start + (check.EVAL_ON + check.EVAL_EDGE / 2) * 1e-9
            end = start + check.EVAL_OFF * 1e-9
            if check.expected_match(check.CONTENTS[chain], key):
                delay = fall_after.get(chain, 50e-12)
                window = (time >= fired) & (time < end)
                wave[window] = np.clip(VDD - (time[window] - fired) * VDD / (2 * delay), 0, VDD)
        if far_levels and chain in far_levels:
            wave[:] = far_levels[chain]
        for name in (left, middle, far):
            waves[f"v({name})"] = wave.copy()
        if chain in peaks:
            waves[f"v({middle})"][10] = peaks[chain]
    return waves


def test_encoding_table_of_the_chains():
    assert check.expected_match("01", "01")
    assert not check.expected_match("01", "11")      # stored 0, searched 1
    assert not check.expected_match("11", "01")      # stored 1, searched 0
    assert check.expected_match("X1", "01") and check.expected_match("X1", "11")
    assert not check.expected_match("X1", "00")


def test_clean_chains_give_no_errors_and_the_slowest_fall():
    for slow, fast in (((0, 0), (1, 1)), ((1, 1), (0, 0))):
        waves = synthetic_waves(fall_after={slow: 120e-12, fast: 40e-12})
        errors, falls, _, _ = check.evaluate(waves, VDD)
        assert errors == 0
        assert max(falls.values()) == pytest.approx(120e-12, rel=0.02)


def test_peak_is_the_greatest_in_either_order():
    for high, low in (((0, 0), (1, 0)), ((1, 0), (0, 0))):
        _, _, (peak, _), _ = check.evaluate(synthetic_waves(peaks={high: 2.05, low: 1.95}), VDD)
        assert peak == pytest.approx(2.05)


def test_far_end_just_past_the_decision_level():
    # chain (1, 0) mismatches in the first two cycles and matches in the third; its far
    # end is held flat, so the matching cycle is an error either way because it never falls
    flat = (1, 0)
    errors, _, _, _ = check.evaluate(synthetic_waves(far_levels={flat: VDD / 2 - 0.01}), VDD)
    assert errors == 3
    errors, _, _, _ = check.evaluate(synthetic_waves(far_levels={flat: VDD / 2 + 0.01}), VDD)
    assert errors == 1


def test_missing_vectors_fail():
    waves = synthetic_waves()
    del waves[f"v({check.nodes(0, 1)[2]})"]
    with pytest.raises(check.CheckError):
        check.evaluate(waves, VDD)
    with pytest.raises(check.CheckError):
        check.evaluate({k: v for k, v in synthetic_waves().items() if k != "time"}, VDD)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([1.8, 1.8, 0.0])
    assert waves.crossing(time, wave, 0.9, 0.5) == pytest.approx(1.5)
    assert waves.crossing(time, np.full(3, 1.8), 0.9, 0.0) is None


def test_match_device_is_read_from_the_netlist():
    netlist = ("X3 ml0_r0_mid xr0b0_g0 ML0L_R0 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 "
               "w=0.84 l=0.15\n")
    assert check.match_device_size(netlist) == (0.84, 0.15)
    with pytest.raises(check.CheckError):
        check.match_device_size(netlist.replace("w=0.84 ", ""))
    with pytest.raises(check.CheckError):
        check.match_device_size(netlist.replace("xr0b0_g0", "xr0b0_m0"))


def test_missing_inputs_fail(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(check.CheckError, match="missing"):
        check.run_check(header, tmp_path / "nothing.spice", tmp_path, VDD)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(check.CheckError, match="no subcircuit"):
        check.run_check(header, netlist, tmp_path, VDD)


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert check.main([]) == 1
    assert "chain_errors" not in capsys.readouterr().out
