"""Parameters of the Verilog-A model of xo16m from the blocks' admittances and sweeps.

The laws here are the model's own (model/xo16m.va), so that a fit reproduces the
transistors' current, gm and gds exactly at the operating point.
"""

import math

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
FREQUENCY_HZ = 16e6
OMEGA = 2 * math.pi * FREQUENCY_HZ

# the model's smoothing of |vds|, in V^2
VDS_SMOOTHING = 1e-4

# search ranges
SLOPE_FACTORS = np.arange(1.0, 2.5001, 0.01)
SOURCE_KNEES = np.arange(0.01, 0.6001, 0.001)
MOBILITY_REDUCTIONS = np.arange(0.0, 20.0001, 0.1)


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def softplus(x):
    return np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))


def sigmoid(x):
    return 1.0 / (1.0 + np.exp(-x))


# core

def core_current(vg, vd, params, ut):
    """The model's drain current: EKV with the source at VSS, (1 + lambda |vd|) and mobility reduction theta."""
    vp = (np.asarray(vg, float) - params["core_vt"]) / params["core_n"]
    vd = np.asarray(vd, float)
    root = softplus(vp / (2 * ut))
    reverse = softplus((vp - vd) / (2 * ut)) ** 2
    return (params["core_is"] * (root * root - reverse) * (1 + params["core_lambda"] * np.sqrt(vd * vd + VDS_SMOOTHING))
            / (1 + params["core_theta"] * 2 * ut * root))


def _ekv_terms(x):
    """F(x) = ln^2(1 + e^(x/2)), its derivative in x, and its root."""
    root = softplus(x / 2)
    return root * root, root * sigmoid(x / 2), root


def fit_core_at(n, theta, vg0, vd0, current, gm, gds, ut):
    """Is, VT and lambda for slope factor n and mobility reduction theta (one value or an array of them)
    that give current, gm and gds at (vg0, vd0).

    Returns a dict of arrays shaped like theta; entries that no x reaches hold nan.
    """
    if not (current > 0 and gm > 0 and gds >= 0):
        raise FitError(f"core operating point: {current} A, gm {gm} S, gds {gds} S")
    theta = np.atleast_1d(np.asarray(theta, float))
    target = gm * n * ut / current

    # gm n Ut / I falls monotonically in the normalised pinch-off voltage x
    def ratio(x):
        forward, d_forward, root = _ekv_terms(x)
        reverse, d_reverse, _ = _ekv_terms(x - vd0 / ut)
        mobility = theta * ut * sigmoid(x / 2) / (1 + theta * 2 * ut * root)
        return (d_forward - d_reverse) / (forward - reverse) - mobility

    low = np.full(theta.shape, -40.0)
    high = np.full(theta.shape, 200.0)
    reachable = (ratio(high) < target) & (target < ratio(low))
    for _ in range(100):
        middle = 0.5 * (low + high)
        above = ratio(middle) > target
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    x = np.where(reachable, 0.5 * (low + high), np.nan)
    vt = vg0 - n * ut * x

    forward, _, root = _ekv_terms(x)
    reverse, d_reverse, _ = _ekv_terms(x - vd0 / ut)
    shape = forward - reverse
    smooth = math.sqrt(vd0 * vd0 + VDS_SMOOTHING)
    slope = vd0 / smooth
    # gds / I = d ln(shape) / dvd + lambda slope / (1 + lambda smooth)
    rest = np.maximum(gds / current - d_reverse / (ut * shape), 0.0)
    lam = np.where(rest * smooth < slope, rest / (slope - rest * smooth), np.nan)
    core_is = current * (1 + theta * 2 * ut * root) / (shape * (1 + lam * smooth))
    return {"core_is": core_is, "core_vt": vt, "core_n": np.full(theta.shape, float(n)),
            "core_lambda": lam, "core_theta": theta}


def fit_core(vg0, vd0, current, gm, gds, sweep_vg, sweep_id, ut):
    """Core law exact at the operating point, with n and theta of least relative error over a gate sweep at vd0.

    The sweep counts from a hundredth of the bias current up, where the oscillation draws its current.
    """
    vg, measured = np.asarray(sweep_vg, float), np.asarray(sweep_id, float)
    keep = measured > 1e-2 * current
    if np.count_nonzero(keep) < 5:
        raise FitError("the core's gate sweep holds fewer than 5 points above a hundredth of its bias")
    vg, measured = vg[keep], measured[keep]
    best = None
    for n in SLOPE_FACTORS:
        fits = fit_core_at(float(n), MOBILITY_REDUCTIONS, vg0, vd0, current, gm, gds, ut)
        for index in range(MOBILITY_REDUCTIONS.size):
            params = {key: float(value[index]) for key, value in fits.items()}
            if not all(math.isfinite(value) for value in params.values()):
                continue
            error = core_current(vg, vd0, params, ut) / measured - 1
            score = float(np.sqrt(np.mean(error ** 2)))
            if best is None or score < best[0]:
                best = (score, params)
    if best is None:
        raise FitError("no slope factor fits the core's operating point")
    return best[1], best[0]


