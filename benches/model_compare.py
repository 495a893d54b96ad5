# ----------------------------------------------------------------------------
# model_compare.py  load-step figures of the transistors and the model
# ----------------------------------------------------------------------------
# Usage: python3 benches/model_compare.py TRANSISTOR_WAVEFORM MODEL_WAVEFORM
import sys

import numpy

STEP_UP = 10e-6
STEP_DOWN = 100e-6
END = 310e-6
SETTLE_BAND = 2e-3


def read_waveform(path):
    rows = numpy.loadtxt(path, ndmin=2)
    if rows.shape[0] < 100:
        raise ValueError(f"{path} holds no waveform")
    return rows[:, 0], rows[:, -1]


def value_at(time, voltage, at):
    return float(numpy.interp(at, time, voltage))


# The same reading as the load_step deck: the settled level is the mean of
# the last 10 us of the 20 mA plateau, and settling ends at the last time the
# output is outside 2 mV of it.
def figures(time, voltage):
    before = value_at(time, voltage, STEP_UP - 1e-6)
    plateau = (time >= STEP_UP) & (time <= STEP_DOWN)
    tail = (time >= STEP_DOWN - 10e-6) & (time <= STEP_DOWN)
    heavy = float(numpy.mean(voltage[tail]))
    released = (time >= STEP_DOWN) & (time <= END)
    down = before - numpy.min(voltage[plateau])
    up = numpy.max(voltage[released]) - heavy
    outside = plateau & (numpy.abs(voltage - heavy) > SETTLE_BAND)
    settle = numpy.max(time[outside]) - STEP_UP if numpy.any(outside) else 0.0
    result = {
        "peak_mv": 1000 * max(down, up),
        "settle_2mv_us": 1e6 * settle,
    }
    for delay in (10, 50, 200):
        result[f"release_{delay}us_mv"] = 1000 * (value_at(time, voltage, STEP_DOWN + delay * 1e-6) - before)
    return result


def main():
    transistor = figures(*read_waveform(sys.argv[1]))
    model = figures(*read_waveform(sys.argv[2]))
    for name in transistor:
        print(f"transistor_{name} = {transistor[name]:.6g}")
        print(f"model_{name} = {model[name]:.6g}")
    error = 100 * abs(model["peak_mv"] - transistor["peak_mv"]) / transistor["peak_mv"]
    print(f"deviation_error_pct = {error:.6g}")
    if transistor["settle_2mv_us"] <= 0:
        raise ValueError("the transistor view never leaves the 2 mV band")
    error = 100 * abs(model["settle_2mv_us"] - transistor["settle_2mv_us"]) / transistor["settle_2mv_us"]
    print(f"settle_error_pct = {error:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as problem:
        print(f"model_compare: {problem}", file=sys.stderr)
        sys.exit(1)
