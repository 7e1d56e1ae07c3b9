import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tests.rule_cases import read_case, write_case

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = Path(__file__).resolve().parent / "cases" / "rules"

FIGURES = (
    "lu_b_violations",
    "m1_wide_space_violations",
    "metal2_5_wide_space_violations",
    "topmetal2_wide_space_violations",
)

# figures other than zero, by case
EXPECTED = {
    "clean": {},
    "lu_b_far": {"lu_b_violations": 1},
    "lu_b_near": {},
    "lu_b_diagonal": {"lu_b_violations": 1},
    "lu_b_partly_far": {"lu_b_violations": 1},
    "lu_b_two_far": {"lu_b_violations": 2},
    "lu_b_wells": {"lu_b_violations": 1},
    "lu_b_ring": {"lu_b_violations": 1},
    "lu_b_just_far": {"lu_b_violations": 2},
    "lu_b_just_near": {},
    "m1_wide": {"m1_wide_space_violations": 1},
    "m1_narrow_beside_wide": {"m1_wide_space_violations": 1},
    "m1_just_wide": {"m1_wide_space_violations": 1},
    "m1_limits": {},
    "m1_just_outside": {"m1_wide_space_violations": 5},
    "m1_just_inside": {},
    "m1_very_wide": {"m1_wide_space_violations": 1},
    "m3_wide": {"metal2_5_wide_space_violations": 1},
    "metal2_5_each": {"metal2_5_wide_space_violations": 4},
    "m2_very_wide": {"metal2_5_wide_space_violations": 1},
    "metal2_5_limits": {},
    "metal2_5_just_outside": {"metal2_5_wide_space_violations": 7},
    "metal2_5_just_inside": {},
    "tm2_wide": {"topmetal2_wide_space_violations": 1},
    "tm2_limits": {},
    "tm2_just_outside": {"topmetal2_wide_space_violations": 3},
    "tm2_just_inside": {},
}

# every case again turned and mirrored, so no edge direction is favoured
ORIENTATIONS = {"r0": db.DTrans.R0, "r90": db.DTrans.R90, "m45": db.DTrans.M45}


def run_rules(gds, top="core"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(gds), "--top", top],
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures_of(done):
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line:
            name, value = (part.strip() for part in line.split("="))
            figures[name] = int(value)
    return figures


def test_every_case_has_an_expectation():
    cases = {path.stem for path in CASES.glob("*.txt")} - {"garbled", "no_active"}
    assert cases == set(EXPECTED)


@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("case", EXPECTED)
def test_case_figures(tmp_path, case, orientation):
    gds = write_case(CASES / f"{case}.txt", tmp_path / "core.gds", ORIENTATIONS[orientation])

    figures = figures_of(run_rules(gds))

    assert figures == {name: EXPECTED[case].get(name, 0) for name in FIGURES}


def test_checked_shapes_are_reported(tmp_path):
    gds = write_case(CASES / "metal2_5_each.txt", tmp_path / "core.gds")

    lines = run_rules(gds).stdout.splitlines()

    assert "Activ: 2 areas, 1 N+ outside NWell, 1 substrate ties" in lines
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        assert any(line.startswith(f"{layer}: 2 shapes, 2 wider than 0.39 um") for line in lines)
    assert any(line.startswith("Metal1: 0 shapes") for line in lines)


def test_hierarchy_is_flattened(tmp_path):
    # the wide pair sits in two placed subcells, which only meet in the top cell
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    line = layout.create_cell("line")
    line.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 2, 0.5))
    device = layout.create_cell("device")
    for layer, datatype, box in read_case(CASES / "lu_b_far.txt"):
        device.shapes(layout.layer(layer, datatype)).insert(box)
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(0, 10))))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(0, 10.7))))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(0, 0))))
    gds = tmp_path / "core.gds"
    layout.write(str(gds))

    figures = figures_of(run_rules(gds))

    assert figures["lu_b_violations"] == 1
    assert figures["m1_wide_space_violations"] == 1


def check_fails(done, message):
    assert done.returncode != 0
    assert message in done.stderr
    assert "=" not in done.stdout


def test_missing_file_fails(tmp_path):
    check_fails(run_rules(tmp_path / "absent.gds"), "no such file")


def test_unreadable_file_fails(tmp_path):
    gds = tmp_path / "core.gds"
    gds.write_text("1/0 0 0 2 2\n")

    check_fails(run_rules(gds), "can't read")


def test_missing_top_cell_fails(tmp_path):
    gds = write_case(CASES / "clean.txt", tmp_path / "core.gds")

    check_fails(run_rules(gds, top="nocell"), "no cell named nocell")


def test_no_active_area_fails(tmp_path):
    gds = write_case(CASES / "no_active.txt", tmp_path / "core.gds")

    check_fails(run_rules(gds), "no active area")


def test_garbled_case_fails(tmp_path):
    with pytest.raises(ValueError, match="garbled.txt:3"):
        write_case(CASES / "garbled.txt", tmp_path / "core.gds")
    assert not (tmp_path / "core.gds").exists()


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        write_case(CASES / "absent.txt", tmp_path / "core.gds")


def test_rule_cases_script_writes_each_case_and_fails_on_a_garbled_one(tmp_path):
    done = subprocess.run(
        [
            sys.executable,
            str(ROOT / "tests" / "rule_cases.py"),
            "--out",
            str(tmp_path),
            str(CASES / "clean.txt"),
            str(CASES / "garbled.txt"),
        ],
        capture_output=True,
        text=True,
        timeout=120,
    )

    assert done.returncode == 1
    assert "garbled.txt:3" in done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["clean.gds"]
    assert figures_of(run_rules(tmp_path / "clean.gds")) == {name: 0 for name in FIGURES}
