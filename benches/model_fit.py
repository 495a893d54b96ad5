# ----------------------------------------------------------------------------
# model_fit.py  model parameters from the block bench results
# ----------------------------------------------------------------------------
# Usage: python3 benches/model_fit.py RUN_DIR VIN TEMP > model.params
import math
import re
import sys

import numpy

BOLTZMANN_OVER_CHARGE = 8.617333e-5
SEGMENTS = 3
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class FitError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def read_figures(path):
    figures = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def figure(figures, name, index=-1):
    if name not in figures:
        raise FitError(f"no figure {name}")
    return figures[name][index]


def read_table(path, columns):
    rows = numpy.loadtxt(path, ndmin=2)
    if rows.shape[0] < 2:
        raise FitError(f"{path} holds no sweep")
    return [rows[:, column] for column in columns]


def spice_number(text):
    match = re.match(r"^([-+0-9.eE]+)(meg|[fpnumkg])?$", text.lower())
    if not match:
        raise FitError(f"cannot read the value {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def bench_part(path, name):
    with open(path) as deck:
        for line in deck:
            fields = line.split()
            if fields and fields[0] == name:
                return spice_number(fields[-1])
    raise FitError(f"no {name} in {path}")


def crossing(x, y, level=0.0):
    for k in range(len(x) - 1):
        a, b = y[k] - level, y[k + 1] - level
        if a == 0:
            return x[k]
        if a * b < 0:
            return x[k] + (x[k + 1] - x[k]) * a / (a - b)
    raise FitError("no crossing in a sweep")


# ============================================================================
# Pass device
# ============================================================================
# Forward minus reverse inversion charge, with channel-length modulation and
# a mobility term on the smooth overdrive.

def pass_current(p, source_gate, source_drain, thermal):
    scale, threshold, slope, modulation, mobility, dibl, saturation = p
    forward_arg = (source_gate - threshold + dibl * source_drain) / (slope * thermal)
    reverse_arg = forward_arg - source_drain / (saturation * thermal)
    forward = numpy.logaddexp(0.0, forward_arg / 2.0)
    reverse = numpy.logaddexp(0.0, reverse_arg / 2.0)
    overdrive = 2.0 * slope * thermal * forward
    return scale * (forward ** 2 - reverse ** 2) * (1.0 + modulation * source_drain) / (1.0 + mobility * overdrive)


PASS_NAMES = ("pass_scale", "pass_threshold", "pass_slope", "pass_modulation", "pass_mobility", "pass_dibl",
              "pass_saturation")


# Levenberg-Marquardt on the log of the current, with a numerical Jacobian,
# from 10 uA up, where the regulator works
def fit_pass(source_gate, source_drain, current, thermal):
    keep = (current > 1e-5) & (source_drain > 0.02)
    vsg, vsd, target = source_gate[keep], source_drain[keep], numpy.log(current[keep])

    def residual(p):
        return numpy.log(numpy.maximum(pass_current(p, vsg, vsd, thermal), 1e-30)) - target

    p = numpy.array([4e-4, 0.4, 1.6, 0.1, 0.0, 0.05, 1.0])
    p[0] *= numpy.exp(-numpy.median(residual(p)))
    damping = 1e-3
    cost = numpy.sum(residual(p) ** 2)
    for _ in range(300):
        r = residual(p)
        jacobian = numpy.empty((len(r), len(p)))
        for k in range(len(p)):
            step = 1e-6 * max(abs(p[k]), 1e-3)
            trial = p.copy()
            trial[k] += step
            jacobian[:, k] = (residual(trial) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        delta = numpy.zeros(len(p))
        while damping < 1e9:
            delta = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -gradient)
            trial = p + delta
            trial_cost = numpy.sum(residual(trial) ** 2) if trial[0] > 0 else numpy.inf
            if trial_cost < cost:
                p, cost = trial, trial_cost
                damping = max(damping / 3.0, 1e-9)
                break
            damping *= 5.0
        if damping >= 1e9 or numpy.max(numpy.abs(delta)) < 1e-12:
            break
    error = numpy.exp(numpy.abs(residual(p))) - 1.0
    return p, float(numpy.sqrt(numpy.mean(error ** 2))), float(numpy.max(error))


# ============================================================================
# Segment follower
# ============================================================================
# The follower gives I_lim tanh(gm x / I_lim) at an error x. A big step is
# timed between two errors, which takes the integral of C dx over that
# current, so I_lim is found by bisection on it.

def slew_limit(capacitance, transconductance, duration, start, end):
    error = numpy.linspace(end, start, 401)

    def time_for(limit):
        current = limit * numpy.tanh(transconductance * error / limit)
        return numpy.trapezoid(capacitance / current, error)

    low, high = 1e-9, 1e-3
    if not time_for(high) < duration < time_for(low):
        raise FitError("the follower's big step is faster than its time constant allows")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if time_for(middle) > duration:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ============================================================================
# Segment comparators
# ============================================================================
# A comparator node integrates (I - I_sw) / Q between its rails, 0 closed
# and 1 open, and switches at its trip point p, where I_sw is the opening
# point while closed and the closing point while open. After a step to a
# steady current it switches after p Q / (I - I_sw) or (1 - p) Q / (I_sw - I),
# and on a ramp of slope s it switches sqrt(2 p Q s) or sqrt(2 (1 - p) Q s)
# past I_sw. Both are solved together, the ramp's lag being a few percent.

def switch_points(segments):
    high, low = figure(segments, "step_high"), figure(segments, "step_low")
    result = ([], [], [], [])
    for k in range(1, SEGMENTS + 1):
        ramp_open, ramp_close = figure(segments, f"segment_open_{k}"), figure(segments, f"segment_close_{k}")
        open_slope, close_slope = figure(segments, f"open_slope_{k}"), figure(segments, f"close_slope_{k}")
        open_delay, close_delay = figure(segments, f"open_delay_{k}"), figure(segments, f"close_delay_{k}")
        if not low < ramp_close < ramp_open < high or min(open_delay, close_delay) <= 0:
            raise FitError(f"the steps of segment {k} do not cross its switch points")
        opening, closing = ramp_open, ramp_close
        for _ in range(50):
            rising = open_delay * (high - opening)
            falling = close_delay * (closing - low)
            opening = ramp_open - math.sqrt(2 * rising * open_slope)
            closing = ramp_close + math.sqrt(2 * falling * close_slope)
        if not closing < opening:
            raise FitError(f"segment {k} has no hysteresis left")
        for values, value in zip(result, (opening, closing, rising + falling, rising / (rising + falling))):
            values.append(value)
    if result[0] != sorted(result[0]):
        raise FitError("the segments do not open in order")
    return result


# ============================================================================
# Parameters
# ============================================================================

def main():
    run_dir, vin, temp = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    out = []

    def put(name, value):
        out.append(f"{name} {value:.9g}")

    def points(name, values):
        put(f"{name}_points", len(values))
        for k, value in enumerate(values):
            put(f"{name}_{k}", value)

    def table(name, grid, values):
        steps = numpy.diff(grid)
        if len(grid) > 128 or numpy.max(numpy.abs(steps - steps[0])) > 1e-6 * abs(steps[0]):
            raise FitError(f"table {name} is not on a uniform grid of at most 128 points")
        put(f"{name}_start", grid[0])
        put(f"{name}_step", steps[0])
        put(f"{name}_points", len(grid))
        for k, value in enumerate(values):
            put(f"{name}_{k}", value)

    put("fit_input", vin)
    put("thermal_voltage", thermal)

    # trim table and amplifier balance
    codes, offsets = read_table(f"{run_dir}/trim_table.txt", (0, 1))
    if len(codes) != 64:
        raise FitError("the trim table needs 64 codes")
    amp = read_figures(f"{run_dir}/amp.log")
    threshold = figure(amp, "threshold")
    offset_mid = offsets[32]
    put("offset", offset_mid)
    table("trim_shift", codes, offset_mid - offsets)
    put("threshold_drop", vin - threshold)

    # residue of EA_OUT against THRESHOLD, input-referred, about the balance
    levels, residue = read_table(f"{run_dir}/residue.txt", (0, 1))
    residue = residue - figure(amp, "offset_mid")
    centre = int(numpy.argmin(numpy.abs(levels - threshold)))
    first, last = centre, centre
    while first > 0 and abs(residue[first - 1]) < 0.05:
        first -= 1
    while last < len(levels) - 1 and abs(residue[last + 1]) < 0.05:
        last += 1
    table("residue", levels[first:last + 1], residue[first:last + 1])

    # transconductance and output current limits
    drive, current = read_table(f"{run_dir}/transfer.txt", (0, 1))
    drive = drive - figure(amp, "offset_mid")
    output = -current
    near = numpy.abs(drive) < 0.0041
    transconductance = numpy.polyfit(drive[near], output[near], 1)[0]
    put("transconductance", transconductance)
    put("source_limit", output[-1])
    put("sink_limit", -output[0])

    # output current limits over the range of EA_OUT
    level, current = read_table(f"{run_dir}/range_high.txt", (0, 1))
    table("source", level, numpy.maximum(-current, 0.0))
    level, current = read_table(f"{run_dir}/range_low.txt", (0, 1))
    table("sink", level, numpy.maximum(current, 0.0))

    # capacitances at 10 MHz
    omega = 2 * math.pi * 10e6
    put("ea_capacitance", figure(amp, "ea_admittance_10meg_im") / omega)
    put("fb_capacitance", figure(amp, "fb_admittance_10meg_im") / omega)

    # Rz-Cz network in each state, from the admittance it adds at 3 kHz
    segments = read_figures(f"{run_dir}/amp_segments.log")
    omega = 2 * math.pi * 3e3
    half = vin / 2
    on_capacitance = []
    for state in range(SEGMENTS + 1):
        opened = [figure(segments, f"state_off_{k + 1}_{state}") > half for k in range(SEGMENTS)]
        if opened != [k < state for k in range(SEGMENTS)]:
            raise FitError(f"state {state} of the segment deck has segments {opened} open")
        network = complex(figure(segments, f"network_3k_re_{state}") - figure(segments, f"network_3k_open_re_{state}"),
                          figure(segments, f"network_3k_im_{state}") - figure(segments, f"network_3k_open_im_{state}"))
        impedance = 1.0 / network
        if state == 0:
            put("zero_resistance", impedance.real)
        on_capacitance.append(-1.0 / (omega * impedance.imag))
    segment_capacitance = [on_capacitance[k] - on_capacitance[k + 1] for k in range(SEGMENTS)]
    if min(segment_capacitance) <= 0:
        raise FitError("the on-capacitance does not fall from one state to the next")
    put("plate_capacitance", on_capacitance[SEGMENTS])
    points("segment_capacitance", segment_capacitance)

    # switch points, in the order the segments open, less the comparator lag
    opening, closing, charge, trip = switch_points(segments)
    points("segment_open", opening)
    points("segment_close", closing)
    points("segment_charge", charge)
    points("segment_trip", trip)

    # follower of the plate, stepped with every segment open, and its level
    # against the plate
    follower = read_figures(f"{run_dir}/follower.log")
    if min(figure(follower, f"follower_open_{k + 1}") for k in range(SEGMENTS)) < half:
        raise FitError("a segment closed during the follower's steps")
    driven = sum(segment_capacitance)
    transconductance = driven / figure(follower, "follower_time")
    put("drive_transconductance", transconductance)
    put("drive_source_limit", slew_limit(driven, transconductance, figure(follower, "follower_source_time"), 0.3, 0.1))
    put("drive_sink_limit", slew_limit(driven, transconductance, figure(follower, "follower_sink_time"), 0.3, 0.1))
    plate, offset = read_table(f"{run_dir}/follower_offset.txt", (1, 3))
    table("drive_offset", plate, offset)

    # plate hold until READY, against the plate and the segments closed then
    held = on_capacitance[SEGMENTS] + sum(capacitance for k, capacitance in enumerate(segment_capacitance)
                                          if figure(amp, f"hold_off_{k + 1}") < half)
    put("plate_hold_resistance", figure(amp, "plate_hold_time") / held)
    put("plate_hold_drop", vin - figure(amp, "plate_hold_level"))
    put("eq_conductance", figure(amp, "eq_conductance"))

    # pass device
    gate, drain, _, current = read_table(f"{run_dir}/pass_sweep.txt", (0, 1, 2, 3))
    p, rms, worst = fit_pass(vin - gate, vin - drain, current, thermal)
    for name, value in zip(PASS_NAMES, p):
        put(name, value)
    put("pass_fit_rms_error", rms)
    put("pass_fit_worst_error", worst)

    # buffer transfer, GATE against EA_OUT
    ea, gate = read_table(f"{run_dir}/gate_curve.txt", (0, 1))
    table("gate", ea, gate)

    # pull-up with the follower off: fixed part plus the replica's share
    gate, pull, _, load = read_table(f"{run_dir}/pull_up.txt", (0, 1, 2, 3))
    pull = -pull
    window = (gate > 0.5) & (gate < vin - 0.15)
    slope, fixed = numpy.polyfit(load[window], pull[window], 1)
    put("pull_up_fixed", fixed)
    put("pull_up_ratio", 1.0 / slope)

    # pull-down with EA_OUT at ground, and the HOLD pull-up
    _, sink = read_table(f"{run_dir}/pull_down.txt", (0, 1))
    _, held = read_table(f"{run_dir}/pull_hold.txt", (0, 1))
    table("pull_down", gate, numpy.maximum(sink, 0.0))
    hold_extra = -held - pull
    put("hold_conductance", float(numpy.mean(hold_extra / (vin - gate))))

    # gate pole at four loads: conductance gives the follower's slope voltage
    buffer = read_figures(f"{run_dir}/buffer.log")
    points = len(buffer.get("point_pole", []))
    if points != 4:
        raise FitError("the buffer bench needs four load points")
    slopes = []
    put("gate_cap_points", points)
    put("cap_level_points", points)
    for k in range(points):
        resistance = buffer["point_resistance"][k]
        load = buffer["point_current"][k]
        pull_up = fixed + load * slope
        slopes.append(pull_up * resistance)
        put(f"cap_level_{k}", buffer["point_gate"][k])
        put(f"gate_cap_{k}", 1.0 / (2 * math.pi * buffer["point_pole"][k] * resistance))
    put("follower_slope", float(numpy.mean(slopes)))

    # divider
    divider = read_figures(f"{run_dir}/divider.log")
    ratio = figure(divider, "divider_ratio")
    resistance = figure(divider, "divider_resistance")
    upper, lower = (1.0 - ratio) * resistance, ratio * resistance
    admittance = complex(figure(divider, "divider_admittance_1meg_re"), figure(divider, "divider_admittance_1meg_im"))
    upper_admittance = 1.0 / (1.0 / admittance - lower)
    put("divider_ratio", ratio)
    put("divider_upper", upper)
    put("divider_lower", lower)
    put("feedforward_capacitance", upper_admittance.imag / (2 * math.pi * 1e6))

    # power-on detector and latch
    bias = read_figures(f"{run_dir}/bias.log")
    put("bias_ok_rising", figure(bias, "bias_ok_rising"))
    put("bias_ok_falling", figure(bias, "bias_ok_falling"))
    latch = read_figures(f"{run_dir}/latch.log")
    put("latch_offset", (figure(latch, "latch_up") + figure(latch, "latch_down")) / 2)

    # external output capacitor, as the regulator benches load it
    put("output_capacitance", bench_part("benches/released.inc", "Cout"))
    put("output_esr", bench_part("benches/released.inc", "Resr"))

    print("\n".join(out))


if __name__ == "__main__":
    try:
        main()
    except (FitError, OSError, ValueError, IndexError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        sys.exit(1)
