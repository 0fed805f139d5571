#!/usr/bin/env python3
# =============================================================================
# trimdac_gen.py : types out the trim DAC cell and default code
# =============================================================================

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "trim"))

from quadsrc_trim.dac import CODE_MAX, DEFAULT_CODE, FIXED_UNITS  # noqa: E402

CELL_FILE = HERE / "src" / "trimdac.cir"
CODE_FILE = ROOT / "spice" / "trimcode.spice"

# ---------------------------------------------------------------- sizes
UNIT_L       = 7.9                  # um of res_high_po_0p35, about 8.8 kohm: 96 kHz at the default code at tt
RATIO        = 4                    # K of the core
DEGENERATION = 4                    # units under the unit device
OUTPUT_UNITS = 8                    # output over core branch current
BIAS_SERIES  = 2                    # PMOS units in series in the cascode bias diode
BIAS_SINK    = 2                    # NMOS units sinking the cascode bias current
SWITCH       = "W=8 L=0.15 nf=2"
PMIRROR      = "W=2 L=8 nf=1"       # PMOS mirror unit
PCASCODE     = "W=4 L=2 nf=1"       # PMOS cascode unit
PBIAS        = "W=2 L=4.5 nf=1"     # unit of the cascode bias diode
NSINK        = "W=1 L=2 nf=1"       # unit sinking the cascode bias current
BITS         = CODE_MAX.bit_length()

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
RES  = "sky130_fd_pr__res_high_po_0p35"

PORTS = (["ibn_b"] + [f"t{bit}" for bit in range(BITS)]
         + ["pd", "pd_b", "vdda", "vss"])

REASON_COLUMN = 72


# ---------------------------------------------------------------- writer
def banner(name, text):
    rule = "* " + "=" * 76
    return [rule, f"* {name} : {text}", rule]


class Cell:
    def __init__(self):
        self.lines = []
        self.count = {"M": 0, "R": 0}

    def title(self, text):
        self.lines += ["", f"* {text}"]

    def device(self, kind, nets, model, sizes, reason):
        self.count[kind] += 1
        name = f"X{kind}{self.count[kind]}"
        body = f"{name:<5} {' '.join(nets)} {model} {sizes}"
        self.lines.append(f"{body:<{REASON_COLUMN}} ; {reason}")

    def mos(self, drain, gate, source, model, sizes, reason):
        body = "vdda" if model in (PFET, PLVT) else "vss"
        self.device("M", [drain, gate, source, body], model, sizes, reason)

    def chain(self, top, bottom, units, prefix, reason):
        """Series unit resistors from top to bottom."""
        nets = [top] + [f"{prefix}{index}" for index in range(1, units)] + [bottom]
        for upper, lower in zip(nets, nets[1:]):
            self.device("R", [upper, lower, "vss"], RES, f"L={UNIT_L:g}", reason)


