#!/usr/bin/env python3
# ==============================================================================
# uicm.py  UICM fit of a MOSFET ID(VG) curve
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.special import wrightomega

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
WINDOW_IF_LOW    = 0.1
WINDOW_IF_HIGH   = 30.0
SPAN_IF_LOW      = 0.3
SPAN_IF_HIGH     = 30.0
VT_SIGMA_MAX     = 0.5e-3           # V
RMS_LOG_MAX      = 0.01             # rms of ln(I) residual
MIN_ROWS         = 10
MIN_WINDOW_ROWS  = 8
WINDOW_PASSES    = 20
HEADER_KEYS      = ("type", "temp_c", "vds_v")
COLUMNS          = ("vgs_v", "id_a")
POLARITY         = {"nmos": 1.0, "pmos": -1.0}


class FitError(Exception):
    pass


@dataclass
class Curve:
    device: str
    temp_c: float
    vds: float
    vgs: np.ndarray
    id_: np.ndarray


@dataclass
class Fit:
    vt: float
    n: float
    is_: float
    vt_sigma: float
    if_min: float
    if_max: float
    rms_log: float
    window_rows: int


# ------------------------------------------------------------------------------
# Curve file
# ------------------------------------------------------------------------------

def read_curve(path):
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"cannot read {path}: {error}") from None

    header = {}
    columns = None
    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue

        if text.startswith("#"):
            body = text[1:]
            if "=" not in body:
                continue
            key, value = (part.strip() for part in body.split("=", 1))
            if key in header:
                raise FitError(f"{path}:{number}: header key {key} given twice")
            header[key] = value
            continue

        fields = text.split()
        if columns is None:
            if tuple(fields) != COLUMNS:
                raise FitError(f"{path}:{number}: expected column names "
                               f"'{' '.join(COLUMNS)}', found '{text}'")
            columns = fields
            continue

        if len(fields) != len(COLUMNS):
            raise FitError(f"{path}:{number}: expected {len(COLUMNS)} columns, "
                           f"found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: non-numeric row '{text}'") from None
        if not all(math.isfinite(value) for value in row):
            raise FitError(f"{path}:{number}: non-finite value in '{text}'")
        rows.append(row)

    for key in HEADER_KEYS:
        if key not in header:
            raise FitError(f"{path}: header key {key} is missing")
    if columns is None:
        raise FitError(f"{path}: no column names line")

    device = header["type"]
    if device not in POLARITY:
        raise FitError(f"{path}: type {device} is neither pmos nor nmos")
    try:
        temp_c = float(header["temp_c"])
        vds = float(header["vds_v"])
    except ValueError:
        raise FitError(f"{path}: temp_c or vds_v is not a number") from None

    data = np.array(rows, dtype=float).reshape(-1, len(COLUMNS))
    return Curve(device, temp_c, vds, data[:, 0], data[:, 1])


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def inversion_level(u):
    """Normalized current i for (VP - V) / phit = u, from equation (4)."""
    q = np.real(wrightomega(np.asarray(u, dtype=float) + 1.0))
    return q * (q + 2.0)


def log_current(params, vsg, vsd, phit, jacobian=False):
    vt, n, log_is = params
    vp = (vsg - vt) / n
    u_forward = vp / phit
    u_reverse = (vp - vsd) / phit

    # q = sqrt(1 + i) - 1 solves q + ln q = u + 1, so ln q is taken from u to
    # keep if - ir exact in deep weak inversion where q underflows.
    q_forward = np.real(wrightomega(u_forward + 1.0))
    q_reverse = np.real(wrightomega(u_reverse + 1.0))
    log_q_forward = u_forward + 1.0 - q_forward
    ratio_exponent = (u_reverse - u_forward) + (q_forward - q_reverse)
    one_minus_ratio = -np.expm1(ratio_exponent)
    q_sum = q_forward + q_reverse + 2.0

    log_id = (log_is + log_q_forward + np.log(one_minus_ratio)
              + np.log(q_sum))
    if not jacobian:
        return log_id

    # derivatives of ln(if - ir) through q' = q / (1 + q)
    d_forward = (1.0 / one_minus_ratio + q_forward / q_sum) / (1.0 + q_forward)
    d_reverse = (-np.exp(ratio_exponent) / one_minus_ratio
                 + q_reverse / q_sum) / (1.0 + q_reverse)
    d_vp = (d_forward + d_reverse) / phit
    columns = np.empty((vsg.size, 3))
    columns[:, 0] = -d_vp / n
    columns[:, 1] = -d_vp * vp / n
    columns[:, 2] = 1.0
    return log_id, columns


def forward_level(params, vsg, phit):
    vt, n, _ = params
    return inversion_level((vsg - vt) / n / phit)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def starting_point(vsg, log_id, vsd, phit):
    vt = np.arange(vsg.min() - 0.3, vsg.max() + 0.005, 0.01)[:, None]
    best = None
    for n in np.arange(1.0, 3.01, 0.05):
        shape = log_current((vt, n, 0.0), vsg[None, :], vsd, phit)
        log_is = np.mean(log_id - shape, axis=1)
        cost = np.sum((log_id - shape - log_is[:, None]) ** 2, axis=1)
        k = int(np.argmin(cost))
        if best is None or cost[k] < best[0]:
            best = (cost[k], np.array([vt[k, 0], n, log_is[k]]))
    return best[1]


