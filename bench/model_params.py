#!/usr/bin/env python3
# =============================================================================
# model_params.py : model parameters from block benches at the corner
# =============================================================================

import cmath
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))

from quadsrc_trim import CODE_MAX, DEFAULT_CODE  # noqa: E402

NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
OMEGA  = 2 * math.pi * 100e3          # admittances are read at the tone
FILTER_FREQ = 1e3                      # Hz, VQ's filter, near its first pole

# the loop's currents at which stage A is measured, and the one for its
# output admittance and large-signal shape
A1_STEP    = 0.2e-6                    # stage A's tail table, 0 to 1.6 uA
A1_TAILS   = tuple(A1_STEP * index for index in range(9))
A1_NOMINAL = 3                         # index into A1_TAILS
STEPS      = (30e-3, 60e-3)            # DC input steps, both signs
SENSE_PEAK = 10e-6 / 32                # sense leg at 10 uA peak out
VC_TOP     = 1.6                       # V-to-I sweep, below the lowest supply
VC_STEP    = 0.05
KWIN       = 10.0                      # window reference over the integrator's, by design
RAMP_START     = 100e-6               # s, ramps of the V-to-I and window deck
RAMP_STEP_TIME = 50e-6                # s per VC_STEP of the integrator node
RAMP_MAX_STEP  = 2e-6
WINDOW_TOP     = 350e-9               # A, sense current at the ramp's end
WINDOW_RATE    = 0.07e-9 / 1e-6       # A/s, slow against kl and kh's 20 us
RIPPLE_WINDOW = (40e-6, 120e-6)        # eight periods of the tone, after the ripple pole settles
SERVO_START   = 5e-6                   # s, kick released on the servo's instance
DRY        = 0.1                       # least A1 tail, over its level with no sink, that reads true
BITS       = CODE_MAX.bit_length()


