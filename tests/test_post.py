# ==============================================================================
# test_post.py  bench figures from synthetic waveforms
# ==============================================================================
import numpy as np
import pytest

import post
from test_waveform import sawtooth, write


def regulated_run(folder, name, extra):
    time, vneg, flag = sawtooth(period=1e-3, cycles=11)
    vdd = np.where(time < 100e-6, 1.8 * time / 100e-6, 1.8)
    write(folder / name, [time, vdd, vneg, flag, *extra(time)])
    return time


def test_system_figures(tmp_path):
    def extra(time):
        done = np.where(time > 4.05e-3, 1.8, 0.0)
        com = np.where(time > 10.2e-3, 0.5995, 0.0)
        return [done, com, np.full_like(time, 0.6)]

    regulated_run(tmp_path, "system.txt", extra)
    figures = post.system(tmp_path)
    assert figures["cal_done_ms"] == pytest.approx(4.05 - 0.09, abs=1e-3)
    assert figures["vneg_v"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["channel_error_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["cycles"] == 5


def test_leakage_sign_and_ratio(tmp_path):
    regulated_run(tmp_path, "leakage.txt", lambda time: [np.full_like(time, 2e-12), np.full_like(time, 50e-12)])
    figures = post.leakage(tmp_path, start=0)
    assert figures["leak_pa"] == pytest.approx(2.0)
    assert figures["reduction"] == pytest.approx(25.0)


def test_leakage_refuses_a_reversed_current(tmp_path):
    regulated_run(tmp_path, "leakage.txt", lambda time: [np.full_like(time, -2e-12), np.full_like(time, 50e-12)])
    with pytest.raises(post.wf.WaveformError):
        post.leakage(tmp_path, start=0)


def test_regulation_forward_bias(tmp_path):
    def extra(time):
        vneg = sawtooth(period=1e-3, cycles=11)[1]
        a = vneg - 0.1 * (time > 5e-3) * (time < 5.1e-3)
        b = vneg + 0.2
        return [a, b]

    regulated_run(tmp_path, "regulation.txt", extra)
    figures = post.regulation(tmp_path)
    assert figures["forward_bias_mv"] == pytest.approx(100, abs=1)
    assert figures["ripple_mv"] == pytest.approx(100, abs=1)


def test_walk_worst_channel(tmp_path):
    time = np.linspace(0, 11e-3, 11001)
    levels = [0.1 + 0.6 * k / 7 for k in range(8)]
    com = np.zeros_like(time)
    for channel, level in enumerate(levels):
        inside = (time >= 10.2e-3 + channel * 100e-6) & (time < 10.3e-3 + channel * 100e-6)
        com[inside] = level + (0.0004 if channel == 5 else 0.0001)
    write(tmp_path / "walk.txt", [time, com, *[np.full_like(time, level) for level in levels]])
    figures = post.walk(tmp_path)
    assert figures["worst_error_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["error_mv_5"] == pytest.approx(0.4, abs=1e-6)


def test_startup_after_supply(tmp_path):
    time = np.linspace(0, 300e-6, 30001)
    vdd = np.where(time < 100e-6, 1.8 * time / 100e-6, 1.8)
    phi1 = np.where(time > 150e-6, 1.8, 0.0)
    write(tmp_path / "startup.txt", [time, vdd, phi1])
    assert post.startup(tmp_path)["clock_start_us"] == pytest.approx(150 - 90, abs=0.1)


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert post.main(["system", "--dir", str(tmp_path)]) == 1
    assert post.main(["settling", "--dir", str(tmp_path)]) == 1


def test_leakage_without_limit_cycles_averages_the_window(tmp_path):
    time = np.linspace(0, 11e-3, 11001)
    vdd = np.full_like(time, 1.8)
    quiet = np.zeros_like(time)
    write(tmp_path / "leakage.txt", [time, vdd, quiet - 0.49, quiet, quiet + 3e-12, quiet + 30e-12])
    figures = post.leakage(tmp_path)
    assert figures["cycles"] == 0
    assert figures["leak_pa"] == pytest.approx(3.0)
    assert figures["reduction"] == pytest.approx(10.0)


def test_system_without_limit_cycles_leaves_vneg_unmeasured(tmp_path):
    time = np.linspace(0, 11e-3, 11001)
    quiet = np.zeros_like(time)
    done = np.where(time > 5e-3, 1.8, 0.0)
    write(tmp_path / "system.txt", [time, np.full_like(time, 1.8), quiet - 0.49, quiet, done, quiet + 0.6, quiet + 0.6])
    figures = post.system(tmp_path)
    assert "vneg_v" not in figures
    assert figures["cal_done_ms"] == pytest.approx(5.0, abs=0.01)
