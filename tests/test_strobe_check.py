from pathlib import Path

import numpy as np
import pytest

from pipit_tcam.sim import strobe_check as check

VDD = 1.8

HIERARCHY = (Path(__file__).parent / "cases" / "strobe" / "hierarchy.spice").read_text()


def flat_netlist():
    """The strobe as the extraction writes it: one subcircuit, nets x1_n, capacitors."""
    ports, elements = check.flat_elements(HIERARCHY, "tcam_strobe")
    lines = [".subckt tcam_strobe REP STB VDD VSS"]
    for index, (_, nets, model, rest) in enumerate(elements):
        if model is None:
            continue
        lines.append(" ".join([f"X{index}"] + [net.upper() if net in ports else net for net in nets] + [model, rest]))
    lines += ["C0 xmargin_n1 VSS 0.5f", "C1 STB VSS 2.1f", ".ends"]
    return "\n".join(lines) + "\n"


def test_the_hierarchy_is_flattened_with_the_extraction_names():
    ports, elements = check.flat_elements(HIERARCHY, "tcam_strobe")
    assert ports == ["rep", "stb", "vdd", "vss"]
    assert len(elements) == 3 + 8 + 12 + 3 + 9
    assert sum(1 for name, _, model, _ in elements if model is None and name.lower().startswith("c")) == 5
    nets = {net for _, element_nets, _, _ in elements for net in element_nets}
    for _, _, series, node in check.STAGES:
        assert node in nets
        for gate, channel in series:
            assert gate in nets and set(channel) <= nets
    assert "xpulse_n1" in nets and "xmargin_n1" in nets


def test_a_flat_and_a_hierarchical_netlist_give_the_same_stages():
    for text in (HIERARCHY, flat_netlist()):
        _, elements = check.flat_elements(text, "tcam_strobe")
        assert check.stage_devices(elements, "p", "stbb", ("stb", "vdd")) == [(0.84, 0.15)] * 3
        assert check.stage_devices(elements, "n", "md", ("xpulse_yb", "xpulse_n1")) == [(0.84, 0.15)]
        assert check.stage_devices(elements, "n", "rs", ("xmargin_n1", "vss")) == [(0.42, 0.3)]


def test_a_multiplier_counts_as_parallel_devices():
    _, elements = check.flat_elements(HIERARCHY.replace("XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=1",
                                                        "XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=2"),
                                      "tcam_strobe")
    assert check.stage_devices(elements, "n", "py", ("stbb", "vss")) == [(0.42, 0.15)] * 2
    _, elements = check.flat_elements(HIERARCHY.replace("w=0.42 nf=1 m=1", "w=0.42 nf=1 m=0.5"), "tcam_strobe")
    with pytest.raises(check.CheckError, match="multiplier"):
        check.stage_devices(elements, "n", "py", ("stbb", "vss"))


def test_a_missing_stage_device_or_an_unreadable_size_fails():
    _, elements = check.flat_elements(HIERARCHY, "tcam_strobe")
    with pytest.raises(check.CheckError):
        check.stage_devices(elements, "n", "stbb", ("stb", "vdd"))
    broken = HIERARCHY.replace("XMYN Y YB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42",
                               "XMYN Y YB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=narrow")
    _, elements = check.flat_elements(broken, "tcam_strobe")
    with pytest.raises(check.CheckError, match="readable"):
        check.stage_devices(elements, "n", "xpulse_yb", ("py", "vss"))


