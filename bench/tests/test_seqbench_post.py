# =============================================================================
# test_seqbench_post.py : sequencer checks on known digital waveforms
# =============================================================================

import os
import subprocess
import sys
from bisect import bisect_right

import pytest

import seqbench_post
from synthetic import write_table
from wavemeasure import WaveError

SUPPLY  = 1.8
EDGE    = 2e-9           # s, rise and fall of every synthetic edge
DELAY   = 3e-9           # s, clock or EN edge to an output
PERIOD  = 1e-6
AMP_UP  = 300.3e-6       # s, amp_ok first enters its window
AMP_OUT = 1e-6           # s after t_step, amp_ok leaves it
AMP_IN  = 900.3e-6       # s, amp_ok back in its window

NAMES = ["time", "v(vdda)", "v(vddd)", "v(clk)", "v(en)", "v(xdut.pd)",
         "v(xdut.kick)", "v(xdut.amp_ok)", "v(ready)", "v(fault)", "i(viout)"]


@pytest.fixture
def deck(root):
    return root / "bench" / "seqbench.sp"


@pytest.fixture
def times(deck):
    return seqbench_post.timeline(deck)


# =============================================================================
# Synthetic run
# =============================================================================
class Wave:
    """A level that steps at given times, with straight edges of EDGE."""

    def __init__(self, start):
        self.steps = [(0.0, start)]

    def to(self, time, level):
        self.steps.append((time, level))
        return self

    def corners(self):
        return [t for time, _ in self.steps[1:] for t in (time, time + EDGE)]

    def at(self, time):
        level = self.steps[0][1]
        for start, target in self.steps[1:]:
            if time <= start:
                break
            if time < start + EDGE:
                return level + (target - level) * (time - start) / EDGE
            level = target
        return level


def clock_edges(times):
    """Rising edges at 0.5 us past each microsecond while the gate is open."""
    edges = []
    for index in range(int(times["t_end"] / PERIOD)):
        edge = (index + 0.5) * PERIOD
        stopped = (times["t_stop"] < edge < times["t_run"]
                   or edge > times["t_halt"])
        if edge > times["t_vddd"] and not stopped:
            edges.append(edge)
    return edges


def run_columns(times, change=None):
    """Columns of a run that meets every check, unless change moves an event.

    change(events) may edit the dict of event times before the waves are
    drawn; an event set to None never happens."""
    clock = clock_edges(times)

    def nth_edge(after, count):
        return clock[bisect_right(clock, after) + count - 1] + DELAY

    # events, each timed as the design does
    events = {"en_wake": times["t_wake"], "en_sleep": times["t_sleep"],
              "en_wake2": times["t_wake2"], "en_halt": times["t_halt"]}
    events["pd_wake"] = nth_edge(events["en_wake"], 3)
    events["kick_wake"] = nth_edge(events["pd_wake"], 32)
    events["amp_up"] = AMP_UP
    events["ready_1"] = nth_edge(AMP_UP, 66)
    events["amp_out"] = times["t_step"] + AMP_OUT
    events["ready_off"] = nth_edge(events["amp_out"], 3)
    events["amp_in"] = AMP_IN
    events["ready_2"] = nth_edge(AMP_IN, 66)
    events["pd_sleep"] = events["en_sleep"] + DELAY
    events["ready_sleep"] = events["en_sleep"] + DELAY
    events["pd_run"] = nth_edge(events["en_wake2"], 3)
    events["kick_run"] = nth_edge(events["pd_run"], 32)
    events["fault"] = nth_edge(events["kick_run"], 1000)
    events["pd_halt"] = events["en_halt"] + DELAY
    events["fault_halt"] = events["en_halt"] + DELAY
    if change:
        change(events)

    def wave(start, *steps):
        result = Wave(start)
        for name, level in steps:
            if events[name] is not None:
                result.to(events[name], level)
        return result

    high, low = SUPPLY, 0.0
    vdda = Wave(low).to(0.0, high)
    vddd = Wave(low).to(times["t_vddd"], high)
    clk = Wave(low)
    for edge in clock:
        clk.to(edge, high).to(edge + PERIOD / 2, low)
    en = wave(low, ("en_wake", high), ("en_sleep", low), ("en_wake2", high),
              ("en_halt", low))
    pd = wave(high, ("pd_wake", low), ("pd_sleep", high), ("pd_run", low),
              ("pd_halt", high))
    kick = wave(high, ("kick_wake", low), ("pd_sleep", high),
                ("kick_run", low), ("pd_halt", high))
    amp_ok = wave(low, ("amp_up", high), ("amp_out", low), ("amp_in", high),
                  ("en_sleep", low))
    ready = wave(low, ("ready_1", high), ("ready_off", low), ("ready_2", high),
                 ("ready_sleep", low))
    fault = wave(low, ("fault", high), ("fault_halt", low))
    iout = wave(0.0, ("kick_wake", 10e-6), ("pd_sleep", 0.0))

    waves = [vdda, vddd, clk, en, pd, kick, amp_ok, ready, fault, iout]
    grid = sorted({0.0, times["t_end"], *(
        t for item in waves for t in item.corners() if t < times["t_end"])})
    return [grid] + [[item.at(t) for t in grid] for item in waves]


def write_run(path, times, change=None):
    write_table(path, NAMES, run_columns(times, change))
    return path


