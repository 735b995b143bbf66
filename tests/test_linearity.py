import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import linearity  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = ROOT / "benches" / "linearity.py"
STEP = 15.625e-12
STOP = 160e-9
LEVELS = (-40, -36, -33, -30)


def cubic(x, small, term):
    """gain(A) = small (1 - 0.75 term A^2) for one tone"""
    return small * (x - term * x ** 3)


def write_trace(path, time, values):
    np.savetxt(path, np.column_stack([time, values]))


def write_sweep(path, value, hertz=1.6e9):
    np.savetxt(path, [[hertz, value.real, value.imag]])


def compression_runs(folder, small, term, levels=LEVELS):
    time = np.arange(0, round(STOP / STEP) + 1) * STEP
    runs = []
    for level in levels:
        volts = linearity.source_volts(level)
        drive = volts * np.sin(2 * np.pi * 1.6e9 * time + 0.7)
        # a DC offset and a second harmonic, which the projection must reject
        values = cubic(drive, small, term) + 3e-3 + 0.1 * volts * np.cos(2 * np.pi * 3.2e9 * time)
        path = folder / f"compression_{-level}.dat"
        write_trace(path, time, values)
        runs.append((volts, str(path)))
    return runs


def two_tone_trace(folder, lower, upper, small, term, step=2.5e-12, stop=300e-9):
    time = np.arange(0, round(stop / step) + 1) * step
    drive = lower * np.cos(2 * np.pi * 1.595e9 * time + 0.2) + upper * np.cos(2 * np.pi * 1.605e9 * time - 1.1)
    path = folder / "two_tone.dat"
    write_trace(path, time, cubic(drive, small, term))
    return str(path)


# levels

def test_levels():
    assert linearity.available_dbm(11.247e-3) == pytest.approx(-35.0, abs=1e-3)
    assert linearity.source_volts(-30) == pytest.approx(0.02, rel=1e-12)
    assert linearity.available_dbm(linearity.source_volts(-17.3)) == pytest.approx(-17.3, abs=1e-12)


def test_closed_form_at_zero_dbm():
    # a 0 dBm source has 0.632 V open-circuit, so 4 / (3 c) = 0.4 V^2 there
    assert linearity.closed_form_dbm(4 / 1.2) == pytest.approx(0.0, abs=1e-9)
    assert linearity.closed_form_dbm(8 / 1.2) == pytest.approx(-10 * math.log10(2), abs=1e-9)


# compression

def test_compression_recovers_cubic(tmp_path):
    runs = compression_runs(tmp_path, 2.08, 44.0)
    figures = linearity.compression_figures(STOP, 31.0, runs)
    assert figures["small_signal_gain"] == pytest.approx(2.08, rel=1e-6)
    assert figures["compression_cubic"] == pytest.approx(44.0, rel=1e-4)
    assert figures["compression_gain_db"] == pytest.approx(20 * math.log10(4.16), abs=1e-5)
    assert figures["buffer_cubic"] == pytest.approx(44.0 / (2.08 * 81 / 50) ** 2, rel=1e-4)
    assert figures["iip3_closed_dbm"] == pytest.approx(10 * math.log10(4 / (3 * 44.0) / 0.4), abs=1e-4)


