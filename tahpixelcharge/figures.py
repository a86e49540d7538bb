import os
import sys

import numpy

from tahpixelcharge import measure

HIT_START = 2e-6
HIT_WIDTH = 30e-9


def run_file(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def _print(name, value):
    print("%s = %.6g" % (name, value))


# HIT
def hit_pulse(time, out, probe, core, start=HIT_START, width=HIT_WIDTH, charge_window=10e-6):
    """Measured charge, out's baseline, height and peak time, and csa_out's height for one hit."""
    charge = measure.hit_charge(time, probe, start, width, long=charge_window)
    baseline, height, peak_time = measure.falling_pulse(time, out, start, start + 2e-6)
    core_height = measure.falling_pulse(time, core, start, start + 2e-6)[1]
    return charge, baseline, height, peak_time, core_height


def hit_figures(path, start=HIT_START):
    time, (out, probe, control, core) = measure.read_wrdata(path, 4)
    charge, baseline, height, peak_time, core_height = hit_pulse(time, out, probe, core, start)
    back = measure.return_time(time, out, baseline, height, peak_time, start)
    gain = height / charge
    return {
        "control_end_v": control[-1],
        "charge_e": charge,
        "gain_uv_per_e": gain * 1e6,
        "peak_mv": gain * measure.NOMINAL_HIT_E * 1e3,
        "peak_raw_mv": height * 1e3,
        "buffer_ratio": height / core_height,
        "peaking_ns": (peak_time - start) * 1e9,
        "return_us": back * 1e6,
        "baseline_v": baseline,
    }


# LINEARITY
LINEARITY_STARTS = [2e-6 + 12e-6 * k for k in range(11)]


def linearity_figures(path, starts=LINEARITY_STARTS):
    time, (out, probe) = measure.read_wrdata(path, 2)
    charges, peaks = [], []
    for start in starts:
        charges.append(measure.hit_charge(time, probe, start, HIT_WIDTH))
        peaks.append(measure.falling_pulse(time, out, start, start + 2e-6)[1])
    inl = measure.inl_percent(charges, peaks)
    low, high = measure.bracketing_hits(charges)
    return {
        "inl_pct": inl,
        "charge_low_e": low,
        "charge_high_e": high,
        "peak_high_mv": 1e3 * peaks[charges.index(high)],
    }


# NOISE
CONTROL_ACTIVE_V = 0.3


def read_named(path, names):
    """Values of `name = number` lines; every name must be there exactly once."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise measure.MeasurementError("cannot read %s: %s" % (path, error)) from error
    values = {}
    for line in lines:
        name, equals, number = line.partition("=")
        if not equals:
            raise measure.MeasurementError("%s: unreadable line %r" % (path, line))
        try:
            values[name.strip()] = float(number)
        except ValueError as error:
            raise measure.MeasurementError("%s: unreadable line %r" % (path, line)) from error
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasurementError("%s lacks %s" % (path, ", ".join(missing)))
    return values


INPUT_DEVICE = "xcore.xgain.xm1."
SINK_PATH = ["xcore.xgain.%s." % name for name in ("xm0", "xmr", "xmc", "xmrb", "xmps", "xms")]


def device_noise(path):
    """Each device's integrated output noise from the noise2 plot, and the total."""
    values = read_named(path, ["onoise_total"])
    output = {name: value for name, value in values.items() if name.startswith("onoise_total") and name != "onoise_total"}

    # A device's sources are named as the device plus a suffix.
    def parent_present(name):
        return any(name[:cut] in output for cut in (name.rfind("."), name.rfind("_")) if cut > 0)

    devices = {name: value for name, value in output.items() if not parent_present(name)}
    if not devices:
        raise measure.MeasurementError("%s names no device" % path)
    total = values["onoise_total"]
    summed = sum(value ** 2 for value in devices.values())
    if abs(summed - total ** 2) > 0.02 * total ** 2:
        raise measure.MeasurementError("%s: the devices add up to %.4g V rms, the total is %.4g V rms"
                                       % (path, summed ** 0.5, total))
    return devices, total


def noise_share(devices, total, patterns):
    """Share of the output noise power from devices whose name holds one of `patterns`."""
    chosen = [value for name, value in devices.items() if any(pattern in name for pattern in patterns)]
    if not chosen:
        return None
    return sum(value ** 2 for value in chosen) / total ** 2


def noise_figures(path):
    directory = os.path.dirname(path)
    states = read_named(os.path.join(directory, "noise_states.txt"),
                        ["powerup_control_v", "operating_control_v"])
    powerup = states["powerup_control_v"] > CONTROL_ACTIVE_V
    operating = states["operating_control_v"] > CONTROL_ACTIVE_V
    if powerup != operating:
        raise measure.MeasurementError("the operating point has the control %s, power-up leaves it %s"
                                       % ("active" if operating else "idle", "active" if powerup else "idle"))
    devices, total = device_noise(os.path.join(directory, "noise_devices.txt"))
    hit = hit_figures(path)
    gain = hit["gain_uv_per_e"] * 1e-6
    values = {
        "enc_e": measure.enc_electrons(total, gain),
        "output_noise_uv": total * 1e6,
        "gain_uv_per_e": hit["gain_uv_per_e"],
        "control_active": float(operating),
    }
    # An extracted core has renumbered devices, so its shares cannot be named.
    for figure, patterns in (("input_share_pct", [INPUT_DEVICE]), ("sink_share_pct", SINK_PATH)):
        share = noise_share(devices, total, patterns)
        if share is None:
            print("%s not printed: no device of the schematic's names" % figure, file=sys.stderr)
        else:
            values[figure] = 100.0 * share
    return values


# RECOVERY
def recovery_figures(path, start=HIT_START, delay=5e-6):
    time, (out, probe, _control, _core) = measure.read_wrdata(path, 4)
    charge = measure.hit_charge(time, probe, start, HIT_WIDTH)
    baseline, height, _peak_time = measure.falling_pulse(time, out, start, start + 2e-6)
    residual = abs(numpy.interp(start + delay, time, out) - baseline)
    return {"residual_pct": 100.0 * residual / height, "charge_e": charge, "peak_mv": 1e3 * height}


# STARTUP
def startup_figures(path, tolerance=5e-3):
    directory = os.path.dirname(path)
    settled = read_named(os.path.join(directory, "startup_settled.txt"), ["settled_v"])["settled_v"]
    time, (out, _control) = measure.read_wrdata(path, 2)
    return {"settle_us": 1e6 * measure.settling_time(time, out, settled, tolerance)}


# LOOP
def loop_figures(voltage_path, current_path):
    frequency, (return_real, return_imag, forward_real, forward_imag) = measure.read_wrdata(voltage_path, 4)
    frequency_again, (probe_real, probe_imag) = measure.read_wrdata(current_path, 2)
    if not numpy.array_equal(frequency, frequency_again):
        raise measure.MeasurementError("the two injections were run on different frequencies")
    loop = measure.double_injection_loop(return_real + 1j * return_imag, forward_real + 1j * forward_imag,
                                         probe_real + 1j * probe_imag)
    crossover, margin = measure.phase_margin(frequency, loop)
    return {"phase_margin_deg": margin, "crossover_mhz": crossover * 1e-6, "loop_gain_db": 20 * numpy.log10(abs(loop[0]))}


# REPLICA
def replica_figures(path):
    frequency, (magnitude,) = measure.read_wrdata(path, 1)
    peak, bandwidth = measure.peaking(frequency, magnitude)
    return {"peaking_db": peak, "bandwidth_mhz": bandwidth * 1e-6}


BENCHES = {
    "hit": (hit_figures, "hit.txt"),
    "linearity": (linearity_figures, "linearity.txt"),
    "noise": (noise_figures, "noise_hit.txt"),
    "recovery": (recovery_figures, "recovery.txt"),
    "startup": (startup_figures, "startup.txt"),
    "loop": (loop_figures, "loop_voltage.txt", "loop_current.txt"),
    "replica": (replica_figures, "replica.txt"),
}


def report(compute):
    """Print the figures that compute() returns, or exit non-zero when the measurement fails."""
    try:
        values = compute()
    except measure.MeasurementError as error:
        sys.exit("measurement failed: %s" % error)
    for name, value in values.items():
        _print(name, value)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit("usage: python3 -m tahpixelcharge.figures %s" % "|".join(BENCHES))
    figures, *names = BENCHES[argv[1]]
    report(lambda: figures(*[run_file(name) for name in names]))


if __name__ == "__main__":
    main(sys.argv)
