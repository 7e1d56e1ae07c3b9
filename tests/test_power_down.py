import os

import numpy as np
import pytest

from datrix import post
from datrix.post import measure_bench
from datrix.waveform import MeasurementError
from tests.test_settle import write_wakeup
from tests.signals import FLO, TSTOP, cosine, run_post, sample_times, startup, write_table, write_tones

VDD = 1.26


def write_pd_current(folder, leakage, level=0.6, swing=0.3, source=0.78, drains=(VDD, VDD), time=None):
    """Supply current: leakage, LO displacement current, and a settling tail before TSTART.

    The quad gates swing around the held LO gate level in antiphase, the drains
    sit at the given levels and both sources at one level.
    """
    if time is None:
        time = sample_times(10)
    idd = leakage + cosine(time, FLO, 2e-6, 0.3) + cosine(time, 2 * FLO, 0.5e-6) + 50e-6 * startup(time)
    flat = np.ones_like(time)
    write_table(
        folder / "pd_current.txt",
        time,
        idd=idd,
        vgq_p=level + cosine(time, FLO, swing),
        vgq_n=level - cosine(time, FLO, swing),
        vqd_p=drains[0] * flat,
        vqd_n=drains[1] * flat,
        vqs_p=source * flat,
        vqs_n=source * flat,
    )
    write_tones(folder)


@pytest.mark.parametrize("leakage", [0.6e-6, 5.1e-6])
def test_pd_current(tmp_path, leakage):
    write_pd_current(tmp_path, leakage)

    figures = dict(measure_bench("pd_current", tmp_path))

    assert list(figures) == ["pd_current_ua", "quad_pd_peak_v", "lo_gate_level_pd_v"]
    assert figures["pd_current_ua"] == pytest.approx(leakage * 1e6, abs=2e-4)


def test_pd_current_counts_current_from_the_supply(tmp_path):
    # a current into the supply reads negative, not as its size
    write_pd_current(tmp_path, -3e-6)

    assert dict(measure_bench("pd_current", tmp_path))["pd_current_ua"] == pytest.approx(-3.0, abs=2e-4)


@pytest.mark.parametrize("level, swing", [(0.6, 0.3), (0.2, 0.25)])
def test_quad_peak_is_drain_to_gate_trough(tmp_path, level, swing):
    # drains at 1.26 V over the lowest gate
    write_pd_current(tmp_path, 1e-6, level=level, swing=swing)

    figures = dict(measure_bench("pd_current", tmp_path))

    assert figures["quad_pd_peak_v"] == pytest.approx(VDD - level + swing, abs=1e-4)
    assert figures["lo_gate_level_pd_v"] == pytest.approx(level, abs=1e-4)


@pytest.mark.parametrize("drains", [(1.26, 1.10), (1.10, 1.26)])
def test_quad_peak_takes_the_higher_drain(tmp_path, drains):
    write_pd_current(tmp_path, 1e-6, level=0.6, swing=0.3, drains=drains)

    figures = dict(measure_bench("pd_current", tmp_path))

    assert figures["quad_pd_peak_v"] == pytest.approx(1.26 - 0.3, abs=1e-4)


@pytest.mark.parametrize("source", [0.1, 1.5])
def test_quad_peak_counts_either_polarity(tmp_path, source):
    # a gate 1.0 V above its low source, or a source 0.6 V over the highest gate
    # and 0.24 V over the drains
    write_pd_current(tmp_path, 1e-6, level=0.8, swing=0.3, source=source, drains=(0.9, 0.9))

    figures = dict(measure_bench("pd_current", tmp_path))

    expected = {0.1: 1.1 - 0.1, 1.5: 1.5 - 0.5}[source]
    assert figures["quad_pd_peak_v"] == pytest.approx(expected, abs=1e-4)


def test_quad_peak_reads_the_window_alone(tmp_path):
    # a gate kick before TSTART is the LO starting, not the held state
    time = sample_times(10)
    write_pd_current(tmp_path, 1e-6, time=time)
    write_table(
        tmp_path / "pd_current.txt",
        time,
        idd=1e-6 * np.ones_like(time),
        vgq_p=np.where(time < 5e-9, -0.5, 0.6),
        vgq_n=0.6 * np.ones_like(time),
        vqd_p=VDD * np.ones_like(time),
        vqd_n=VDD * np.ones_like(time),
        vqs_p=0.78 * np.ones_like(time),
        vqs_n=0.78 * np.ones_like(time),
    )

    figures = dict(measure_bench("pd_current", tmp_path))

    assert figures["quad_pd_peak_v"] == pytest.approx(VDD - 0.6, abs=1e-4)


def test_pd_current_needs_whole_lo_periods(tmp_path):
    write_pd_current(tmp_path, 1e-6)
    write_tones(tmp_path, tstop=TSTOP - 0.05e-9)

    with pytest.raises(MeasurementError, match="not a whole number"):
        measure_bench("pd_current", tmp_path)


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda path: path.unlink(), "pd_current.txt: file not found"),
        (lambda path: path.write_text(path.read_text().replace("idd", "isupply")), "missing column 'idd'"),
        (lambda path: path.write_text(path.read_text().replace("vqs_n", "vqs_x")), "missing column 'vqs_n'"),
        (lambda path: path.write_text(path.read_text().replace("e-0", "x-0", 1)), "not a number"),
        (lambda path: path.write_text(""), "empty file"),
    ],
)
def test_pd_current_damaged_table_fails(tmp_path, damage, message):
    write_pd_current(tmp_path, 1e-6)
    damage(tmp_path / "pd_current.txt")

    result = run_post("pd_current", "--dir", tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_pd_current_missing_tones_fails(tmp_path):
    write_pd_current(tmp_path, 1e-6)
    (tmp_path / "tones.txt").unlink()

    result = run_post("pd_current", "--dir", tmp_path)

    assert result.returncode == 1
    assert "tones.txt: file not found" in result.stderr


# files left from an earlier run


def deck_after(folder):
    """A run deck newer than every file in folder, as signoff writes it before ngspice starts."""
    deck = folder / post.RUN_DECK
    deck.write_text("* deck\n")
    newest = max(path.stat().st_mtime_ns for path in folder.iterdir() if path != deck)
    os.utime(deck, ns=(newest + 10**9, newest + 10**9))


@pytest.mark.parametrize("stale", ["pd_current.txt", "tones.txt"])
def test_pd_current_stale_file_is_refused(tmp_path, stale):
    write_pd_current(tmp_path, 1e-6)
    make_stale(tmp_path, stale)

    result = run_post("pd_current", signoff_dir=tmp_path)

    assert result.returncode == 1
    assert f"{stale} is older than {post.RUN_DECK}" in result.stderr


def make_stale(folder, stale):
    """A run deck newer than stale and older than every other file of folder."""
    deck_after(folder)
    deck = (folder / post.RUN_DECK).stat().st_mtime_ns
    for path in folder.iterdir():
        if path.name not in (stale, post.RUN_DECK):
            os.utime(path, ns=(deck + 10**9, deck + 10**9))


@pytest.mark.parametrize("stale", ["wakeup.txt", "held.txt", "edge.txt"])
def test_wakeup_stale_file_is_refused(tmp_path, stale):
    write_wakeup(tmp_path)
    make_stale(tmp_path, stale)

    result = run_post("wakeup", signoff_dir=tmp_path)

    assert result.returncode == 1
    assert f"{stale} is older than {post.RUN_DECK}" in result.stderr


def test_wakeup_fresh_files_are_read(tmp_path):
    write_wakeup(tmp_path)
    make_stale(tmp_path, "none")

    result = run_post("wakeup", signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
