import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import settling  # noqa: E402

BAND = 0.01
WINDOW = 20e-6
TIME = np.linspace(0.0, 400e-6, 40001)


def rise(final, tau, delay=0.0):
    return np.where(TIME < delay, 0.0, final * (1 - np.exp(-(TIME - delay) / tau)))


def test_exponential_settles_after_its_known_time():
    tau = 10e-6
    final, settle = settling.settle_time(TIME, rise(0.9, tau), BAND, WINDOW)
    assert final == pytest.approx(0.9, rel=1e-6)
    assert settle == pytest.approx(tau * math.log(100), abs=0.02e-6)


def test_falling_and_negative_nodes():
    tau = 5e-6
    _, settle = settling.settle_time(TIME, -rise(2e-6, tau), BAND, WINDOW)
    assert settle == pytest.approx(tau * math.log(100), abs=0.02e-6)
    _, settle = settling.settle_time(TIME, 1.0 + np.exp(-TIME / tau), BAND, WINDOW)
    assert settle == pytest.approx(tau * math.log(100), abs=0.05e-6)


def test_a_late_glitch_counts():
    values = rise(1.0, 1e-6)
    values[(TIME > 150e-6) & (TIME < 151e-6)] = 0.5
    _, settle = settling.settle_time(TIME, values, BAND, WINDOW)
    assert settle == pytest.approx(151e-6, abs=0.02e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_is_picked(order, capsys):
    trace = {"time": TIME, "v(fast)": rise(0.9, 2e-6), "v(slow)": rise(0.6, 20e-6, delay=30e-6)}
    names = ("v(fast)", "v(slow)")[::order]
    assert settling.slowest(trace, names, BAND, WINDOW) == pytest.approx(30e-6 + 20e-6 * math.log(100), abs=0.05e-6)
    assert "v(fast)" in capsys.readouterr().out


def test_moving_inside_the_closing_window_fails():
    values = rise(1.0, 1e-6)
    values[TIME > 395e-6] = 1.05
    with pytest.raises(SystemExit):
        settling.settle_time(TIME, values, BAND, WINDOW)


def test_zero_node_fails():
    with pytest.raises(SystemExit):
        settling.settle_time(TIME, np.zeros_like(TIME), BAND, WINDOW)


def test_missing_node_fails():
    with pytest.raises(SystemExit):
        settling.slowest({"time": TIME, "v(a)": rise(1.0, 1e-6)}, ("v(a)", "v(b)"), BAND, WINDOW)


@pytest.mark.parametrize("values", [np.array([1.0, math.nan, 1.0]), np.array([1.0])])
def test_garbled_or_truncated_record_fails(values):
    with pytest.raises(SystemExit):
        settling.settle_time(TIME[:len(values)] if len(values) > 1 else TIME[:1], values, BAND, WINDOW)


def test_uneven_record_fails():
    with pytest.raises(SystemExit):
        settling.settle_time(TIME, rise(1.0, 1e-6)[:-5], BAND, WINDOW)
