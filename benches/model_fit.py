# ----------------------------------------------------------------------------
# model_fit.py  model parameters from the block bench results
# ----------------------------------------------------------------------------
# Usage: python3 benches/model_fit.py RUN_DIR VIN TEMP > model.params
import math
import re
import sys

import numpy

BOLTZMANN_OVER_CHARGE = 8.617333e-5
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
# Parameters
# ============================================================================

def main():
    run_dir, vin, temp = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    out = []

    def put(name, value):
        out.append(f"{name} {value:.9g}")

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

    # Rz-Cz network from the admittance it adds at 3 kHz
    omega = 2 * math.pi * 3e3
    network = complex(figure(amp, "ea_admittance_3k_re") - figure(amp, "ea_admittance_3k_open_re"),
                      figure(amp, "ea_admittance_3k_im") - figure(amp, "ea_admittance_3k_open_im"))
    impedance = 1.0 / network
    zero_resistance = impedance.real
    zero_capacitance = -1.0 / (omega * impedance.imag)
    put("zero_resistance", zero_resistance)
    put("zero_capacitance", zero_capacitance)
    network = complex(figure(amp, "ea_admittance_3k_heavy_re") - figure(amp, "ea_admittance_3k_heavy_open_re"),
                      figure(amp, "ea_admittance_3k_heavy_im") - figure(amp, "ea_admittance_3k_heavy_open_im"))
    put("heavy_capacitance", -1.0 / (omega * (1.0 / network).imag))
    put("heavy_load", figure(amp, "heavy_load"))
    put("heavy_release", figure(amp, "heavy_release"))

    # plate hold, from the plate at two levels of EA_OUT
    plate_low, plate_high = figure(amp, "plate_at_0v3"), figure(amp, "plate_at_1v0")
    share = (plate_high - plate_low) / 0.7
    hold_resistance = zero_resistance * share / (1.0 - share)
    hold_level = (plate_low * (zero_resistance + hold_resistance) - 0.3 * hold_resistance) / zero_resistance
    put("plate_hold_resistance", hold_resistance)
    put("plate_hold_drop", vin - hold_level)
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
