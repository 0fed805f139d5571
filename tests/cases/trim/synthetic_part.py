#!/usr/bin/env python3
# =============================================================================
# synthetic_part.py : records of a part off the DAC law, with worked picks
# =============================================================================
"""Writes the part_*.csv records and part_curve.csv.

The part runs at 80 kHz at code 43 and follows f ~ R^-0.6 with a 0.4% bow,
R = 25 + 63 - code, so the DAC law's f ~ R^-1/2 is wrong for it. The worked
picks printed at the end are the ones that trim/tests/conftest.py holds.
This file does not import the trim package."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
TARGET = 100e3


def units(code):
    return 25 + 63 - code


def part_hz(code):
    bow = 1 + 0.004 * ((code - 43) / 20) ** 2
    return 80e3 * (units(43) / units(code)) ** 0.6 * bow


def law(code):
    return (units(43) / units(code)) ** 0.5


def write(name, codes, value):
    lines = ["code,freq_hz"] + [f"{code},{value(code):.1f}" for code in codes]
    (HERE / name).write_text("\n".join(lines) + "\n")


def nearest(frequencies):
    return min(frequencies, key=lambda code: (abs(frequencies[code] - TARGET),
                                              frequencies[code] - TARGET))


def show(name, frequencies):
    code = nearest(frequencies)
    print(f"{name}: code {code}, "
          f"{(frequencies[code] - TARGET) / TARGET * 100:+.4f}%")


def main():
    rounded = {code: round(part_hz(code), 1) for code in range(64)}
    listed = [code for code in range(36, 64) if code != 57]
    write("part_sweep.csv", range(64), rounded.get)
    write("part_default.csv", [43], rounded.get)
    write("part_two.csv", [43, 56], rounded.get)
    write("part_listed.csv", listed, rounded.get)
    # the part's own law without the bow, in an arbitrary scale
    shape = {code: round(1e5 * (units(43) / units(code)) ** 0.6, 1)
             for code in range(64)}
    write("part_curve.csv", range(64), shape.get)

    # every record measured: the nearest record
    show("part_sweep.csv", rounded)

    # default reading alone, scaled DAC law, and what the part then runs at
    alone = {code: rounded[43] * law(code) for code in range(64)}
    show("part_default.csv", alone)
    print(f"  part at code {nearest(alone)}: "
          f"{(rounded[nearest(alone)] - TARGET) / TARGET * 100:+.4f}%")

    # default reading alone, scaled part curve
    show("part_default.csv with part_curve.csv",
         {code: rounded[43] * shape[code] / shape[43] for code in range(64)})

    # two records: the line through both in log f against log law
    slope = (math.log(rounded[56] / rounded[43])
             / math.log(law(56) / law(43)))
    two = {code: rounded[43] * (law(code) / law(43)) ** slope
           for code in range(64)}
    two[56] = rounded[56]
    show("part_two.csv", two)

    # the same with the part curve
    slope = (math.log(rounded[56] / rounded[43])
             / math.log(shape[56] / shape[43]))
    two = {code: rounded[43] * (shape[code] / shape[43]) ** slope
           for code in range(64)}
    two[56] = rounded[56]
    show("part_two.csv with part_curve.csv", two)

    # one code missing inside the list: between its neighbours in log-log
    fraction = (math.log(law(57) / law(56)) / math.log(law(58) / law(56)))
    missing = math.exp(math.log(rounded[56]) + fraction
                       * math.log(rounded[58] / rounded[56]))
    listed_hz = {code: rounded[code] for code in listed}
    listed_hz[57] = missing
    show("part_listed.csv", listed_hz)
    print(f"part_listed.csv: code 57 predicted at {missing:.2f} Hz, "
          f"part at {rounded[57]:.1f} Hz")


if __name__ == "__main__":
    main()
