"""Fit of the multiplier's input impedance to Ceq with series ESR and parallel PLR.

The K path is AC-coupled, so the model carries the part of Ceq that falls away below
the coupling corner (see model). Ceq at a single frequency is taken from the data as
Im(Y)/w, which is exact for the parallel part and needs no fit.
"""

import numpy as np
from scipy.optimize import least_squares

from meas.table import MeasError, strictly_increasing


def check_sweep(freq, z, fmin, fmax):
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.shape != z.shape or freq.ndim != 1:
        raise MeasError("frequency and impedance differ in length")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(z)):
        raise MeasError("sweep holds non-finite values")
    strictly_increasing(freq, "frequency")
    if freq[0] > fmin * 1.0001 or freq[-1] < fmax * 0.9999:
        raise MeasError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {fmin:g} to {fmax:g} Hz")
    if len(freq) < 2 * np.log10(freq[-1] / freq[0]):
        raise MeasError("fewer than two points a decade (truncated sweep)")
    return freq, z


def ceq_at(freq, z, f0):
    """Ceq = Im(1/Z)/w at f0, interpolated in log frequency."""
    freq, z = check_sweep(freq, z, f0, f0)
    ceq = np.imag(1.0 / z) / (2 * np.pi * freq)
    return float(np.interp(np.log10(f0), np.log10(freq), ceq))


def coupling_gap(freq, z, f_low=10.0, f_high=100.0):
    """Part of Ceq at f_high that is missing at f_low, as a fraction of Ceq at f_high."""
    high = ceq_at(freq, z, f_high)
    if not high > 0:
        raise MeasError(f"Ceq at {f_high:g} Hz is not positive")
    return 1.0 - ceq_at(freq, z, f_low) / high


def phase_at(freq, z, f0):
    """Phase of Z in degrees at f0, interpolated in log frequency."""
    freq, z = check_sweep(freq, z, f0, f0)
    return float(np.interp(np.log10(f0), np.log10(freq), np.degrees(np.angle(z))))


def phase_lag_min(freq, z, fmin, fmax):
    """Smallest phase lag of Z in degrees (positive for a capacitor) over fmin..fmax."""
    freq, z = check_sweep(freq, z, fmin, fmax)
    band = (freq >= fmin * 0.9999) & (freq <= fmax * 1.0001)
    lag = -np.degrees(np.angle(z))
    ends = [-phase_at(freq, z, fmin), -phase_at(freq, z, fmax)]
    return float(min(np.min(lag[band], initial=np.inf), *ends))


# worst relative error of a fit that still describes the sweep
MAX_FIT_ERROR = 0.02


def model(params, freq):
    """Z = ESR + 1/Y, Y = G + jwC - jwC_ac*wc/(jw + wc).

    C is the high-frequency capacitance. C_ac is the part carried by an AC-coupled
    path, which falls away below its corner fc. G is signed, because an AC-coupled
    path gives a negative parallel conductance around its corner.
    """
    cap, esr, conductance, cap_ac, log_fc = params
    s = 2j * np.pi * freq
    wc = 2 * np.pi * 10 ** log_fc
    y = conductance * 1e-9 + s * cap * 1e-12 - s * cap_ac * 1e-12 * wc / (s + wc)
    return esr * 1e3 + 1.0 / y


def fit(freq, z, fmin=1.0, fmax=1e3):
    """Least-squares fit of C, ESR, G and the AC-coupled part over fmin..fmax.

    Returns a dict in SI units: ceq (high-frequency capacitance), esr, g (signed
    parallel conductance), plr (1/g, negative where g is), cap_ac, corner_hz and
    worst_error. A fit worse than MAX_FIT_ERROR fails.
    """
    freq, z = check_sweep(freq, z, fmin, fmax)
    band = (freq >= fmin * 0.9999) & (freq <= fmax * 1.0001)
    f, zb = freq[band], z[band]

    y = 1.0 / zb
    ceq0 = np.max(np.imag(y) / (2 * np.pi * f))
    if not ceq0 > 0:
        raise MeasError("impedance is not capacitive in the fitted band")
    esr0 = max(np.real(zb[-1]), 0.0)

    # relative complex error, so every frequency weighs alike
    def residual(params):
        error = (model(params, f) - zb) / np.abs(zb)
        return np.concatenate([error.real, error.imag])

    cap_pf = ceq0 * 1e12
    g_scale = 2 * np.pi * f[0] * cap_pf * 1e-3
    start = [cap_pf, esr0 * 1e-3, 0.0, 0.1 * cap_pf, np.log10(f[0])]
    lower = [0.1 * cap_pf, 0.0, -100 * g_scale, 0.0, np.log10(f[0]) - 3]
    upper = [10 * cap_pf, np.inf, 100 * g_scale, 10 * cap_pf, np.log10(f[-1])]
    result = least_squares(residual, start, bounds=(lower, upper), method="trf",
                           x_scale=[cap_pf, max(esr0 * 1e-3, 1.0), g_scale, cap_pf, 1.0],
                           xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    if not result.success:
        raise MeasError(f"impedance fit did not converge: {result.message}")
    cap, esr, conductance, cap_ac, log_fc = result.x
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > MAX_FIT_ERROR:
        raise MeasError(f"impedance fit misses the sweep by {worst * 100:.3g}% "
                        f"(bound {MAX_FIT_ERROR * 100:g}%), so its ESR and PLR mean nothing")
    g = conductance * 1e-9
    return {"ceq": float(cap * 1e-12), "esr": float(esr * 1e3), "g": float(g),
            "plr": float(1.0 / g) if g != 0 else float("inf"),
            "cap_ac": float(cap_ac * 1e-12), "corner_hz": float(10 ** log_fc),
            "worst_error": worst}