def solve(params, vsg, log_id, vsd, phit):
    def residual(p):
        return log_current(p, vsg, vsd, phit) - log_id

    def jacobian(p):
        return log_current(p, vsg, vsd, phit, jacobian=True)[1]

    result = least_squares(residual, params, jac=jacobian, method="trf",
                           bounds=([-np.inf, 0.5, -np.inf], [np.inf, 5.0, np.inf]),
                           x_scale="jac", xtol=1e-14, ftol=1e-14, gtol=1e-14,
                           max_nfev=2000)
    if not result.success:
        raise FitError(f"least-squares fit did not converge: {result.message}")
    return result.x


def fit_curve(device, temp_c, vds, vgs, id_):
    """Fit VT, n and IS to a signed ID(VGS) curve of a source-bulk tied device."""
    if device not in POLARITY:
        raise FitError(f"type {device} is neither pmos nor nmos")
    if not temp_c > -273.15:
        raise FitError(f"temperature {temp_c} C is below absolute zero")

    # magnitudes
    sign = POLARITY[device]
    vsg = sign * np.asarray(vgs, dtype=float)
    current = sign * np.asarray(id_, dtype=float)
    vsd = sign * float(vds)
    phit = BOLTZMANN_OVER_Q * (temp_c + 273.15)

    if vsg.shape != current.shape or vsg.ndim != 1:
        raise FitError("gate voltage and drain current differ in length")
    if vsg.size < MIN_ROWS:
        raise FitError(f"{vsg.size} data rows, at least {MIN_ROWS} needed")
    if not (np.all(np.isfinite(vsg)) and np.all(np.isfinite(current))):
        raise FitError("data hold a NaN or infinite value")
    steps = np.diff(vsg)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise FitError("gate voltage is not strictly monotonic")
    if not vsd > 0:
        raise FitError(f"vds_v = {vds:g} has the wrong sign for a {device}")
    if not np.all(current > 0):
        raise FitError(f"drain current has the wrong sign for a {device}")

    order = np.argsort(vsg)
    vsg = vsg[order]
    log_id = np.log(current[order])

    # fit, select the if window, refit
    params = starting_point(vsg, log_id, vsd, phit)
    params = solve(params, vsg, log_id, vsd, phit)
    window = None
    seen = []
    for _ in range(WINDOW_PASSES):
        level = forward_level(params, vsg, phit)
        selected = (level >= WINDOW_IF_LOW) & (level <= WINDOW_IF_HIGH)
        if window is not None and np.array_equal(selected, window):
            break

        # A row on the window's edge can flip in and out on every pass. The
        # rows common to the windows of the cycle are then fitted once more.
        repeat = [index for index, earlier in enumerate(seen) if np.array_equal(selected, earlier)]
        if repeat:
            selected = np.logical_and.reduce(seen[repeat[0]:])
            cycled = True
        else:
            cycled = False
        seen.append(selected)
        window = selected
        if window.sum() < MIN_WINDOW_ROWS:
            raise FitError(f"{window.sum()} rows lie in the fit window "
                           f"if = {WINDOW_IF_LOW:g} to {WINDOW_IF_HIGH:g}, "
                           f"at least {MIN_WINDOW_ROWS} needed")
        params = solve(params, vsg[window], log_id[window], vsd, phit)
        if cycled:
            break
    else:
        raise FitError(f"fit window did not settle in {WINDOW_PASSES} passes")

    # misfit first, because the fitted if of a misfit curve means nothing
    log_model, jac = log_current(params, vsg[window], vsd, phit, jacobian=True)
    residual = log_model - log_id[window]
    rms_log = float(np.sqrt(np.mean(residual ** 2)))
    if rms_log > RMS_LOG_MAX:
        raise FitError(f"systematic misfit, rms log residual {rms_log:.4f} "
                       f"exceeds {RMS_LOG_MAX:g}")

    level = forward_level(params, vsg, phit)
    if_min = float(level.min())
    if_max = float(level.max())
    if if_min > SPAN_IF_LOW or if_max < SPAN_IF_HIGH:
        raise FitError(f"curve does not reach a decade either side of if = 3 "
                       f"(fitted if spans {if_min:.3g} to {if_max:.3g})")

    rows = int(window.sum())
    variance = np.sum(residual ** 2) / (rows - len(params))
    try:
        covariance = np.linalg.inv(jac.T @ jac) * variance
    except np.linalg.LinAlgError:
        raise FitError("fit is singular, VT is not determined") from None
    vt_sigma = float(np.sqrt(covariance[0, 0]))
    if not vt_sigma <= VT_SIGMA_MAX:
        raise FitError(f"VT uncertainty {vt_sigma * 1e3:.3f} mV exceeds "
                       f"{VT_SIGMA_MAX * 1e3:g} mV")

    vt, n, log_is = params
    return Fit(float(vt), float(n), float(math.exp(log_is)), vt_sigma,
               if_min, if_max, rms_log, rows)


def fit_file(path):
    curve = read_curve(path)
    try:
        return fit_curve(curve.device, curve.temp_c, curve.vds, curve.vgs,
                         curve.id_)
    except FitError as error:
        raise FitError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="uicm", description="Fit UICM to an ID(VG) curve file.")
    parser.add_argument("file", help="curve file with vgs_v and id_a columns")
    arguments = parser.parse_args(argv)

    try:
        fit = fit_file(arguments.file)
    except FitError as error:
        print(f"uicm: error: {error}", file=sys.stderr)
        return 1

    print(f"vt_v = {fit.vt:.5f}")
    print(f"n = {fit.n:.4f}")
    print(f"is_a = {fit.is_:.4e}")
    print(f"vt_sigma_mv = {fit.vt_sigma * 1e3:.4f}")
    print(f"if_min = {fit.if_min:.3g}")
    print(f"if_max = {fit.if_max:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
