"""Datasheet curves from the rf bench's run folders, one `signoff sim` per corner (make plots)."""

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

RUNS = "build/plots/{corner}/spec"
VIEWS = "build/views/gnss_lna_{corner}.s2p"
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
SIZE = (4.2, 3.0)


def folder(bench, corner, *parts):
    path = os.path.join(RUNS.format(corner=corner), bench, corner, *parts)
    if not os.path.exists(path):
        raise SystemExit(f"plots: {path} is missing")
    return path


def figures_file(path):
    values = {}
    for line in open(path):
        name, _, value = line.partition(" = ")
        values[name.strip()] = value.strip()
    return values


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join("doc", name), dpi=100)
    plt.close(figure)


def s_parameters():
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        band = measure.read_touchstone(folder("rf", corner, "rf_band.s2p"))
        line, = axis.plot(band.f / 1e9, measure.decibels(band.s[:, 1, 0]), label=corner)
        axis.plot(band.f / 1e9, measure.decibels(band.s[:, 0, 0]), color=line.get_color(), linestyle="--")
    axis.axvspan(1.5, 1.7, color="0.92")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("S21 (solid), S11 (dashed) (dB)")
    axis.legend(fontsize=7)
    save(figure, "s_parameters.png")


def noise_figure():
    import skrf

    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, (noise,) = measure.read_wrdata(folder("rf", corner, "rf_noise_band.dat"), 1)
        line, = axis.plot(frequency / 1e9, [measure.noise_figure_db(value) for value in noise], marker="o", label=corner)
        view = VIEWS.format(corner=corner)
        if not os.path.exists(view):
            raise SystemExit(f"plots: {view} is missing; run make views")
        network = skrf.Network(view)
        band = network[f"{network.f_noise.f[0]:.0f}-{network.f_noise.f[-1]:.0f}hz"]
        axis.plot(band.f / 1e9, band.nfmin_db, color=line.get_color(), linestyle="--")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF, 50 ohm / NFmin (dB)")
    axis.legend(fontsize=7)
    save(figure, "noise_figure.png")


def tank():
    figure, axis = plt.subplots(figsize=SIZE)
    codes = range(16)
    for corner in CORNERS:
        values = figures_file(folder("rf", corner, "corner", "figures.txt"))
        axis.plot(codes, [float(values[f"resonance_{code}"]) / 1e9 for code in codes], marker=".", label=corner)
    axis.axhline(1.6, color="0.5", linewidth=0.8)
    axis.set_xlabel("CAP code")
    axis.set_ylabel("Tank resonance (GHz)")
    axis.legend(fontsize=7)
    save(figure, "tank.png")


def detector():
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, process in [("slow_hot", "ss"), ("typ", "tt"), ("fast_cold", "ff")]:
        data = np.loadtxt(folder("rf", corner, "tester", "fit", "detector_curve.txt"), ndmin=2)
        axis.plot(data[:, 0], data[:, 1], label=f"{process}, 70 C, 1.08 V")
    run = subprocess.run(["tclsh"], input="source trim/trim.tcl; puts $trim::law_volts", capture_output=True, text=True, check=True)
    law = float(run.stdout)
    gains = np.linspace(6, 22, 33)
    amplitude = 10 ** (gains / 20) * 11.247e-3 / 2
    axis.plot(gains, np.i0(amplitude / law) - 1, color="k", linestyle=":", label="procedure's law")
    axis.axvline(14, color="0.5", linewidth=0.8)
    axis.set_xlabel("Gain (dB)")
    axis.set_ylabel("Reading r")
    axis.legend(fontsize=7)
    save(figure, "detector.png")


def supply():
    figure, axis = plt.subplots(figsize=SIZE)
    codes = range(8)
    for corner in CORNERS:
        currents = []
        for code in codes:
            row = np.loadtxt(folder("rf", corner, "corner", f"operating_{code}.dat"), ndmin=2)[0]
            currents.append(-1e3 * row[1])
        axis.plot(codes, currents, marker="o", label=corner)
    axis.set_xlabel("BIAS code")
    axis.set_ylabel("Supply current (mA)")
    axis.legend(fontsize=7)
    save(figure, "supply.png")


if __name__ == "__main__":
    for plot in (s_parameters, noise_figure, tank, detector, supply):
        plot()