# ---------------------------------------------------------------- trimdac
def cell_text():
    cell = Cell()
    squares = f"{UNIT_L / 0.35:.0f} squares for ratio matching"

    cell.title("constant-gm core")
    cell.mos("gn", "gn", "dg", NLVT, "W=1 L=2 nf=1",
             "stage B pair device at a quarter of its current")
    cell.chain("dg", "vss", DEGENERATION, "dg",
               "offsets the moderate-inversion droop of gm R")
    for _ in range(RATIO):
        cell.mos("kd", "gn", "sk", NLVT, "W=1 L=2 nf=1",
                 f"K = {RATIO} as repeated units")
    cell.mos("gc", "gc", "gn", NLVT, "W=1 L=2 nf=1",
             "unit size, cascode gate one VGS above gn")
    cell.mos("pg", "gc", "kd", NLVT, "W=1 L=2 nf=1",
             "unit size, holds the K drains at gn against DIBL")
    cell.mos("mc", "pg", "vp", PLVT, PMIRROR,
             "1:1, LVT for headroom at 1.62 V, L=8 for VSG at 85 C")
    cell.mos("mp", "pg", "vp", PLVT, PMIRROR,
             f"matches XM{RATIO + 4}")

    cell.title(f"DAC resistor, {FIXED_UNITS} fixed units")
    cell.chain("sk", "s0", FIXED_UNITS, "f", f"unit, {squares}")

    for bit in range(BITS):
        top = f"s{bit}"
        bottom = f"s{bit + 1}" if bit + 1 < BITS else "foot"
        cell.title(f"bit {bit}, {1 << bit} unit{'s' if bit else ''}")
        cell.chain(top, bottom, 1 << bit, f"s{bit}_", f"unit, {squares}")
        cell.mos(top, f"t{bit}", bottom, NFET, SWITCH,
                 "on-resistance under 2% of a unit")

    cell.title("footer")
    cell.mos("foot", "pd_b", "vss", NFET, SWITCH,
             "as a switch, opens the DAC in power-down")

    # The kick gate is charged in power-down and is discharged by the core
    # once it conducts, so the start-up draws no static current.
    cell.title("start-up")
    cell.mos("su", "pd_b", "vdda", PFET, "W=0.42 L=0.5 nf=1",
             "minimum, charges the kick gate in power-down")
    cell.mos("pg", "su", "ka", NFET, "W=0.42 L=4 nf=1",
             "kick, L=4 limits the overshoot")
    cell.mos("ka", "pd_b", "vss", NFET, "W=0.42 L=0.5 nf=1",
             "minimum, no kick in power-down")
    cell.mos("su", "gn", "vss", NFET, "W=2 L=1 nf=1",
             "wide, ends the kick at the lowest gn")

    cell.title("power-down")
    cell.mos("vp", "pd", "vdda", PFET, "W=4 L=0.5 nf=1",
             "header, few mV drop, off above every LVT path")
    cell.mos("pg", "pd_b", "vdda", PFET, "W=0.42 L=0.5 nf=1",
             "PMOS gates to VDDA")
    cell.mos("gn", "pd", "vss", NFET, "W=0.42 L=0.5 nf=1",
             "NMOS gates to VSS")
    cell.mos("gc", "pd", "vss", NFET, "W=0.42 L=0.5 nf=1",
             "cascode gates to VSS")

    cell.title("output into the stage B diode")
    for _ in range(OUTPUT_UNITS):
        cell.mos("mo", "pg", "vp", PLVT, PMIRROR,
                 f"{OUTPUT_UNITS} units give 1.1 uA at the default code")

    # Appended so that the devices above keep their names.
    cell.title("PMOS cascodes")
    cell.mos("gc", "pc", "mc", PLVT, PCASCODE,
             "fixes XM8's Vds against VDDA")
    cell.mos("pg", "pc", "mp", PLVT, PCASCODE,
             "diode side, pg taken below it, wide for a low Vdsat")
    for _ in range(OUTPUT_UNITS):
        cell.mos("ibn_b", "pc", "mo", PLVT, PCASCODE,
                 "one per output unit, same density as the core")

    # XM9's VSG is shared by its own Vds and its cascode's, and is lowest
    # at fast and 85 C, while XM8 and its cascode have least room between
    # VDDA and gc at 1.62 V and -20 C. The bias diode's length puts the
    # mirror's Vds between the two.
    cell.title("cascode bias")
    nets = ["vp"] + [f"pc{index}" for index in range(1, BIAS_SERIES)] + ["pc"]
    for upper, lower in zip(nets, nets[1:]):
        cell.mos(lower, "pc", upper, PLVT, PBIAS,
                 f"{BIAS_SERIES} in series, L sets the mirror Vds")
    for _ in range(BIAS_SINK):
        cell.mos("pc", "gn", "vss", NLVT, NSINK,
                 "unit size on gn")
    cell.mos("pc", "pd", "vss", NFET, "W=0.42 L=0.5 nf=1",
             "cascodes on in power-down, for the start-up")

    cell.title("wiring")
    loads = [("gn", "5f"), ("gc", "2f"), ("pg", "10f"), ("sk", "5f"), ("su", "2f"),
             ("ibn_b", "10f"), ("pc", "10f"), ("mo", "5f")]
    for index, (net, value) in enumerate(loads, start=1):
        cell.lines.append(f"Cw{index} {net} vss {value}")

    head = banner("trimdac.cir", "stage B trim loop with 6-bit resistor DAC")
    head.append("* Generated by trimdac_gen.py from dac.py, do not edit by hand.")
    body = [f".subckt trimdac {' '.join(PORTS)}"] + cell.lines + [".ends"]
    return "\n".join(head + body) + "\n"


def code_text():
    head = banner("trimcode.spice", "default trim code, generated by trimdac_gen.py")
    return "\n".join(head + [f".param trim_default = {DEFAULT_CODE}"]) + "\n"


def main():
    for path, text in ((CELL_FILE, cell_text()), (CODE_FILE, code_text())):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
