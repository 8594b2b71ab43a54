# ==============================================================================
# test_results.py  Tests of the run path in the results tables
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402


def test_run_inside_the_project():
    assert results.project_path(str(ROOT / "build" / "signoff" / "majvtx")) == "build/signoff/majvtx"


def test_relative_run_stays_relative(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert results.project_path("build/signoff/majvtx") == "build/signoff/majvtx"


def test_run_in_another_clone(tmp_path):
    (tmp_path / "clone" / "signoff").mkdir(parents=True)
    (tmp_path / "clone" / "signoff" / "majvtx.toml").write_text("")
    run = tmp_path / "clone" / "build" / "signoff" / "majvtx"
    run.mkdir(parents=True)
    assert results.project_path(str(run)) == "build/signoff/majvtx"


def test_run_outside_any_clone_fails(tmp_path):
    with pytest.raises(SystemExit, match="no clone"):
        results.project_path(str(tmp_path / "build" / "signoff" / "majvtx"))
