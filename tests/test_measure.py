import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


# S-parameter set-up against a hand-computed series RLC

@pytest.mark.parametrize("resistance", [28.0, 50.0, 80.0])
def test_series_rlc_impedance(tmp_path, resistance):
    deck = (CASES / "series_rlc.sp").read_text()
    deck = deck.replace(".param resistance=50", f".param resistance={resistance}")
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    network = measure.read_touchstone(str(tmp_path / "series_rlc.s2p"))
    omega = 2 * np.pi * network.f
    expected = resistance + 1j * omega * 8e-9 + 1 / (1j * omega * 1.2e-12)
    assert np.allclose(network.z[:, 0, 0], expected, rtol=1e-3)
    # port 2 carries its own 100 ohm, so exchanged ports show here
    assert np.allclose(network.s[:, 1, 1], 1 / 3, atol=1e-4)
    assert np.allclose(network.s[:, 1, 0], 0, atol=1e-6)


def test_series_rlc_at_resonance(tmp_path):
    deck = (CASES / "series_rlc.sp").read_text().replace("sp lin 21 1.0e9 2.0e9", "sp lin 3 1.6e9 1.64862e9")
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, check=True)
    network = measure.read_touchstone(str(tmp_path / "series_rlc.s2p"))
    # 8 nH with 1.2 pF resonates at 1.6243 GHz, where 50 ohm is matched
    assert abs(network.s[1, 0, 0]) < abs(network.s[0, 0, 0])
    assert abs(network.s[1, 0, 0]) < 0.01


# mu

def test_mu_known_network():
    network = measure.read_touchstone(str(CASES / "known_mu.s2p"))
    assert np.allclose(measure.mu_factor(network), 2.5)


def test_mu_ports_exchanged():
    network = measure.read_touchstone(str(CASES / "known_mu_flipped.s2p"))
    assert np.allclose(measure.mu_factor(network), 1 / 0.7)


def test_mu_unstable_below_one():
    network = measure.read_touchstone(str(CASES / "known_mu.s2p"))
    network.s[:, 1, 0] = 20.0
    assert np.all(measure.mu_factor(network) < 1)


# broken files

@pytest.mark.parametrize("name", ["short_row.s2p", "not_a_number.s2p", "magnitude_angle.s2p", "missing.s2p"])
def test_touchstone_refused(name):
    with pytest.raises(measure.MeasureError):
        measure.read_touchstone(str(CASES / name))


def test_touchstone_cut_short(tmp_path):
    lines = (CASES / "known_mu.s2p").read_text().splitlines()
    (tmp_path / "cut.s2p").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_touchstone(str(tmp_path / "cut.s2p"))


# peak

def resonance(frequency, centre, quality):
    detune = frequency / centre - centre / frequency
    return 20 * np.log10(1 / np.abs(1 + 1j * quality * detune))


def test_peak_between_points():
    frequency = np.arange(1.2e9, 2.0e9 + 1, 5e6)
    found = measure.peak_frequency(frequency, resonance(frequency, 1.6137e9, 5))
    assert abs(found - 1.6137e9) < 0.2e6


def test_peak_both_orders():
    frequency = np.arange(1.2e9, 2.0e9 + 1, 5e6)
    gain = resonance(frequency, 1.4321e9, 5)
    forward = measure.peak_frequency(frequency, gain)
    backward = measure.peak_frequency(frequency[::-1], gain[::-1])
    assert forward == pytest.approx(backward, abs=1.0)
    assert abs(forward - 1.4321e9) < 0.5e6


def test_peak_at_sweep_end_refused():
    frequency = np.arange(1.2e9, 2.0e9 + 1, 5e6)
    with pytest.raises(measure.MeasureError):
        measure.peak_frequency(frequency, resonance(frequency, 2.2e9, 5))


def test_peak_with_nan_refused():
    frequency = np.arange(1.2e9, 2.0e9 + 1, 5e6)
    gain = resonance(frequency, 1.6e9, 5)
    gain[7] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.peak_frequency(frequency, gain)