# ---------------------------------------------------------------- ngspice
def ngspice(name, title, body, workdir):
    """Runs one deck in workdir and returns its log; exits on an error."""
    deck = workdir / f"{name}.sp"
    deck.write_text(f"{name} : {title}\n{body}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                         capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = run.stdout + run.stderr
    (workdir / f"{name}.log").write_text(f"{log}\n* ngspice CPU time {cpu:.1f} s\n")
    if run.returncode != 0:
        sys.exit(f"{name}: ngspice exit {run.returncode}, see {name}.log")
    return log


def figures(log, name):
    """Every 'key = value' line that the deck echoed, as floats."""
    found = {}
    for key, value in re.findall(rf"^([a-z0-9_]+) = {NUMBER}$", log,
                                 flags=re.MULTILINE):
        found[key] = float(value)
    return found


def need(found, keys, name):
    missing = [key for key in keys if key not in found]
    if missing:
        sys.exit(f"{name}: no value for {', '.join(missing[:4])}, see {name}.log")
    return [found[key] for key in keys]


def bit_nodes(code):
    return " ".join("vdda" if code >> bit & 1 else "0" for bit in range(BITS))


def supply(header_text):
    """VDDA of the header, as signoff writes it."""
    match = re.search(r"^\.param vdd\s*=\s*" + NUMBER + r"\s*$", header_text,
                      flags=re.MULTILINE)
    if not match:
        sys.exit("no .param vdd in the header")
    return float(match.group(1))


def header_and_cells(header_text):
    return f"{header_text}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


# ---------------------------------------------------------------- blocks deck
def blocks_deck():
    """Core, stages A, B and C, output mirror, buffer and quiet reference,
    each on its own.

    Every stage runs from the kit's bias or trim loop, inputs and outputs
    at VMID. Admittances are read at 100 kHz and large-signal shapes from
    DC steps of the input. Stage A's tail changes by alter between runs,
    which leaves the kit's models alone. Stage B at each code has a deck of
    its own. VQ's filter is read at FILTER_FREQ, from VMID's admittance
    and VQ, and its output impedance at 100 kHz with VMID held."""
    low, high = STEPS
    lines = ["* ---------------------------------------------------------------- supplies",
             "vdda  vdda   0  {vdd}",
             "vm    vm     0  {vdd/2}",
             "vpd   pd     0  0",
             "vpdb  pd_b   0  {vdd}",
             "vkick kick   0  0",
             "",
             "* ---------------------------------------------------------------- core",
             "xcz  cz1 cx1 vm kick 0 core",
             "vcz  cz1 vm dc 0 ac 1",
             "vcx1 cx1 vm 0",
             "xcx  cz2 cx2 vm kick 0 core",
             "vcz2 cz2 vm 0",
             "vcx  cx2 vm dc 0 ac 1",
             "* the kick capacitor, from kick into x held at VMID",
             "xck  cz3 cx3 vm kk3 0 core",
             "vcz3 cz3 vm 0",
             "vcx3 cx3 vm 0",
             "vkk3 kk3 0 dc 0 ac 1",
             "",
             "* ---------------------------------------------------------------- bias",
             "* equal outputs of one bias: A0 of the three stage A instances, stage C,",
             "* the mirror, the buffer and the first quiet reference",
             "iref 0 ref 1u",
             "xbias ref a0g cbias obias a0z fbias a0x qfbias pd pd_b vdda 0 bias",
             "",
             "* ---------------------------------------------------------------- stage A",
             "* gm and input admittance, then the output admittance at z+ and at z-",
             f"ia1g vdda a1g {A1_TAILS[A1_NOMINAL]:g}",
             "xag  vm nag zpg zmg a0g a1g vdda 0 gm_a",
             "vnag nag vm dc 0 ac 1",
             "vzpg zpg vm 0",
             "vzmg zmg vm 0",
             f"ia1z vdda a1z {A1_TAILS[A1_NOMINAL]:g}",
             "xaz  vm vm zpz zmz a0z a1z vdda 0 gm_a",
             "vzpz zpz vm dc 0 ac 1",
             "vzmz zmz vm 0",
             f"ia1x vdda a1x {A1_TAILS[A1_NOMINAL]:g}",
             "xax  vm vm zpx zmx a0x a1x vdda 0 gm_a",
             "vzpx zpx vm 0",
             "vzmx zmx vm dc 0 ac 1",
             "",
             "* ---------------------------------------------------------------- stage B",
             "* output admittance at x and input admittance at z"]
    for name, z, x in (("o", "0", "dc 0 ac 1"), ("i", "dc 0 ac 1", "0")):
        lines += [f"xdac{name} tb{name} {bit_nodes(DEFAULT_CODE)} pd pd_b vdda 0 trimdac",
                  f"xb{name} zb{name} vm xb{name} wb{name} tb{name} vdda 0 gm_b",
                  f"vzb{name} zb{name} vm {z}",
                  f"vxb{name} xb{name} vm {x}",
                  f"vwb{name} wb{name} vm 0"]

    lines += ["", "* ---------------------------------------------------------------- stage C, mirror, buffer",
              "xc   vm wc wc omn omp cbias vdda 0 gm_c",
              "vwc  wc vm dc 0 ac 1",
              "xm   omn omp iom ism obias pd pd_b vdda 0 outmirror",
              "viom iom vm 0",
              "vism ism vm 0",
              "xf   fin fout fout fbias vdda 0 buffer",
              "vfin fin vm dc 0 ac 1"]

    lines += ["", "* ---------------------------------------------------------------- quiet reference",
              "* the filter from VMID to VQ, then VQ's output impedance with VMID held",
              "xqf  qin qf kick pd_b qfbias vdda 0 vref",
              "vqin qin 0 dc {vdd/2} ac 1",
              "irq  0 rq 1u",
              "xbq  rq qn1 qn2 qn3 qn4 qn5 qn6 qobias pd pd_b vdda 0 bias",
              "xqo  vm qo kick pd_b qobias vdda 0 vref",
              "iqo  0 qo dc 0 ac 1"]

    probes = {"c1": "imag(i(vcz))", "c2": "imag(i(vcx))", "ckick": "imag(i(vcx3))",
              "gc1": "real(i(vcz))", "gc2": "real(i(vcx))",
              "aoz_g": "real(i(vzpz))", "aoz_c": "imag(i(vzpz))",
              "aox_g": "real(i(vzmx))", "aox_c": "imag(i(vzmx))",
              "ain_c": "imag(i(vnag))",
              "bo_g": "real(i(vxbo))", "bo_c": "imag(i(vxbo))",
              "bi_c": "imag(i(vzbi))",
              "c_w": "real(i(vwc))", "c_out": "real(i(viom))",
              "c_sense": "real(i(vism))",
              "f_c": "imag(i(vfin))",
              "q_zr": "real(v(qo))", "q_zi": "imag(v(qo))"}

    lines += ["", ".control", "set num_threads=1", "option itl2=400",
              "ac lin 1 100k 100k"]
    for key, expression in probes.items():
        lines += [f"let p_{key} = {expression}", f'echo "{key} = $&p_{key}"']

    filter_probes = {"q_hr": "real(v(qf))", "q_hi": "imag(v(qf))",
                     "q_yr": "real(-i(vqin))", "q_yi": "imag(-i(vqin))"}
    lines += [f"ac lin 1 {FILTER_FREQ:g} {FILTER_FREQ:g}"]
    for key, expression in filter_probes.items():
        lines += [f"let p_{key} = {expression}", f'echo "{key} = $&p_{key}"']

    # stage A against its tail, then its large-signal steps at the nominal tail
    for index, tail in enumerate(A1_TAILS):
        lines += [f"alter ia1g dc = {tail:g}",
                  "ac lin 1 100k 100k",
                  f"let a_zp = real(i(vzpg))", f'echo "a_zp{index} = $&a_zp"',
                  f"let a_zm = real(i(vzmg))", f'echo "a_zm{index} = $&a_zm"']
    lines += [f"alter ia1g dc = {A1_TAILS[A1_NOMINAL]:g}",
              f"dc vnag {-high:g} {high:g} {high - low:g}",
              "let s_a = i(vzpg)", 'echo "a_steps = $&s_a"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def codes_deck(codes, vdd):
    """Trim loop and stage B alone, the code set by alter between runs.

    Stage B senses z against VMID, and its outputs x and w are held at
    VMID. The bits come from VDDA or VSS as the level shifters give them."""
    low, high = STEPS
    lines = ["vdda  vdda   0  {vdd}",
             "vm    vm     0  {vdd/2}",
             "vpd   pd     0  0",
             "vpdb  pd_b   0  {vdd}",
             f"xdac  ib {' '.join(f'b{bit}' for bit in range(BITS))} pd pd_b vdda 0 trimdac",
             "xb    z vm x w ib vdda 0 gm_b",
             "vz    z vm dc 0 ac 1",
             "vx    x vm 0",
             "vw    w vm 0"]
    lines += [f"vb{bit}   b{bit} 0 0" for bit in range(BITS)]
    lines += ["", ".control", "set num_threads=1", "option itl2=400"]
    for code in codes:
        for bit in range(BITS):
            lines += [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0:g}"]
        lines += ["ac lin 1 100k 100k",
                  "let b_x = real(i(vx))", f'echo "b_x{code} = $&b_x"',
                  "let b_w = real(i(vw))", f'echo "b_w{code} = $&b_w"',
                  f"dc vz {-high:g} {high:g} {high - low:g}",
                  "let s_b = i(vx)", f'echo "b_steps{code} = $&s_b"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- loop decks
# Under the HSPICE compatibility that the sign-off sets, ngspice solves every
# point of a DC sweep from scratch, which took 4 minutes for the window and
# lost its hysteresis. The V-to-I and the window are therefore read on slow
# transient ramps, and the DC sweeps are kept to stage A and B's five points.
def loop_instance(name, kick, kick_b, sense):
    """The amplitude loop with its own bias and stage A's A1 slice as load,
    the A1 tail read by vma{name}."""
    return ["",
            f"ir{name} 0 r{name} 1u",
            f"xb{name} r{name} a0{name} m{name}2 m{name}3 ag{name} m{name}5 m{name}6 "
            f"m{name}7 pd pd_b vdda 0 bias",
            f"xl{name} vm vm lz{name} lx{name} a0{name} a1{name} vdda 0 gm_a",
            f"vlz{name} lz{name} vm 0",
            f"vlx{name} lx{name} vm 0",
            f"vma{name} s1{name} a1{name} 0",
            f"xg{name} is{name} r{name} vm ag{name} s1{name} ok{name} {kick} {kick_b} "
            f"w{name} vdda 0 agc",
            sense,
            f"vw{name} w{name} vm 0"]


LOOP_SUPPLIES = ["vdda  vdda   0  {vdd}",
                 "vm    vm     0  {vdd/2}",
                 "vpd   pd     0  0",
                 "vpdb  pd_b   0  {vdd}",
                 "vk0   k0     0  0",
                 "vkb0  kb0    0  {vdd}",
                 "vk1   k1     0  {vdd}",
                 "vkb1  kb1    0  0"]


def loop_deck():
    """Amplitude loop with its integrator node held at the preset.

    Instance p is kicked and gives the preset, the integrator's level at
    which the kick starts the loop. Instance s, held there, gives the
    reference, the integrator's capacitance, and in a transient of a
    100 kHz sense current of 10 uA / 32 peak the rectifier's mean and its
    ripple at 200 kHz in the A1 tail. Instance d takes the same sense
    current once its kick is released and gives the DC servo's current
    into w at the tone."""
    sine = f"sin(0 {SENSE_PEAK:g} 100k)"
    lines = list(LOOP_SUPPLIES)
    lines += loop_instance("s", "k0", "kb0", f"iss 0 iss dc 0 {sine}")
    lines += ["ehs  hs 0 xgp.c 0 1",
              "vchs xgs.c hs dc 0 ac 1"]
    lines += loop_instance("p", "k1", "kb1", "isp 0 isp dc 0")

    # The servo's node runs to a rail unless the kick first sets it at VQ.
    held, free = SERVO_START, SERVO_START + 10e-9
    lines += loop_instance("d", "kd", "kbd", f"isd 0 isd dc 0 {sine}")
    lines += ["ehd  hd 0 xgp.c 0 1",
              "vchd xgd.c hd 0",
              f"vkd  kd  0 pwl(0 {{vdd}} {held:g} {{vdd}} {free:g} 0)",
              f"vkbd kbd 0 pwl(0 0 {held:g} 0 {free:g} {{vdd}})"]

    start, stop = RIPPLE_WINDOW
    lines += ["", ".control", "set num_threads=1",
              "op",
              "let ref = i(vchs)", 'echo "ref = $&ref"',
              "let a1_mid = i(vmas)", 'echo "a1_mid = $&a1_mid"',
              "let vpre = v(xgp.c)", 'echo "vpre = $&vpre"',
              "ac lin 1 1k 1k",
              "let cint_y = imag(i(vchs))", 'echo "cint_y = $&cint_y"',
              "tran 50n 120u 0 50n",
              f"meas tran sine_c avg i(vchs) from={start:g} to={stop:g}",
              f"meas tran sine_a avg i(vmas) from={start:g} to={stop:g}",
              f"meas tran sine_low min i(vmas) from={start:g} to={stop:g}",
              "let ripple_c = i(vmas) * cos(2 * pi * 200e3 * time)",
              "let ripple_s = i(vmas) * sin(2 * pi * 200e3 * time)",
              f"meas tran ripple_ci integ ripple_c from={start:g} to={stop:g}",
              f"meas tran ripple_si integ ripple_s from={start:g} to={stop:g}",
              'echo "sine_c = $&sine_c"', 'echo "sine_a = $&sine_a"',
              'echo "sine_low = $&sine_low"',
              'echo "ripple_ci = $&ripple_ci"', 'echo "ripple_si = $&ripple_si"',
              "let servo_c = i(vwd) * cos(2 * pi * 100e3 * time)",
              "let servo_s = i(vwd) * sin(2 * pi * 100e3 * time)",
              f"meas tran servo_ci integ servo_c from={start:g} to={stop:g}",
              f"meas tran servo_si integ servo_s from={start:g} to={stop:g}",
              'echo "servo_ci = $&servo_ci"', 'echo "servo_si = $&servo_si"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(vdd, hold):
    """The V-to-I and the window on slow ramps.

    Instance v has its integrator node ramped from 0 V, so its A1 tail is
    the V-to-I plus the boost. Instances w0 and w1 hold amp_ok low and high
    and their integrator node at hold, and take a DC sense current ramped
    from 0 (1 uA per volt of vsw), so kl falls at the window's low edge and
    kh at its high edge."""
    start, rate = RAMP_START, VC_STEP / RAMP_STEP_TIME
    vi_end = start + VC_TOP / rate
    sense_end = start + WINDOW_TOP / WINDOW_RATE
    lines = list(LOOP_SUPPLIES)
    lines += loop_instance("v", "k0", "kb0", "isv 0 isv dc 0")
    lines += [f"vchv xgv.c 0 pwl(0 0 {start:g} 0 {vi_end:g} {VC_TOP:g})",
              f"vsw sw 0 pwl(0 0 {start:g} 0 {sense_end:g} {WINDOW_TOP * 1e6:g})"]
    for name, level in (("w0", "0"), ("w1", "{vdd}")):
        lines += loop_instance(name, "k0", "kb0", f"gs{name} 0 is{name} sw 0 1e-6")
        lines += [f"vok{name} ok{name} 0 {level}",
                  f"vch{name} xg{name}.c 0 {hold:g}"]

    steps = round(VC_TOP / VC_STEP)
    lines += ["", ".control", "set num_threads=1",
              f"tran 1u {max(vi_end, sense_end):g} 0 {RAMP_MAX_STEP:g}"]
    for index in range(steps + 1):
        lines += [f"meas tran vi{index} find i(vmav) at={start + index * RAMP_STEP_TIME:g}",
                  f'echo "vi{index} = $&vi{index}"']
    for name in ("w0", "w1"):
        suffix = name[1]
        lines += [f"meas tran zero{suffix} find i(vma{name}) at={start / 2:g}",
                  f'echo "zero{suffix} = $&zero{suffix}"']
        for edge, node in (("low", "kl"), ("high", "kh")):
            key = f"{edge}{suffix}"
            lines += [f"meas tran {key} find i(vma{name}) when v(xg{name}.{node})={vdd / 2:g} "
                      "fall=1",
                      f'echo "{key} = $&{key}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- fits
def large_signal_range(gm, low, high):
    """Linear range vl of i = gm vl tanh(v/vl) from the odd currents at
    the two steps, through the cubic term of their odd fit."""
    step_low, step_high = STEPS
    rest_low = low - gm * step_low
    rest_high = high - gm * step_high
    det = step_low ** 3 * step_high ** 5 - step_high ** 3 * step_low ** 5
    g3 = (rest_low * step_high ** 5 - rest_high * step_low ** 5) / det
    # a pair that does not compress is linear to well past its swing
    if g3 >= 0:
        return 1.0
    return math.sqrt(-gm / (3 * g3))


def window(tails, ref, centre):
    """The window's edges and hysteresis from its two comparators, with
    amp_ok held low (low0, high0) and held high (low1, high1): the A1 tail
    where kl falls (low edge) and where kh falls (high edge), against the
    tail with no sense current (zero0, zero1). The difference is the
    rectified current that the proportional path takes, which the
    comparators take too, so the rectifier's dead band does not enter.
    centre is where the integrator settles, in the window's units, which
    the window must hold."""
    edges = {}
    for key in ("low0", "high0", "low1", "high1"):
        if tails.get(key) is None or tails.get("zero" + key[-1]) is None:
            raise ValueError(f"no window edge {key}")
        if tails[key] < DRY * tails["zero" + key[-1]]:
            raise ValueError(f"the A1 tail runs dry at window edge {key}")
        edges[key] = (tails["zero" + key[-1]] - tails[key]) / (KWIN * ref)
    low0, high0, low1, high1 = (edges[key] for key in ("low0", "high0", "low1", "high1"))
    if not 0 < low1 <= low0 < centre < high0 <= high1:
        raise ValueError(f"window edges {low1:.3f} {low0:.3f} {high0:.3f} {high1:.3f}"
                         f" around the loop's settled level {centre:.3f} out of order")
    return {"kwin": KWIN, "win_low": low0, "win_high": high0,
            "win_hyst": ((low0 - low1) + (high1 - high0)) / 2}


def ripple_poles(gain, lag, frequency):
    """Two real poles that give a low-pass the gain and phase lag (rad) at
    frequency. With lags t1 and t2 of the two poles, cos t1 cos t2 is the
    gain and t1 + t2 the lag, so cos(t1 - t2) = 2 gain - cos(lag). A gain
    above what two equal poles give at that lag takes the equal poles."""
    if not 0 < gain < 1 or not 0 < lag < math.pi:
        raise ValueError(f"ripple gain {gain:g} and lag {math.degrees(lag):g} deg "
                         "are no two-pole low-pass")
    spread = math.acos(min(2 * gain - math.cos(lag), 1.0))
    first = (lag + spread) / 2
    second = lag - first
    if second <= 0:
        raise ValueError(f"ripple gain {gain:g} needs a pole above {frequency:g} Hz"
                         " with a lead")
    return frequency / math.tan(first), frequency / math.tan(second)


def servo(transfer, poles, frequency):
    """Gain ksrv (1/s) and own pole (Hz) of the DC servo from its transfer
    at frequency, the current into w over the sense current, complex.

    The model integrates the sense current through the two ripple poles,
    since the servo reads the same two rectifier diodes, then through a
    pole of its own: ksrv / (j w (1 + j f / pole)). What the ripple poles
    and the integrator leave of the transfer's lag goes to that pole, and
    a lead is refused."""
    rest = transfer * 2j * math.pi * frequency
    for pole in poles:
        rest *= 1 + 1j * frequency / pole
    sign = math.copysign(1, rest.real)
    lag = -cmath.phase(sign * rest)
    if not 0 < lag < math.pi / 2:
        raise ValueError(f"servo transfer {transfer:.4g} leaves a phase of "
                         f"{math.degrees(-lag):.1f} deg to its own pole")
    return sign * abs(rest) / math.cos(lag), frequency / math.tan(lag)


def ladder(transfer, admittance, frequency):
    """Resistance and capacitance of each of three equal RC sections, from
    the transfer to the last section and the admittance into the first,
    both complex at frequency.

    With t = s R C, the transfer is 1 / (1 + 6 t + 5 t^2 + t^3) and the
    admittance s C (3 + 4 t + t^2) times the transfer. The imaginary part
    of the inverse transfer, 6 u - u^3 with u = w R C, gives u, and the
    admittance then gives C. A buffer gain of 0.999 after the last section
    moves C by 0.1% and R by far less."""
    omega = 2 * math.pi * frequency
    lag = (1 / transfer).imag
    if not 0 < lag < 5:
        raise ValueError(f"inverse transfer {1 / transfer:.4g} is no RC ladder "
                         f"below its peak phase at {frequency:g} Hz")
    u = lag / 6
    for _ in range(60):
        u = (lag + u ** 3) / 6
    t = 1j * u
    capacitance = (admittance / (1j * omega * (3 + 4 * t + t * t) * transfer)).real
    if capacitance <= 0:
        raise ValueError(f"admittance {admittance:.4g} S holds no capacitance")
    return u / (omega * capacitance), capacitance


def odd_parts(values, sign=1):
    """Odd parts at the two steps, sweep points -60, -30, 0, 30, 60 mV.

    sign is the sign of the stage's gm at that output, so a sweep read in
    the wrong order or with the wrong sign is refused."""
    if len(values) != 5:
        raise ValueError("five sweep points expected")
    rising = [sign * (later - earlier) for earlier, later in zip(values, values[1:])]
    if min(rising) <= 0:
        raise ValueError("the sweep's current does not follow its input")
    return (sign * (values[3] - values[1]) / 2,
            sign * (values[4] - values[0]) / 2)


def vector(log, key):
    match = re.search(rf'^"?{key} = ([^"\n]*)"?$', log, flags=re.MULTILINE)
    if not match:
        return None
    return [float(value) for value in match.group(1).split()]


def block_parameters(header_text, workdir, codes):
    """Runs the blocks, loop and codes decks and returns the model's
    parameters, with stage B's gm and range at each code under 'codes'."""
    name = "blocks"
    log = ngspice(name, "core, stages, mirror and buffer alone",
                  header_and_cells(header_text) + blocks_deck(), workdir)
    found = figures(log, name)
    keys = ["c1", "c2", "ckick", "gc1", "gc2", "aoz_g", "aoz_c", "aox_g", "aox_c",
            "ain_c", "bo_g", "bo_c", "bi_c", "c_w", "c_out", "c_sense", "f_c",
            "q_zr", "q_zi", "q_hr", "q_hi", "q_yr", "q_yi"]
    values = dict(zip(keys, need(found, keys, name)))
    a_zp = need(found, [f"a_zp{i}" for i in range(len(A1_TAILS))], name)
    a_zm = need(found, [f"a_zm{i}" for i in range(len(A1_TAILS))], name)
    a_steps = vector(log, "a_steps")
    if a_steps is None or len(a_steps) != 5:
        sys.exit(f"{name}: no stage A steps, see {name}.log")

    loop = ngspice("loop", "amplitude loop alone",
                   header_and_cells(header_text) + loop_deck(), workdir)
    loop_found = figures(loop, "loop")
    (ref, a1_mid, vpre, cint_y, sine_c, sine_a, sine_low, ripple_ci, ripple_si,
     servo_ci, servo_si) = need(
        loop_found, ["ref", "a1_mid", "vpre", "cint_y", "sine_c", "sine_a", "sine_low",
                     "ripple_ci", "ripple_si", "servo_ci", "servo_si"], "loop")
    if sine_low < DRY * sine_a:
        sys.exit(f"loop: the A1 tail runs dry under the proportional sink "
                 f"({sine_low * 1e9:.1f} nA at least, {sine_a * 1e9:.1f} nA mean), "
                 "see loop.log")
    ramp = ngspice("ramp", "V-to-I and window of the amplitude loop on slow ramps",
                   header_and_cells(header_text) + ramp_deck(supply(header_text), vpre),
                   workdir)
    ramp_found = figures(ramp, "ramp")
    sweep = need(ramp_found, [f"vi{index}" for index in range(round(VC_TOP / VC_STEP) + 1)],
                 "ramp")
    tails = {key: ramp_found.get(key) for key in ("zero0", "zero1", "low0", "high0",
                                                  "low1", "high1")}

    params = {}

    # Passives with every stage's loading at z and x. The model draws the
    # kick capacitor itself, so C2 leaves it out. The DC servo's output
    # conductance at w, a few nS against stage C's closing gm, is left out;
    # its transfer from the sense current is read in the loop deck.
    params["ckick"] = abs(values["ckick"]) / OMEGA
    params["c1"] = (abs(values["c1"]) + abs(values["aoz_c"]) + abs(values["bi_c"])
                    + abs(values["f_c"])) / OMEGA
    params["c2"] = (abs(values["c2"]) + abs(values["aox_c"]) + abs(values["ain_c"])
                    + abs(values["bo_c"]) + abs(values["f_c"])) / OMEGA - params["ckick"]
    params["r"] = 1 / abs(values["gc2"])
    params["gz"] = abs(values["gc1"]) + abs(values["aoz_g"])
    params["gx"] = abs(values["aox_g"]) + abs(values["bo_g"])

    # stage A against the loop's current, as a table at each output
    for index, (zp, zm) in enumerate(zip(a_zp, a_zm)):
        params[f"gma_p{index}"] = abs(zp)
        params[f"gma_m{index}"] = abs(zm)
    gm_zp = [abs(value) for value in a_zp]
    if any(later <= earlier for earlier, later in zip(gm_zp, gm_zp[1:])):
        sys.exit(f"{name}: stage A's gm does not rise with its tail, see {name}.log")
    try:
        low, high = odd_parts(a_steps, math.copysign(1, a_zp[A1_NOMINAL]))
    except ValueError as error:
        sys.exit(f"{name}: stage A steps: {error}, see {name}.log")
    params["vla"] = large_signal_range(gm_zp[A1_NOMINAL], low, high)

    # VQ's filter sections, and the buffer's output impedance at the tone
    try:
        params["rvq"], params["cvq"] = ladder(complex(values["q_hr"], values["q_hi"]),
                                              complex(values["q_yr"], values["q_yi"]),
                                              FILTER_FREQ)
    except ValueError as error:
        sys.exit(f"{name}: VQ's filter: {error}, see {name}.log")
    if values["q_zr"] <= 0 or values["q_zi"] < 0:
        sys.exit(f"{name}: VQ's output impedance is no resistance and inductance, "
                 f"see {name}.log")
    params["rbuf_vq"] = values["q_zr"]
    params["lbuf_vq"] = values["q_zi"] / OMEGA

    # stage C and the mirror, per ampere into w
    params["kout"] = abs(values["c_out"]) / abs(values["c_w"])
    params["ksense"] = abs(values["c_sense"]) / abs(values["c_w"])

    # amplitude loop
    if ref <= 0:
        sys.exit("loop: the integrator's reference does not source current")
    params["kref"] = ref / 1e-6
    mean_abs = SENSE_PEAK * 2 / math.pi
    rect_a = (a1_mid - sine_a) / mean_abs
    rect_c = (ref - sine_c) / mean_abs
    if rect_a <= 0 or rect_c <= 0:
        sys.exit("loop: the rectifier does not respond to the sense current")
    params["krect"] = rect_a
    params["kprop"] = 1.0
    params["kint"] = rect_c / rect_a
    params["cint"] = abs(cint_y) / (2 * math.pi * 1e3)

    # The A1 tail's ripple at 200 kHz against the full-wave sine's second
    # harmonic, -4 / (3 pi) of its peak times cos(2 w t), which the
    # proportional path subtracts, gives the ripple poles. Its gain and
    # phase both move the frequency through gmA's ripple.
    span = RIPPLE_WINDOW[1] - RIPPLE_WINDOW[0]
    ripple = 2 / span * math.hypot(ripple_ci, ripple_si)
    lag = -math.atan2(-ripple_si, ripple_ci)
    try:
        params["fpole1"], params["fpole2"] = ripple_poles(
            ripple / (rect_a * 4 / (3 * math.pi) * SENSE_PEAK), lag, 200e3)
    except ValueError as error:
        sys.exit(f"loop: no ripple poles: {error}, see loop.log")

    # V-to-I: boost at 0 V, clamp at the top, square law between
    volts = [VC_STEP * step for step in range(len(sweep))]
    boost = sweep[0]
    clamp = max(sweep) - boost
    points = [(volt, current - boost) for volt, current in zip(volts, sweep)
              if 0.1 * clamp < current - boost < 0.6 * clamp]
    if len(points) < 2 or clamp <= 0:
        sys.exit("ramp: the V-to-I has no square-law range, see ramp.log")
    (v1, i1), (v2, i2) = points[0], points[-1]
    root1, root2 = math.sqrt(i1), math.sqrt(i2)
    kvi = ((root2 - root1) / (v2 - v1)) ** 2
    params["kvi"] = kvi
    params["vvi"] = v1 - root1 / math.sqrt(kvi)
    params["iclamp"] = clamp
    params["iboost"] = boost
    params["kpre"] = kvi * max(vpre - params["vvi"], 0) ** 2 / 1e-6

    # Window thresholds in rectified current over kwin kref IREF. The DC
    # rectifier's gain is the A1 tail's slope below the window.
    try:
        params.update(window(tails, ref, 1 / (params["kint"] * KWIN)))
    except ValueError as error:
        sys.exit(f"ramp: no window: {error}, see ramp.log")

    name = "codes"
    log = ngspice(name, "trim loop and stage B at each code",
                  header_and_cells(header_text) + codes_deck(codes, supply(header_text)),
                  workdir)
    found = figures(log, name)
    b_x = need(found, [f"b_x{code}" for code in codes], name)
    b_w = need(found, [f"b_w{code}" for code in codes], name)
    per_code = {}
    for code, x, w in zip(codes, b_x, b_w):
        steps = vector(log, f"b_steps{code}")
        if steps is None or len(steps) != 5:
            sys.exit(f"{name}: no stage B steps at code {code}, see {name}.log")
        try:
            low, high = odd_parts(steps, math.copysign(1, x))
        except ValueError as error:
            sys.exit(f"{name}: stage B steps at code {code}: {error}, see {name}.log")
        per_code[code] = {"gmb": abs(x), "vlb": large_signal_range(abs(x), low, high),
                          "kw": abs(w) / abs(x)}
    params["codes"] = per_code

    # The DC servo's current into w at the tone, over the sense current.
    # The model's sense current follows B's current into x with a plus,
    # and the circuit's with the sign of -c_sense b_w / (c_w b_x). A current
    # into w moves the circuit's sense current with the sign of
    # -c_sense / c_w, and the model takes the servo off iw, so the servo
    # carries the sign of c_sense / c_w.
    signs = {math.copysign(1, -values["c_sense"] * w / (values["c_w"] * x))
             for x, w in zip(b_x, b_w)}
    if len(signs) != 1:
        sys.exit(f"{name}: the sense current changes sign with the code, see {name}.log")
    transfer = (math.copysign(1, values["c_sense"] / values["c_w"])
                * complex(servo_si, servo_ci) * 2 / span / SENSE_PEAK)
    try:
        params["ksrv"], params["fsrv"] = servo(transfer, (params["fpole1"],
                                                          params["fpole2"]), 100e3)
    except ValueError as error:
        sys.exit(f"loop: no DC servo: {error}, see loop.log")
    return params


def card(params, code, name="quadsrc_core_model"):
    """The .model card of the model at one code."""
    values = {key: value for key, value in params.items() if key != "codes"}
    values.update(params["codes"][code])
    body = "\n".join(f"+ {key:<9}= {value:.6g}" for key, value in sorted(values.items()))
    return f".model {name} quadsrc_core\n{body}\n"
