#!/usr/bin/env python3
# ==============================================================================
# post.py  bench figures from the waveforms that a deck wrote
# ==============================================================================
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import waveform as wf  # noqa: E402

SETTLE_BAND = 1e-3
CALIBRATION_END = 10e-3


def supply_level(columns):
    return float(columns["vdd"][-1])


def supply_ready(columns):
    """Time at which the supply first reaches 90 % of its final level."""
    level = 0.9 * supply_level(columns)
    if columns["vdd"][0] >= level:
        return float(columns["time"][0])
    return float(wf.crossings(columns["time"], columns["vdd"], level)[0])


def cal_done_time(columns):
    edges = wf.crossings(columns["time"], columns["cal_done"], supply_level(columns) / 2)
    if len(edges) == 0:
        raise wf.WaveformError("cal_done never rises")
    return float(edges[0])


def calibrated(columns, level):
    """Time of cal_done, provided that the search ended without cal_fail."""
    if columns["cal_fail"][-1] > level / 2:
        raise wf.WaveformError("the search ended with cal_fail")
    return cal_done_time(columns)


def regulated(columns, start, stop, least=1):
    """Mean, ripple and cycle count of vneg over the whole limit cycles that below marks."""
    mean, ripple, cycles = wf.cycle_figures(columns["time"], columns["vneg"], columns["below"],
                                            supply_level(columns), start, stop)
    if cycles < least:
        raise wf.WaveformError(f"{cycles} whole limit cycles, {least} needed")
    return mean, ripple, cycles


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
SCAN_START = 10.0e-3
SCAN_STOP = 11.0e-3
CHANNEL_SETTLED = 11.5e-3


def system(folder, name="system"):
    """Figures of a calibrated run only; a failed search leaves every row without a value."""
    names = ["vdd", "vneg", "below", "cal_done", "cal_fail", "com", "src0"]
    columns = wf.read_wrdata(folder / f"{name}.txt", names)
    level = supply_level(columns)
    figures = {"cal_fail": float(columns["cal_fail"][-1] > level / 2)}
    # below, from supply rise to the end of the run, search included
    bounces = wf.short_pulses(columns["time"], columns["below"], level, supply_ready(columns),
                              float(columns["time"][-1]))
    figures["below_short_pulses"] = float(len(bounces))
    try:
        done = calibrated(columns, level)
    except wf.WaveformError as missing:
        print(f"not measured: cal_done_ms, vneg_v, channel_error_mv ({missing})", file=sys.stderr)
        return figures
    figures["cal_done_ms"] = (done - supply_ready(columns)) * 1e3
    stop = float(columns["time"][-1])
    if stop >= CHANNEL_SETTLED:
        figures["channel_error_mv"] = (columns["com"][-1] - columns["src0"][-1]) * 1e3
    else:
        print("not measured: channel_error_mv (the run ends before channel 0 has settled)", file=sys.stderr)
    try:
        mean, ripple, cycles = regulated(columns, done, stop, least=2)
    except wf.WaveformError as missing:
        print(f"not measured: vneg_v ({missing})", file=sys.stderr)
        return figures
    means = wf.cycle_means(columns["time"], columns["vneg"], columns["below"], level, done, stop)
    figures |= {"vneg_v": mean, "ripple_mv": ripple * 1e3, "cycles": cycles,
                "vneg_cycle_low_v": float(min(means)), "vneg_cycle_high_v": float(max(means))}
    if done < SCAN_START and stop >= SCAN_STOP:
        window = (columns["time"] >= SCAN_START) & (columns["time"] <= SCAN_STOP)
        figures["scan_vneg_low_v"] = float(columns["vneg"][window].min())
        figures["scan_vneg_high_v"] = float(columns["vneg"][window].max())
    return figures


def walk(folder, start=10.2e-3, slot=100e-6, channels=8):
    names = ["vdd", "cal_fail", "com"] + [f"src{k}" for k in range(channels)]
    columns = wf.read_wrdata(folder / "walk.txt", names)
    if columns["cal_fail"][-1] > supply_level(columns) / 2:
        raise wf.WaveformError("the search ended with cal_fail")
    time = columns["time"]
    errors = []
    for channel in range(channels):
        sample = start + (channel + 1) * slot - 1e-6
        if sample > time[-1]:
            raise wf.WaveformError(f"the run ends before channel {channel} is sampled")
        com = float(wf.np.interp(sample, time, columns["com"]))
        level = float(wf.np.interp(sample, time, columns[f"src{channel}"]))
        errors.append((com - level) * 1e3)
    figures = {f"error_mv_{channel}": error for channel, error in enumerate(errors)}
    figures["worst_error_mv"] = wf.worst(errors)
    return figures


