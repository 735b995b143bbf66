"""Third-order figures of the iip3 bench, from the files its decks write."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, print_figures, read_wrdata, value_at  # noqa: E402

PORT_OHMS = 50.0
CENTRE_HZ = 1.6e9
# compression window, whole cycles of the centre ending at the run's stop
COMPRESSION_CYCLES = 64
# tones and products of the two-tone run
LOWER_PRODUCT_HZ = 1.585e9
LOWER_TONE_HZ = 1.595e9
UPPER_TONE_HZ = 1.605e9
UPPER_PRODUCT_HZ = 1.615e9
# a top level compressed less than this leaves c to the simulator's error
LEAST_COMPRESSION = 1e-3
# largest A^4 term at the top level, as a share of the A^2 term
LARGEST_BEND = 0.25
# largest scatter about the fit, as a share of the top level's compression
LARGEST_SCATTER = 0.02


# levels

def available_dbm(volts):
    """Available power of a 50 ohm source of this open-circuit amplitude."""
    if not math.isfinite(volts) or volts <= 0:
        raise MeasureError(f"source amplitude {volts}")
    return 10 * math.log10(volts ** 2 / (8 * PORT_OHMS) / 1e-3)


def source_volts(dbm):
    return math.sqrt(8 * PORT_OHMS * 1e-3 * 10 ** (dbm / 10))


# Fourier projection

def uniform_window(time, start, stop):
    """Indices of the samples from start up to, not including, stop on an even grid."""
    time = np.asarray(time, dtype=float)
    if len(time) < 3:
        raise MeasureError("too few samples")
    step = time[1] - time[0]
    if not step > 0 or np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise MeasureError("samples are not evenly spaced; linearize the run")
    first = (start - time[0]) / step
    last = (stop - time[0]) / step
    for edge, index in ((start, first), (stop, last)):
        if abs(index - round(index)) > 1e-3:
            raise MeasureError(f"{edge:g} s falls between samples")
    first, last = int(round(first)), int(round(last))
    if first < 0 or last >= len(time) or last - first < 3:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run")
    return slice(first, last)


def tone_amplitudes(time, values, frequencies, start, stop):
    """Amplitude at each frequency; each must fit whole cycles into the window, so none leaks into another."""
    inside = uniform_window(time, start, stop)
    span = stop - start
    t = np.asarray(time, dtype=float)[inside]
    v = np.asarray(values, dtype=float)[inside]
    amplitudes = []
    for hertz in frequencies:
        cycles = hertz * span
        if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1.0):
            raise MeasureError(f"{hertz:g} Hz runs {cycles:.6f} cycles in the window")
        amplitudes.append(2 * abs(np.mean(v * np.exp(-2j * math.pi * hertz * t))))
    return amplitudes


# compression

def fit_cubic(sources, gains):
    """g0, c and the bend d A^2 / (0.75 c) at the top level of gain = g0 (1 - 0.75 c A^2 + d A^4)."""
    # The A^4 term keeps the bend out of c: the cubic law alone reads c 11% low
    # at slow_hot, where the bend is 0.1 at -30 dBm.
    sources = np.asarray(sources, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(sources) != len(gains) or len(sources) < 4:
        raise MeasureError(f"{len(sources)} levels; the fit needs four")
    if not (np.all(np.isfinite(sources)) and np.all(np.isfinite(gains))):
        raise MeasureError("levels or gains that are not finite")
    if np.any(sources <= 0) or np.any(gains <= 0):
        raise MeasureError("levels and gains must be positive")
    squares = sources ** 2
    if len(np.unique(squares)) != len(squares):
        raise MeasureError("a level appears twice")
    fourth, second, small = np.polyfit(squares, gains, 2)
    if not small > 0:
        raise MeasureError(f"small-signal gain {small}")
    cubic = -second / (0.75 * small)
    if not cubic > 0:
        raise MeasureError(f"the gain rises with level (c = {cubic:.4g} per V^2), no compression to fit")
    top = int(np.argmax(squares))
    compression = 1 - gains[top] / small
    if compression < LEAST_COMPRESSION:
        raise MeasureError(f"the top level compresses {100 * compression:.3f}%, too little to fit")
    bend = -fourth * squares[top] / second
    if abs(bend) > LARGEST_BEND:
        raise MeasureError(f"the gain's A^4 term is {100 * abs(bend):.1f}% of its A^2 term at the top level; "
                           "lower the levels")
    scatter = np.max(np.abs(gains - np.polyval([fourth, second, small], squares))) / small
    if scatter > LARGEST_SCATTER * compression:
        raise MeasureError(f"the gains scatter by {1e6 * scatter:.1f} ppm about the fit, against "
                           f"{1e6 * compression:.0f} ppm of compression")
    return float(small), float(cubic), float(bend)


def closed_form_dbm(cubic):
    """Input IP3 of a cubic: the source amplitude sqrt(4 / (3 c))."""
    if not math.isfinite(cubic) or cubic <= 0:
        raise MeasureError(f"cubic term {cubic}")
    return available_dbm(math.sqrt(4 / (3 * cubic)))


def buffer_cubic(cubic, small, resistance):
    """The term on the follower's open-circuit voltage, g0 (50 + R) / 50 per volt of source."""
    if not (math.isfinite(resistance) and resistance > 0 and math.isfinite(small) and small > 0):
        raise MeasureError(f"follower resistance {resistance} or gain {small}")
    return cubic / (small * (PORT_OHMS + resistance) / PORT_OHMS) ** 2


