# ==============================================================================
# test_waveform.py  known-answer tests of the waveform figures
# ==============================================================================
import numpy as np
import pytest

import waveform as wf


def write(path, columns):
    """An ngspice wrdata file: a time column before every vector."""
    time = columns[0]
    data = np.column_stack([part for column in columns[1:] for part in (time, column)])
    np.savetxt(path, data)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def test_crossings_of_a_sine():
    time = np.linspace(0, 2e-3, 20001)
    value = np.sin(2 * np.pi * 1e3 * time)
    assert wf.crossings(time, value, 0.5) == pytest.approx([1 / 12 * 1e-3, (1 + 1 / 12) * 1e-3], abs=1e-7)
    assert wf.crossings(time, value, 0.5, rising=False) == pytest.approx([5 / 12 * 1e-3, (1 + 5 / 12) * 1e-3], abs=1e-7)


def test_first_full_swing_skips_a_partial_edge():
    time = np.linspace(0, 10e-6, 1001)
    value = np.where(time < 3e-6, 1.0 * (time > 1e-6), 0.0)
    value = np.where(time > 6e-6, 1.8, value)
    edge = wf.first_full_swing(time, value, 1.8)
    assert edge == pytest.approx(6e-6, abs=2e-8)


def test_first_full_swing_needs_a_low_first():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(wf.WaveformError):
        wf.first_full_swing(time, np.full_like(time, 1.8), 1.8)


# ------------------------------------------------------------------------------
# Limit cycles
# ------------------------------------------------------------------------------
def sawtooth(period=100e-6, cycles=6, low=-0.55, high=-0.45):
    time = np.linspace(0, period * cycles, 60001)
    phase = (time % period) / period
    vneg = high - (high - low) * phase
    flag = np.where((phase >= 0.5) & (phase < 0.6), 1.8, 0.0)
    return time, vneg, flag


def test_cycle_figures_of_a_sawtooth():
    time, vneg, flag = sawtooth()
    mean, ripple, cycles = wf.cycle_figures(time, vneg, flag, 1.8, 0, time[-1])
    assert mean == pytest.approx(-0.5, abs=1e-4)
    assert ripple == pytest.approx(0.1, abs=1e-3)
    assert cycles == 5


def test_cycle_figures_need_a_whole_cycle():
    time, vneg, flag = sawtooth()
    with pytest.raises(wf.WaveformError):
        wf.cycle_figures(time, vneg, flag, 1.8, 0, 50e-6)


def bounced(time, flag, at, width):
    """The flag inverted for width seconds from at."""
    inside = (time >= at) & (time < at + width)
    return np.where(inside, 1.8 - flag, flag)


def test_short_pulses_of_either_level():
    time = np.linspace(0, 100e-6, 100001)
    flag = np.where((time > 10e-6) & (time < 11.5e-6), 1.8, 0.0)
    flag = np.where((time > 30e-6) & (time < 32.5e-6), 1.8, flag)
    flag = np.where((time > 50e-6) & (time < 70e-6), 1.8, flag)
    flag = np.where((time > 60e-6) & (time < 61.9e-6), 0.0, flag)
    flag = np.where((time > 65e-6) & (time < 67.1e-6), 0.0, flag)
    assert wf.short_pulses(time, flag, 1.8, 0, time[-1]) == pytest.approx([10e-6, 60e-6], abs=2e-9)
    assert len(wf.short_pulses(time, flag, 1.8, 0, time[-1], shortest=1e-6)) == 0
    assert len(wf.short_pulses(time, flag, 1.8, 0, time[-1], shortest=4e-6)) == 6


def test_whole_cycles_refuse_a_bounce_in_either_order():
    time, vneg, flag = sawtooth()
    low_bounce = bounced(time, flag, 252e-6, 0.3e-6)
    high_bounce = bounced(time, flag, 430e-6, 0.2e-6)
    for broken in (low_bounce, high_bounce, bounced(low_bounce, high_bounce, 0, 0)):
        with pytest.raises(wf.WaveformError, match="shorter than 2 us"):
            wf.cycle_figures(time, vneg, broken, 1.8, 0, time[-1])
    assert wf.cycle_figures(time, vneg, flag, 1.8, 0, time[-1])[2] == 5


def test_time_average_uses_the_steps():
    time = np.array([0.0, 1.0, 3.0])
    value = np.array([0.0, 2.0, 2.0])
    assert wf.time_average(time, value, 0.0, 3.0) == pytest.approx((1.0 + 4.0) / 3.0)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("start_level", [0.0, 1.2])
def test_settle_time_of_an_exponential(start_level):
    tau, change, final = 20e-9, 1e-6, 0.6
    time = np.linspace(0, 2e-6, 200001)
    value = np.where(time < change, start_level, final + (start_level - final) * np.exp(-(time - change) / tau))
    settle = wf.settle_time(time, value, final, 1e-3 * final, change)
    assert settle == pytest.approx(tau * np.log(abs(start_level - final) / (1e-3 * final)), rel=1e-3)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(wf.WaveformError):
        wf.settle_time(time, np.zeros_like(time), 0.6, 1e-3, 0)


def test_worst_in_both_orders():
    assert wf.worst([0.1, -0.4, 0.3]) == 0.4
    assert wf.worst([0.3, -0.4, 0.1]) == 0.4
    assert wf.worst([0.5, 0.2]) == wf.worst([0.2, 0.5]) == 0.5
    with pytest.raises(wf.WaveformError):
        wf.worst([])


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def test_read_wrdata_pairs(tmp_path):
    time = np.linspace(0, 1, 5)
    write(tmp_path / "a.txt", [time, time * 2, time * 3])
    columns = wf.read_wrdata(tmp_path / "a.txt", ["x", "y"])
    assert columns["y"] == pytest.approx(time * 3)


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n7 8 9\n", "0 1 0 2\n1 x 1 3\n2 1 2 4\n"])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(wf.WaveformError):
        wf.read_wrdata(tmp_path / "bad.txt", ["x", "y"])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(wf.WaveformError):
        wf.read_wrdata(tmp_path / "none.txt", ["x"])