# noise figure

def test_noise_figure_equal_noise_is_3db():
    source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert measure.noise_figure_db(source) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert measure.noise_figure_db(source * math.sqrt(2)) == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert measure.noise_figure_db(0.0) == 0.0


@pytest.mark.parametrize("value", [float("nan"), -1e-9])
def test_noise_figure_refused(value):
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(value)


# transient figures

def write_whole(folder, amplitude, current=8e-3, tone_on=50e-9, stop=100e-9):
    time = np.arange(0, stop + 1e-15, 10e-12)
    tone = np.where(time >= tone_on, amplitude * np.sin(2 * np.pi * 1.6e9 * (time - tone_on) + 0.3), 0.0)
    port = tone + 0.2 * amplitude * np.sin(2 * np.pi * 3.2e9 * time) + 0.01
    columns = [time, port, time, np.full_like(time, -current)]
    np.savetxt(folder / "whole.dat", np.column_stack(columns))


def test_whole_known_signal(tmp_path):
    write_whole(tmp_path, amplitude=25e-3)
    figures = measure.whole_figures(str(tmp_path), 11.247e-3, 50e-9, 100e-9)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * 25e-3 / 11.247e-3), abs=0.01)
    assert figures["idd_ma"] == pytest.approx(8.0, rel=1e-6)


def test_whole_half_amplitude(tmp_path):
    write_whole(tmp_path, amplitude=12.5e-3)
    figures = measure.whole_figures(str(tmp_path), 11.247e-3, 50e-9, 100e-9)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * 12.5e-3 / 11.247e-3), abs=0.01)


def test_whole_window_outside_run(tmp_path):
    write_whole(tmp_path, amplitude=25e-3, stop=60e-9)
    with pytest.raises(measure.MeasureError):
        measure.whole_figures(str(tmp_path), 11.247e-3, 50e-9, 100e-9)


def test_whole_missing_column(tmp_path):
    write_whole(tmp_path, amplitude=25e-3)
    data = np.loadtxt(tmp_path / "whole.dat")
    np.savetxt(tmp_path / "whole.dat", data[:, :3])
    with pytest.raises(measure.MeasureError):
        measure.whole_figures(str(tmp_path), 11.247e-3, 50e-9, 100e-9)


def test_whole_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.whole_figures(str(tmp_path), 11.247e-3, 50e-9, 100e-9)


# tune

def write_tune(path, centre):
    frequency = np.linspace(1.0e9, 2.6e9, 321)
    tank = 1 / (1 + 1j * 6 * (frequency / centre - centre / frequency))
    gate = np.full_like(frequency, 0.8 + 0.1j, dtype=complex)
    source = np.full_like(frequency, 0.1 - 0.1j, dtype=complex)
    columns = []
    for vector in (tank, gate, source):
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_tune_known_tanks(tmp_path):
    write_tune(tmp_path / "tune_lowest.dat", 1.97e9)
    write_tune(tmp_path / "tune_highest.dat", 1.31e9)
    figures = measure.tune_figures(str(tmp_path))
    assert figures["f_high_ghz"] == pytest.approx(1.97, abs=1e-3)
    assert figures["f_low_ghz"] == pytest.approx(1.31, abs=1e-3)


def test_tune_missing_run(tmp_path):
    write_tune(tmp_path / "tune_lowest.dat", 1.97e9)
    with pytest.raises(measure.MeasureError):
        measure.tune_figures(str(tmp_path))


# rf bench files

def test_rf_missing_noise(tmp_path):
    for name in ("rf_wide.s2p", "rf_band.s2p"):
        shutil.copy(CASES / "known_mu.s2p", tmp_path / name)
    with pytest.raises(measure.MeasureError):
        measure.rf_figures(str(tmp_path))


def test_command_fails_on_missing_files(tmp_path):
    run = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "measure.py"), "rf"],
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    assert run.returncode != 0
    assert " = " not in run.stdout


# noise figure through ngspice, on the rf bench's own noise lines

