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


def regulated(columns, start, stop):
    """Mean, ripple and cycle count of vneg over the whole limit cycles that below marks."""
    return wf.cycle_figures(columns["time"], columns["vneg"], columns["below"], supply_level(columns), start, stop)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def system(folder):
    """Each figure on its own, so that a loop that never cycles leaves only vneg_v unmeasured."""
    columns = wf.read_wrdata(folder / "system.txt", ["vdd", "vneg", "below", "cal_done", "com", "in0"])
    ready = supply_ready(columns)
    error = abs(columns["com"][-1] - columns["in0"][-1])
    figures = {"channel_error_mv": error * 1e3}
    try:
        done = cal_done_time(columns)
    except wf.WaveformError as missing:
        print(f"not measured: cal_done_ms, vneg_v ({missing})", file=sys.stderr)
        return figures
    figures["cal_done_ms"] = (done - ready) * 1e3
    try:
        mean, ripple, cycles = regulated(columns, done, CALIBRATION_END)
    except wf.WaveformError as missing:
        print(f"not measured: vneg_v ({missing})", file=sys.stderr)
        return figures
    figures |= {"vneg_v": mean, "ripple_mv": ripple * 1e3, "cycles": cycles}
    return figures


def walk(folder, start=10.2e-3, slot=100e-6, channels=8):
    names = ["com"] + [f"in{k}" for k in range(channels)]
    columns = wf.read_wrdata(folder / "walk.txt", names)
    time = columns["time"]
    errors = []
    for channel in range(channels):
        sample = start + (channel + 1) * slot - 1e-6
        if sample > time[-1]:
            raise wf.WaveformError(f"the run ends before channel {channel} is sampled")
        com = float(wf.np.interp(sample, time, columns["com"]))
        level = float(wf.np.interp(sample, time, columns[f"in{channel}"]))
        errors.append((com - level) * 1e3)
    figures = {f"error_mv_{channel}": error for channel, error in enumerate(errors)}
    figures["worst_error_mv"] = wf.worst(errors)
    return figures


def averaging_window(columns, start, stop):
    """Whole limit cycles in [start, stop], or the whole window with a count of 0 where the loop does not cycle."""
    try:
        edges = wf.whole_cycles(columns["time"], columns["below"], supply_level(columns), start, stop)
    except wf.WaveformError:
        return start, stop, 0
    return float(edges[0]), float(edges[-1]), len(edges) - 1


def leakage(folder, start=CALIBRATION_END, stop=None):
    columns = wf.read_wrdata(folder / "leakage.txt", ["vdd", "vneg", "below", "isel", "iref"])
    stop = stop or float(columns["time"][-1])
    first, last, cycles = averaging_window(columns, start, stop)
    cut = wf.time_average(columns["time"], columns["isel"], first, last)
    grounded = wf.time_average(columns["time"], columns["iref"], first, last)
    if cut <= 0 or grounded <= 0:
        raise wf.WaveformError(f"leakage flows out of the selected input ({cut:.3g} A, {grounded:.3g} A)")
    return {"leak_pa": cut * 1e12, "grounded_pa": grounded * 1e12, "reduction": grounded / cut, "cycles": cycles}


def supply(folder, start=CALIBRATION_END, stop=None):
    columns = wf.read_wrdata(folder / "supply.txt", ["vdd", "below", "idd"])
    stop = stop or float(columns["time"][-1])
    first, last, cycles = averaging_window(columns, start, stop)
    current = wf.time_average(columns["time"], columns["idd"], first, last)
    return {"idd_na": current * 1e9, "cycles": cycles}


def settling(folder, change):
    columns = wf.read_wrdata(folder / "settling.txt", ["com", "in0"])
    final = float(columns["in0"][-1])
    settle = wf.settle_time(columns["time"], columns["com"], final, SETTLE_BAND * final, change)
    return {"settle_us": settle * 1e6}


def regulation(folder, start=None):
    columns = wf.read_wrdata(folder / "regulation.txt", ["vdd", "vneg", "below", "a", "b"])
    stop = float(columns["time"][-1])
    start = start if start is not None else stop / 3
    mean, ripple, cycles = regulated(columns, start, stop)
    # forward bias over the whole run, pump-down included
    lowest = wf.np.minimum(columns["a"], columns["b"]) - columns["vneg"]
    return {"vneg_v": mean, "ripple_mv": ripple * 1e3, "cycles": cycles,
            "forward_bias_mv": max(0.0, -float(lowest.min())) * 1e3}


def startup(folder):
    columns = wf.read_wrdata(folder / "startup.txt", ["vdd", "phi1"])
    ready = supply_ready(columns)
    edge = wf.first_full_swing(columns["time"], columns["phi1"], supply_level(columns), after=ready)
    return {"clock_start_us": (edge - ready) * 1e6}


BENCHES = {name: globals()[name] for name in ("system", "walk", "leakage", "supply", "settling", "regulation", "startup")}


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
