"""Figures of the rf, tune and whole benches, from the files their decks write."""

import math
import os
import sys

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
PORT_OHMS = 50.0
CENTRE_HZ = 1.6e9


class MeasureError(Exception):
    pass


# touchstone

def read_touchstone(path):
    """Two-port S-parameters as ngspice's wrs2p writes them, checked line by line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    option = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("!", 1)[0].strip()
            if not text:
                continue
            if text.startswith("#"):
                option = text[1:].split()
                continue
            fields = text.split()
            if len(fields) != 9:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, not 9")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if option is None or [word.upper() for word in option] != ["HZ", "S", "RI", "R", "50"]:
        raise MeasureError(f"{path}: option line is {option}, not 'Hz S RI R 50'")
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} frequencies")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")

    # file order is S11 S21 S12 S22
    pairs = data[:, 1::2] + 1j * data[:, 2::2]
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = pairs[:, 0]
    s[:, 1, 0] = pairs[:, 1]
    s[:, 0, 1] = pairs[:, 2]
    s[:, 1, 1] = pairs[:, 3]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=PORT_OHMS)


def read_wide(path):
    """A Touchstone file that must span the stability rows' 0.1 to 10 GHz."""
    network = read_touchstone(path)
    if network.f[0] > 1.0e8 + 1 or network.f[-1] < 1.0e10 - 1:
        raise MeasureError(f"{path}: sweep misses 0.1 to 10 GHz")
    return network


def mu_factor(network):
    """Edwards-Sinsky mu, with port 1 as the input."""
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def value_at(frequency, values, target):
    index = np.flatnonzero(np.isclose(frequency, target, rtol=0, atol=1.0))
    if len(index) != 1:
        raise MeasureError(f"no point at {target:g} Hz")
    return values[index[0]]


def peak_frequency(frequency, magnitude):
    """Frequency of the largest value, refined by a parabola through three points."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency) < 3 or len(frequency) != len(magnitude):
        raise MeasureError("too few points for a peak")
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("values that are not finite")
    top = int(np.argmax(magnitude))
    if top == 0 or top == len(frequency) - 1:
        raise MeasureError(f"peak at the sweep's end, {frequency[top]:g} Hz")
    low, mid, high = magnitude[top - 1], magnitude[top], magnitude[top + 1]
    step = frequency[top + 1] - frequency[top]
    if not np.isclose(frequency[top] - frequency[top - 1], step, rtol=1e-6):
        raise MeasureError("the peak needs an even sweep")
    bend = low - 2 * mid + high
    shift = 0.0 if bend == 0 else 0.5 * (low - high) / bend
    return frequency[top] + shift * step


def decibels(values):
    return 20 * np.log10(np.abs(values))


# noise

def noise_figure_db(input_noise, ohms=PORT_OHMS):
    """NF from input-referred noise (V/rtHz) against a noiseless port of the given resistance."""
    if not math.isfinite(input_noise) or input_noise < 0:
        raise MeasureError(f"input noise {input_noise}")
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * ohms
    return 10 * math.log10(1 + input_noise ** 2 / source)


# ngspice wrdata

def read_wrdata(path, vectors, complex_values=False, least=3):
    """wrdata output: a scale column before each vector (real, or real and imaginary); scales must agree."""
    width = 3 if complex_values else 2
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != width * vectors or data.shape[0] < least:
        raise MeasureError(f"{path}: {data.shape[1]} columns, {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    scale = data[:, 0]
    starts = range(0, width * vectors, width)
    if any(not np.array_equal(data[:, start], scale) for start in starts):
        raise MeasureError(f"{path}: scales differ")
    if complex_values:
        return scale, [data[:, start + 1] + 1j * data[:, start + 2] for start in starts]
    return scale, [data[:, start + 1] for start in starts]


def window(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"window {start:g} to {stop:g} holds too few points")
    return inside


def window_mean(time, values, start, stop):
    inside = window(time, start, stop)
    t = time[inside]
    return np.trapezoid(values[inside], t) / (t[-1] - t[0])


def tone_amplitude(time, values, hertz, stop, cycles):
    """Amplitude at one frequency over whole cycles that end at stop."""
    inside = window(time, stop - cycles / hertz, stop)
    t, v = time[inside], values[inside]
    phase = 2 * math.pi * hertz * t
    span = t[-1] - t[0]
    cosine = 2 * np.trapezoid(v * np.cos(phase), t) / span
    sine = 2 * np.trapezoid(v * np.sin(phase), t) / span
    return math.hypot(cosine, sine)


# benches

def rf_figures(folder, every_figure=True):
    """A mismatch sample's run writes the band sweep and the NF at 1.6 GHz alone."""
    band = read_touchstone(os.path.join(folder, "rf_band.s2p"))
    f = band.f
    inband = (f >= 1.5e9 - 1) & (f <= 1.7e9 + 1)
    if np.count_nonzero(inband) < 3:
        raise MeasureError("band sweep misses 1.5 to 1.7 GHz")
    s21 = decibels(band.s[:, 1, 0])
    figures = {
        "s21_db": value_at(f, s21, CENTRE_HZ),
        "s11_max_db": float(np.max(decibels(band.s[inband, 0, 0]))),
        "peak_error_pct": 100 * (peak_frequency(f, s21) / CENTRE_HZ - 1),
        "nf_db": noise_file_figure(os.path.join(folder, "rf_noise.dat")),
    }
    if every_figure:
        figures["mu_min"] = float(np.min(mu_factor(read_wide(os.path.join(folder, "rf_wide.s2p")))))
        figures["nf_lowest_bias_db"] = noise_file_figure(os.path.join(folder, "rf_noise_lowest.dat"))
        high = read_touchstone(os.path.join(folder, "rf_band_high.s2p"))
        figures["s21_high_db"] = value_at(high.f, decibels(high.s[:, 1, 0]), CENTRE_HZ)
        figures["nf_high_db"] = noise_file_figure(os.path.join(folder, "rf_noise_high.dat"))
    return figures