def rf_noise_lines():
    lines = (ROOT / "benches" / "rf.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("noise "))
    assert lines[start + 1].startswith("wrdata rf_noise.dat ")
    return lines[start : start + 2]


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_noise_figure_of_matched_pad(tmp_path, loss_db):
    ratio = 10 ** (loss_db / 20)
    series = 50 * (ratio - 1) / (ratio + 1)
    shunt = 2 * 50 * ratio / (ratio**2 - 1)
    deck = (CASES / "matched_pad.sp").read_text()
    deck = deck.replace(".param series=8.55 shunt=141.9", f".param series={series:.6g} shunt={shunt:.6g}")
    deck = deck.replace("* the rf bench's noise lines follow", "\n".join(rf_noise_lines()))
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    figure = measure.noise_file_figure(str(tmp_path / "rf_noise.dat"))
    assert figure == pytest.approx(loss_db, abs=0.05)


def test_noise_figure_pad_at_wrong_temperature(tmp_path):
    deck = (CASES / "matched_pad.sp").read_text().replace(".temp 16.85", ".temp 316.85")
    deck = deck.replace("* the rf bench's noise lines follow", "\n".join(rf_noise_lines()))
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, check=True)
    # twice the temperature: F = 1 + 2(L - 1), 4.77 dB for a 3 dB pad
    assert measure.noise_file_figure(str(tmp_path / "rf_noise.dat")) > 4.5


# trim switch voltages

def write_switch(folder, swing, hold, vdd=1.32, tone_on=100e-9, codes=(0, 1, 1, 0)):
    time = np.arange(0, 300e-9, 10e-12)
    wave = np.where(time >= tone_on, swing * np.sin(2 * np.pi * 1.6e9 * time), 0.0)
    plates = [0.02 * wave - 0.001 if code else hold + wave for code in codes]
    gates = [np.full_like(time, vdd * code) for code in codes]
    columns = []
    for vector in plates + gates + [np.zeros_like(time)]:
        columns += [time, vector]
    np.savetxt(folder / "whole_switch.dat", np.column_stack(columns))


def test_switch_off_plate_held_high(tmp_path):
    write_switch(tmp_path, swing=0.16, hold=1.32)
    figures = measure.switch_figures(str(tmp_path), 100e-9)
    assert figures["switch_max_v"] == pytest.approx(1.48, abs=2e-3)
    assert figures["plate_min_v"] == pytest.approx(1.16, abs=2e-3)


def test_switch_off_plate_held_low(tmp_path):
    write_switch(tmp_path, swing=0.16, hold=0.05)
    figures = measure.switch_figures(str(tmp_path), 100e-9)
    # the on switches set the largest voltage here, gate to a drain that dips 4.2 mV
    assert figures["switch_max_v"] == pytest.approx(1.3242, abs=1e-3)
    assert figures["plate_min_v"] == pytest.approx(-0.11, abs=2e-3)


