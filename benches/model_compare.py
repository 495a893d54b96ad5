# ----------------------------------------------------------------------------
# model_compare.py  load-step figures of the transistors and the model
# ----------------------------------------------------------------------------
# Usage: python3 benches/model_compare.py TRANSISTOR_WAVEFORM MODEL_WAVEFORM
import sys

import numpy

STEP_UP = 100e-6
STEP_DOWN = 200e-6
END = 400e-6


def read_waveform(path):
    rows = numpy.loadtxt(path, ndmin=2)
    if rows.shape[0] < 100:
        raise ValueError(f"{path} holds no waveform")
    return rows[:, 0], rows[:, -1]


def value_at(time, voltage, at):
    return float(numpy.interp(at, time, voltage))


# The same reading as the load_step deck, with the settling time to 1 % of
# the deviation about the level at the end of the 20 mA plateau.
def figures(time, voltage):
    before = value_at(time, voltage, STEP_UP - 1e-6)
    heavy = value_at(time, voltage, STEP_DOWN - 1e-6)
    plateau = (time >= STEP_UP) & (time <= STEP_DOWN)
    released = (time >= STEP_DOWN) & (time <= END)
    down = before - numpy.min(voltage[plateau])
    up = numpy.max(voltage[released]) - heavy
    outside = plateau & (time <= STEP_DOWN - 1e-6) & (numpy.abs(voltage - heavy) > 0.01 * down)
    settle = numpy.max(time[outside]) - STEP_UP if numpy.any(outside) else 0.0
    result = {
        "peak_mv": 1000 * max(down, up),
        "settle_us": 1e6 * settle,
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


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as problem:
        print(f"model_compare: {problem}", file=sys.stderr)
        sys.exit(1)
