# =============================================================================
# test_settling.py : envelope, wake and agcstep figures on known waveforms
# =============================================================================

import math

import pytest

import agcstep_post
import wake_post
from synthetic import uniform_grid, write_table
from wavemeasure import WaveError, edges, envelope, falling_edge, peak_abs

FREQ = 97.3e3
STEP = 20e-9


def sine_with(amplitude_of, times, offset=0.0):
    return [offset + amplitude_of(t) * math.sin(2 * math.pi * FREQ * t)
            for t in times]


# ---------------------------------------------------------------- envelope
def test_envelope_follows_a_step():
    times = uniform_grid(200e-6, STEP)
    values = sine_with(lambda t: 1.0 if t < 100e-6 else 2.0, times, 0.5)
    slices = envelope(times, values, 0.0, 200e-6, 1 / FREQ)
    assert slices[0][1] == pytest.approx(1.0, rel=1e-3)
    assert slices[-1][1] == pytest.approx(2.0, rel=1e-3)


def test_envelope_needs_a_whole_slice():
    times = uniform_grid(5e-6, STEP)
    with pytest.raises(WaveError):
        envelope(times, [0.0] * len(times), 0.0, 5e-6, 1 / FREQ)


def test_falling_edge_is_not_a_rising_one():
    times = [0.0, 1.0, 2.0, 3.0]
    assert falling_edge(times, [0.0, 2.0, 2.0, 0.0], 1.0) == pytest.approx(2.5)
    with pytest.raises(WaveError):
        falling_edge(times, [0.0, 0.0, 2.0, 2.0], 1.0)


def test_edges_in_order():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    rising, falling = edges(times, [0.0, 2.0, 2.0, 0.0, 2.0, 1.5], 1.0)
    assert rising == pytest.approx([0.5, 3.5])
    assert falling == pytest.approx([2.5])


