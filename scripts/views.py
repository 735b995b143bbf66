"""Touchstone views of a two-port between PORT1 and PORT2: S-parameters and fitted noise parameters."""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

PORT_OHMS = measure.PORT_OHMS
CENTRE_HZ = measure.CENTRE_HZ

# sweeps; both grids hold 1.6 GHz
S_POINTS = 397
S_START = 1e8
S_STOP = 1e10
NOISE_POINTS = 9
NOISE_START = 1.4e9
NOISE_STOP = 1.8e9

# source reflections at 1.6 GHz: the match and a ring of six about it
SOURCES = [0.0] + [0.5 * np.exp(1j * math.radians(angle)) for angle in range(0, 360, 60)]

# A reactance that a source does not use is left as 1 fH or 1 uF in series,
# and PORT1 takes a DC path past the series capacitor; all three enter the
# source impedance exactly. With 1 F and 1 Gohm the noise solve lost four
# digits of F.
SHORT_HENRY = 1e-15
SHORT_FARAD = 1e-6
HOLD_OHMS = 1e6

# at most this relative error of any source's F against the fit
FIT_TOLERANCE = 1e-3

# as fit::ngspice reads a log
LOG_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|undefined parameter",
    re.IGNORECASE | re.MULTILINE,
)


class ViewError(Exception):
    pass


# sources

def source_elements(reflection):
    """Series R, L and C that present a reflection to 50 ohm at 1.6 GHz."""
    omega = 2 * math.pi * CENTRE_HZ
    impedance = PORT_OHMS * (1 + reflection) / (1 - reflection)
    if impedance.real <= 0:
        raise ViewError(f"source reflection {reflection} has no positive resistance")
    reactance = impedance.imag
    inductance = reactance / omega if reactance > 0 else SHORT_HENRY
    capacitance = -1 / (omega * reactance) if reactance < 0 else SHORT_FARAD
    return impedance.real, inductance, capacitance


def source_impedance(elements, frequency):
    """Thevenin impedance at PORT1 and the share of VSOURCE that it passes on."""
    resistance, inductance, capacitance = elements
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    series = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    share = HOLD_OHMS / (series + HOLD_OHMS)
    return series * share, share


# decks

def sparameter_deck(head):
    return (
        f"{head.rstrip()}\n"
        "VPORT1 PORT1 0 dc 0 ac 1 portnum 1 z0 50\n"
        "VPORT2 PORT2 0 dc 0 ac 0 portnum 2 z0 50\n"
        ".control\nset num_threads=1\nset numdgt=15\n"
        f"sp lin {S_POINTS} {S_START:g} {S_STOP:g}\n"
        "* wrs2p refuses to write without an Rbase vector in the plot\n"
        "let Rbase = 50\nwrs2p sparameters.s2p\n"
        ".endc\n.end\n"
    )


def noise_deck(head):
    resistance, inductance, capacitance = source_elements(SOURCES[0])
    text = (
        f"{head.rstrip()}\n"
        "* source and load resistors are noiseless, so the input noise is the two-port's alone\n"
        "VSOURCE SOURCE 0 dc 0 ac 1\n"
        f"RSOURCE SOURCE SOURCE_R {resistance:.9g} noisy=0\n"
        f"LSOURCE SOURCE_R SOURCE_L {inductance:.9g}\n"
        f"CSOURCE SOURCE_L PORT1 {capacitance:.9g}\n"
        f"RHOLD PORT1 0 {HOLD_OHMS:g} noisy=0\n"
        "RLOAD PORT2 0 50 noisy=0\n"
        ".control\nset num_threads=1\nset numdgt=15\n"
    )
    for index, reflection in enumerate(SOURCES):
        resistance, inductance, capacitance = source_elements(reflection)
        text += (
            f"alter rsource = {resistance:.9g}\n"
            f"alter lsource = {inductance:.9g}\n"
            f"alter csource = {capacitance:.9g}\n"
            f"noise v(PORT2) VSOURCE lin {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}\n"
            "* a sweep leaves its integrated plot current\n"
            "setplot previous\n"
            f"wrdata noise_{index}.dat inoise_spectrum\n"
            "destroy all\n"
        )
    return text + ".endc\n.end\n"


