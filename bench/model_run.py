#!/usr/bin/env python3
# =============================================================================
# model_run.py : model against the transistors at the corner
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "trim"))

from model_params import (NUMBER, block_parameters, card,  # noqa: E402
                          header_and_cells, ngspice)
from quadsrc_trim import CODES, DEFAULT_CODE  # noqa: E402

OSDI = ROOT / "build" / "model" / "quadsrc.osdi"
FIXTURE = ROOT / "bench" / "fixture.spice"

# ---------------------------------------------------------------- frequency count
# the osc bench's own count, so that every frequency is measured alike
OSC_DECK = (ROOT / "bench" / "osc.sp").read_text()
COUNT = OSC_DECK[OSC_DECK.index(".control"):]

# CLK stops once the kick is released (36 us after EN), because the clock
# edges took half of a frequency run's CPU time and READY is not read here.
# The count at tt was the same to five digits with and without the clock.
CLOCK_PULSES = 60

# The curve counts 8 periods from 400 us. The model is cheap, so it runs on
# to 800 us, where the count fits down to 25 kHz.
CURVE_STOP = 800e-6


# ---------------------------------------------------------------- decks
def inline(path, workdir=None):
    """The text of a project file with its project includes inlined.

    The deck runs in the run folder, so project paths are made absolute,
    and $ROOT, $PDK_ROOT and, given the run folder, $SIGNOFF_DIR are
    written out, as signoff does for a deck."""
    text = path.read_text()
    text = text.replace("$ROOT", str(ROOT))
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    if workdir is not None:
        text = text.replace("$SIGNOFF_DIR", str(workdir))

    def include(match):
        target = Path(match.group(1))
        if target.is_absolute():
            return match.group(0)
        return inline(ROOT / target, workdir)

    return re.sub(r"^\.include (\S+)$", include, text, flags=re.MULTILINE)


def fixture(model):
    """The bench fixture around the macro, or around its model."""
    text = inline(FIXTURE)
    if model:
        text = text.replace(inline(ROOT / "spice" / "quadsrc.spice"),
                            inline(ROOT / "spice" / "quadsrc_model.spice"))
        text = re.sub(r"(\+ iout_p vout_i vout_q ready fault) quadsrc$",
                      r"\1 quadsrc_model", text, flags=re.MULTILINE)
        if "quadsrc_model\n" not in text:
            sys.exit("fixture: no device under test to replace")
    return text


def vmid_resistance():
    """VMID's source resistance, the fixture's parameter rmid."""
    match = re.search(r"^\.param rmid\s*=\s*(\S+)\s*$", FIXTURE.read_text(),
                      flags=re.MULTILINE)
    if not match:
        sys.exit(f"{FIXTURE.name}: no .param rmid")
    return match.group(1)


def with_osdi(control):
    if not OSDI.exists():
        sys.exit(f"no compiled model at {OSDI}: run make model")
    return control.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)


def frequency(name, header_text, code, workdir, model_card=None):
    """Frequency counted as the osc bench counts it, at one code, from the
    transistors or, given its card, from the model."""
    body = (header_and_cells(header_text)
            + f".param code = {code}\n"
            + ".param t_en = 2u\n.param t_dis = 1\n.param t_off = 1\n.param t_hold = 30u\n"
            + f".param clk_pulses = {CLOCK_PULSES}\n"
            + (model_card or "")
            + fixture(model_card is not None) + "\n"
            + (with_osdi(COUNT) if model_card else COUNT))
    kind = "model" if model_card else "transistors"
    log = ngspice(name, f"quadsrc frequency at code {code}, {kind}", body, workdir)
    found = re.findall(rf"^freq_khz = {NUMBER}$", log, flags=re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"{name}: no frequency at code {code}, see {name}.log")
    return float(found[0]) * 1e3


