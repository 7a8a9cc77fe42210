import numpy as np
import pytest

from pa60 import steady


def test_time_constant_of_a_known_stable_system():
    tau_v, tau_t = 70e-9, 5e-9
    jacobian = np.diag([-1 / tau_v, -1 / tau_t])
    eigenvalues, tau = steady.stability(jacobian)
    assert sorted(eigenvalues.real) == pytest.approx([-1 / tau_t, -1 / tau_v])
    assert tau == pytest.approx(tau_v)


def test_loop_gain_above_one_is_unstable():
    # filter node through R_F C_F = 70 ns, base current slope -2.5 mS against 2 mS from 500 ohm
    r_f, c_f = 500.0, 140e-12
    slope = -2.5e-3
    jacobian = [[(-1 / r_f - slope) / c_f]]
    _, tau = steady.stability(jacobian)
    assert tau < 0
    assert -tau == pytest.approx(c_f / (-slope - 1 / r_f), rel=1e-6)
    with pytest.raises(steady.SteadyStateError):
        steady.accept(True, tau)


def test_coupled_states_that_are_each_stable_can_run_away():
    jacobian = [[-1 / 70e-9, 2e-3 / 70e-9], [800.0 / 5e-9, -1 / 5e-9]]
    _, tau = steady.stability(jacobian)
    assert tau < 0


def test_slowest_in_both_orders():
    assert steady.slowest([80e-9, 20e-9]) == 80e-9
    assert steady.slowest([20e-9, 80e-9]) == 80e-9
    assert steady.slowest([80e-9, -300e-9, -50e-9]) == -50e-9
    assert steady.slowest([-50e-9, -300e-9, 80e-9]) == -50e-9
    with pytest.raises(steady.SteadyStateError):
        steady.slowest([])
    with pytest.raises(steady.SteadyStateError):
        steady.slowest([float("nan")])


def test_unconverged_or_unstable_levels_are_refused():
    steady.accept(True, 75e-9)
    with pytest.raises(steady.SteadyStateError):
        steady.accept(False, 75e-9)
    with pytest.raises(steady.SteadyStateError):
        steady.accept(True, -75e-9)
    with pytest.raises(steady.SteadyStateError):
        steady.accept(True, float("nan"))


def test_stability_refuses_a_garbled_jacobian():
    with pytest.raises(steady.SteadyStateError):
        steady.stability([[1.0, 2.0]])
    with pytest.raises(steady.SteadyStateError):
        steady.stability([[float("nan")]])
