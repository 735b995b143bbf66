import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

USAGE = """usage: whole_length.py LONG_SPEC LONG_RUN SHORT_SPEC SHORT_RUN
LONG_SPEC holds whole/CORNER of a run of the 600 ns bench (tone from 100 ns),
SHORT_SPEC that of the 60 ns bench (tone from 5 ns); each RUN names its run."""
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
SOURCE_VOLTS = 11.247e-3
CYCLES = 32


def columns(path):
    return np.loadtxt(path, ndmin=2).shape[1] // 2


def gain_db(time, port, stop):
    return 20 * math.log10(2 * measure.tone_amplitude(time, port, measure.CENTRE_HZ, stop, CYCLES) / SOURCE_VOLTS)


def switches(folder, tone_on, stop):
    """Largest switch voltage and lowest off drain from the tone's start to stop, as the bench reads them."""
    figures = measure.switch_figures(folder, tone_on, stop)
    return figures["switch_max_v"], figures["plate_min_v"]


def read(folder, quiet, tone_on):
    """Time, port voltage, and supply current over the quiet span before the tone."""
    path = os.path.join(folder, "whole.dat")
    time, values = measure.read_wrdata(path, columns(path))
    port, current = values[0], values[-1]
    return time, port, -1e3 * measure.window_mean(time, current, tone_on - quiet, tone_on)


def main(long_spec, long_run, short_spec, short_run):
    long_rows, short_rows = [], []
    for corner in CORNERS:
        folder = os.path.join(long_spec, "whole", corner)
        tone_on = 100e-9
        time, port, idd = read(folder, 50e-9, tone_on)
        # the run's last point, which the sum of start and length overshoots by rounding
        end = min(tone_on + 500e-9, float(time[-1]))
        early, late = gain_db(time, port, tone_on + 55e-9), gain_db(time, port, end)
        ends = np.minimum(np.arange(tone_on + 30e-9, tone_on + 500e-9 + 1e-12, 5e-9), end)
        gains = [gain_db(time, port, window_end) for window_end in ends]
        early_switch, late_switch = switches(folder, tone_on, tone_on + 55e-9), switches(folder, tone_on, end)
        long_rows.append(
            f"| {corner} | {early:.4f} | {late:.4f} | {max(gains) - min(gains):.4f} | {early_switch[0]:.4f} | "
            f"{late_switch[0]:.4f} | {early_switch[1]:.4f} | {late_switch[1]:.4f} |"
        )

        folder = os.path.join(short_spec, "whole", corner)
        short_on = 5e-9
        short_time, short_port, short_idd = read(folder, short_on, short_on)
        short_end = min(short_on + 55e-9, float(short_time[-1]))
        short_gain = gain_db(short_time, short_port, short_end)
        short_switch = switches(folder, short_on, short_end)
        short_rows.append(
            f"| {corner} | {short_gain:.4f} | {short_gain - late:+.4f} | {short_idd:.5f} | {idd:.5f} | "
            f"{short_switch[0]:.4f} | {short_switch[1]:.4f} |"
        )

    text = [
        "# Length of the whole bench",
        "",
        "The whole bench judges the whole-circuit gain, the supply current before the tone, and the trim switches' "
        "voltages with the tone on. The tone reaches RFOUT through the input network, the tank and the buffer, and the "
        "switches through the tank, all of which settle within tens of nanoseconds; the 500 ns that the bench used to run "
        "were the detector's, whose reading the rf bench takes on the drawn detector. The bench now runs 60 ns with the "
        "tone on at 5 ns, and takes the gain over the last 32 cycles, after 35 to 55 ns of tone. It starts from the "
        "operating point, so the supply current over the 5 ns before the tone is the one the 600 ns bench read over "
        "50 ns.",
        "",
        "Written by `make whole-length` (scripts/whole_length.py) from the run folders of the whole bench, every block "
        f"extracted, in two runs: the 600 ns bench (tone on at 100 ns) of {long_run}, and the 60 ns bench of {short_run}.",
        "",
        "## The 600 ns bench",
        "",
        "The gain over 32 cycles that end 55 ns and 500 ns after the tone starts, the spread of that gain over every "
        "window that ends 30 to 500 ns after the start in 5 ns steps, and the trim switches' largest voltage and lowest "
        "off drain from the tone's start to 55 ns and to 500 ns after it.",
        "",
        "| Corner | Gain at 55 ns (dB) | Gain at 500 ns (dB) | Spread, 30 to 500 ns (dB) | Switch at 55 ns (V) | "
        "Switch at 500 ns (V) | Off drain at 55 ns (V) | Off drain at 500 ns (V) |",
        "|---|---|---|---|---|---|---|---|",
        *long_rows,
        "",
        "## The 60 ns bench",
        "",
        "| Corner | Gain (dB) | Against the 600 ns bench at 500 ns (dB) | Supply current (mA) | "
        "600 ns bench (mA) | Switch (V) | Off drain (V) |",
        "|---|---|---|---|---|---|---|",
        *short_rows,
        "",
    ]
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc", "whole_length.md"), "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(USAGE)
    main(*sys.argv[1:])