def compression_figures(stop, resistance, runs):
    """runs: (source volts, wrdata file of V(RFOUT)) per level."""
    sources, gains, lengths = [], [], set()
    for volts, path in runs:
        time, (port,) = read_wrdata(path, 1)
        lengths.add(len(time))
        start = stop - COMPRESSION_CYCLES / CENTRE_HZ
        (amplitude,) = tone_amplitudes(time, port, [CENTRE_HZ], start, stop)
        sources.append(volts)
        gains.append(amplitude / volts)
    if len(lengths) != 1:
        raise MeasureError("the levels ran on different time grids")
    small, cubic, bend = fit_cubic(sources, gains)
    return {
        # as S21 counts it, against the source's open-circuit amplitude
        "compression_gain_db": 20 * math.log10(2 * small),
        "small_signal_gain": small,
        "compression_cubic": cubic,
        "compression_bend": bend,
        "buffer_cubic": buffer_cubic(cubic, small, resistance),
        "iip3_closed_dbm": closed_form_dbm(cubic),
    }


# two-tone

def two_tone_iip3(tone_volts, fundamentals, products):
    """Per-tone available power plus half the ratio of the mean fundamental to the mean product, in dB."""
    values = list(fundamentals) + list(products)
    if len(fundamentals) != 2 or len(products) != 2:
        raise MeasureError("two fundamentals and two products")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"amplitudes {values}")
    fundamental = sum(fundamentals) / 2
    product = sum(products) / 2
    if product >= fundamental:
        raise MeasureError("products as large as the tones")
    return available_dbm(tone_volts) + 10 * math.log10(fundamental / product)


def two_tone_figures(start, stop, tone_volts, cubic, small, trace, sweep):
    """IIP3 from the model's two-tone run, and the closed form at the model's own small-signal gain."""
    time, (port,) = read_wrdata(trace, 1)
    lower, tone_low, tone_high, upper = tone_amplitudes(
        time, port, [LOWER_PRODUCT_HZ, LOWER_TONE_HZ, UPPER_TONE_HZ, UPPER_PRODUCT_HZ], start, stop)
    frequency, (response,) = read_wrdata(sweep, 1, complex_values=True, least=1)
    model = abs(value_at(frequency, response, CENTRE_HZ))
    if not model > 0 or not small > 0:
        raise MeasureError(f"small-signal gains {model} and {small}")
    return {
        "iip3_dbm": two_tone_iip3(tone_volts, [tone_low, tone_high], [lower, upper]),
        "model_gain_db": 20 * math.log10(2 * model),
        # the model carries the follower's term at its own gain ahead of it
        "iip3_model_closed_dbm": closed_form_dbm(cubic * (model / small) ** 2),
    }


def number(word):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"'{word}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"'{word}' is not finite")
    return value


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    command = arguments[0] if arguments else ""
    if command == "compression" and len(arguments) >= 4:
        runs = []
        for pair in arguments[3:]:
            volts, _, path = pair.partition("=")
            runs.append((number(volts), os.path.join(folder, path)))
        figures = compression_figures(number(arguments[1]), number(arguments[2]), runs)
    elif command == "two_tone" and len(arguments) == 8:
        start, stop, volts, cubic, small = (number(word) for word in arguments[1:6])
        figures = two_tone_figures(start, stop, volts, cubic, small,
                                   os.path.join(folder, arguments[6]), os.path.join(folder, arguments[7]))
    else:
        raise MeasureError("usage: linearity.py compression STOP RESISTANCE VOLTS=FILE... | "
                           "two_tone START STOP TONE_VOLTS CUBIC SMALL_SIGNAL TRACE SWEEP")
    print_figures(figures)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
