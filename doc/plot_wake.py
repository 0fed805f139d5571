#!/usr/bin/env python3
# =============================================================================
# plot_wake.py : wake-up transient plot from a wake run
# =============================================================================
"""usage: plot_wake.py WAKE.DAT OUT.PNG TITLE"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from wavemeasure import read_table  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    table = read_table(sys.argv[1])
    micro = [t * 1e6 for t in table.time]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(micro, [i * 1e6 for i in table.column("i(viout)")],
             color="tab:red", linewidth=0.6)
    top.set_ylabel("IOUT (uA)")
    top.grid(True, alpha=0.3)

    # logic levels stacked so that each edge stays visible
    for offset, (name, label) in enumerate((("v(xdut.pd)", "pd"),
                                            ("v(xdut.kick)", "kick"),
                                            ("v(ready)", "READY"))):
        bottom.plot(micro, [v / 1.8 + 1.5 * (2 - offset) for v in table.column(name)],
                    label=label)
    bottom.set_yticks([0.5, 2.0, 3.5], ["READY", "kick", "pd"])
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(sys.argv[3], fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
