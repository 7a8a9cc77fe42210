import numpy as np
import pytest

from pa60 import steady


def linear(root, matrix):
    root = np.array(root)
    matrix = np.array(matrix)
    calls = []

    def drift(x):
        calls.append(np.array(x))
        return matrix @ (np.asarray(x) - root), {"x": np.array(x)}

    return drift, calls


def test_two_states_reach_a_known_root():
    tau_v, tau_t = 50e-9, 5e-9
    matrix = [[-1 / tau_v, 2e-3 / tau_v], [40.0 / tau_t, -1 / tau_t]]
    drift, calls = linear([0.871, 12.5], matrix)
    guess = [[-0.5 / tau_v, 0.0], [0.0, -0.5 / tau_t]]
    result = steady.solve(drift, [0.85, 0.0], guess, tolerance=[1e-5, 1e-3], max_runs=12)
    assert result.converged
    assert result.x[0] == pytest.approx(0.871, abs=1e-4)
    assert result.x[1] == pytest.approx(12.5, abs=1e-2)
    assert result.runs == len(calls)
    assert result.record["x"] == pytest.approx(result.x)


def test_secant_converges_where_substitution_diverges():
    # bias filter node v fed through R_F from V_buf; the base draws Ib(v) with a slope 1/r_in,
    # and R_F / r_in = 1.35 as at ss_hot
    r_f, r_in, c_f, v_buf = 500.0, 500.0 / 1.35, 140e-12, 0.95

    def base_current(v):
        return 60e-6 + (v - 0.88) / r_in + 2e-4 * (v - 0.88) ** 2

    def drift(x):
        v = x[0]
        return [((v_buf - v) / r_f - base_current(v)) / c_f], None

    v = 0.85
    for _ in range(20):
        v = v_buf - r_f * base_current(v)
    assert abs(v - 0.88) > 1

    result = steady.solve(drift, [0.85], [[-1 / (r_f * c_f)]], tolerance=[1e-6], max_runs=10)
    assert result.converged
    v = result.x[0]
    assert (v_buf - v) / r_f == pytest.approx(base_current(v), abs=1e-8)


def test_warm_start_takes_fewer_runs():
    matrix = [[-2e7, 0.0], [3e8, -2e8]]
    drift, _ = linear([0.9, 8.0], matrix)
    cold = steady.solve(drift, [0.8, 0.0], [[-1e7, 0.0], [0.0, -1e8]], [1e-5, 1e-3], max_runs=12)
    drift, _ = linear([0.91, 9.0], matrix)
    warm = steady.solve(drift, cold.x, cold.jacobian, [1e-5, 1e-3], max_runs=12)
    assert warm.converged and warm.runs < cold.runs


def test_unconverged_result_says_so():
    drift, _ = linear([1.0], [[-1.0]])
    result = steady.solve(drift, [0.0], [[-100.0]], tolerance=[1e-9], max_runs=1)
    assert not result.converged
    assert result.runs == 1
    assert result.step[0] == pytest.approx(0.01)


def test_garbled_input_fails():
    with pytest.raises(steady.SteadyStateError):
        steady.solve(lambda x: ([np.nan], None), [0.0], [[-1.0]], [1e-3])
    with pytest.raises(steady.SteadyStateError):
        steady.solve(lambda x: ([0.0], None), [0.0, 1.0], [[-1.0]], [1e-3, 1e-3])
    with pytest.raises(steady.SteadyStateError):
        steady.solve(lambda x: ([1.0], None), [0.0], [[0.0]], [1e-3])


def test_finite_difference_jacobian_of_a_linear_drift():
    matrix = [[-2e7, 5e5], [3e8, -2e8]]
    drift, calls = linear([0.9, 8.0], matrix)
    jacobian, f, record = steady.finite_difference(drift, [0.88, 10.0], [2e-3, 1.0])
    assert jacobian == pytest.approx(np.array(matrix), rel=1e-9)
    assert f == pytest.approx(np.array(matrix) @ np.array([-0.02, 2.0]))
    assert len(calls) == 3
    result = steady.solve(drift, [0.88, 10.0], jacobian, [1e-6, 1e-4], first=(f, record))
    assert result.converged and result.runs == 2
    assert len(calls) == 4
    with pytest.raises(steady.SteadyStateError):
        steady.finite_difference(drift, [0.88, 10.0], [2e-3, 0.0])
