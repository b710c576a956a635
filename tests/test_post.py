# ==============================================================================
# test_post.py  bench figures from synthetic waveforms
# ==============================================================================
import numpy as np
import pytest

import post
from test_waveform import sawtooth, write


def regulated_run(folder, name, extra, period=1e-3, cycles=12):
    time, vneg, flag = sawtooth(period=period, cycles=cycles)
    vdd = np.where(time < 100e-6, 1.8 * time / 100e-6, 1.8)
    write(folder / name, [time, vdd, vneg, flag, *extra(time)])
    return time


def logic(time, done_at=4.05e-3, fail=False):
    done = np.where(time > done_at, 1.8, 0.0)
    failed = np.where(time > done_at, 1.8 if fail else 0.0, 0.0)
    return done, failed


# ------------------------------------------------------------------------------
# System
# ------------------------------------------------------------------------------
def test_system_figures(tmp_path):
    def extra(time):
        done, failed = logic(time)
        com = np.where(time > 11.0e-3, 0.5995, 0.0)
        return [done, failed, com, np.full_like(time, 0.6)]

    regulated_run(tmp_path, "system.txt", extra)
    figures = post.system(tmp_path)
    assert figures["cal_done_ms"] == pytest.approx(4.05 - 0.09, abs=1e-3)
    assert figures["vneg_v"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["channel_error_mv"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["cycles"] == 7
    assert figures["cal_fail"] == 0
    assert figures["scan_vneg_low_v"] == pytest.approx(-0.55, abs=1e-3)
    assert figures["scan_vneg_high_v"] == pytest.approx(-0.45, abs=1e-3)


def test_system_cycle_means_pick_both_ends(tmp_path):
    def extra(time):
        done, failed = logic(time)
        return [done, failed, np.full_like(time, 0.6), np.full_like(time, 0.6)]

    time, vneg, flag = sawtooth(period=1e-3, cycles=12)
    # one cycle pulled low, a later one pushed high
    vneg = vneg - 0.1 * ((time > 6.6e-3) & (time < 7.5e-3)) + 0.05 * ((time > 9.6e-3) & (time < 10.5e-3))
    vdd = np.full_like(time, 1.8)
    write(tmp_path / "system.txt", [time, vdd, vneg, flag, *extra(time)])
    figures = post.system(tmp_path)
    assert figures["vneg_cycle_low_v"] < -0.55
    assert figures["vneg_cycle_high_v"] > -0.47
    assert figures["vneg_cycle_low_v"] == pytest.approx(-0.5 - 0.09, abs=2e-3)
    assert figures["vneg_cycle_high_v"] == pytest.approx(-0.5 + 0.045, abs=2e-3)


def test_system_ending_at_10_ms_gives_no_channel_error(tmp_path):
    def extra(time):
        done, failed = logic(time)
        return [done, failed, np.zeros_like(time), np.full_like(time, 0.6)]

    time, vneg, flag = sawtooth(period=1e-3, cycles=12)
    keep = time <= 10.0e-3
    vdd = np.full_like(time, 1.8)
    write(tmp_path / "system.txt", [column[keep] for column in [time, vdd, vneg, flag, *extra(time)]])
    figures = post.system(tmp_path)
    assert "channel_error_mv" not in figures
    assert "scan_vneg_low_v" not in figures
    assert figures["vneg_v"] == pytest.approx(-0.5, abs=2e-3)


def test_system_with_cal_fail_prints_no_row(tmp_path):
    def extra(time):
        done, failed = logic(time, fail=True)
        return [done, failed, np.full_like(time, 0.6), np.full_like(time, 0.6)]

    regulated_run(tmp_path, "system.txt", extra)
    figures = post.system(tmp_path)
    assert figures == {"cal_fail": 1.0, "below_short_pulses": 0.0}


def test_system_counts_bounces_of_below_and_refuses_its_cycles(tmp_path):
    def extra(time):
        done, failed = logic(time)
        return [done, failed, np.full_like(time, 0.6), np.full_like(time, 0.6)]

    time, vneg, flag = sawtooth(period=1e-3, cycles=12)
    # a release followed by a 0.5 us rise, and a 1 us drop inside a high pulse
    flag = np.where((time > 6.61e-3) & (time < 6.6105e-3), 1.8, flag)
    flag = np.where((time > 8.52e-3) & (time < 8.521e-3), 0.0, flag)
    write(tmp_path / "system.txt", [time, np.full_like(time, 1.8), vneg, flag, *extra(time)])
    figures = post.system(tmp_path)
    assert figures["below_short_pulses"] == 2
    assert "vneg_v" not in figures
    assert figures["cal_done_ms"] == pytest.approx(4.05, abs=1e-3)


def test_system_without_two_cycles_leaves_vneg_unmeasured(tmp_path):
    time = np.linspace(0, 11e-3, 11001)
    quiet = np.zeros_like(time)
    done, failed = logic(time, done_at=5e-3)
    write(tmp_path / "system.txt", [time, np.full_like(time, 1.8), quiet - 0.49, quiet, done, failed,
                                    quiet + 0.6, quiet + 0.6])
    figures = post.system(tmp_path)
    assert "vneg_v" not in figures
    assert figures["cal_done_ms"] == pytest.approx(5.0, abs=0.01)


# ------------------------------------------------------------------------------
# Leakage and supply
# ------------------------------------------------------------------------------
def leakage_run(folder, cut, grounded, fail=False):
    def extra(time):
        done, failed = logic(time, fail=fail)
        return [failed, done, np.full_like(time, cut), np.full_like(time, grounded)]

    regulated_run(folder, "leakage.txt", extra)


def test_leakage_sign_and_ratio(tmp_path):
    leakage_run(tmp_path, 2e-12, 50e-12)
    figures = post.leakage(tmp_path)
    assert figures["leak_pa"] == pytest.approx(2.0)
    assert figures["reduction"] == pytest.approx(25.0)
    assert figures["cycles"] == 1


def test_leakage_refuses_a_reversed_current(tmp_path):
    leakage_run(tmp_path, -2e-12, 50e-12)
    with pytest.raises(post.wf.WaveformError):
        post.leakage(tmp_path)


def test_leakage_refuses_a_failed_search(tmp_path):
    leakage_run(tmp_path, 2e-12, 50e-12, fail=True)
    with pytest.raises(post.wf.WaveformError):
        post.leakage(tmp_path)


def test_leakage_without_limit_cycles_gives_nothing(tmp_path):
    time = np.linspace(0, 11e-3, 11001)
    quiet = np.zeros_like(time)
    done, failed = logic(time)
    write(tmp_path / "leakage.txt", [time, quiet + 1.8, quiet - 0.49, quiet, failed, done, quiet + 3e-12, quiet + 30e-12])
    with pytest.raises(post.wf.WaveformError):
        post.leakage(tmp_path)


def test_supply_splits_stopped_and_running(tmp_path):
    def extra(time):
        done, failed = logic(time)
        flag = sawtooth(period=1e-3, cycles=12)[2]
        # 10 nA with the ring stopped (flag high), 60 nA while it runs
        idd = np.where(flag > 0.9, 10e-9, 60e-9)
        return [failed, done, idd]

    time, vneg, flag = sawtooth(period=1e-3, cycles=12)
    vdd = np.full_like(time, 1.8)
    done, failed = logic(time)
    idd = extra(time)[2]
    write(tmp_path / "supply.txt", [time, vdd, flag, failed, done, idd])
    figures = post.supply(tmp_path)
    assert figures["idd_stopped_na"] == pytest.approx(10.0, rel=1e-3)
    assert figures["idd_running_na"] == pytest.approx(60.0, rel=1e-3)
    assert figures["running_share"] == pytest.approx(0.9, abs=2e-3)
    assert figures["idd_na"] == pytest.approx(55.0, rel=2e-3)


# ------------------------------------------------------------------------------
# Regulation, walk and start-up
# ------------------------------------------------------------------------------
def test_regulation_forward_bias(tmp_path):
    def extra(time):
        vneg = sawtooth(period=1e-3, cycles=12)[1]
        a = vneg - 0.1 * (time > 5e-3) * (time < 5.1e-3)
        b = vneg + 0.2
        c = vneg - 0.03 * (time > 8e-3) * (time < 8.1e-3)
        return [a, b, c]

    regulated_run(tmp_path, "regulation.txt", extra)
    figures = post.regulation(tmp_path)
    assert figures["forward_bias_mv"] == pytest.approx(100, abs=1)
    assert figures["ripple_mv"] == pytest.approx(100, abs=1)


def test_regulation_forward_bias_picks_the_worst_node_in_either_order(tmp_path):
    def extra(time):
        vneg = sawtooth(period=1e-3, cycles=12)[1]
        return [vneg - 0.04 * (time > 2e-3) * (time < 2.1e-3), vneg - 0.12 * (time > 3e-3) * (time < 3.1e-3)]

    regulated_run(tmp_path, "regulation.txt", extra)
    assert post.regulation(tmp_path)["forward_bias_mv"] == pytest.approx(120, abs=1)


def test_walk_worst_channel(tmp_path):
    time = np.linspace(0, 11e-3, 11001)
    levels = [0.1 + 0.6 * k / 7 for k in range(8)]
    com = np.zeros_like(time)
    for channel, level in enumerate(levels):
        inside = (time >= 10.2e-3 + channel * 100e-6) & (time < 10.3e-3 + channel * 100e-6)
        com[inside] = level + (-0.0004 if channel == 5 else 0.0001)
    quiet = np.zeros_like(time)
    write(tmp_path / "walk.txt", [time, quiet + 1.8, quiet, com, *[np.full_like(time, level) for level in levels]])
    figures = post.walk(tmp_path)
    assert figures["worst_error_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["error_mv_5"] == pytest.approx(-0.4, abs=1e-6)


def test_walk_refuses_a_failed_search(tmp_path):
    time = np.linspace(0, 11e-3, 11001)
    quiet = np.zeros_like(time)
    write(tmp_path / "walk.txt", [time, quiet + 1.8, quiet + 1.8, quiet, *[quiet] * 8])
    with pytest.raises(post.wf.WaveformError):
        post.walk(tmp_path)


def test_startup_after_supply(tmp_path):
    time = np.linspace(0, 300e-6, 30001)
    vdd = np.where(time < 100e-6, 1.8 * time / 100e-6, 1.8)
    phi1 = np.where(time > 150e-6, 1.8, 0.0)
    write(tmp_path / "startup.txt", [time, vdd, phi1])
    assert post.startup(tmp_path)["clock_start_us"] == pytest.approx(150 - 90, abs=0.1)


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert post.main(["system", "--dir", str(tmp_path)]) == 1
    assert post.main(["settling", "--dir", str(tmp_path)]) == 1
    assert post.main(["regulation", "--dir", str(tmp_path)]) == 1
