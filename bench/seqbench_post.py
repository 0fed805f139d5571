#!/usr/bin/env python3
# =============================================================================
# seqbench_post.py : sequencer checks from seqbench.dat
# =============================================================================

import os
import re
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

from wavemeasure import WaveError, edges, read_table

PD     = "v(xdut.pd)"
KICK   = "v(xdut.kick)"
AMP_OK = "v(xdut.amp_ok)"
READY  = "v(ready)"
FAULT  = "v(fault)"
EN     = "v(en)"
CLK    = "v(clk)"
IOUT   = "i(viout)"
VDDA   = "v(vdda)"
VDDD   = "v(vddd)"

# pd, kick and amp_ok are on VDDA, the rest on VDDD
ANALOG = (PD, KICK, AMP_OK)

# ---------------------------------------------------------------- clock counts
RELEASE_CLOCKS = 3       # two-flop release synchroniser, then the bias flop
BIAS_CLOCKS    = 32
SETTLE_CLOCKS  = 66      # 64 of amp_ok high, after its two-flop synchroniser
DROP_CLOCKS    = 3
TIMEOUT_CLOCKS = 1000

# Counts from EN or amp_ok pass a synchroniser and may move by a clock or
# two. Counts between two outputs are exact, since both are flop outputs.
EN_TOLERANCE     = 1
AMP_OK_TOLERANCE = 2

# ---------------------------------------------------------------- limits
ASYNC_LIMIT   = 100e-9   # s, EN low to the outputs with no clock edge
HIGH          = 0.7      # of the supply, held over a window
LOW           = 0.3
IOUT_IDLE     = 0.5e-6   # A, no oscillation
VDDA_SETTLED  = 50e-6    # s, VDDA is up from here
VDDD_SETTLED  = 10e-6    # s after t_vddd

TIMELINE = ("t_vddd", "t_rst", "t_wake", "t_step", "t_sleep", "t_stop",
            "t_wake2", "t_run", "t_halt", "t_end")

LABEL = {PD: "pd", KICK: "kick", AMP_OK: "amp_ok", READY: "READY",
         FAULT: "FAULT", EN: "EN", CLK: "CLK", IOUT: "IOUT"}


class Unmeasured(WaveError):
    """A measure that the run does not give, which fails its check."""


# =============================================================================
# Timeline
# =============================================================================
def timeline(deck) -> dict[str, float]:
    """The deck's event times, which it gives as plain numbers."""
    text = Path(deck).read_text()
    found = dict(re.findall(r"^\.param\s+(t_\w+)\s*=\s*([-+0-9.eE]+)\s*$",
                            text, flags=re.MULTILINE))
    missing = [name for name in TIMELINE if name not in found]
    if missing:
        raise WaveError(f"{deck}: no plain .param for {' '.join(missing)}")
    times = {name: float(found[name]) for name in TIMELINE}
    order = sorted(TIMELINE, key=times.get)
    if order != list(TIMELINE):
        raise WaveError(f"{deck}: event times out of order, {' '.join(order)}")
    return times


