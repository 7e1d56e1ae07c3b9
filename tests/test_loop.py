import math
import shutil
import subprocess

import numpy as np
import pytest

from datrix import loop
from datrix.post import measure_bench
from datrix.waveform import MeasurementError
from tests.signals import CASES, REPO, parse_figures, run_post

FREQUENCY = np.logspace(1, 9, 161)


def one_pole(frequency, dc, pole):
    return dc / (1 + 1j * frequency / pole)


def two_pole(frequency, dc, first, second):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def cut_ratios(a, zo, zb):
    """tv and ti at a cut between an amplifier (-a, output impedance zo) and a load zb."""
    return a + zo / zb, (1 + a) * zb / zo


def write_cut(folder, frequency, vx, vy, ix, iy):
    def table(name, columns):
        names = ["frequency"]
        data = [frequency]
        for key, values in columns.items():
            names += [f"{key}_re", f"{key}_im"]
            data += [np.real(values), np.imag(values)]
        header = " " + " ".join(names)
        np.savetxt(folder / name, np.column_stack(data), fmt="%.10e", header=header, comments="")

    table("voltage.txt", {"vx": vx, "vy": vy})
    table("current.txt", {"ix": ix, "iy": iy})


def write_loop(folder, gain):
    """Injection results whose double-injection loop gain is exactly gain, with zo = zb."""
    ones = np.ones_like(gain)
    write_cut(folder, FREQUENCY, -(2 * gain + 1), ones, 2 * gain + 1, ones)


# double injection


def test_double_injection_gives_the_loaded_gain():
    a = one_pole(FREQUENCY, 100.0, 1e5)
    zo = 1000.0 + 0j
    zb = 1 / (1 / 3000.0 + 2j * math.pi * FREQUENCY * 1e-12)
    tv, ti = cut_ratios(a, zo, zb)

    gain = loop.double_injection(tv, ti)

    assert gain == pytest.approx(a * zb / (zb + zo), rel=1e-9)


def test_double_injection_differs_from_either_ratio():
    tv, ti = cut_ratios(100.0, 1000.0, 1000.0)

    gain = loop.double_injection(tv, ti)

    assert gain == pytest.approx(50.0, rel=1e-12)
    assert tv == pytest.approx(101.0)
    assert ti == pytest.approx(101.0)


def test_double_injection_keeps_a_positive_feedback_sign():
    tv, ti = cut_ratios(-100.0, 1000.0, 1000.0)

    assert loop.double_injection(tv, ti) == pytest.approx(-50.0, rel=1e-12)


def test_double_injection_rejects_a_degenerate_cut():
    with pytest.raises(MeasurementError, match="no loop gain"):
        loop.double_injection([-1.0], [-1.0])


# figures


def test_one_pole_margin():
    gain = one_pole(FREQUENCY, 1000.0, 1e4)

    figures = loop.loop_figures(FREQUENCY, gain)

    assert figures["gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["sign"] == 1
    assert figures["unity_hz"] == pytest.approx(1e7, rel=0.01)
    assert figures["margin_deg"] == pytest.approx(90.06, abs=0.1)


def test_two_pole_margin():
    # unity near 2.36 MHz, where the second pole takes 38 degrees
    gain = two_pole(FREQUENCY, 1e3, 3e3, 3e6)

    figures = loop.loop_figures(FREQUENCY, gain)

    expected = np.linspace(2e6, 4e6, 200001)
    exact = two_pole(expected, 1e3, 3e3, 3e6)
    k = np.argmin(abs(abs(exact) - 1))
    assert figures["unity_hz"] == pytest.approx(expected[k], rel=0.01)
    assert figures["margin_deg"] == pytest.approx(180 + np.degrees(np.angle(exact[k])), abs=0.3)
    assert figures["margin_deg"] == pytest.approx(51.8, abs=0.3)


def test_positive_feedback_reads_no_margin_left():
    gain = -one_pole(FREQUENCY, 30.0, 1e4)

    figures = loop.loop_figures(FREQUENCY, gain)

    assert figures["sign"] == -1
    assert figures["gain_db"] == pytest.approx(20 * math.log10(30), abs=1e-3)
    assert figures["margin_deg"] < 0


def test_positive_feedback_below_unity_has_no_crossing():
    gain = -one_pole(FREQUENCY, 1e-3, 1e4)

    figures = loop.loop_figures(FREQUENCY, gain)

    assert figures["sign"] == -1
    assert figures["gain_db"] == pytest.approx(-60.0, abs=1e-3)
    assert figures["margin_deg"] is None
    assert figures["unity_hz"] is None


def test_gain_above_unity_over_the_sweep_has_no_crossing():
    figures = loop.loop_figures(FREQUENCY, one_pole(FREQUENCY, 1e6, 1e4))

    assert figures["margin_deg"] is None


def dip_and_peak(first_margin, second_margin):
    """|gain| crosses unity at 1 MHz and again at 10 MHz, with the given margins there."""
    log_f = np.log10(FREQUENCY)
    magnitude_db = np.where(log_f < 6.5, 20 * (6 - log_f), 20 * (log_f - 7))
    phase = np.where(log_f < 6.5, first_margin - 180.0, second_margin - 180.0)
    phase[log_f < 5] = 0.0
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(30.0, 70.0), (70.0, 30.0)])
def test_least_margin_over_crossings(first, second):
    figures = loop.loop_figures(FREQUENCY, dip_and_peak(first, second))

    assert figures["margin_deg"] == pytest.approx(30.0, abs=1e-6)
    expected = 1e6 if first < second else 1e7
    assert figures["unity_hz"] == pytest.approx(expected, rel=1e-3)