def peak_file_figure(path):
    """Gain peak in GHz from a wrdata file of one complex S21 sweep."""
    frequency, (s21,) = read_wrdata(path, 1, complex_values=True)
    return peak_frequency(frequency, decibels(s21)) / 1e9


def noise_file_figure(path):
    """NF at the centre from a wrdata file of .noise's input-referred spectrum."""
    frequency, (noise,) = read_wrdata(path, 1, least=1)
    return noise_figure_db(value_at(frequency, noise, CENTRE_HZ))


def codes_figures(folder, caps=16, biases=8):
    """Least mu over every CAP and BIAS code in both HL states, and the code where it falls."""
    least, where = math.inf, None
    for linearity in range(2):
        for cap in range(caps):
            for bias in range(biases):
                network = read_wide(os.path.join(folder, f"codes_{linearity}_{cap}_{bias}.s2p"))
                mu = float(np.min(mu_factor(network)))
                if mu < least:
                    least, where = mu, (cap, bias, linearity)
    return {"mu_all_min": least, "mu_all_cap": where[0], "mu_all_bias": where[1], "mu_all_hl": where[2]}


def tune_figures(folder):
    figures = {}
    for name, path in (("f_high_ghz", "tune_lowest.dat"), ("f_low_ghz", "tune_highest.dat")):
        frequency, (tank, gate, source) = read_wrdata(os.path.join(folder, path), 3, complex_values=True)
        # tank voltage per volt across M1's gate and source, so the input match drops out
        transfer = np.abs(tank) / np.abs(gate - source)
        figures[name] = peak_frequency(frequency, transfer) / 1e9
    return figures


def whole_figures(folder, source_volts, tone_on, stop, cycles=32):
    time, (port, current) = read_wrdata(os.path.join(folder, "whole.dat"), 2)
    return {
        # port-2 fundamental against the source's open-circuit amplitude, as S21 counts it
        "gain_db": 20 * math.log10(2 * tone_amplitude(time, port, CENTRE_HZ, stop, cycles) / source_volts),
        "idd_ma": -1e3 * window_mean(time, current, 0.0, tone_on),
    }


def switch_figures(folder, tone_on, stop=math.inf):
    """Largest terminal voltage across a trim switch, and the lowest drain voltage of an off switch, with the tone on
    up to stop."""
    time, columns = read_wrdata(os.path.join(folder, "whole_switch.dat"), 9)
    inside = (time >= tone_on) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("no points with the tone on")
    plates, gates, source = columns[:4], columns[4:8], columns[8]
    ground = source[inside]
    largest = 0.0
    lowest = math.inf
    for plate, gate in zip(plates, gates):
        drain, gate = plate[inside], gate[inside]
        for across in (gate - ground, gate - drain, drain - ground):
            largest = max(largest, float(np.max(np.abs(across))))
        # an on switch holds its drain at its source, so only off drains swing
        if np.mean(gate - ground) < 0.3:
            lowest = min(lowest, float(np.min(drain - ground)))
    if not math.isfinite(lowest):
        raise MeasureError("no switch is off")
    return {"switch_max_v": largest, "plate_min_v": lowest}