def test_compression_levels_in_either_order(tmp_path):
    runs = compression_runs(tmp_path, 1.5, 60.0)
    forward = linearity.compression_figures(STOP, 25.0, runs)
    backward = linearity.compression_figures(STOP, 25.0, runs[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)
    # the intercept, not the lowest level's own gain
    lowest = 1.5 * (1 - 0.75 * 60.0 * linearity.source_volts(-40) ** 2)
    assert forward["small_signal_gain"] == pytest.approx(1.5, rel=1e-6)
    assert abs(forward["small_signal_gain"] - lowest) > 1e-3


def test_follower_term_round_trip():
    # the model's follower: v = k A, drive = v - b v^3, RFOUT through R into 50 ohm
    resistance, small, term = 31.0, 2.08, 44.0
    k = small * (50 + resistance) / 50
    b = linearity.buffer_cubic(term, small, resistance)
    time = np.arange(0, 2561) * STEP
    sources, gains = [], []
    for level in LEVELS:
        volts = linearity.source_volts(level)
        v = k * volts * np.cos(2 * np.pi * 1.6e9 * time)
        port = (v - b * v ** 3) * 50 / (50 + resistance)
        (amplitude,) = linearity.tone_amplitudes(time, port, [1.6e9], 0.0, 2560 * STEP)
        sources.append(volts)
        gains.append(amplitude / volts)
    assert linearity.fit_cubic(sources, gains)[:2] == pytest.approx((small, term), rel=1e-4)


def test_expansion_refused():
    sources = [linearity.source_volts(level) for level in LEVELS]
    gains = [2.0 * (1 + 0.75 * 40.0 * a ** 2) for a in sources]
    with pytest.raises(MeasureError, match="rises"):
        linearity.fit_cubic(sources, gains)


def bent(share, levels=LEVELS, small=2.0, term=40.0):
    """gains with an A^4 term that offsets a share of the A^2 term at the top level"""
    sources = [linearity.source_volts(level) for level in levels]
    top = sources[-1] ** 2
    return sources, [small * (1 - 0.75 * term * a ** 2 * (1 - share * a ** 2 / top)) for a in sources]


@pytest.mark.parametrize("share", [0.1, -0.1, 0.2])
def test_bend_kept_out_of_cubic(share):
    sources, gains = bent(share)
    small, term, bend = linearity.fit_cubic(sources, gains)
    assert (small, term, bend) == pytest.approx((2.0, 40.0, share), rel=1e-6)


@pytest.mark.parametrize("share", [0.3, -0.3])
def test_other_law_refused(share):
    sources, gains = bent(share)
    with pytest.raises(MeasureError, match="A\\^4"):
        linearity.fit_cubic(sources, gains)


def test_clipping_refused():
    # a follower running out of tail current, four levels up to -15 dBm
    sources = [linearity.source_volts(level) for level in (-40, -25, -20, -15)]
    with pytest.raises(MeasureError, match="A\\^4"):
        linearity.fit_cubic(sources, [2.157, 2.052, 1.737, 1.248])


def test_scatter_refused():
    sources, gains = bent(0.0)
    gains[1] *= 1 + 5e-4
    with pytest.raises(MeasureError, match="scatter"):
        linearity.fit_cubic(sources, gains)


def test_little_compression_refused():
    sources, gains = bent(0.0, levels=(-60, -56, -53, -50))
    with pytest.raises(MeasureError, match="too little"):
        linearity.fit_cubic(sources, gains)


@pytest.mark.parametrize("sources, gains", [
    ([0.01, 0.02, 0.03], [2.0, 1.99, 1.97]),
    ([0.01, 0.02, 0.03, 0.04], [2.0, 1.99, 1.97]),
    ([0.01, 0.02, 0.02, 0.03], [2.0, 1.99, 1.99, 1.97]),
    ([0.01, 0.02, 0.03, 0.04], [2.0, float("nan"), 1.97, 1.95]),
    ([0.01, -0.02, 0.03, 0.04], [2.0, 1.99, 1.97, 1.95]),
])
def test_bad_levels_refused(sources, gains):
    with pytest.raises(MeasureError):
        linearity.fit_cubic(sources, gains)


def test_levels_on_different_grids_refused(tmp_path):
    runs = compression_runs(tmp_path, 2.0, 40.0)
    time = np.arange(0, round(200e-9 / STEP) + 1) * STEP
    write_trace(runs[0][1], time, cubic(runs[0][0] * np.sin(2 * np.pi * 1.6e9 * time), 2.0, 40.0))
    with pytest.raises(MeasureError, match="grids"):
        linearity.compression_figures(STOP, 30.0, runs)


# two tones

@pytest.mark.parametrize("tone_dbm", [-30.0, -25.0])
def test_two_tone_known_cubic(tmp_path, tone_dbm):
    small, term = 2.8, 80.0
    volts = linearity.source_volts(tone_dbm)
    trace = two_tone_trace(tmp_path, volts, volts, small, term)
    write_sweep(tmp_path / "sweep.dat", small * np.exp(1j * 0.4))
    figures = linearity.two_tone_figures(100e-9, 300e-9, volts, term, small, trace, str(tmp_path / "sweep.dat"))
    # products 0.75 c A^3, tones compressed to A (1 - 2.25 c A^2)
    ratio = (1 - 2.25 * term * volts ** 2) / (0.75 * term * volts ** 2)
    assert figures["iip3_dbm"] == pytest.approx(tone_dbm + 10 * math.log10(ratio), abs=1e-6)
    closed = 10 * math.log10(4 / (3 * term) / 0.4)
    assert figures["iip3_model_closed_dbm"] == pytest.approx(closed, abs=1e-9)
    assert figures["iip3_dbm"] - closed == pytest.approx(10 * math.log10(1 - 2.25 * term * volts ** 2), abs=1e-6)
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(5.6), abs=1e-9)


