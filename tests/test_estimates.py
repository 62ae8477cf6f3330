import numpy as np
import pytest

from pipit_tcam.model.estimates import (EstimateError, elmore, equivalent_resistance, fifty_percent_delay,
                                  ramp_capacitance)


def test_elmore_of_a_three_node_ladder():
    # 1k * 6f + 2k * 5f + 3k * 3f = 25 ps
    assert elmore([1e3, 2e3, 3e3], [1e-15, 2e-15, 3e-15]) == pytest.approx(25e-12)
    # reversed resistors: 3k * 6f + 2k * 5f + 1k * 3f = 31 ps
    assert elmore([3e3, 2e3, 1e3], [1e-15, 2e-15, 3e-15]) == pytest.approx(31e-12)
    assert fifty_percent_delay([1e3], [1e-12]) == pytest.approx(0.693e-9, rel=1e-3)


def test_fifty_percent_delay_from_a_lifted_start():
    # a node starting at 2 V falls to 0.9 V in ln(2 / 0.9) time constants
    assert fifty_percent_delay([1e3], [1e-12], vdd=1.8, start=2.0) == pytest.approx(0.7985e-9, rel=1e-3)
    assert fifty_percent_delay([1e3], [1e-12], vdd=1.8, start=1.8) == pytest.approx(0.693e-9, rel=1e-3)
    with pytest.raises(EstimateError):
        fifty_percent_delay([1e3], [1e-12], vdd=1.8, start=0.8)


def test_elmore_refuses_bad_ladders():
    for resistances, capacitances in (([], []), ([1e3], [1e-15, 1e-15]), ([1e3, -1], [1e-15, 1e-15]),
                                      ([1e3], [float("nan")])):
        with pytest.raises(EstimateError):
            elmore(resistances, capacitances)


def test_resistance_of_a_resistor_and_of_a_current_source():
    vdd = 1.8
    v = np.linspace(0, vdd, 361)
    assert equivalent_resistance(v, v / 5e3, vdd) == pytest.approx(5e3, rel=1e-6)
    # a saturated device of constant current gives the textbook 3 vdd / 4 I
    current = np.full_like(v, 100e-6)
    assert equivalent_resistance(v, current, vdd) == pytest.approx(0.75 * vdd / 100e-6, rel=1e-3)
    # the sweep may come in either order
    assert equivalent_resistance(v[::-1], v[::-1] / 5e3, vdd) == pytest.approx(5e3, rel=1e-6)


def test_resistance_needs_the_whole_range():
    v = np.linspace(0, 1.0, 101)
    with pytest.raises(EstimateError, match="cover"):
        equivalent_resistance(v, v / 1e3, 1.8)
    v = np.linspace(0, 1.8, 181)
    with pytest.raises(EstimateError, match="no current"):
        equivalent_resistance(v, np.where(v > 1.5, 0.0, v / 1e3), 1.8)
    with pytest.raises(EstimateError):
        equivalent_resistance(v, v[:-1], 1.8)


def test_capacitance_of_a_ramped_node():
    time = np.linspace(0, 1e-9, 101)
    voltage = 1.8 - 0.9 * time / 1e-9
    current = np.full_like(time, 5e-15 * -0.9 / 1e-9)
    assert ramp_capacitance(time, current, voltage) == pytest.approx(5e-15)


def test_capacitance_with_the_wrong_sense_fails():
    time = np.linspace(0, 1e-9, 101)
    voltage = 1.8 - 0.9 * time / 1e-9
    with pytest.raises(EstimateError, match="sign"):
        ramp_capacitance(time, np.full_like(time, 4.5e-6), voltage)
    with pytest.raises(EstimateError, match="did not move"):
        ramp_capacitance(time, np.zeros_like(time), np.full_like(time, 1.8))
    with pytest.raises(EstimateError):
        ramp_capacitance(time[::-1], np.zeros_like(time), voltage)