def ngspice(folder, name):
    """One batch run; a missing ngspice, a failed run or an error in the log raises."""
    log = os.path.join(folder, f"{name}.log")
    try:
        with open(log, "w") as handle:
            run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ViewError("ngspice is not on PATH") from None
    if run.returncode != 0:
        raise ViewError(f"ngspice exited {run.returncode} on {name}.sp; see {log}")
    with open(log) as handle:
        error = LOG_ERROR.search(handle.read())
    if error:
        raise ViewError(f"ngspice reported '{error.group(0).strip()}' on {name}.sp; see {log}")


# noise parameters

def noise_factors(folder, frequency):
    """F of every source at every noise frequency, and the source admittances."""
    factors = []
    admittances = []
    for index, reflection in enumerate(SOURCES):
        scale, (noise,) = measure.read_wrdata(os.path.join(folder, f"noise_{index}.dat"), 1, least=NOISE_POINTS)
        if len(scale) != len(frequency) or not np.allclose(scale, frequency, rtol=0, atol=1.0):
            raise ViewError(f"noise_{index}.dat: frequencies differ from the sweep's")
        impedance, share = source_impedance(source_elements(reflection), frequency)
        # the source's own noise at 290 K, referred to VSOURCE as inoise is
        source = 4 * measure.BOLTZMANN * measure.REFERENCE_KELVIN * impedance.real / np.abs(share) ** 2
        factors.append(1 + noise**2 / source)
        admittances.append(1 / impedance)
    return np.array(factors).T, np.array(admittances).T


def fit_noise(admittances, factors):
    """Fmin, Yopt and Rn from F = Fmin + Rn/Gs |Ys - Yopt|^2 at one frequency.

    Linear least squares on F = A + B (g + b^2/g) + C/g + D b/g in admittances
    normalised to 50 ohm, where B = rn, D = -2 rn bopt, C = rn |yopt|^2 and
    A = Fmin - 2 rn gopt. Returns Fmin, Yopt (S), Rn (ohm) and the largest
    relative error of the fit at a source.
    """
    y = np.asarray(admittances, dtype=complex) * PORT_OHMS
    factors = np.asarray(factors, dtype=float)
    if len(y) < 5:
        raise ViewError(f"{len(y)} sources; the fit needs at least five")
    if np.any(y.real <= 0) or np.any(factors < 1) or not np.all(np.isfinite(factors)):
        raise ViewError("a source without conductance, or a noise factor below one")
    g, b = y.real, y.imag
    matrix = np.column_stack([np.ones_like(g), g + b**2 / g, 1 / g, b / g])
    (a, rn, c, d), _, rank, _ = np.linalg.lstsq(matrix, factors, rcond=None)
    if rank < 4:
        raise ViewError("the sources do not fix four noise parameters")
    if rn <= 0:
        raise ViewError(f"fitted Rn of {rn * PORT_OHMS:g} ohm")
    bopt = -d / (2 * rn)
    square = c / rn - bopt**2
    if square <= 0:
        raise ViewError("fitted optimum source conductance is not positive")
    gopt = math.sqrt(square)
    fmin = a + 2 * rn * gopt
    error = float(np.max(np.abs(matrix @ [a, rn, c, d] / factors - 1)))
    return fmin, (gopt + 1j * bopt) / PORT_OHMS, rn * PORT_OHMS, error


def noise_factor(fmin, yopt, rn, admittance):
    return fmin + rn / admittance.real * abs(admittance - yopt) ** 2


# Touchstone

def reflection_of(admittance):
    """Reflection against 50 ohm of a source admittance."""
    return (1 - PORT_OHMS * admittance) / (1 + PORT_OHMS * admittance)