@pytest.mark.parametrize("lower, upper", [(0.025, 0.015), (0.015, 0.025)])
def test_two_tone_unequal_tones(tmp_path, lower, upper):
    small, term = 2.0, 50.0
    trace = two_tone_trace(tmp_path, lower, upper, small, term)
    write_sweep(tmp_path / "sweep.dat", 2.0 + 0j)
    figures = linearity.two_tone_figures(100e-9, 300e-9, 0.02, term, small, trace, str(tmp_path / "sweep.dat"))
    tones = [small * (a - term * (0.75 * a ** 3 + 1.5 * a * b ** 2)) for a, b in ((lower, upper), (upper, lower))]
    products = [0.75 * small * term * lower ** 2 * upper, 0.75 * small * term * lower * upper ** 2]
    expected = -30 + 10 * math.log10(sum(tones) / sum(products))
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=1e-6)


def test_two_tone_model_gain_moves_closed_form(tmp_path):
    trace = two_tone_trace(tmp_path, 0.02, 0.02, 2.0, 50.0)
    write_sweep(tmp_path / "sweep.dat", 4.0 + 0j)
    figures = linearity.two_tone_figures(100e-9, 300e-9, 0.02, 50.0, 2.0, trace, str(tmp_path / "sweep.dat"))
    # twice the gain ahead of the follower, four times its term
    assert figures["iip3_model_closed_dbm"] == pytest.approx(linearity.closed_form_dbm(200.0), abs=1e-9)


def test_two_tone_picks_both_products():
    assert linearity.two_tone_iip3(0.02, [1.0, 1.0], [1e-3, 3e-3]) == pytest.approx(-30 + 10 * math.log10(500), abs=1e-9)
    assert linearity.two_tone_iip3(0.02, [1.0, 1.0], [3e-3, 1e-3]) == pytest.approx(-30 + 10 * math.log10(500), abs=1e-9)
    assert linearity.two_tone_iip3(0.02, [0.5, 1.5], [2e-3, 2e-3]) == pytest.approx(-30 + 10 * math.log10(500), abs=1e-9)
    assert linearity.two_tone_iip3(0.02, [1.5, 0.5], [2e-3, 2e-3]) == pytest.approx(-30 + 10 * math.log10(500), abs=1e-9)


@pytest.mark.parametrize("fundamentals, products", [
    ([1.0], [1e-3, 1e-3]),
    ([1.0, 1.0], [0.0, 1e-3]),
    ([1.0, float("nan")], [1e-3, 1e-3]),
    ([1e-3, 1e-3], [1.0, 1.0]),
])
def test_two_tone_bad_amplitudes_refused(fundamentals, products):
    with pytest.raises(MeasureError):
        linearity.two_tone_iip3(0.02, fundamentals, products)


# projection

def test_projection_separates_close_tones():
    time = np.arange(0, 120001) * 2.5e-12
    values = 0.7 * np.cos(2 * np.pi * 1.595e9 * time) + 1e-4 * np.sin(2 * np.pi * 1.585e9 * time)
    amplitudes = linearity.tone_amplitudes(time, values, [1.585e9, 1.595e9, 1.605e9], 100e-9, 300e-9)
    assert amplitudes == pytest.approx([1e-4, 0.7, 0.0], abs=1e-12)


