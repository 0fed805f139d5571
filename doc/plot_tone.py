#!/usr/bin/env python3
# =============================================================================
# plot_tone.py : IOUT, VOUT_I and VOUT_Q plot from a tone run
# =============================================================================
"""usage: plot_tone.py TONE.DAT OUT.PNG TITLE"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from wavemeasure import read_table  # noqa: E402

SHOWN = 50e-6   # s, last part of the run


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    table = read_table(sys.argv[1])
    time = table.time
    first = next(i for i, t in enumerate(time) if t >= time[-1] - SHOWN)
    micro = [t * 1e6 for t in time[first:]]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(micro, [v * 1e6 for v in table.column("i(viout)")[first:]],
             color="tab:red")
    top.set_ylabel("IOUT (uA)")
    top.grid(True, alpha=0.3)
    for name, label in (("v(vout_i)", "VOUT_I"), ("v(vout_q)", "VOUT_Q")):
        bottom.plot(micro, [v * 1e3 for v in table.column(name)[first:]],
                    label=label)
    bottom.set_ylabel("voltage (mV)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(sys.argv[3], fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