def write_touchstone(path, network, noise, comments):
    """Version 1 two-port: S in real and imaginary parts against 50 ohm, then the noise block."""
    lines = [f"! {line}" for line in comments]
    lines += ["# Hz S RI R 50", "! Hz S11 S21 S12 S22"]
    for frequency, s in zip(network.f, network.s):
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(f"{frequency:.10g} " + " ".join(f"{value.real:.10g} {value.imag:.10g}" for value in values))
    lines.append("! Hz NFmin(dB) |Gamma_opt| angle(deg) Rn/50")
    for frequency, fmin, yopt, rn in noise:
        reflection = reflection_of(yopt)
        lines.append(
            f"{frequency:.10g} {10 * math.log10(fmin):.8f} {abs(reflection):.8f} "
            f"{math.degrees(np.angle(reflection)):.6f} {rn / PORT_OHMS:.8f}"
        )
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def view(folder, path, comments):
    """Touchstone file from the runs in folder; returns the figures at 1.6 GHz."""
    network = measure.read_touchstone(os.path.join(folder, "sparameters.s2p"))
    if len(network.f) != S_POINTS or not np.isclose(network.f[0], S_START) or not np.isclose(network.f[-1], S_STOP):
        raise ViewError("sparameters.s2p does not hold the sweep")
    frequency = np.linspace(NOISE_START, NOISE_STOP, NOISE_POINTS)
    factors, admittances = noise_factors(folder, frequency)
    noise = []
    worst = 0.0
    for hertz, row, sources in zip(frequency, factors, admittances):
        fmin, yopt, rn, error = fit_noise(sources, row)
        if error > FIT_TOLERANCE:
            raise ViewError(f"noise fit misses a source by {error:.2g} of F at {hertz:g} Hz")
        worst = max(worst, error)
        noise.append((hertz, fmin, yopt, rn))
    write_touchstone(path, network, noise, comments)

    centre = int(np.argmin(np.abs(frequency - CENTRE_HZ)))
    _, fmin, yopt, rn = noise[centre]
    reflection = reflection_of(yopt)
    s = network.s
    return {
        "s21_db": measure.value_at(network.f, measure.decibels(s[:, 1, 0]), CENTRE_HZ),
        "s11_db": measure.value_at(network.f, measure.decibels(s[:, 0, 0]), CENTRE_HZ),
        "s22_db": measure.value_at(network.f, measure.decibels(s[:, 1, 1]), CENTRE_HZ),
        "nf50_db": 10 * math.log10(noise_factor(fmin, yopt, rn, 1 / PORT_OHMS)),
        "nfmin_db": 10 * math.log10(fmin),
        "gamma_opt": abs(reflection),
        "gamma_opt_degrees": math.degrees(np.angle(reflection)),
        "rn_ohms": rn,
        "noise_fit_error": worst,
    }


def make_view(head, folder, path, comments):
    """Both decks on the circuit in head, run in folder, and the Touchstone file at path."""
    os.makedirs(folder, exist_ok=True)
    # no stale result stands in for a run that wrote none
    for name in ["sparameters.s2p"] + [f"noise_{index}.dat" for index in range(len(SOURCES))]:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    for name, text in (("sparameters", sparameter_deck(head)), ("noise", noise_deck(head))):
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(text)
        ngspice(folder, name)
    return view(folder, path, comments)


def check(path):
    """A written view read back with scikit-rf; returns a line on it at 1.6 GHz."""
    import skrf

    with open(path) as handle:
        first = handle.readline()
    if not first.startswith("! Generated by "):
        raise ViewError(f"{path}: no generated-by line at the top")
    network = skrf.Network(path)
    if len(network.f) != S_POINTS or not np.isclose(network.f[0], S_START) or not np.isclose(network.f[-1], S_STOP):
        raise ViewError(f"{path}: S-parameters do not span 0.1 to 10 GHz in {S_POINTS} points")
    if not network.noisy or not np.allclose(network.noise_freq.f, np.linspace(NOISE_START, NOISE_STOP, NOISE_POINTS)):
        raise ViewError(f"{path}: no noise parameters from 1.4 to 1.8 GHz")
    index = int(np.flatnonzero(np.isclose(network.f, CENTRE_HZ))[0])
    with np.errstate(invalid="ignore", divide="ignore"):
        values = network.nfmin_db[index], network.g_opt[index], network.rn[index]
    if not all(np.isfinite(value) for value in values):
        raise ViewError(f"{path}: noise parameters at 1.6 GHz are not finite")
    nfmin_db, reflection, rn = values
    return (
        f"{path}: at 1.6 GHz S21 {measure.decibels(network.s[index, 1, 0]):.2f} dB, NFmin {nfmin_db:.3f} dB, "
        f"Gamma_opt {abs(reflection):.3f} at {math.degrees(np.angle(reflection)):.1f} deg, Rn {rn:.2f} ohm"
    )


def main(arguments):
    if len(arguments) >= 4 and arguments[0] == "run":
        head, folder, path, *comments = arguments[1:]
        with open(head) as handle:
            text = handle.read()
        measure.print_figures(make_view(text, folder, path, comments))
    elif len(arguments) >= 2 and arguments[0] == "check":
        for path in arguments[1:]:
            print(check(path))
    else:
        raise ViewError("usage: views.py run HEAD FOLDER OUTPUT [COMMENT...] | check FILE...")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ViewError, measure.MeasureError) as error:
        print(f"views: {error}", file=sys.stderr)
        sys.exit(1)