def test_projection_refuses_part_cycles():
    time = np.arange(0, 80001) * 2.5e-12
    with pytest.raises(MeasureError, match="cycles"):
        linearity.tone_amplitudes(time, np.cos(2 * np.pi * 1.6e9 * time), [1.6e9], 100e-9, 150.1e-9)


def test_projection_refuses_uneven_samples():
    time = np.arange(0, 80001) * 2.5e-12
    time[5000] += 1e-13
    with pytest.raises(MeasureError, match="evenly"):
        linearity.tone_amplitudes(time, np.cos(2 * np.pi * 1.6e9 * time), [1.6e9], 100e-9, 150e-9)


@pytest.mark.parametrize("start, stop", [(100e-9, 250e-9), (-10e-9, 90e-9), (100.001e-9, 150e-9)])
def test_projection_refuses_window(start, stop):
    time = np.arange(0, 80001) * 2.5e-12
    with pytest.raises(MeasureError):
        linearity.tone_amplitudes(time, np.cos(2 * np.pi * 1.6e9 * time), [1.6e9], start, stop)


# broken files

def test_missing_trace_refused(tmp_path):
    runs = compression_runs(tmp_path, 2.0, 40.0)
    runs[2] = (runs[2][0], str(tmp_path / "missing.dat"))
    with pytest.raises(MeasureError, match="no such file"):
        linearity.compression_figures(STOP, 30.0, runs)


@pytest.mark.parametrize("text", ["0 1\n1e-12 x\n2e-12 3\n", "0 1\n1e-12 nan\n2e-12 3\n", "0 1 2\n1 2\n", ""])
def test_garbled_trace_refused(tmp_path, text):
    runs = compression_runs(tmp_path, 2.0, 40.0)
    pathlib.Path(runs[1][1]).write_text(text)
    with pytest.raises(MeasureError):
        linearity.compression_figures(STOP, 30.0, runs)


def test_sweep_without_centre_refused(tmp_path):
    trace = two_tone_trace(tmp_path, 0.02, 0.02, 2.0, 50.0)
    write_sweep(tmp_path / "sweep.dat", 2.0 + 0j, hertz=1.5e9)
    with pytest.raises(MeasureError):
        linearity.two_tone_figures(100e-9, 300e-9, 0.02, 50.0, 2.0, trace, str(tmp_path / "sweep.dat"))


# command line

def run_script(folder, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=folder, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""})


def test_command_prints_figures(tmp_path):
    runs = compression_runs(tmp_path, 2.0, 40.0)
    pairs = [f"{volts:.8g}={pathlib.Path(path).name}" for volts, path in runs]
    run = run_script(tmp_path, "compression", str(STOP), "30", *pairs)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["compression_cubic"]) == pytest.approx(40.0, rel=1e-4)


@pytest.mark.parametrize("arguments", [
    [],
    ["compression", "160e-9", "30", "0.0063246=a.dat"],
    ["compression", "160e-9", "thirty", "0.0063246=a.dat", "0.011247=b.dat", "0.015887=c.dat", "0.02=d.dat"],
    ["compression", "160e-9", "30", "0.0063246=a.dat", "0.011247=b.dat", "0.015887=c.dat", "0.02=missing.dat"],
    ["compression", "160e-9", "30", "0.0063246=a.dat", "0.011247=b.dat", "0.015887=c.dat", "0.02=d.dat", "e.dat"],
    ["two_tone", "100e-9", "300e-9", "0.02", "50", "2", "two_tone.dat"],
])
def test_command_fails(tmp_path, arguments):
    compression_runs(tmp_path, 2.0, 40.0, levels=(-40, -35, -32, -30))
    for level, name in zip((40, 35, 32, 30), "abcd"):
        (tmp_path / f"compression_{level}.dat").rename(tmp_path / f"{name}.dat")
    run = run_script(tmp_path, *arguments)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("linearity:")