# ---------------------------------------------------------------- model curve
def curve_deck(params, codes, stop=CURVE_STOP):
    """The model alone at every code in one run, each in its own fixture.

    pd and kick come from sources with real edges, released as the
    sequencer releases them, and each copy's VOUT_I is counted as the osc
    bench counts it. A copy whose count does not fit before stop prints
    no frequency."""
    lines = [".param t_pd = 4u", ".param t_kick = 36u",
             f".param rmid = {vmid_resistance()}",
             "vdda vdda 0 {vdd}",
             "vpd  pds  0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+5n} 0)",
             "vk   ks   0 pwl(0 {vdd} {t_kick} {vdd} {t_kick+5n} 0)",
             "rpd  pds  pd 1k",
             "rk   ks   kick 1k"]
    for code in codes:
        lines += ["",
                  card(params, code, f"core{code}").rstrip(),
                  f"vmid{code} ms{code} 0 {{vdd/2}}",
                  f"rmid{code} ms{code} m{code} {{rmid}}",
                  f"iref{code} 0 r{code} 1u",
                  f"n{code} vdda 0 m{code} r{code} pd kick o{code} i{code} q{code} "
                  f"ok{code} core{code}",
                  f"rel{code} o{code} e{code} 1k",
                  f"cel{code} e{code} m{code} 47n ic=0",
                  f"rsh{code} e{code} m{code} 100k",
                  f"ci{code} i{code} 0 1p",
                  f"cq{code} q{code} 0 1p"]
    # A failed measure keeps its old value, so both times are cleared
    # before each code and a code without them prints nothing.
    lines += ["", ".control", f"pre_osdi {OSDI}", "set num_threads=1",
              f"tran 20n {stop:g} 0 50n"]
    for code in codes:
        lines += [f"let vi = v(i{code}) - v(m{code})",
                  f"meas tran vi_mean avg vi from=400u to={stop:g}",
                  "let vi = vi - vi_mean",
                  "let t_first = 0", "let t_last = 0",
                  "meas tran t_first when vi=0 rise=1 td=400u",
                  "meas tran t_last when vi=0 rise=9 td=400u",
                  "if t_last > t_first",
                  "  let f = 8 / (t_last - t_first)",
                  f'  echo "model_hz {code} = $&f"',
                  "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_curve(header_text, workdir, codes=CODES, stop=CURVE_STOP):
    """Model parameters from the block benches, then the model's frequency
    at each code. Returns the curve and the parameters."""
    params = block_parameters(header_text, workdir, list(codes))
    write_parameters(params, workdir)
    log = ngspice("curve", "model frequency at every code",
                  header_text + "\n" + curve_deck(params, codes, stop), workdir)
    curve = {int(code): float(value) for code, value in re.findall(
        rf"^model_hz ([0-9]+) = {NUMBER}$", log, flags=re.MULTILINE)}
    if sorted(curve) != sorted(codes):
        missing = sorted(set(codes) - set(curve))
        sys.exit(f"curve: no model frequency at codes {missing}, see curve.log")
    return curve, params


def write_parameters(params, workdir):
    """The parameter file of this run, one card for each code measured."""
    text = "* model parameters from this run's block benches\n" + "".join(
        card(params, code, f"quadsrc_core_code{code}") for code in sorted(params["codes"]))
    (workdir / "model_parameters.spice").write_text(text)


# ---------------------------------------------------------------- bench
def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    params = block_parameters(header_text, workdir, [DEFAULT_CODE])
    write_parameters(params, workdir)
    model = frequency("model", header_text, DEFAULT_CODE, workdir,
                      card(params, DEFAULT_CODE))
    transistors = frequency("transistors", header_text, DEFAULT_CODE, workdir)

    print(f"c1_pf = {params['c1'] * 1e12:.4f}")
    print(f"c2_pf = {params['c2'] * 1e12:.4f}")
    print(f"r_kohm = {params['r'] / 1e3:.4f}")
    print(f"gmb_us = {params['codes'][DEFAULT_CODE]['gmb'] * 1e6:.4f}")
    print(f"gma_us_zero_tail = {params['gma_p0'] * 1e6:.4f}")
    print(f"kout = {params['kout']:.4f}")
    print(f"vq_section_rc_us = {params['rvq'] * params['cvq'] * 1e6:.4f}")
    print(f"vq_out_ohm = {params['rbuf_vq']:.2f}")
    print(f"vq_out_mh = {params['lbuf_vq'] * 1e3:.4f}")
    print(f"ripple_pole1_khz = {params['fpole1'] / 1e3:.3f}")
    print(f"ripple_pole2_khz = {params['fpole2'] / 1e3:.3f}")
    print(f"servo_unity_khz = {params['ksrv'] / (2 * math.pi) / 1e3:.4f}")
    print(f"servo_pole_khz = {params['fsrv'] / 1e3:.1f}")
    print(f"model_freq_khz = {model / 1e3:.4f}")
    print(f"transistor_freq_khz = {transistors / 1e3:.4f}")
    print(f"freq_err_pct = {abs(model - transistors) / transistors * 100:.4f}")


if __name__ == "__main__":
    main()
