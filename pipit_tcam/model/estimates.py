"""Hand estimates of chain and match-line delay from device resistances and node capacitances."""

import math

import numpy as np


class EstimateError(ValueError):
    """An estimate was asked of inputs that cannot give one."""


def _arrays(*columns):
    try:
        arrays = [np.asarray(column, dtype=float) for column in columns]
    except (TypeError, ValueError):
        raise EstimateError("inputs must be numeric") from None
    length = arrays[0].shape
    for array in arrays:
        if array.ndim != 1 or array.shape != length or array.size < 2:
            raise EstimateError("inputs must be one-dimensional, of equal length, two points or more")
        if not np.all(np.isfinite(array)):
            raise EstimateError("inputs hold a value that is not finite")
    return arrays


def equivalent_resistance(vds, ids, vdd):
    """Mean of V/I while the drain falls from vdd to vdd/2, the usual switching resistance."""
    vds, ids = _arrays(vds, ids)
    if vdd <= 0:
        raise EstimateError("vdd must be positive")
    order = np.argsort(vds)
    vds, ids = vds[order], np.abs(ids[order])
    if vds[0] > vdd / 2 + 1e-9 or vds[-1] < vdd - 1e-9:
        raise EstimateError(f"the sweep must cover {vdd / 2:.3g} V to {vdd:.3g} V")
    inside = (vds >= vdd / 2 - 1e-12) & (vds <= vdd + 1e-12)
    if np.count_nonzero(inside) < 2:
        raise EstimateError("fewer than two sweep points between vdd/2 and vdd")
    if np.any(ids[inside] <= 0):
        raise EstimateError("the device carries no current somewhere in the range")
    v, i = vds[inside], ids[inside]
    return float(np.trapezoid(v / i, v) / (v[-1] - v[0]))


def ramp_capacitance(time, current, voltage):
    """Charge delivered by a source ramping a node, over the voltage step it made."""
    time, current, voltage = _arrays(time, current, voltage)
    if np.any(np.diff(time) <= 0):
        raise EstimateError("time must increase")
    step = voltage[-1] - voltage[0]
    if abs(step) < 1e-6:
        raise EstimateError("the node did not move")
    charge = np.trapezoid(current, time)
    capacitance = charge / step
    if capacitance <= 0:
        raise EstimateError("charge and voltage step disagree in sign; check the current's sense")
    return float(capacitance)


def elmore(resistances, capacitances):
    """Elmore delay of an RC ladder driven at its first resistor: sum of R_k times the
    capacitance downstream of it."""
    if len(resistances) != len(capacitances) or not resistances:
        raise EstimateError("one resistance is needed for each node")
    values = list(resistances) + list(capacitances)
    if any(not np.isfinite(value) or value <= 0 for value in values):
        raise EstimateError("resistances and capacitances must be positive")
    total = 0.0
    for index, resistance in enumerate(resistances):
        total += resistance * sum(capacitances[index:])
    return total


def fifty_percent_delay(resistances, capacitances, vdd=None, start=None):
    """Time for the far node to fall to vdd/2, with the Elmore sum as its time constant.
    Without a start level this is the usual 0.69 RC; a node precharged above vdd by
    coupling starts from `start` instead."""
    tau = elmore(resistances, capacitances)
    if start is None:
        return math.log(2) * tau
    if vdd is None or vdd <= 0 or start <= vdd / 2:
        raise EstimateError("the start level must lie above vdd/2")
    return math.log(2 * start / vdd) * tau