# =============================================================================
# Waveforms
# =============================================================================
class Run:
    def __init__(self, table, times):
        self.table = table
        self.times = times
        self.time = table.time
        if self.time[-1] < times["t_end"] * (1 - 1e-6):
            raise WaveError(f"{table.source}: ends at {self.time[-1]:g} s, "
                            f"before t_end {times['t_end']:g} s")
        self.supply = {VDDA: table.column(VDDA)[-1],
                       VDDD: table.column(VDDD)[-1]}
        for name, value in self.supply.items():
            if value <= 0:
                raise WaveError(f"{table.source}: {name} ends at {value:g} V")
        self.clock, _ = edges(self.time, table.column(CLK),
                              self.supply[VDDD] / 2)
        self._edges = {}

    def level(self, name):
        return self.supply[VDDA if name in ANALOG else VDDD]

    def crossings(self, name, rising):
        """Crossings of half the supply, rising or falling."""
        if name not in self._edges:
            self._edges[name] = edges(self.time, self.table.column(name),
                                      self.level(name) / 2)
        return self._edges[name][0 if rising else 1]

    def edges_between(self, name, rising, after, before):
        """Crossings in (after, before]."""
        return [t for t in self.crossings(name, rising) if after < t <= before]

    def edge(self, name, rising, after, before):
        found = self.edges_between(name, rising, after, before)
        if not found:
            direction = "rises" if rising else "falls"
            raise Unmeasured(f"{LABEL[name]} never {direction} between "
                             f"{after * 1e6:.3f} and {before * 1e6:.3f} us")
        return found[0]

    def clocks(self, after, before):
        """CLK rising edges in (after, before]."""
        return bisect_right(self.clock, before) - bisect_right(self.clock, after)

    def span(self, name, start, end):
        """Least and largest value over start to end, ends interpolated."""
        if not start < end:
            raise Unmeasured(f"window {start * 1e6:.3f} to {end * 1e6:.3f} us "
                             f"is empty")
        time, values = self.time, self.table.column(name)
        if start < time[0] or end > time[-1]:
            raise Unmeasured(f"window {start * 1e6:.3f} to {end * 1e6:.3f} us "
                             f"is outside the run")
        low = bisect_right(time, start)
        high = bisect_left(time, end)
        window = values[low:high] + [self.value(values, start),
                                     self.value(values, end)]
        return min(window), max(window)

    def value(self, values, at):
        index = min(max(bisect_left(self.time, at), 1), len(self.time) - 1)
        t0, t1 = self.time[index - 1], self.time[index]
        if t1 == t0:
            return values[index]
        return values[index - 1] + (values[index] - values[index - 1]) \
            * (at - t0) / (t1 - t0)


# =============================================================================
# Checks
# =============================================================================
def moment(time):
    return time() if callable(time) else time


def occurs(measure):
    """A check that holds when measure finds its edge."""
    def check():
        measure()
        return None
    return check


class Checks:
    def __init__(self, run):
        self.run = run
        self.failed = []
        self.count = 0

    def check(self, what, measure):
        """measure returns None when the check holds, else what was seen."""
        self.count += 1
        try:
            seen = measure()
        except Unmeasured as error:
            seen = f"could not be measured, {error}"
        if seen is not None:
            self.failed.append(f"{what}: {seen}")

    # ------------------------------------------------------------ levels
    def held(self, name, high, start, end, what):
        """start and end are times, or functions that measure them."""
        def measure():
            least, largest = self.run.span(name, moment(start), moment(end))
            supply = self.run.level(name)
            if high and least < HIGH * supply:
                return f"{LABEL[name]} down to {least:.3f} V"
            if not high and largest > LOW * supply:
                return f"{LABEL[name]} up to {largest:.3f} V"
            return None
        state = "high" if high else "low"
        self.check(f"{LABEL[name]} {state} {what}", measure)

    def off_state(self, start, end, what):
        self.held(PD, True, start, end, what)
        self.held(KICK, True, start, end, what)
        self.held(READY, False, start, end, what)
        self.held(FAULT, False, start, end, what)

    # ------------------------------------------------------------ counts
    def counted(self, what, start, end, expected, tolerance):
        """end() is timed in clocks from start(); either may be unmeasured."""
        def measure():
            begin = start()
            count = self.run.clocks(begin, end())
            if abs(count - expected) > tolerance:
                if tolerance == 0:
                    return f"{count} clocks, expected {expected}"
                return (f"{count} clocks, expected {expected - tolerance} "
                        f"to {expected + tolerance}")
            return None
        self.check(what, measure)

    def at_once(self, name, rising, after, before, what):
        """An asynchronous response to the EN edge at after()."""
        def measure():
            begin = after()
            response = self.run.edge(name, rising, begin - 10e-9, before)
            delay = response - begin
            clocks = self.run.clocks(begin, response)
            if delay > ASYNC_LIMIT or clocks:
                return f"{delay * 1e9:.1f} ns and {clocks} clocks after EN"
            return None
        self.check(what, measure)


