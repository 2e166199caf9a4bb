from pathlib import Path

from leotap import lint

CASES = Path(__file__).parent / "cases" / "lint"


def test_clean_cell_passes():
    files, problems = lint.check(CASES / "good")
    assert len(files) == 1
    assert problems == []


def test_each_broken_rule_is_reported():
    _, problems = lint.check(CASES / "bad")
    text = "\n".join(problems)
    assert "pfet_01v8_hvt is not nfet_01v8 or pfet_01v8" in text
    assert "XN has no ad, as, pd, ps" in text
    assert "element RY is not allowed" in text
    assert "unknown subcircuit buf" in text
    assert len(problems) == 4


def test_project_cells_are_clean():
    files, problems = lint.check(Path(__file__).parent.parent / "cells")
    assert len(files) >= 10
    assert problems == []


def test_empty_folder_fails(tmp_path):
    try:
        lint.check(tmp_path)
    except lint.LintError as error:
        assert "no cell netlists" in str(error)
    else:
        raise AssertionError("an empty folder passed")


def test_command_exit_codes(capsys):
    assert lint.main([str(CASES / "good")]) == 0
    assert lint.main([str(CASES / "bad")]) == 1
    assert lint.main([]) == 2