def failed(deck, path):
    lines, count = seqbench_post.failures(deck, path)
    assert count > 40
    return lines


def only(lines, *starts):
    """The failed lines, each matched to one expected start."""
    assert len(lines) == len(starts), lines
    for line, start in zip(sorted(lines), sorted(starts)):
        assert line.startswith(start), lines


# =============================================================================
# Known answers
# =============================================================================
def test_every_check_holds(deck, times, tmp_path):
    path = write_run(tmp_path / "seqbench.dat", times)
    assert failed(deck, path) == []


def test_kick_one_clock_early(deck, times, tmp_path):
    # the time-out counts from the kick, so FAULT moves with it
    def early(events):
        events["kick_wake"] -= PERIOD
        events["kick_run"] -= PERIOD
        events["fault"] -= PERIOD
    path = write_run(tmp_path / "seqbench.dat", times, early)
    only(failed(deck, path), "kick release after pd release:",
         "kick release after pd release, CLK started late:")


def test_settle_count_not_restarted(deck, times, tmp_path):
    def early(events):
        events["ready_2"] = events["amp_in"] + 3 * PERIOD
    path = write_run(tmp_path / "seqbench.dat", times, early)
    only(failed(deck, path), "READY after amp_ok returns: 3 clocks")


def test_ready_two_clocks_late_passes_three_fails(deck, times, tmp_path):
    def late(clocks):
        def change(events):
            events["ready_1"] += clocks * PERIOD
        return change
    path = write_run(tmp_path / "two.dat", times, late(2))
    assert failed(deck, path) == []
    path = write_run(tmp_path / "three.dat", times, late(3))
    only(failed(deck, path), "READY after amp_ok rises: 69 clocks")


def test_timeout_one_clock_late(deck, times, tmp_path):
    def late(events):
        events["fault"] += PERIOD
    path = write_run(tmp_path / "seqbench.dat", times, late)
    only(failed(deck, path), "FAULT after kick release with IREF absent: 1001")


def test_clocked_power_down_fails(deck, times, tmp_path):
    # pd waits for the next clock edge instead of following EN at once
    def clocked(events):
        events["pd_sleep"] = events["en_sleep"] + 0.3e-6 + DELAY
    path = write_run(tmp_path / "seqbench.dat", times, clocked)
    only(failed(deck, path), "pd at EN's fall, CLK running: 30",
         "kick at EN's fall, CLK running: 30",
         "pd high while EN is low: pd down to 0.000 V",
         "kick high while EN is low: kick down to 0.000 V")


def test_ready_left_high_after_amp_ok_drop(deck, times, tmp_path):
    def stuck(events):
        events["ready_off"] = None
        events["ready_2"] = None
    path = write_run(tmp_path / "seqbench.dat", times, stuck)
    only(failed(deck, path),
         "READY fall after amp_ok falls: could not be measured",
         "READY after amp_ok returns: could not be measured",
         "READY high until EN falls: could not be measured")


def test_no_fault_is_a_failure(deck, times, tmp_path):
    def missing(events):
        events["fault"] = None
        events["fault_halt"] = None
    path = write_run(tmp_path / "seqbench.dat", times, missing)
    lines = failed(deck, path)
    assert any(line.startswith("FAULT after kick release with IREF absent: "
                               "could not be measured") for line in lines)
    assert len(lines) >= 4


def test_swapped_pd_polarity_fails(deck, times, tmp_path):
    columns = run_columns(times)
    pd = NAMES.index("v(xdut.pd)")
    columns[pd] = [SUPPLY - value for value in columns[pd]]
    path = tmp_path / "seqbench.dat"
    write_table(path, NAMES, columns)
    assert len(failed(deck, path)) >= 10


# =============================================================================
# Refusals
# =============================================================================
def test_missing_table(deck, tmp_path):
    with pytest.raises(WaveError):
        seqbench_post.failures(deck, tmp_path / "none.dat")


def test_garbled_table(deck, times, tmp_path):
    path = write_run(tmp_path / "seqbench.dat", times)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        seqbench_post.failures(deck, path)


def test_run_cut_short(deck, times, tmp_path):
    path = write_run(tmp_path / "seqbench.dat", times)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(WaveError):
        seqbench_post.failures(deck, path)


def test_column_missing(deck, times, tmp_path):
    columns = run_columns(times)
    path = tmp_path / "seqbench.dat"
    write_table(path, NAMES[:-1], columns[:-1])
    with pytest.raises(WaveError):
        seqbench_post.failures(deck, path)


def test_deck_without_event_time(deck, times, tmp_path):
    path = write_run(tmp_path / "seqbench.dat", times)
    edited = tmp_path / "deck.sp"
    edited.write_text(deck.read_text().replace(".param t_halt", "* t_halt"))
    with pytest.raises(WaveError):
        seqbench_post.failures(edited, path)


# =============================================================================
# Command line
# =============================================================================
def post(root, directory):
    env = {key: value for key, value in os.environ.items()
           if key != "SIGNOFF_DIR"}
    env["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "bench/seqbench_post.py"],
                          cwd=root, env=env, capture_output=True, text=True,
                          timeout=120)


def test_command_line(root, times, tmp_path):
    write_run(tmp_path / "seqbench.dat", times)
    result = post(root, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "failures = 0"


def test_command_line_without_table(root, tmp_path):
    result = post(root, tmp_path)
    assert result.returncode == 1
    assert "failures" not in result.stdout
