import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "mutants.py"

SPEC = importlib.util.spec_from_file_location("mutants", SCRIPT)
mutants = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mutants)


def test_the_list_holds_single_line_mutants_of_the_measurement_code():
    assert len(mutants.MUTANTS) >= 60
    for mutant in mutants.MUTANTS:
        assert mutant.path.startswith(("datrix/", "scripts/")) and mutant.path.endswith(".py")
        assert "\n" not in mutant.old and "\n" not in mutant.new
        assert mutant.old != mutant.new
    assert len(set(mutants.MUTANTS)) == len(mutants.MUTANTS)


@pytest.mark.parametrize(
    "status, word",
    [(1, "caught"), (0, "survived"), (2, "not run: pytest exit status 2"), (None, "not run: pytest timed out")],
)
def test_only_a_failed_test_catches(status, word):
    assert mutants.verdict(status) == word


@pytest.fixture
def copy(tmp_path):
    (tmp_path / "datrix").mkdir()
    (tmp_path / "datrix" / "mod.py").write_text("LIMIT = 0.2\nLIMIT_TWO = 0.2\n")
    return tmp_path


@pytest.mark.parametrize("status, word", [(1, "caught"), (0, "survived")])
def test_a_mutant_is_tried_and_the_file_restored(copy, monkeypatch, status, word):
    seen = []

    def run_tests(folder):
        seen.append((folder / "datrix" / "mod.py").read_text())
        return status

    monkeypatch.setattr(mutants, "run_tests", run_tests)
    mutant = mutants.Mutant("datrix/mod.py", "LIMIT = 0.2", "LIMIT = 0.5", "changed constant")

    assert mutants.try_mutant(1, mutant, copy) == word
    assert seen == ["LIMIT = 0.5\nLIMIT_TWO = 0.2\n"]
    assert (copy / "datrix" / "mod.py").read_text() == "LIMIT = 0.2\nLIMIT_TWO = 0.2\n"


@pytest.mark.parametrize(
    "old, message",
    [("= 0.2", "occurs 2 times"), ("LIMIT = 0.3", "occurs 0 times"), ("LIMIT = 0.2\nLIMIT_TWO", "single-line")],
)
def test_a_mutant_that_does_not_apply_is_not_run(copy, monkeypatch, old, message):
    monkeypatch.setattr(mutants, "run_tests", lambda folder: pytest.fail("ran the tests"))
    mutant = mutants.Mutant("datrix/mod.py", old, "X", "changed constant")

    result = mutants.try_mutant(1, mutant, copy)

    assert result.startswith("not run") and message in result
    assert (copy / "datrix" / "mod.py").read_text() == "LIMIT = 0.2\nLIMIT_TWO = 0.2\n"