def core_admittances(y11, y12, y21, y22):
    """gm, gds, 1/Rb and the capacitances of the core from its two-port at 16 MHz.

    Rb runs from drain to gate, so it appears in every term: Y11 = Gb + jw(Cgs + Cgd),
    Y12 = -Gb - jwCgd, Y21 = gm - Gb - jwCgd, Y22 = gds + Gb + jw(Cgd + Cdb).
    """
    gb = -y12.real
    if not gb > 0:
        raise FitError(f"the core's Y12 has a real part of {y12.real:.4g} S: no bias resistor")
    values = {
        "gm": y21.real - y12.real,
        "gds": y22.real + y12.real,
        "core_rb": 1 / gb,
        "core_cgd": -y12.imag / OMEGA,
        "core_cgs": (y11.imag + y12.imag) / OMEGA,
        "core_cdb": (y22.imag + y12.imag) / OMEGA,
    }
    for name in ("gm", "core_cgd", "core_cgs", "core_cdb"):
        if not values[name] > 0:
            raise FitError(f"the core's {name} is {values[name]:.4g}")
    values["gds"] = max(values["gds"], 0.0)
    return values


# source

def source_current(vsd, params):
    vsd = np.asarray(vsd, float)
    knee = params["source_knee"]
    return ((params["source_i"] + params["source_g"] * (vsd - params["source_vsd"]))
            * np.tanh(vsd / knee) / math.tanh(params["source_vsd"] / knee))


def fit_source_at(knee, vsd0, current, gout):
    """Source law of this knee with current and output conductance gout at vsd0."""
    if not (current > 0 and gout >= 0 and vsd0 > 0):
        raise FitError(f"source operating point: {current} A, {gout} S at {vsd0} V")
    # d/dvsd of tanh(vsd / knee) / tanh(vsd0 / knee) at vsd0
    knee_slope = 1 / (knee * math.sinh(vsd0 / knee) * math.cosh(vsd0 / knee))
    return {"source_i": current, "source_vsd": vsd0, "source_g": max(gout - current * knee_slope, 0.0),
            "source_knee": knee}


def fit_source(vsd0, current, gout, sweep_vsd, sweep_i):
    """Source law exact at the operating point, with the knee of least error over a sweep of its vsd."""
    vsd, measured = np.asarray(sweep_vsd, float), np.asarray(sweep_i, float)
    keep = (vsd > 0) & (vsd <= vsd0)
    if np.count_nonzero(keep) < 5:
        raise FitError("the source's sweep holds fewer than 5 points between 0 and its operating vsd")
    best = None
    for knee in SOURCE_KNEES:
        params = fit_source_at(float(knee), vsd0, current, gout)
        error = (source_current(vsd[keep], params) - measured[keep]) / current
        score = float(np.sqrt(np.mean(error ** 2)))
        if best is None or score < best[0]:
            best = (score, params)
    return best[1], best[0]


# slicer and loads

def series_rc(admittance):
    """Series r and c of an admittance at 16 MHz."""
    if admittance.imag <= 0:
        raise FitError(f"admittance {admittance:.4g} S is not capacitive")
    impedance = 1 / admittance
    return max(impedance.real, 0.0), -1 / (OMEGA * impedance.imag)


def capacitance(admittance):
    value = admittance.imag / OMEGA
    if not value > 0:
        raise FitError(f"admittance {admittance:.4g} S is not capacitive")
    return value


def slicer_transfer(gain):
    """Gain magnitude and the delay of one pole from the slicer's non-inverting gain at 16 MHz."""
    if gain.real <= 0:
        raise FitError(f"slicer gain {gain:.4g} is not in phase")
    lag = math.atan2(gain.imag, gain.real)
    if not -math.pi / 2 < lag <= 0:
        raise FitError(f"slicer gain {gain:.4g}: phase lag outside one pole's reach")
    delay = math.tan(-lag) / OMEGA
    return abs(gain) * math.sqrt(1 + (OMEGA * delay) ** 2), delay


def coupling_time(transfer, frequency):
    """Time constant of a first-order high-pass from its transfer at a frequency below its corner."""
    lead = math.atan2(transfer.imag, transfer.real)
    if not 0 < lead < math.pi / 2:
        raise FitError(f"coupling transfer {transfer:.4g} at {frequency:g} Hz is not a high-pass's")
    return 1 / (2 * math.pi * frequency * math.tan(lead))


def model_card(name, params):
    """The .model line of the OSDI module xo16m."""
    words = " ".join(f"{key}={value:.8g}" for key, value in sorted(params.items()))
    return f".model {name} xo16m {words}"