def test_switch_before_tone_ignored(tmp_path):
    write_switch(tmp_path, swing=0.16, hold=0.5, tone_on=250e-9)
    figures = measure.switch_figures(str(tmp_path), 260e-9)
    assert figures["plate_min_v"] == pytest.approx(0.34, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.switch_figures(str(tmp_path), 400e-9)


def test_switch_all_on_refused(tmp_path):
    write_switch(tmp_path, swing=0.16, hold=0.5, codes=(1, 1, 1, 1))
    with pytest.raises(measure.MeasureError):
        measure.switch_figures(str(tmp_path), 100e-9)


def test_switch_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.switch_figures(str(tmp_path), 100e-9)


# stability at every code

def fill_codes(folder, caps=2, biases=2):
    for linearity in range(2):
        for cap in range(caps):
            for bias in range(biases):
                shutil.copy(CASES / "codes_wide.s2p", folder / f"codes_{linearity}_{cap}_{bias}.s2p")


def test_codes_least_mu_and_its_code(tmp_path):
    fill_codes(tmp_path)
    text = (CASES / "codes_wide.s2p").read_text()
    # S21 of 20 at every point drives mu below one
    worse = "\n".join(
        line if line.startswith(("#", "!")) else " ".join(line.split()[:3] + ["20", "0"] + line.split()[5:])
        for line in text.splitlines()
    )
    (tmp_path / "codes_0_1_0.s2p").write_text(worse + "\n")
    figures = measure.codes_figures(str(tmp_path), caps=2, biases=2)
    assert figures["mu_all_min"] < 1
    assert (figures["mu_all_cap"], figures["mu_all_bias"], figures["mu_all_hl"]) == (1, 0, 0)
    (tmp_path / "codes_0_1_0.s2p").write_text(text)
    (tmp_path / "codes_1_0_1.s2p").write_text(worse + "\n")
    figures = measure.codes_figures(str(tmp_path), caps=2, biases=2)
    assert (figures["mu_all_cap"], figures["mu_all_bias"], figures["mu_all_hl"]) == (0, 1, 1)


def test_codes_all_equal(tmp_path):
    fill_codes(tmp_path)
    figures = measure.codes_figures(str(tmp_path), caps=2, biases=2)
    assert figures["mu_all_min"] == pytest.approx(2.5)


def test_codes_missing_code(tmp_path):
    fill_codes(tmp_path)
    (tmp_path / "codes_1_1_1.s2p").unlink()
    with pytest.raises(measure.MeasureError):
        measure.codes_figures(str(tmp_path), caps=2, biases=2)


def test_codes_narrow_sweep(tmp_path):
    for linearity in range(2):
        for cap in range(2):
            for bias in range(2):
                shutil.copy(CASES / "known_mu.s2p", tmp_path / f"codes_{linearity}_{cap}_{bias}.s2p")
    with pytest.raises(measure.MeasureError):
        measure.codes_figures(str(tmp_path), caps=2, biases=2)


# power-down and wake-up

def write_power(folder, case, wake, stop=11.2e-6, off=0.3e-6):
    """EN low from 0.2 to 3.2 us; the current and VCAS return to the on state exponentially, within 1% at wake."""
    time = np.arange(0, stop + 1e-12, 2e-9)
    enable = np.where((time > 0.2e-6) & (time < 3.2e-6), 0.0, 1.2)
    constant = wake / math.log(100)
    after = np.clip(time - 3.201e-6, 0, None)
    recovery = 1 - np.exp(-after / constant)
    current = np.where(time < 0.2e-6, 3e-3, np.where(time < 3.201e-6, off, 3e-3 * recovery))
    vcas = np.where(time < 0.2e-6, 0.75, np.where(time < 3.201e-6, 0.0, 0.75 * recovery))
    columns = np.column_stack([time, current, time, vcas, time, enable])
    np.savetxt(folder / f"power_{case}.dat", columns)


def test_power_off_current_and_wake(tmp_path):
    write_power(tmp_path, "low", 2e-6)
    write_power(tmp_path, "high", 3e-6, off=0.5e-6)
    figures = measure.power_figures(str(tmp_path), 0.2e-6, 3.2e-6, 2e-9)
    assert figures["off_current_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["wake_up_low_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["wake_up_us"] == pytest.approx(3.0, abs=0.01)


def test_power_not_settled(tmp_path):
    write_power(tmp_path, "low", 2e-6)
    write_power(tmp_path, "high", 7.8e-6)
    with pytest.raises(measure.MeasureError):
        measure.power_figures(str(tmp_path), 0.2e-6, 3.2e-6, 2e-9)


def test_power_enable_never_low(tmp_path):
    write_power(tmp_path, "low", 2e-6)
    write_power(tmp_path, "high", 2e-6)
    data = np.loadtxt(tmp_path / "power_high.dat")
    data[:, 5] = 1.2
    np.savetxt(tmp_path / "power_high.dat", data)
    with pytest.raises(measure.MeasureError):
        measure.power_figures(str(tmp_path), 0.2e-6, 3.2e-6, 2e-9)