def test_sign_of_a_quadrature_gain_is_undecided():
    gain = 10.0j * np.ones_like(FREQUENCY)

    with pytest.raises(MeasurementError, match="undecided"):
        loop.loop_figures(FREQUENCY, gain)


def test_zero_gain_is_refused():
    with pytest.raises(MeasurementError, match="zero"):
        loop.loop_figures(FREQUENCY, np.zeros_like(FREQUENCY, dtype=complex))


# post


def test_cmfb_loop_bench(tmp_path):
    write_loop(tmp_path, two_pole(FREQUENCY, 1e3, 3e3, 3e6))

    figures = dict(measure_bench("cmfb_loop", tmp_path))

    assert list(figures) == [
        "cmfb_loop_gain_db",
        "cmfb_feedback_sign",
        "cmfb_phase_margin_deg",
        "cmfb_ugf_mhz",
    ]
    assert figures["cmfb_loop_gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["cmfb_feedback_sign"] == 1
    assert figures["cmfb_ugf_mhz"] == pytest.approx(2.357, rel=0.01)
    assert figures["cmfb_phase_margin_deg"] == pytest.approx(51.8, abs=0.3)


def test_bias_loop_bench_names(tmp_path):
    write_loop(tmp_path, one_pole(FREQUENCY, 100.0, 1e5))

    figures = dict(measure_bench("bias_loop", tmp_path))

    assert list(figures) == [
        "bias_loop_gain_db",
        "bias_feedback_sign",
        "phase_margin_deg",
        "bias_ugf_mhz",
    ]
    assert figures["bias_ugf_mhz"] == pytest.approx(10.0, rel=0.01)


def test_inverted_loop_prints_its_sign_and_no_margin(tmp_path):
    write_loop(tmp_path, -one_pole(FREQUENCY, 1e-5, 1e4))

    result = run_post("cmfb_loop", "--dir", tmp_path)

    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures == {"cmfb_loop_gain_db": pytest.approx(-100.0, abs=1e-3), "cmfb_feedback_sign": -1}
    assert "does not cross unity" in result.stdout


def test_loop_grids_must_match(tmp_path):
    write_loop(tmp_path, one_pole(FREQUENCY, 100.0, 1e5))
    text = (tmp_path / "current.txt").read_text().splitlines()
    (tmp_path / "current.txt").write_text("\n".join(text[:-1]) + "\n")

    with pytest.raises(MeasurementError, match="frequency grids"):
        measure_bench("cmfb_loop", tmp_path)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        (" time vx_re vx_im vy_re vy_im\n 1 1 0 1 0\n 2 1 0 1 0\n", "must start with 'frequency'"),
        (" frequency vx_re vx_im vy_re vy_im\n 1 1 0 1 0\n", "fewer than 2 data rows"),
        (" frequency vx_re vx_im vy_re vy_im\n 1 1 0 1 0\n 2 1 x 1 0\n", "line 3: not a number"),
        (" frequency vx_re vx_im vy_re vy_im\n 1 1 0 1 0\n 2 1 0 1\n", "line 3: 4 fields"),
        (" frequency vx_re vx_im vy_re vy_im\n 1 1 0 1 0\n 2 nan 0 1 0\n", "non-finite"),
        (" frequency vx_re vx_im vy_re vy_im\n 2 1 0 1 0\n 1 1 0 1 0\n", "not positive and rising"),
        (" frequency vx_re vx_im vy_re\n 1 1 0 1\n 2 1 0 1\n", "missing column 'vy_im'"),
    ],
)
def test_garbled_sweep_fails(tmp_path, text, message):
    write_loop(tmp_path, one_pole(FREQUENCY, 100.0, 1e5))
    (tmp_path / "voltage.txt").write_text(text)

    result = run_post("cmfb_loop", "--dir", tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_sweep_fails(tmp_path):
    write_loop(tmp_path, one_pole(FREQUENCY, 100.0, 1e5))
    (tmp_path / "current.txt").unlink()

    result = run_post("bias_loop", "--dir", tmp_path)

    assert result.returncode == 1
    assert "current.txt: file not found" in result.stderr


# the formula on a simulated loop of known gain


def run_known_loop(folder, gain):
    deck = (CASES / "known_loop" / "known_loop.sp").read_text()
    assert ".param gain=100\n" in deck
    (folder / "known_loop.sp").write_text(deck.replace(".param gain=100\n", f".param gain={gain}\n"))
    assert shutil.which("ngspice"), "ngspice is not installed"
    done = subprocess.run(
        ["ngspice", "-b", "known_loop.sp"], cwd=folder, capture_output=True, text=True, timeout=60
    )
    assert done.returncode == 0, done.stdout + done.stderr


def known_gain(frequency, gain):
    # amplifier pole 1 kohm, 1 nF; the 1 kohm output into 1 kohm and 1 nF
    s = 2j * math.pi * frequency
    return gain * 0.5 / ((1 + s * 1e-6) * (1 + s * 500e-9))


def test_known_loop_in_ngspice(tmp_path):
    run_known_loop(tmp_path, 100)

    voltage = loop.read_sweep(tmp_path / "voltage.txt", [])
    current = loop.read_sweep(tmp_path / "current.txt", [])
    gain = loop.double_injection(*loop.injection_ratios(voltage, current))
    assert gain == pytest.approx(known_gain(voltage.time, 100), rel=1e-4)

    figures = dict(measure_bench("cmfb_loop", tmp_path))
    assert figures["cmfb_loop_gain_db"] == pytest.approx(20 * math.log10(50), abs=1e-3)
    assert figures["cmfb_feedback_sign"] == 1
    assert figures["cmfb_ugf_mhz"] == pytest.approx(1.5717, rel=0.01)
    assert figures["cmfb_phase_margin_deg"] == pytest.approx(17.23, abs=0.3)


def test_known_inverted_loop_in_ngspice(tmp_path):
    run_known_loop(tmp_path, -100)

    figures = dict(measure_bench("cmfb_loop", tmp_path))

    assert figures["cmfb_feedback_sign"] == -1
    assert figures["cmfb_loop_gain_db"] == pytest.approx(20 * math.log10(50), abs=1e-3)
    assert figures["cmfb_phase_margin_deg"] < 0


# the loop benches cut one loop of the open top level and close the other


def open_ports():
    top = (REPO / "spice" / "datrix.spice").read_text().splitlines()
    header = next(line.split() for line in top if line.startswith(".subckt datrix_open "))
    return header[2:]


@pytest.mark.parametrize(
    "bench, cut, closed",
    [
        ("cmfb_loop", ("vamp", "vbleed"), ("vreplica", "vtail")),
        ("bias_loop", ("vreplica", "vtail"), ("vamp", "vbleed")),
    ],
)
def test_loop_bench_cuts_its_own_loop(bench, cut, closed):
    deck = (REPO / "benches" / f"{bench}.sp").read_text().splitlines()
    instances = [line.split() for line in deck if line.split()[-1:] == ["datrix_open"]]
    assert len(instances) == 1
    ports = open_ports()
    assert len(instances[0]) - 2 == len(ports)
    nodes = dict(zip(ports, instances[0][1:-1]))

    assert nodes[closed[0]] == nodes[closed[1]]
    assert nodes[cut[0]] != nodes[cut[1]]
    # vinj sits between the tie and the forward side, vsense between the tie and the return side
    elements = {line.split()[0]: line.split() for line in deck if line[:1] in ("v", "i")}
    assert elements["vinj"][1:3] == [nodes[cut[1]], "tie"]
    assert elements["vsense"][1:3] == ["tie", nodes[cut[0]]]
    assert elements["iinj"][1:3] == ["0", "tie"]
