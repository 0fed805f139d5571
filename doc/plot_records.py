#!/usr/bin/env python3
# =============================================================================
# plot_records.py : spectrum and frequency-code plots of the records
# =============================================================================
"""usage: plot_records.py spectrum|freq_code BUILD OUT.PNG"""

import csv
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS     = ("tt", "slow", "fast")
COLOURS     = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
MARKED      = (2, 3, 4, 5)
SWEPT_CODES = (0, 8, 16, 24, 32, 43, 48, 56, 63)
SIZE        = (8.9, 5.6)   # in, 800 x 500 pixels at 90 dpi


class RecordMissing(Exception):
    """A run folder or file that the plot needs is not there."""


def read_rows(path, columns):
    if not path.is_file():
        raise RecordMissing(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in columns):
        raise RecordMissing(f"{path} has no rows with {', '.join(columns)}")
    return rows


# ---------------------------------------------------------------- spectrum
def spectrum_of(build, corner):
    path = build / "spectrum" / corner / "spec" / "spectrum" / corner / "spectrum.csv"
    rows = read_rows(path, ("freq_hz", "harmonic", "iout_peak_a", "dbc"))
    spectrum = [(float(row["freq_hz"]), float(row["harmonic"]),
                 float(row["iout_peak_a"]), float(row["dbc"])) for row in rows]
    harmonics = {round(harmonic): (freq, peak, dbc)
                 for freq, harmonic, peak, dbc in spectrum
                 if harmonic >= 1 and harmonic == round(harmonic)}
    if 1 not in harmonics or any(k not in harmonics for k in MARKED):
        raise RecordMissing(f"{path} lacks the harmonics 1 to {max(MARKED)}")
    return spectrum, harmonics


def plot_spectrum(build, out):
    records = {corner: spectrum_of(build, corner) for corner in CORNERS}
    figure, axes = plt.subplots(figsize=SIZE)
    top = 0.0
    for corner, (spectrum, harmonics) in records.items():
        base = harmonics[1][1]
        thd = math.sqrt(sum(peak ** 2 for k, (_, peak, _) in harmonics.items()
                            if k >= 2)) / base * 100
        label = f"{corner}: {harmonics[1][0] / 1e3:.1f} kHz, THD {thd:.2f}%"
        axes.plot([freq / 1e3 for freq, _, _, _ in spectrum],
                  [dbc for _, _, _, dbc in spectrum],
                  color=COLOURS[corner], linewidth=0.7, label=label)
        for k in MARKED:
            freq, _, dbc = harmonics[k]
            axes.plot(freq / 1e3, dbc, "o", color=COLOURS[corner], markersize=5)
            if dbc > -100:
                axes.annotate(f"H{k} {dbc:.0f}", (freq / 1e3, dbc),
                              textcoords="offset points", xytext=(4, 4),
                              fontsize=7, color=COLOURS[corner])
        top = max(top, harmonics[max(MARKED)][0] * 1.15)

    axes.set_xlim(0, top / 1e3)
    axes.set_ylim(-170, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("IOUT (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title("IOUT spectrum of the Verilog-A model, 200 periods, code 43 "
                   "(make spectrum)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# ---------------------------------------------------------------- frequency and code
def model_curve(build, corner):
    path = build / "sweep-model" / corner / "spec" / "sweep_model" / corner / "freq_code.csv"
    rows = read_rows(path, ("code", "freq_hz"))
    return sorted((int(row["code"]), float(row["freq_hz"])) for row in rows)


def transistor_points(build, corner):
    """The osc bench's count at each swept code, from each run's own log.

    signoff writes no values for a row once any run gives none, so one code
    whose eight periods do not fit in the bench's window (code 0 at slow)
    would take the whole corner away. A code with no count is left out.
    """
    runs = build / "sweep-trim" / corner / "spec" / "osc"
    points = {}
    for log in sorted(runs.glob(f"{corner}_code_*/run.log")):
        code = round(float(log.parent.name[len(f"{corner}_code_"):]))
        counts = [line.split("=", 1)[1] for line in log.read_text().splitlines()
                  if line.startswith("freq_khz =")]
        if counts:
            points[code] = float(counts[-1]) * 1e3
    if not points:
        raise RecordMissing(f"no transistor points at {corner} in {runs}: "
                            "run make sweep-trim first")
    missing = [code for code in SWEPT_CODES if code not in points]
    if missing:
        print(f"plot_records: no osc count at {corner} code "
              f"{', '.join(map(str, missing))}", file=sys.stderr)
    return sorted(points.items())


def plot_freq_code(build, out):
    curves = {corner: model_curve(build, corner) for corner in CORNERS}
    points = {corner: transistor_points(build, corner) for corner in CORNERS}
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.plot([code for code, _ in curves[corner]],
                  [freq / 1e3 for _, freq in curves[corner]],
                  color=COLOURS[corner], label=f"{corner}, model")
        axes.plot([code for code, _ in points[corner]],
                  [freq / 1e3 for _, freq in points[corner]], "o",
                  color=COLOURS[corner], markerfacecolor="none",
                  label=f"{corner}, transistors")
    axes.axhline(100, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(-1, 64)
    axes.set_xlabel("trim code")
    axes.set_ylabel("untrimmed frequency (kHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8, ncol=3)
    axes.set_title("Frequency against trim code, Verilog-A model (make sweep-model) "
                   "and transistors, gm_a extracted (make sweep-trim)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    plots = {"spectrum": plot_spectrum, "freq_code": plot_freq_code}
    if len(sys.argv) != 4 or sys.argv[1] not in plots:
        sys.exit(__doc__)
    try:
        plots[sys.argv[1]](Path(sys.argv[2]), sys.argv[3])
    except RecordMissing as error:
        sys.exit(f"plot_records: {error}")


if __name__ == "__main__":
    main()
