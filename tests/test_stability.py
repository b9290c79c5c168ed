"""Mu and K_T on hand-computed cases."""

import numpy as np
import pytest

from rebanto import MeasurementError, stability


def one(m):
    return np.asarray(m, dtype=complex)[None, :, :]


def test_mu_hand_computed():
    # S11 = 0.5j, S12 = 0.1, S21 = 2, S22 = 0.4: Delta = 0.2j - 0.2, Delta conj(S11) = 0.1 + 0.1j,
    # |S22 - Delta conj(S11)| = |0.3 - 0.1j| = sqrt(0.1), |S12 S21| = 0.2, 1 - |S11|^2 = 0.75:
    # Mu = 0.75 / (sqrt(0.1) + 0.2) = 1.45285. (Without the conjugate: 1.0565; the load-side Mu': 1.3386.)
    s = one([[0.5j, 0.1], [2.0, 0.4]])
    assert stability.mu(s)[0] == pytest.approx(0.75 / (np.sqrt(0.1) + 0.2), rel=1e-12)
    assert stability.mu(s)[0] == pytest.approx(1.452847, abs=1e-6)


def test_mu_of_a_matched_through_is_one():
    assert stability.mu(one([[0, 1], [1, 0]]))[0] == pytest.approx(1.0)


def test_mu_unilateral_is_one_over_s22():
    assert stability.mu(one([[0.3, 0], [1.5, 1 / 0.99995]]))[0] == pytest.approx(0.99995, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_lowest_in_both_orders(order):
    f = np.array([1e7, 1e8, 1e9, 1e10])[::order]
    values = np.array([1.3, 0.99995, 1.2, 1.0001])[::order]
    assert stability.least(f, values, 1e7, 2e10, "x") == (0.99995, 1e8)


def test_least_respects_the_range():
    f = np.array([1e7, 1e8, 1e9, 1e10])
    values = np.array([1.3, 0.99995, 1.2, 1.0001])
    assert stability.least(f, values, 0.5e9, 2e10, "x") == (1.0001, 1e10)
    with pytest.raises(MeasurementError, match="no sweep point"):
        stability.least(f, values, 2e10, 3e10, "x")


def y_two_port(y11, y12, y21, y22):
    return one([[y11, y12], [y21, y22]])


def test_kt_hand_computed():
    # Y11 = 0.02 + 0.01j, Y22 = 0.01 - 0.005j, Y12 = -0.001j, Y21 = 0.04 - 0.002j:
    # Y12 Y21 = -2e-6 - 4e-5j, |Y12 Y21| = sqrt(1.604e-9) = 4.005e-5,
    # K_T = (2 * 0.02 * 0.01 + 2e-6) / 4.005e-5 = 10.0375
    y = y_two_port(0.02 + 0.01j, -0.001j, 0.04 - 0.002j, 0.01 - 0.005j)
    assert stability.kt(y)[0] == pytest.approx(4.02e-4 / np.sqrt(1.604e-9), rel=1e-12)
    assert stability.kt(y)[0] == pytest.approx(10.0375, abs=1e-4)


def test_kt_both_conductances_negative_fails():
    # R2: Re Y11 = Re Y22 = -4 mS, Y12 Y21 = j 1e-5 S^2; the formula alone reads 3.2
    y = y_two_port(-4e-3 + 1e-3j, 1e-3j, 1e-2, -4e-3 - 2e-3j)
    assert (2 * 16e-6 - 0.0) / 1e-5 == pytest.approx(3.2)
    assert stability.kt(y)[0] == pytest.approx(-3.2)
    assert stability.conductance_fails(y)[0]


@pytest.mark.parametrize("g11, g22", [(-1e-3, 1e-2), (1e-2, -1e-3), (0.0, 1e-2), (1e-2, 0.0)])
def test_kt_one_conductance_not_positive_fails(g11, g22):
    y = y_two_port(g11, -1e-3j, 0.05, g22)   # Y12 Y21 = -5e-5j: formula 2 g11 g22 / 5e-5
    assert stability.kt(y)[0] <= 0
    assert stability.conductance_fails(y)[0]


def test_kt_unilateral():
    y = y_two_port(0.01, 0.0, 0.05, 0.02)
    assert stability.kt(y)[0] == np.inf
    y_bad = y_two_port(-0.01, 0.0, 0.05, 0.02)
    assert stability.kt(y_bad)[0] == -np.inf


def test_kt_positive_conductances_keep_their_value():
    # Y12 Y21 = -j 5e-5: K_T = 2 g11 g22 / 5e-5 = 400 g11 for g22 = 10 mS
    for g11, expected in ((5e-3, 2.0), (2.5e-3, 1.0), (1e-3, 0.4)):
        assert stability.kt(y_two_port(g11, -1e-3j, 0.05, 1e-2))[0] == pytest.approx(expected)


def test_y_from_injection_inverts_z():
    y = np.array([[0.02 + 0.01j, -0.001j], [0.04 - 0.002j, 0.01 - 0.005j]])
    z = np.linalg.inv(y)
    got = stability.y_from_injection(z[None, 0, 0], z[None, 1, 0], z[None, 0, 1], z[None, 1, 1])
    assert np.allclose(got[0], y)
    # transposing the injections (v_b_ia for v_a_ib) swaps Y12 and Y21: same K_T, but a different matrix
    swapped = stability.y_from_injection(z[None, 0, 0], z[None, 0, 1], z[None, 1, 0], z[None, 1, 1])
    assert not np.allclose(swapped[0], y)
