import importlib.util
from pathlib import Path

import pytest

from datrix.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_records.py"

SPEC = importlib.util.spec_from_file_location("model_records", SCRIPT)
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)


# the run's own settings, as the deck printed them


def printed_tones(run, **changes):
    tones = {
        "frf": run.frf,
        "flo": run.frf - records.IF_OFFSET,
        "tstart": 30e-9,
        "tstop": run.tstop,
        "arf": records.model.source_amplitude(run.prf_dbm),
    }
    tones.update(changes)
    return tones


def test_tones_of_the_run_are_taken():
    run = records.Run("model", "tt", -20.0, 5.0e9, records.BAND_TSTOP)
    # ngspice prints seven digits, so 5.0e9 may read 5.000000e+09 of 5.0000002e9
    records.check_tones(run, printed_tones(run, frf=5.0000002e9, flo=4.9000002e9))


@pytest.mark.parametrize(
    "change",
    [{"frf": 5.0005e9}, {"flo": 4.8995e9}, {"tstop": 50e-9}, {"arf": 0.5}],
    ids=["frf_1e-4_off", "flo_1e-4_off", "other_window", "other_power"],
)
def test_tones_of_another_run_are_refused(change):
    # a band step is 10 MHz, 2e-3 of the RF; a tone 1e-4 off is another run's
    run = records.Run("model", "tt", -20.0, 5.0e9, records.BAND_TSTOP)
    name = next(iter(change))
    with pytest.raises(MeasurementError, match=f"{name} is"):
        records.check_tones(run, printed_tones(run, **change))


# the records must repeat the model bench's own figures


def bench_results(model_gain, transistor_gain):
    """The records of the tt corner with the runs at 5.1 GHz and -30 dBm, which repeat the bench's."""
    planned, _ = records.plan(["tt"])
    results = records.Results()
    results.values[("bench", "tt")] = {"model_gain_db": 10.0, "transistor_gain_db": 9.5, "gain_error_db": 0.5}
    gains = {"model": model_gain, "transistor": transistor_gain}
    for corner, power, run in planned["compression"]:
        if power == records.SMALL_DBM and run.frf == records.model.FRF:
            results.values[run] = gains[run.source]
    return planned, results


def test_records_that_repeat_the_bench_pass():
    planned, results = bench_results(10.0 + 0.5 * records.REPEAT_DB, 9.5 - 0.5 * records.REPEAT_DB)
    records.repeat_checks(["tt"], planned, results)
    assert results.failures == [] and results.notes == []


# the transistor run at 5.1 GHz and -30 dBm is a point of the compression and band records both
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("which, count", [("model", 1), ("transistor", 2)])
def test_a_record_off_the_bench_either_way_is_a_failure(side, which, count):
    gains = {"model": 10.0, "transistor": 9.5}
    gains[which] += 5 * records.REPEAT_DB * side
    planned, results = bench_results(gains["model"], gains["transistor"])

    records.repeat_checks(["tt"], planned, results)

    assert len(results.failures) == count
    assert all(f"{gains[which]:.3f} dB against the model bench's" in text for text in results.failures)


def test_the_bench_gain_error_is_left_to_signoff():
    # the model agreement row judges the bench's own gain error, so a large one is no note here
    planned, results = bench_results(10.0, 9.5)
    results.values[("bench", "tt")]["gain_error_db"] = 3.0
    records.repeat_checks(["tt"], planned, results)
    assert results.failures == [] and results.notes == []


def test_two_tone_drive_inlines_the_sources():
    text = records.two_tone_drive()
    lines = text.splitlines()

    assert records.SOURCES_INCLUDE not in lines
    assert "vdd vdd 0 {vdd}" in lines
    assert "vrfp rsp rsp_upper sin(0 {arf} {frf} 0 0 0)" in lines
    assert "vrfn_upper rsn_upper 0 sin(0 {arf} {frf2} 0 0 180)" in lines
    assert "vrfp rsp 0 sin(0 {arf} {frf} 0 0 0)" not in lines


def test_two_tone_drive_needs_its_sources_include(tmp_path, monkeypatch):
    (tmp_path / "drive.inc").write_text("vdd vdd 0 {vdd}\n")
    (tmp_path / "sources.inc").write_text("vrfp rsp 0 sin(0 {arf} {frf} 0 0 0)\n")
    monkeypatch.setattr(records.model, "BENCHES", tmp_path)

    with pytest.raises(records.MeasurementError, match="sources.inc"):
        records.two_tone_drive()
