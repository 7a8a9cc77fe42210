"""Steady state of slow nodes by a secant iteration on their drift.

A short transient started from a guess x of the slow states (the bias filter voltage and the device
temperature) gives their drift F(x). The steady state is the root of F. Plain substitution
x <- x + tau F(x) diverges where the loop gain exceeds one (R_F above the base's DC input
resistance), so we take secant steps: Broyden's update of the Jacobian, which is the secant method
in more than one dimension. The Jacobian is warm-started from the previous drive level.
"""

from dataclasses import dataclass, field

import numpy as np


class SteadyStateError(RuntimeError):
    pass


@dataclass
class Result:
    x: np.ndarray
    drift: np.ndarray
    step: np.ndarray
    jacobian: np.ndarray
    runs: int
    converged: bool
    record: object = None
    history: list = field(default_factory=list)


def finite_difference(drift, x, deltas):
    """Forward-difference Jacobian of the drift at x, with the drift and record at x itself.

    It costs one run a state beyond the one at x, so we take it once, at the first drive level,
    and let the secant updates carry it from there.
    """
    x = np.array(x, dtype=float)
    deltas = np.array(deltas, dtype=float)
    if deltas.shape != x.shape or not np.all(deltas != 0):
        raise SteadyStateError("one non-zero delta a state is needed")
    f, record = drift(x)
    f = np.asarray(f, dtype=float)
    jacobian = np.empty((len(x), len(x)))
    for index, delta in enumerate(deltas):
        moved = x.copy()
        moved[index] += delta
        jacobian[:, index] = (np.asarray(drift(moved)[0], dtype=float) - f) / delta
    if not np.all(np.isfinite(jacobian)):
        raise SteadyStateError("the finite-difference Jacobian is not finite")
    return jacobian, f, record


def solve(drift, x0, jacobian, tolerance, max_runs=6, max_step=None, first=None):
    """Find x with drift(x) near zero.

    drift(x) returns (F, record); F has the units of x per second and record is whatever the run
    measured there. jacobian is the starting dF/dx. The iteration stops when the remaining step
    -J^-1 F is inside tolerance in every component, and returns the last run's record with it.
    max_step bounds each step per component, since a wild first guess can leave the region where
    the circuit is near linear. first is the drift and record at x0 where already known.
    """
    x = np.array(x0, dtype=float)
    tolerance = np.array(tolerance, dtype=float)
    jacobian = np.array(jacobian, dtype=float)
    if x.ndim != 1 or jacobian.shape != (len(x), len(x)) or tolerance.shape != x.shape:
        raise SteadyStateError("x0, jacobian and tolerance do not agree in size")
    if not np.all(tolerance > 0) or max_runs < 1:
        raise SteadyStateError("tolerances must be positive and at least one run allowed")
    limit = None if max_step is None else np.array(max_step, dtype=float)

    history = []
    f, record = drift(x) if first is None else first
    f = np.asarray(f, dtype=float)
    runs = 1
    while True:
        if not np.all(np.isfinite(f)):
            raise SteadyStateError(f"drift is not finite at {x}")
        try:
            step = -np.linalg.solve(jacobian, f)
        except np.linalg.LinAlgError as error:
            raise SteadyStateError("the secant Jacobian became singular") from error
        history.append((x.copy(), f.copy(), step.copy()))
        if np.all(np.abs(step) <= tolerance):
            return Result(x, f, step, jacobian, runs, True, record, history)
        if runs >= max_runs:
            return Result(x, f, step, jacobian, runs, False, record, history)
        if limit is not None:
            step = np.clip(step, -limit, limit)
        x_new = x + step
        f_new, record = drift(x_new)
        f_new = np.asarray(f_new, dtype=float)
        runs += 1
        change = f_new - f
        jacobian = jacobian + np.outer(change - jacobian @ step, step) / (step @ step)
        x, f = x_new, f_new


def stability(jacobian):
    """Eigenvalues of a linearised slow system, and its slowest time constant.

    The time constant is -1/Re of the eigenvalue with the largest real part: positive where every
    mode decays, negative where one grows, so an unstable equilibrium can never read as a slow but
    stable one.
    """
    jacobian = np.asarray(jacobian, dtype=float)
    if jacobian.ndim != 2 or jacobian.shape[0] != jacobian.shape[1] or not np.all(np.isfinite(jacobian)):
        raise SteadyStateError("the Jacobian must be a finite square matrix")
    eigenvalues = np.linalg.eigvals(jacobian)
    slowest = eigenvalues[np.argmax(eigenvalues.real)]
    if slowest.real == 0:
        raise SteadyStateError("a mode neither grows nor decays: the Jacobian is singular")
    return eigenvalues, -1.0 / slowest.real


def slowest(time_constants):
    """The worst of several slowest time constants: the fastest-growing unstable one, else the longest."""
    values = [float(value) for value in time_constants]
    if not values or not all(np.isfinite(values)):
        raise SteadyStateError("no finite time constants to compare")
    unstable = [value for value in values if value < 0]
    return min(unstable, key=abs) if unstable else max(values)


def accept(converged, time_constant):
    """Refuse a level that did not reach its steady state, or whose slow loop would run away."""
    if not converged:
        raise SteadyStateError("the level did not reach its steady state")
    if not time_constant > 0:
        raise SteadyStateError(f"the slow loop is unstable (time constant {time_constant:.3g} s)")