def power_figures(folder, power_off, power_on, edge, share=0.01):
    """Off current over the last 0.5 us with EN low, and the time from EN rising until the supply current and
    VCAS stay within share of the on state that each run starts from."""
    figures = {}
    for case in ("low", "high"):
        # the pin's probe carries current into the macro
        time, (supply, vcas, enable) = read_wrdata(os.path.join(folder, f"power_{case}.dat"), 3)
        before = window(time, 0.0, power_off)
        on_current, on_vcas = float(np.mean(supply[before])), float(np.mean(vcas[before]))
        if on_current <= 0 or on_vcas <= 0:
            raise MeasureError(f"power_{case}: on state {on_current} A, VCAS {on_vcas} V")
        off = window_mean(time, supply, power_on - 0.5e-6, power_on)
        if np.min(enable[window(time, power_on - 0.5e-6, power_on)]) > 0.1 * np.max(enable):
            raise MeasureError(f"power_{case}: EN is not low before {power_on:g} s")
        rising = power_on + edge / 2
        after = time >= rising
        outside = (np.abs(supply - on_current) > share * on_current) | (np.abs(vcas - on_vcas) > share * on_vcas)
        late = np.nonzero(after & outside)[0]
        wake = time[late[-1]] - rising if len(late) else 0.0
        # the run must end well inside the window, or the wake-up is unknown
        if len(late) and time[late[-1]] > time[-1] - 1e-6:
            raise MeasureError(f"power_{case}: not settled 1 us before the run's end")
        figures[f"off_current_{case}_ua"] = 1e6 * off
        figures[f"wake_up_{case}_us"] = 1e6 * wake
        figures[f"on_current_{case}_ma"] = 1e3 * on_current
    figures["off_current_ua"] = max(figures["off_current_low_ua"], figures["off_current_high_ua"])
    figures["wake_up_us"] = max(figures["wake_up_low_us"], figures["wake_up_high_us"])
    return figures


def tone_wake_figures(folder, source_volts, power_on, edge, step=50e-9, cycles=32):
    """Gain and VDD pin current in windows of 32 cycles every 50 ns as the part wakes with the tone on; writes
    power_tone_table.txt and returns the final gain and the time from EN rising until the gain stays within 0.1 dB."""
    time, (port, current, vcas) = read_wrdata(os.path.join(folder, "power_tone.dat"), 3)
    rising = power_on + edge / 2
    rows = []
    stop = cycles / CENTRE_HZ
    while stop <= time[-1] + 1e-15:
        amplitude = tone_amplitude(time, port, CENTRE_HZ, stop, cycles)
        inside = window(time, stop - cycles / CENTRE_HZ, stop)
        mean = float(np.mean(current[inside]))
        gain = 20 * math.log10(2 * amplitude / source_volts) if amplitude > 0 else -math.inf
        rows.append((stop - rising, gain, mean, float(vcas[inside][-1])))
        stop += step
    final = rows[-1][1]
    late = [row[0] for row in rows if not abs(row[1] - final) <= 0.1]
    with open(os.path.join(folder, "power_tone_table.txt"), "w") as handle:
        handle.write("# window end after EN rising (s), gain (dB), VDD pin current (A), VCAS (V)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")
    return {"gain_final_db": final, "gain_settled_us": 1e6 * (late[-1] if late else 0.0)}


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    bench = arguments[0] if arguments else ""
    if bench == "rf":
        figures = rf_figures(folder)
    elif bench == "rf_sample":
        figures = rf_figures(folder, every_figure=False)
    elif bench == "codes":
        figures = codes_figures(folder)
    elif bench == "tune":
        figures = tune_figures(folder)
    elif bench == "peaks" and len(arguments) > 1:
        figures = {}
        for pair in arguments[1:]:
            name, _, path = pair.partition("=")
            figures[name] = peak_file_figure(os.path.join(folder, path))
    elif bench == "power" and len(arguments) == 4:
        figures = power_figures(folder, *(float(word) for word in arguments[1:]))
    elif bench == "power_tone" and len(arguments) == 4:
        figures = tone_wake_figures(folder, *(float(word) for word in arguments[1:]))
    elif bench == "whole" and len(arguments) == 4:
        figures = whole_figures(folder, *(float(word) for word in arguments[1:]))
        figures.update(switch_figures(folder, float(arguments[2])))
    else:
        raise MeasureError("usage: measure.py rf | rf_sample | tune | codes | peaks NAME=FILE... | whole SOURCE_VOLTS TONE_ON STOP | power OFF ON EDGE | power_tone SOURCE_VOLTS ON EDGE")
    print_figures(figures)


def print_figures(figures):
    """Figures as signoff reads them; a value that is not finite is an error."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