@pytest.mark.parametrize("text", [
    HIERARCHY.replace(".subckt tcam_strobe", ".subckt tcam_other"),
    HIERARCHY.replace("xpulse MD PY VDD VSS tcam_logic_pulse", "xpulse MD PY VDD tcam_logic_pulse"),
    HIERARCHY.replace("xbuffer PY STBB VDD VSS tcam_logic_inv", "L1 PY STBB 1n"),
    HIERARCHY.replace("xbuffer PY STBB VDD VSS tcam_logic_inv", "C1 PY STBB"),
    "+ X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n" + HIERARCHY,
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(check.CheckError):
        check.flat_elements(text, "tcam_strobe")


def test_held_off_copies_tie_only_the_drivers_of_the_node():
    ports, elements = check.flat_elements(flat_netlist(), "tcam_strobe")
    lines = check.held_off_netlist(ports, elements, "stbb", "held")
    assert lines[0] == ".subckt held rep stb vdd vss" and lines[-1] == ".ends"
    devices = [line.split() for line in lines[1:-1] if line.startswith("x")]
    held = [words for words in devices if "stbb" in (words[1], words[3])]
    assert {(words[2], words[5]) for words in held} == {("vdd", check.PFET), ("vss", check.NFET)}
    assert len(held) == 2
    assert len([words for words in devices if words[2] == "stbb"]) == 6
    assert any(line.startswith("c") and "xmargin_n1" in line for line in lines)


def test_the_elements_of_a_subcell_keep_their_letter():
    ports, elements = check.flat_elements(HIERARCHY, "tcam_strobe")
    lines = check.held_off_netlist(ports, elements, "rs", "held")
    capacitors = [line.split() for line in lines if line.startswith("c")]
    assert len(capacitors) == 5
    assert ["rep", "vss", "4.6e-16"] in [words[1:] for words in capacitors]


def strobe_waves(delay=0.4, width=0.33, extra=None, start_high=False):
    time = np.linspace(0, check.STOP * 1e-9, 7001)
    rep = np.interp(time, [0, check.FALL_AT * 1e-9, (check.FALL_AT + check.EDGE) * 1e-9, check.RISE_AT * 1e-9,
                           (check.RISE_AT + check.EDGE) * 1e-9, 1], [VDD, VDD, 0, 0, VDD, VDD])
    fell = (check.FALL_AT + check.EDGE / 2) * 1e-9
    stb = np.where((time >= fell + delay * 1e-9) & (time < fell + (delay + width) * 1e-9), VDD, 0.0)
    if extra is not None:
        stb[(time >= extra * 1e-9) & (time < (extra + 0.2) * 1e-9)] = VDD
    if start_high:
        stb[time < 0.9e-9] = VDD
    return {"time": time, "v(rep)": rep, "v(stb)": stb}


def test_width_and_delay_are_read_from_the_transient():
    result = check.evaluate(strobe_waves(0.4, 0.33), VDD)
    assert result["width"] == pytest.approx(0.33e-9, abs=2e-12)
    assert result["delay"] == pytest.approx(0.4e-9, abs=2e-12)
    result = check.evaluate(strobe_waves(0.55, 0.2), VDD)
    assert result["width"] == pytest.approx(0.2e-9, abs=2e-12)
    assert result["delay"] == pytest.approx(0.55e-9, abs=2e-12)


@pytest.mark.parametrize("waves", [
    strobe_waves(extra=4.5),
    strobe_waves(start_high=True),
    strobe_waves(width=4.0),
    {"time": np.linspace(0, 7e-9, 10), "v(rep)": np.full(10, VDD), "v(stb)": np.zeros(10)},
    {"time": np.linspace(0, 7e-9, 10), "v(rep)": np.full(10, VDD)},
])
def test_a_broken_strobe_or_transient_fails(waves):
    with pytest.raises(check.CheckError):
        check.evaluate(waves, VDD)


def test_the_estimate_adds_series_and_divides_parallel_devices(monkeypatch, tmp_path):
    resistances = {("n", 0.84, 0.15): 1000.0, ("p", 0.84, 0.15): 3000.0, ("n", 0.42, 0.3): 5000.0,
                   ("n", 0.42, 0.15): 2000.0}

    def fake(kind):
        return lambda header, width, length, folder, vdd: resistances[(kind, width, length)]

    monkeypatch.setattr(check, "switching_resistance", fake("n"))
    monkeypatch.setattr(check, "switching_resistance_pmos", fake("p"))
    monkeypatch.setattr(check.spice, "run", lambda deck, folder, name: None)
    monkeypatch.setattr(check, "ramped_capacitance", lambda path, node: 2e-15)
    monkeypatch.setattr(check.spice, "read_raw", lambda path: {"v(gate)": None, "i(vdrain)": None})
    monkeypatch.setattr(check, "alpha_power", lambda *arguments: (0.36, 1.0))
    stages = check.hand_estimate("header", flat_netlist(), ["rep", "stb", "vdd", "vss"], tmp_path, VDD)
    by_name = {stage["name"]: stage for stage in stages}
    assert by_name["pulse nand"]["resistance"] == pytest.approx(2000.0)
    assert by_name["drive"]["resistance"] == pytest.approx(1000.0)
    assert by_name["drive"]["capacitance"] == pytest.approx(42e-15)
    assert by_name["delay 1"]["step"] == pytest.approx(np.log(2) * 5000.0 * 2e-15)
    # slope terms: a tenth of the REP ramp, then a tenth of the sense stage's edge
    assert by_name["sense"]["slope"] == pytest.approx(0.1 * check.EDGE * 1e-9)
    assert by_name["delay 1"]["slope"] == pytest.approx(0.1 * 2.2 / 0.8 * 3000.0 * 2e-15)
    assert by_name["delay 1"]["delay"] == pytest.approx(by_name["delay 1"]["step"] + by_name["delay 1"]["slope"])


def test_the_ratio_is_printed_only_at_the_hand_corner(capsys):
    stages = [dict(name="one", node="rs", resistance=1e4, capacitance=2e-15, step=1e-10, slope=1e-10,
                   transition=1e-10, delay=2e-10, law=(0.5, 1.5))]
    check.report(dict(width=3e-10, delay=4e-10, stages=stages))
    out = capsys.readouterr().out
    assert "strobe_hand_ratio = 2.0000" in out and "strobe_width_ns = 0.3000" in out
    check.report(dict(width=3e-10, delay=4e-10, stages=None))
    assert "ratio" not in capsys.readouterr().out


def test_the_capacitance_deck_ramps_each_output_in_its_own_copy():
    ports, elements = check.flat_elements(flat_netlist(), "tcam_strobe")
    deck, nodes = check.capacitance_deck("header.spice", ports, elements)
    assert len(nodes) == len(check.STAGES)
    assert nodes[0] == "xcopy0.rs" and nodes[-1] == f"stb{len(check.STAGES) - 1}"
    assert deck.count(".subckt strobe_held") == len(check.STAGES)
    assert "xcopy8 rep stb8 vdd vss strobe_held8" in deck


def test_a_missing_input_or_environment_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert check.main([]) == 1
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert check.main(["--corner", "ss"]) == 1
    assert "missing input" in capsys.readouterr().err
    netlist = tmp_path / "strobe.spice"
    netlist.write_text(HIERARCHY.replace(".subckt tcam_strobe REP STB VDD VSS", ".subckt tcam_strobe REP STB VDD"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert check.main(["--corner", "ss"]) == 1
    assert capsys.readouterr().out == ""


def alpha_law_sweep(threshold, alpha, kind, width=0.42, length=0.15):
    gate = np.linspace(0, VDD, 361)
    overdrive = gate if kind == "n" else VDD - gate
    # a subthreshold tail below the threshold, the alpha-power law above it
    scale = check.THRESHOLD_CURRENT * width / length
    current = np.where(overdrive > threshold, scale + 1e-4 * np.clip(overdrive - threshold, 0, None) ** alpha,
                       scale * np.exp((overdrive - threshold) / 0.05))
    return gate, -current


@pytest.mark.parametrize("kind", ["n", "p"])
def test_the_alpha_power_law_is_read_back(kind):
    for threshold, alpha in ((0.45, 1.3), (0.6, 1.8)):
        found = check.alpha_power(*alpha_law_sweep(threshold, alpha, kind), VDD, 0.42, 0.15, kind)
        assert found[0] == pytest.approx(threshold, abs=5e-3)
        assert found[1] == pytest.approx(alpha, rel=0.03)


def test_a_sweep_that_is_no_device_fails():
    gate, current = alpha_law_sweep(0.45, 1.3, "n")
    with pytest.raises(check.CheckError):
        check.alpha_power(gate, current * 0, VDD, 0.42, 0.15, "n")
    with pytest.raises(check.CheckError):
        check.alpha_power(gate, current[::-1], VDD, 0.42, 0.15, "n")
    with pytest.raises(check.CheckError):
        check.alpha_power(gate[:5], current[:5], VDD, 0.42, 0.15, "n")
    with pytest.raises(check.CheckError):
        check.alpha_power(gate, np.where(gate > 1, np.nan, current), VDD, 0.42, 0.15, "n")
    with pytest.raises(check.CheckError):
        check.alpha_power(*alpha_law_sweep(1.2, 1.3, "n"), VDD, 0.42, 0.15, "n")


def test_the_slope_term_follows_the_alpha_power_law():
    assert check.slope_coefficient(0.36, 1.0, VDD) == pytest.approx(0.1)
    assert check.slope_coefficient(0.0, 1.0, VDD) == pytest.approx(0.0)
    assert check.slope_coefficient(0.45, 1.3, VDD) < check.slope_coefficient(0.45, 2.0, VDD)