def calibrated_window(columns, start):
    """Whole limit cycles from the later of cal_done and start to the end of a calibrated run."""
    level = supply_level(columns)
    done = calibrated(columns, level)
    first = max(start, done)
    edges = wf.whole_cycles(columns["time"], columns["below"], level, first, float(columns["time"][-1]))
    return float(edges[0]), float(edges[-1]), len(edges) - 1


def leakage(folder, start=CALIBRATION_END):
    columns = wf.read_wrdata(folder / "leakage.txt", ["vdd", "vneg", "below", "cal_fail", "cal_done", "isel", "iref"])
    first, last, cycles = calibrated_window(columns, start)
    cut = wf.time_average(columns["time"], columns["isel"], first, last)
    grounded = wf.time_average(columns["time"], columns["iref"], first, last)
    if cut <= 0 or grounded <= 0:
        raise wf.WaveformError(f"leakage flows out of the selected input ({cut:.3g} A, {grounded:.3g} A)")
    return {"leak_pa": cut * 1e12, "grounded_pa": grounded * 1e12, "reduction": grounded / cut, "cycles": cycles}


def supply(folder, start=CALIBRATION_END):
    columns = wf.read_wrdata(folder / "supply.txt", ["vdd", "below", "cal_fail", "cal_done", "idd"])
    first, last, cycles = calibrated_window(columns, start)
    time, idd = columns["time"], columns["idd"]
    current = wf.time_average(time, idd, first, last)
    stopped, running, share = wf.split_by_flag(time, idd, columns["below"], supply_level(columns), first, last)
    return {"idd_na": current * 1e9, "idd_stopped_na": stopped * 1e9, "idd_running_na": running * 1e9,
            "running_share": share, "cycles": cycles}


def settling(folder, change):
    columns = wf.read_wrdata(folder / "settling.txt", ["com", "in0"])
    final = float(columns["in0"][-1])
    settle = wf.settle_time(columns["time"], columns["com"], final, SETTLE_BAND * final, change)
    return {"settle_us": settle * 1e6}


def regulation(folder, start=None):
    """Limit cycle at trim 7, and the forward bias of every p-well node written after vdd, vneg and below."""
    path = folder / "regulation.txt"
    wells = wf.column_count(path) - 3
    if wells < 1:
        raise wf.WaveformError(f"{path}: no p-well node")
    columns = wf.read_wrdata(path, ["vdd", "vneg", "below"] + [f"well{k}" for k in range(wells)])
    stop = float(columns["time"][-1])
    start = start if start is not None else stop / 3
    # forward bias over the whole run, pump-down included
    lowest = min(float((columns[f"well{k}"] - columns["vneg"]).min()) for k in range(wells))
    figures = {"forward_bias_mv": max(0.0, -lowest) * 1e3}
    try:
        mean, ripple, cycles = regulated(columns, start, stop)
    except wf.WaveformError as missing:
        print(f"not measured: vneg_v, ripple_mv, cycles ({missing})", file=sys.stderr)
        return figures
    return figures | {"vneg_v": mean, "ripple_mv": ripple * 1e3, "cycles": cycles}


def startup(folder):
    columns = wf.read_wrdata(folder / "startup.txt", ["vdd", "phi1"])
    ready = supply_ready(columns)
    edge = wf.first_full_swing(columns["time"], columns["phi1"], supply_level(columns), after=ready)
    return {"clock_start_us": (edge - ready) * 1e6}


def late_reset(folder):
    return system(folder, "late_reset")


BENCHES = {name: globals()[name] for name in
           ("system", "late_reset", "walk", "leakage", "supply", "settling", "regulation", "startup")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its waveforms.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--change", type=float, help="time of the channel change in s (settling)")
    args = parser.parse_args(argv)
    try:
        if args.bench == "settling":
            if args.change is None:
                raise wf.WaveformError("settling needs --change")
            figures = settling(Path(args.dir), args.change)
        else:
            figures = BENCHES[args.bench](Path(args.dir))
    except (wf.WaveformError, OSError, KeyError, IndexError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