def failures(deck, path) -> tuple[list[str], int]:
    """Every failed check as a plain line, and the number of checks."""
    times = timeline(deck)
    run = Run(read_table(path), times)
    checks = Checks(run)
    t = times

    # Edge times that several checks share; a missing one fails each of them
    def memo(function):
        cache = []

        def call():
            if not cache:
                try:
                    cache.append((function(), None))
                except Unmeasured as error:
                    cache.append((None, error))
            value, error = cache[0]
            if error:
                raise error
            return value
        return call

    en_wake   = memo(lambda: run.edge(EN, True, t["t_wake"] - 1e-6, t["t_wake"] + 1e-6))
    en_sleep  = memo(lambda: run.edge(EN, False, t["t_sleep"] - 1e-6, t["t_sleep"] + 1e-6))
    en_wake2  = memo(lambda: run.edge(EN, True, t["t_wake2"] - 1e-6, t["t_wake2"] + 1e-6))
    en_halt   = memo(lambda: run.edge(EN, False, t["t_halt"] - 1e-6, t["t_halt"] + 1e-6))
    pd_wake   = memo(lambda: run.edge(PD, False, en_wake(), t["t_sleep"]))
    kick_wake = memo(lambda: run.edge(KICK, False, pd_wake(), t["t_sleep"]))
    pd_run    = memo(lambda: run.edge(PD, False, en_wake2(), t["t_halt"]))
    kick_run  = memo(lambda: run.edge(KICK, False, pd_run(), t["t_halt"]))
    fault_run = memo(lambda: run.edge(FAULT, True, kick_run(), t["t_halt"]))
    ready_1   = memo(lambda: run.edge(READY, True, kick_wake(), t["t_step"]))
    amp_drop  = memo(lambda: run.edge(AMP_OK, False, t["t_step"], t["t_sleep"]))
    ready_off = memo(lambda: run.edge(READY, False, amp_drop() - 10e-9, t["t_sleep"]))
    ready_2   = memo(lambda: run.edge(READY, True, ready_off(), t["t_sleep"]))

    def settle_start(after, ready):
        """amp_ok's last rise between after() and READY's rise."""
        def start():
            rises = run.edges_between(AMP_OK, True, after(), ready())
            if not rises:
                raise Unmeasured("amp_ok never rose before READY")
            return rises[-1]
        return start

    # ------------------------------------------------------------ VDDD absent
    absent = (VDDA_SETTLED, t["t_vddd"])
    checks.held(PD, True, *absent, "while VDDD is absent")
    checks.held(KICK, True, *absent, "while VDDD is absent")

    def idle():
        least, largest = run.span(IOUT, *absent)
        peak = max(-least, largest)
        if peak > IOUT_IDLE:
            return f"|IOUT| up to {peak * 1e6:.2f} uA"
        return None
    checks.check("IOUT near zero while VDDD is absent", idle)

    # ------------------------------------------------------------ power-up
    checks.off_state(t["t_vddd"] + VDDD_SETTLED, t["t_rst"],
                     "at power-up with RST_N low")
    checks.off_state(t["t_rst"] + 1e-6, t["t_wake"],
                     "after RST_N rises with EN low")

    # ------------------------------------------------------------ wake, CLK running
    checks.counted("pd release after EN rises", en_wake, pd_wake,
                   RELEASE_CLOCKS, EN_TOLERANCE)
    checks.counted("kick release after pd release", pd_wake, kick_wake,
                   BIAS_CLOCKS, 0)
    checks.held(READY, False, t["t_wake"], kick_wake, "until kick release")
    checks.counted("READY after amp_ok rises", settle_start(kick_wake, ready_1),
                   ready_1, SETTLE_CLOCKS, AMP_OK_TOLERANCE)
    checks.held(READY, True, lambda: ready_1() + 0.1e-6, t["t_step"],
                "until IREF steps")
    checks.held(PD, False, lambda: pd_wake() + 0.1e-6, t["t_sleep"],
                "until EN falls")
    checks.held(KICK, False, lambda: kick_wake() + 0.1e-6, t["t_sleep"],
                "until EN falls")
    checks.held(FAULT, False, t["t_wake"], t["t_sleep"],
                "from EN's rise to its fall")

    # ------------------------------------------------------------ amp_ok drop
    checks.check("amp_ok leaves its window after IREF steps", occurs(amp_drop))
    checks.counted("READY fall after amp_ok falls", amp_drop, ready_off,
                   DROP_CLOCKS, AMP_OK_TOLERANCE)
    checks.counted("READY after amp_ok returns", settle_start(ready_off, ready_2),
                   ready_2, SETTLE_CLOCKS, AMP_OK_TOLERANCE)
    checks.held(READY, True, lambda: ready_2() + 0.1e-6, t["t_sleep"],
                "until EN falls")

    # ------------------------------------------------------------ sleep, CLK running
    checks.at_once(PD, True, en_sleep, t["t_stop"], "pd at EN's fall, CLK running")
    checks.at_once(KICK, True, en_sleep, t["t_stop"], "kick at EN's fall, CLK running")
    checks.at_once(READY, False, en_sleep, t["t_stop"], "READY at EN's fall, CLK running")
    checks.off_state(t["t_sleep"] + 0.2e-6, t["t_wake2"], "while EN is low")

    # ------------------------------------------------------------ wake, CLK stopped
    def stopped():
        count = run.clocks(t["t_stop"], t["t_run"])
        return f"{count} clock edges while stopped" if count else None
    checks.check("CLK stopped from t_stop to t_run", stopped)
    checks.off_state(t["t_wake2"] + 0.1e-6, t["t_run"] + 0.1e-6,
                     "with EN high and CLK stopped")
    checks.counted("pd release after EN rises, CLK started late", en_wake2,
                   pd_run, RELEASE_CLOCKS, EN_TOLERANCE)
    checks.counted("kick release after pd release, CLK started late", pd_run,
                   kick_run, BIAS_CLOCKS, 0)

    # ------------------------------------------------------------ time-out, IREF absent
    checks.counted("FAULT after kick release with IREF absent", kick_run,
                   fault_run, TIMEOUT_CLOCKS, 0)
    checks.held(READY, False, t["t_wake2"], t["t_halt"], "with IREF absent")
    checks.held(PD, False, fault_run, t["t_halt"], "after FAULT")
    checks.held(KICK, False, fault_run, t["t_halt"], "after FAULT")
    checks.held(FAULT, True, lambda: fault_run() + 0.1e-6, t["t_halt"],
                "until EN falls")

    # ------------------------------------------------------------ sleep, CLK stopped at EN's fall
    checks.at_once(PD, True, en_halt, t["t_end"], "pd at EN's fall, CLK stopped")
    checks.at_once(KICK, True, en_halt, t["t_end"], "kick at EN's fall, CLK stopped")
    checks.at_once(FAULT, False, en_halt, t["t_end"], "FAULT at EN's fall, CLK stopped")
    checks.off_state(t["t_halt"] + 0.2e-6, t["t_end"], "after EN falls, CLK stopped")

    return checks.failed, checks.count


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) > 2:
        print("usage: seqbench_post.py [DECK [TABLE]]  (default "
              "bench/seqbench.sp and $SIGNOFF_DIR/seqbench.dat)", file=sys.stderr)
        return 2
    deck = Path(argv[0]) if argv else Path(__file__).parent / "seqbench.sp"
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "seqbench.dat"
    else:
        print("seqbench_post: SIGNOFF_DIR is not set and no table was given",
              file=sys.stderr)
        return 1
    try:
        failed, count = failures(deck, path)
    except WaveError as error:
        print(f"seqbench_post: {error}", file=sys.stderr)
        return 1
    for line in failed:
        print(f"failed: {line}")
    print(f"{count} checks, {len(failed)} failed")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
