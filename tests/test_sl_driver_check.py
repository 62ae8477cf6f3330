import numpy as np
import pytest

from pipit_tcam.sim import sl_driver_check as check

VDD = 1.8
STEP = 1e-12


def edge(time, at, rising, width=0.05e-9):
    ramp = np.clip((time - at) / width, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def synthetic(rise=(0.2e-9, 0.2e-9), fall=(0.15e-9, 0.15e-9), supply=0.0):
    """Waves of the two searches: EN crosses VDD/2 in the middle of each edge, and the
    driven line crosses it `rise` and `fall` seconds later, key by key."""
    time = np.arange(0, check.STOP * 1e-9, STEP)
    enable = np.zeros_like(time)
    lines = {"sl": np.zeros_like(time), "slb": np.zeros_like(time)}
    for index, value in enumerate(check.KEYS):
        start = check.search_start(index) * 1e-9
        on = start + (check.EN_ON + check.EDGE / 2) * 1e-9
        off = start + (check.EN_OFF + check.EDGE / 2) * 1e-9
        window = (time >= start) & (time < start + check.PERIOD * 1e-9)
        enable[window] = (edge(time, on - 0.05e-9, True, 0.1e-9) * edge(time, off - 0.05e-9, False, 0.1e-9) / VDD)[window]
        driven = "sl" if value else "slb"
        shape = edge(time, on + rise[index] - 0.025e-9, True) * edge(time, off + fall[index] - 0.025e-9, False) / VDD
        lines[driven][window] = shape[window]
    current = np.full_like(time, -supply)
    return {"time": time, "v(en)": enable, "v(sl)": lines["sl"], "v(slb)": lines["slb"],
            "i(vdd)": current, "i(vkey)": np.zeros_like(time), "i(ven)": np.zeros_like(time)}


def test_delays_are_measured_from_en_at_half_supply():
    result = check.evaluate(synthetic(rise=(0.25e-9, 0.2e-9), fall=(0.1e-9, 0.18e-9)), VDD)
    assert result["errors"] == 0
    assert check.slowest(result["rises"])[0] == pytest.approx(0.25e-9, abs=3e-12)
    assert check.slowest(result["rises"])[1] == "SL rise, key 1"
    assert check.slowest(result["falls"])[0] == pytest.approx(0.18e-9, abs=3e-12)
    assert check.slowest(result["falls"])[1] == "SLB fall, key 0"


@pytest.mark.parametrize("rise, fall, worst", [
    ((0.3e-9, 0.1e-9), (0.1e-9, 0.1e-9), "SL rise, key 1"),
    ((0.1e-9, 0.3e-9), (0.1e-9, 0.1e-9), "SLB rise, key 0"),
    ((0.1e-9, 0.1e-9), (0.3e-9, 0.1e-9), "SL fall, key 1"),
    ((0.1e-9, 0.1e-9), (0.1e-9, 0.3e-9), "SLB fall, key 0"),
])
def test_the_slowest_edge_is_picked_in_either_order(rise, fall, worst):
    result = check.evaluate(synthetic(rise, fall), VDD)
    picked = check.slowest([check.slowest(result["rises"]), check.slowest(result["falls"])])
    assert picked[1] == worst
    assert picked[0] == pytest.approx(0.3e-9, abs=3e-12)
    assert check.slowest([(1.0, "a"), (2.0, "b")]) == check.slowest([(2.0, "b"), (1.0, "a")]) == (2.0, "b")


def test_a_delay_just_past_the_limit_is_printed_past_it():
    result = check.evaluate(synthetic(rise=(0.401e-9, 0.2e-9)), VDD)
    assert check.slowest(result["rises"])[0] * 1e9 > 0.4


def test_a_line_that_rises_only_after_the_sample_fails():
    late = (check.HIGH_SAMPLE - check.EN_ON - check.EDGE / 2) * 1e-9
    check.evaluate(synthetic(rise=(late - 0.01e-9, 0.2e-9)), VDD)
    with pytest.raises(check.CheckError, match="did not rise"):
        check.evaluate(synthetic(rise=(late + 0.01e-9, 0.2e-9)), VDD)


def test_a_line_that_never_falls_fails():
    with pytest.raises(check.CheckError, match="did not fall"):
        check.evaluate(synthetic(fall=(0.15e-9, 5e-9)), VDD)


def test_a_line_high_when_it_should_be_low_is_an_error():
    waves = synthetic()
    waves["v(slb)"] = np.where(waves["v(sl)"] > VDD / 2, VDD, waves["v(slb)"])
    assert check.evaluate(waves, VDD)["errors"] == 1


def test_storage_nodes_on_the_wrong_side_count_as_errors():
    finals = {net: level * VDD for net, level in check.stored_levels().items()}
    assert check.evaluate(synthetic(), VDD, finals)["errors"] == 0
    finals["xpair4_v1"] = VDD - finals["xpair4_v1"]
    assert check.evaluate(synthetic(), VDD, finals)["errors"] == 1


def test_energy_is_the_supply_charge_of_one_search_times_vdd():
    current = 1e-4
    energy = check.search_energy(synthetic(supply=current), VDD)
    assert energy == pytest.approx(VDD * current * check.PERIOD * 1e-9, rel=1e-3)


def test_the_mix_loads_sl_more_than_slb():
    values = [level for net, level in check.stored_levels().items() if net.split("_")[1].startswith("v")
              and not net.split("_")[1].startswith("vb")]
    assert sum(values) == 9 and len(values) == 14
    assert {"0", "1", "X"} <= {stored for pair in check.WORDS for stored in pair}


@pytest.mark.parametrize("name", ["v(en)", "v(sl)", "v(slb)", "time"])
def test_a_missing_vector_fails(name):
    waves = synthetic()
    del waves[name]
    with pytest.raises(check.CheckError):
        check.evaluate(waves, VDD)


def test_a_value_that_is_not_a_number_fails():
    waves = synthetic()
    waves["v(sl)"][100] = np.nan
    with pytest.raises(check.CheckError, match="not a number"):
        check.evaluate(waves, VDD)


def test_wrong_ports_fail():
    ports = check.expected_ports()
    check.check_ports(list(reversed(ports)))
    with pytest.raises(check.CheckError, match="missing"):
        check.check_ports(ports[:-1])
    with pytest.raises(check.CheckError, match="unexpected"):
        check.check_ports(ports + ["extra"])


def test_a_garbled_word_fails():
    with pytest.raises(check.CheckError):
        check.stored_levels((("1", "2"),))


def test_missing_or_unreadable_final_levels_fail():
    with pytest.raises(check.CheckError, match="no final level"):
        check.final_levels("final_xpair0_v0 = 1.8\n")
    with pytest.raises(check.CheckError, match="unreadable"):
        check.final_levels("final_xpair0_v0 = high\n")


def test_the_hand_estimate_adds_both_stages():
    resistances = dict(enable=1000.0, key=2000.0, output=3000.0)
    capacitances = dict(sln=10e-15, sl=60e-15)
    assert check.hand_estimate(resistances, capacitances) == pytest.approx(0.69 * (3000 * 10e-15 + 3000 * 60e-15))


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_the_hand_estimate_refuses_a_bad_input(value):
    with pytest.raises(check.CheckError):
        check.hand_estimate(dict(enable=value, key=1.0, output=1.0), dict(sln=1e-15, sl=1e-15))


NETLIST = """* tcam_sl_column
.subckt tcam_sl_column KEY EN SL VDD VSS
X1 xdriver_sln EN xdriver_n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X2 xdriver_n1 KEY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X3 VDD xdriver_sln SL VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
X4 SL xdriver_sln VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
X5 SL xpair0_v0 xpair0_g0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 SL VSS 2f
.ends
"""


def test_output_fingers_add_and_only_the_drivers_are_held_off():
    ports, elements = check.flat_elements(NETLIST, check.CELL)
    devices = check.hand_devices(elements)
    assert devices["output"] == (2.52, 0.15)
    assert devices["enable"] == devices["key"] == (0.84, 0.15)
    copy = check.held_off_copy(ports, elements, "sl", {"xdriver_sln"}, "held")
    assert sum(" vdd vdd sky130_fd_pr__pfet" in line for line in copy) == 1
    assert sum(line.split()[2] == "vdd" for line in copy if line.startswith("x")) == 2
    assert any("xpair0_v0" in line for line in copy)


def test_a_node_without_its_drivers_fails():
    ports, elements = check.flat_elements(NETLIST, check.CELL)
    with pytest.raises(check.CheckError, match="no device drives"):
        check.held_off_copy(ports, elements, "sl", {"nothing"}, "held")
    with pytest.raises(check.CheckError):
        check.hand_devices([element for element in elements if element[0] != "X2"])