def test_edges_touching_level_makes_none():
    assert edges([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 1.0) == ([], [])
    assert edges([0.0, 1.0, 2.0], [0.0, 1.5, 0.0], 1.0) == ([2 / 3], [4 / 3])


def test_edges_need_matching_columns():
    with pytest.raises(WaveError):
        edges([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(WaveError):
        edges([0.0], [0.0], 0.5)


@pytest.mark.parametrize("first, second", [(-3.0, 2.0), (2.0, -3.0)])
def test_peak_abs_takes_magnitude_in_window(first, second):
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [9.0, first, second, 0.0, -9.0]
    assert peak_abs(times, values, 1.0, 3.0) == pytest.approx(3.0)
    with pytest.raises(WaveError):
        peak_abs(times, values, 2.0, 2.0)


# ---------------------------------------------------------------- wake
KICKED = 40e-6


def wake_table(path, ready_at=300e-6, with_ready=True, ready_drops=(),
               glitches=(), stop=800e-6, restart=None):
    """ready_drops: (fall, rise) pairs; glitches: (time, current) pulses;
    restart: (EN low, EN high) of a short power-down, after which the
    amplitude ramps again as at the first release."""
    times = uniform_grid(stop, STEP)
    releases = [10e-6]
    if restart:
        releases.append(restart[1] + 5e-6)

    def since_release(t):
        return t - max(r for r in releases if r <= t) if t >= releases[0] else None

    def powered_down(t):
        return t < releases[0] or (restart and restart[0] <= t < releases[1])

    # amplitude ramps from 0 at release to 10 uA 200 us later, so it enters
    # the 10% band 180 us after release
    def amplitude(t):
        if powered_down(t):
            return 0.0
        return min(10e-6, 10e-6 * since_release(t) / 200e-6)

    def kick(t):
        return 1.8 if powered_down(t) or since_release(t) < KICKED - 10e-6 else 0.0

    def ready(t):
        if not with_ready or t < ready_at:
            return 0.0
        if restart and t >= restart[0] and since_release(t) is not None \
                and (powered_down(t) or since_release(t) < ready_at - 10e-6):
            return 0.0
        return 0.0 if any(fall <= t < rise for fall, rise in ready_drops) else 1.8

    iout = sine_with(amplitude, times, 2e-6)
    for at, current in glitches:
        iout[round(at / STEP)] = current

    # EN falls 1 us before pd rises, as the level shifter delays pd
    def enabled(t):
        return t >= 5e-6 and not (restart and restart[0] - 1e-6 <= t < restart[1])

    columns = [iout,
               [1.8 if powered_down(t) else 0.0 for t in times],
               [kick(t) for t in times],
               [ready(t) for t in times],
               [1.8 if enabled(t) else 0.0 for t in times],
               [1.8] * len(times)]
    write_table(path, ["time", "i(viout)", "v(xdut.pd)", "v(xdut.kick)",
                       "v(ready)", "v(en)", "v(vdda)"], [times, *columns])


def test_wake_settling_time(tmp_path):
    wake_table(tmp_path / "wake.dat")
    values = wake_post.figures(tmp_path / "wake.dat")
    assert values["settle_us"] == pytest.approx(180, abs=11)
    assert values["ready_us"] == pytest.approx(290, abs=0.1)
    assert values["final_peak_ua"] == pytest.approx(10, rel=1e-3)


def test_wake_counts_ready_falls(tmp_path):
    wake_table(tmp_path / "wake.dat")
    assert wake_post.figures(tmp_path / "wake.dat")["ready_falls"] == 0
    wake_table(tmp_path / "wake.dat",
               ready_drops=[(320e-6, 330e-6), (500e-6, 510e-6)])
    values = wake_post.figures(tmp_path / "wake.dat")
    assert values["ready_falls"] == 2
    assert values["ready_us"] == pytest.approx(290, abs=0.1)


@pytest.mark.parametrize("first, second", [(-30e-6, 20e-6), (20e-6, -30e-6)])
def test_wake_release_peak_from_release_to_kick(tmp_path, first, second):
    # the pulses before the release and after the kick do not count
    wake_table(tmp_path / "wake.dat",
               glitches=[(5e-6, 90e-6), (20e-6, first), (30e-6, second),
                         (60e-6, 50e-6)])
    values = wake_post.figures(tmp_path / "wake.dat")
    assert values["iout_release_peak_ua"] == pytest.approx(30, rel=1e-6)


def test_wake_ready_only_needs_no_final_window(tmp_path, capsys):
    # shorter than the final span after release, where the full set must fail
    wake_table(tmp_path / "wake.dat", stop=100e-6, ready_at=50e-6,
               ready_drops=[(70e-6, 80e-6)], glitches=[(20e-6, 7e-6)])
    with pytest.raises(WaveError):
        wake_post.figures(tmp_path / "wake.dat")
    assert wake_post.main(["--ready-only", str(tmp_path / "wake.dat")]) == 0
    printed = dict(line.split(" = ") for line in
                   capsys.readouterr().out.splitlines())
    assert set(printed) == {"ready_us", "ready_falls", "iout_release_peak_ua"}
    assert float(printed["ready_falls"]) == 1
    assert float(printed["ready_us"]) == pytest.approx(40, abs=0.1)
    assert float(printed["iout_release_peak_ua"]) == pytest.approx(7, rel=1e-6)


@pytest.mark.parametrize("first, second", [(-15e-6, 13e-6), (13e-6, -15e-6)])
def test_wake_peak_over_the_whole_run(tmp_path, first, second):
    # one pulse after the kick, one near the end; the one before release
    # does not count
    wake_table(tmp_path / "wake.dat",
               glitches=[(5e-6, 90e-6), (200e-6, first), (790e-6, second)])
    values = wake_post.figures(tmp_path / "wake.dat")
    assert values["iout_wake_peak_ua"] == pytest.approx(15, rel=1e-6)
    assert "settle_restart_us" not in values


def test_wake_restart_figures(tmp_path):
    # EN low from 400 to 403 us: the second release is at 408 us, and the
    # amplitude ramps again from 0
    wake_table(tmp_path / "wake.dat", stop=900e-6, restart=(400e-6, 403e-6),
               glitches=[(420e-6, -16e-6)])
    values = wake_post.figures(tmp_path / "wake.dat")
    assert values["settle_us"] == pytest.approx(180, abs=11)
    assert values["ready_us"] == pytest.approx(290, abs=0.1)
    assert values["ready_falls"] == 0
    assert values["settle_restart_us"] == pytest.approx(180, abs=11)
    assert values["ready_restart_us"] == pytest.approx(290, abs=0.1)
    assert values["final_restart_peak_ua"] == pytest.approx(10, rel=1e-3)
    assert values["iout_restart_peak_ua"] == pytest.approx(16, rel=1e-6)
    assert values["iout_wake_peak_ua"] == pytest.approx(16, rel=1e-6)


def test_wake_three_releases_fail(tmp_path):
    wake_table(tmp_path / "wake.dat", stop=900e-6, restart=(400e-6, 403e-6))
    path = tmp_path / "wake.dat"
    lines = path.read_text().splitlines()
    pd = lines[0].split().index("v(xdut.pd)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if 850e-6 <= float(row[0]) < 860e-6:
            row[pd] = "1.8e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(WaveError, match="wake-ups"):
        wake_post.figures(path)


def test_wake_ready_only_without_ready_column_fails(tmp_path):
    (tmp_path / "wake.dat").write_text(
        "time i(viout) v(xdut.pd) v(xdut.kick) v(en) v(vdda)\n"
        "0 0 1.8 1.8 1.8 1.8\n1e-6 0 0 0 1.8 1.8\n")
    assert wake_post.main(["--ready-only", str(tmp_path / "wake.dat")]) == 1


def test_wake_post_rejects_two_tables(tmp_path):
    assert wake_post.main([str(tmp_path / "a.dat"), str(tmp_path / "b.dat")]) == 2


def test_wake_without_kick_release_fails(tmp_path):
    wake_table(tmp_path / "wake.dat")
    path = tmp_path / "wake.dat"
    lines = path.read_text().splitlines()
    kick = lines[0].split().index("v(xdut.kick)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[kick] = "1.8e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(WaveError, match="never falls"):
        wake_post.figures(path)


def test_wake_without_ready_fails(tmp_path):
    wake_table(tmp_path / "wake.dat", with_ready=False)
    with pytest.raises(WaveError):
        wake_post.figures(tmp_path / "wake.dat")


def test_wake_missing_file_fails(tmp_path):
    assert wake_post.main([str(tmp_path / "none.dat")]) == 1


# ---------------------------------------------------------------- agcstep
def agcstep_table(path, overshoot=0.3):
    times = uniform_grid(agcstep_post.FINAL_START + 100e-6, STEP)

    def amplitude(t):
        if t < agcstep_post.STEP_AT:
            return 10e-6
        if t < agcstep_post.STEP_AT + 150e-6:
            return (11 + overshoot) * 1e-6
        return 11e-6

    write_table(path, ["time", "i(viout)"],
                [times, sine_with(amplitude, times, -1e-6)])


def test_agcstep_overshoot(tmp_path):
    agcstep_table(tmp_path / "agcstep.dat")
    values = agcstep_post.figures(tmp_path / "agcstep.dat")
    assert values["overshoot_pct"] == pytest.approx(30, abs=1)
    assert values["step_pct"] == pytest.approx(10, abs=0.2)


def test_agcstep_without_overshoot(tmp_path):
    agcstep_table(tmp_path / "agcstep.dat", overshoot=0.0)
    values = agcstep_post.figures(tmp_path / "agcstep.dat")
    assert values["overshoot_pct"] == pytest.approx(0, abs=1)


def test_agcstep_garbled_fails(tmp_path):
    (tmp_path / "agcstep.dat").write_text("time i(viout)\n0 x\n1 2\n")
    assert agcstep_post.main([str(tmp_path / "agcstep.dat")]) == 1
