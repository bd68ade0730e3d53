import numpy as np
import pytest

from model import loop

# Plan's typical loop: 140 uA, 63 MHz/V, N = 16, 16 kOhm, 30 pF, 1.2 pF, 20 ns reference
TYPICAL = dict(kv=63e6, icp=140e-6, r=16e3, c1=30e-12, c2=1.2e-12, n=16, t_ref=20e-9)


def test_impedance_limits():
    r, c1, c2 = 16e3, 30e-12, 1.2e-12
    low = loop.impedance(2j * np.pi * 1.0, r, c1, c2)
    assert abs(low) == pytest.approx(1 / (2 * np.pi * (c1 + c2)), rel=1e-3)
    middle = loop.impedance(2j * np.pi * 2e6, r, c1, c2)
    assert abs(middle) == pytest.approx(r, rel=0.1)


def test_crossover_matches_hand_estimate():
    # Between the zero and the pole the gain is Icp R Kv / (N w), so w_c is near Icp R Kv / N.
    hand = 140e-6 * 16e3 * 63e6 / 16 / (2 * np.pi)
    assert loop.crossover(**TYPICAL) == pytest.approx(hand, rel=0.15)


def test_margin_and_bandwidth_typical():
    margin = loop.phase_margin(**TYPICAL)
    assert 50 < margin < 75
    bandwidth = loop.bandwidth(**TYPICAL)
    assert 1.5e6 < bandwidth < 3.5e6


def test_gain_moves_bandwidth_the_right_way():
    low = loop.bandwidth(**dict(TYPICAL, icp=70e-6))
    high = loop.bandwidth(**dict(TYPICAL, icp=280e-6))
    assert low < loop.bandwidth(**TYPICAL) < high
    assert high / low > 2.5


def test_delay_costs_margin():
    without = loop.phase_margin(**dict(TYPICAL, t_ref=0.0))
    with_delay = loop.phase_margin(**TYPICAL)
    f = loop.crossover(**TYPICAL)
    assert without - with_delay == pytest.approx(360 * f * 10e-9, rel=0.05)


def test_ring_lag_costs_its_phase_at_the_crossover():
    # A pole of 10 ns hardly moves the crossover, and takes atan(2 pi f_c lag) of margin there;
    # a lag of zero is the loop without it
    lagged = dict(TYPICAL, lag=10e-9)
    f = loop.crossover(**lagged)
    assert f == pytest.approx(loop.crossover(**TYPICAL), rel=0.02)
    cost = loop.phase_margin(**TYPICAL) - loop.phase_margin(**lagged)
    assert cost == pytest.approx(np.degrees(np.arctan(2 * np.pi * f * 10e-9)), rel=0.02)
    assert loop.phase_margin(**dict(TYPICAL, lag=0.0)) == loop.phase_margin(**TYPICAL)
    assert abs(loop.open_loop(1e6, **lagged)) < abs(loop.open_loop(1e6, **TYPICAL))


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop.crossover(**dict(TYPICAL, icp=1e-15))
