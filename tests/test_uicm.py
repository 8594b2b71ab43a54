# ==============================================================================
# test_uicm.py  Tests of the UICM fit
# ==============================================================================

import functools
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.uicm import FitError, fit_curve, fit_file, read_curve

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
GENERATOR = CASES / "make_cases.py"
SCRIPT    = ROOT / "measure" / "uicm.py"

# name                vt_v   n     is_a
KNOWN = {
    "pmos_27c.txt":  (0.672, 1.46, 0.49e-6),
    "nmos_27c.txt":  (0.672, 1.46, 0.49e-6),
    "pmos_85c.txt":  (0.620, 1.43, 0.55e-6),
    "pmos_m20c.txt": (0.710, 1.50, 0.45e-6),
}

GARBLED = {
    "garbled_text_row.txt":      "non-numeric row",
    "garbled_columns.txt":       "expected 2 columns, found 3",
    "garbled_no_temp.txt":       "header key temp_c is missing",
    "garbled_type.txt":          "neither pmos nor nmos",
    "garbled_type_mismatch.txt": "wrong sign for a nmos",
    "garbled_order.txt":         "not strictly monotonic",
    "garbled_nan.txt":           "non-finite value",
    "garbled_empty.txt":         "header key type is missing",
    "garbled_no_rows.txt":       "0 data rows",
}

OUTPUT_FORMAT = [
    r"vt_v = -?\d+\.\d{5}",
    r"n = \d+\.\d{4}",
    r"is_a = \d\.\d{4}e[+-]\d\d",
    r"vt_sigma_mv = \d+\.\d{4}",
    r"if_min = \S+",
    r"if_max = \S+",
]


@functools.lru_cache(maxsize=None)
def known_fit(name):
    return fit_file(CASES / name)


def run_command(*arguments, cwd):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=cwd, capture_output=True, text=True)


def assert_refused_line(result):
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("uicm: error: ")


# ------------------------------------------------------------------------------
# Known curves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(KNOWN))
def test_recovers_vt(name):
    assert abs(known_fit(name).vt - KNOWN[name][0]) <= 1e-3


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_recovers_n(name):
    assert abs(known_fit(name).n / KNOWN[name][1] - 1) <= 0.02


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_recovers_is(name):
    assert abs(known_fit(name).is_ / KNOWN[name][2] - 1) <= 0.02


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_reports_span_and_sigma(name):
    fit = known_fit(name)
    assert fit.if_min <= 0.3 < 30 <= fit.if_max
    assert 0 <= fit.vt_sigma <= 0.5e-3


def test_row_order_does_not_matter():
    curve = read_curve(CASES / "pmos_27c.txt")
    rising = fit_curve(curve.device, curve.temp_c, curve.vds, curve.vgs,
                       curve.id_)
    falling = fit_curve(curve.device, curve.temp_c, curve.vds,
                        curve.vgs[::-1], curve.id_[::-1])
    for field in ("vt", "n", "is_", "if_min", "if_max"):
        assert math.isclose(getattr(rising, field), getattr(falling, field),
                            rel_tol=1e-9)


def test_polarity_follows_type():
    pmos = known_fit("pmos_27c.txt")
    nmos = known_fit("nmos_27c.txt")
    assert pmos.vt > 0 and nmos.vt > 0
    assert math.isclose(pmos.vt, nmos.vt, abs_tol=1e-6)


# ------------------------------------------------------------------------------
# Refused curves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["weak_only.txt", "strong_only.txt"])
def test_refuses_partial_curve(name):
    with pytest.raises(FitError, match="does not reach a decade"):
        fit_file(CASES / name)


def test_refuses_current_offset():
    with pytest.raises(FitError, match="systematic misfit"):
        fit_file(CASES / "pmos_offset.txt")


def test_refuses_uncertain_vt():
    with pytest.raises(FitError, match="VT uncertainty"):
        fit_file(CASES / "pmos_coarse_dither.txt")


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_refuses_garbled(name):
    with pytest.raises(FitError, match=re.escape(GARBLED[name])):
        fit_file(CASES / name)


def test_refuses_missing_file(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        fit_file(tmp_path / "absent.txt")


def test_refuses_short_arrays():
    with pytest.raises(FitError, match="data rows"):
        fit_curve("pmos", 27, -0.0259, np.linspace(-0.2, -1.8, 5),
                  np.full(5, -1e-7))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_fit(tmp_path):
    result = run_command(CASES / "pmos_27c.txt", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(OUTPUT_FORMAT)
    for line, pattern in zip(lines, OUTPUT_FORMAT):
        assert re.fullmatch(pattern, line), line

    values = dict(line.split(" = ") for line in lines)
    assert abs(float(values["vt_v"]) - 0.672) <= 1e-3
    assert abs(float(values["n"]) / 1.46 - 1) <= 0.02
    assert abs(float(values["is_a"]) / 0.49e-6 - 1) <= 0.02


@pytest.mark.parametrize("name", ["garbled_text_row.txt", "weak_only.txt",
                                  "pmos_offset.txt", "absent.txt"])
def test_command_refuses(name, tmp_path):
    assert_refused_line(run_command(CASES / name, cwd=tmp_path))


def test_command_usage_error(tmp_path):
    assert run_command(cwd=tmp_path).returncode == 2


# ------------------------------------------------------------------------------
# Generated cases
# ------------------------------------------------------------------------------

def same_case(generated, committed):
    lines = generated.splitlines()
    other = committed.splitlines()
    if len(lines) != len(other):
        return False

    # A row may differ in its last printed digit where libm rounds differently
    # on another host, so data rows are compared as numbers.
    for line, other_line in zip(lines, other):
        if line == other_line:
            continue
        try:
            values = [float(field) for field in line.split()]
            other_values = [float(field) for field in other_line.split()]
        except ValueError:
            return False
        if len(values) != len(other_values) or not all(
                math.isclose(a, b, rel_tol=1e-5)
                for a, b in zip(values, other_values)):
            return False
    return True


def test_cases_are_current(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True)
    generated = sorted(path.name for path in tmp_path.glob("*.txt"))
    committed = sorted(path.name for path in CASES.glob("*.txt"))
    assert generated == committed
    assert set(KNOWN) | set(GARBLED) <= set(committed)
    for name in generated:
        assert same_case((tmp_path / name).read_text(),
                         (CASES / name).read_text()), name
