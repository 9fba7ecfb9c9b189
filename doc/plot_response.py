#!/usr/bin/env python3
"""Response plot of the tune bench's chosen codes against the ideal Butterworth."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402


def main(run_folder, output):
    runs = sorted(Path(run_folder).glob("*/best_response.txt"))
    if not runs:
        raise SystemExit(f"plot_response: no best_response.txt under {run_folder}")
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for path in runs:
        data = measure.read_wrdata(path, ["frequency", "gain_db"])
        freq, gain = data["frequency"], data["gain_db"]
        fc = measure.cutoff_hz(freq, gain)
        corner, _, band = path.parent.name.partition("_band_mhz_")
        label = f"{corner}, {float(band):g} MHz range: fc {fc / 1e6:.2f} MHz"
        axes.semilogx(freq, gain, label=label)
        axes.semilogx(freq, gain[0] + measure.butterworth_db(freq, fc), "k:", linewidth=0.8)
    axes.set_xlim(1e5, 1e8)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("tune bench, bq1 extracted, best code (dotted: ideal Butterworth)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"plot_response: wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_response.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
