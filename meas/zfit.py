"""Fit of the multiplier's input impedance to Ceq with ESR, PLR and the K path's coupling corner.

The model is Z = ESR + 1/Y with Y = G + jw*(Clow + Ck*jw*tau/(1 + jw*tau)), tau = 1/(2*pi*fk).
Above the coupling corner fk the capacitance is Ceq = Clow + Ck; well below it only Clow is
left. G = 1/PLR is fitted with its sign, so a negative parallel conductance reads as one.
Ceq at a single frequency is taken from the data as Im(Y)/w and needs no fit.
"""

import numpy as np
from scipy.optimize import least_squares

from meas.table import MeasError, strictly_increasing

# worst relative error of the fitted impedance over the band; a larger one means the
# model does not describe the sweep and its parameters are not figures
FIT_ERROR_BOUND = 0.05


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


def impedance(freq, ceq, esr, gpar, corner_hz=None, clow=0.0):
    """Z of the model; without a corner it is ESR in series with Ceq parallel to G."""
    jw = 2j * np.pi * np.asarray(freq, dtype=float)
    if corner_hz is None:
        cap = ceq
    else:
        high_pass = jw / (jw + 2 * np.pi * corner_hz)
        cap = clow + (ceq - clow) * high_pass
    return esr + 1.0 / (gpar + jw * cap)


def _solve(f, zb, start, corner):
    scale_g = start["gscale"]

    def unpack(params):
        ceq, esr = np.exp(params[0]), np.exp(params[1])
        gpar = params[2] * scale_g
        if not corner:
            return ceq, esr, gpar, None, 0.0
        corner_hz = np.exp(params[3])
        clow = ceq / (1.0 + np.exp(-params[4]))
        return ceq, esr, gpar, corner_hz, clow

    def residual(params):
        error = (impedance(f, *unpack(params)) - zb) / np.abs(zb)
        return np.concatenate([error.real, error.imag])

    x0 = [np.log(start["ceq"]), np.log(start["esr"]), start["gpar"] / scale_g]
    if corner:
        x0 += [np.log(f[0]), 0.0]
    result = least_squares(residual, x0, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=20000)
    worst = float(np.max(np.abs(residual(result.x))))
    return result, unpack(result.x), worst


def fit(freq, z, fmin=1.0, fmax=1e3):
    """Least-squares fit over fmin..fmax. Returns a dict in SI units.

    The plain model is tried first and the coupling corner is added only where the plain
    one misses the bound. A fit that still misses FIT_ERROR_BOUND raises MeasError.
    """
    freq, z = check_sweep(freq, z, fmin, fmax)
    band = (freq >= fmin * 0.9999) & (freq <= fmax * 1.0001)
    f, zb = freq[band], z[band]

    y = 1.0 / zb
    cap = np.imag(y) / (2 * np.pi * f)
    if not np.median(cap) > 0:
        raise MeasError("impedance is not capacitive in the fitted band")
    start = {
        "ceq": float(np.max(cap)),
        "esr": float(max(np.real(zb[-1]), 1e-3 * np.abs(zb[-1]))),
        "gpar": float(np.real(y[0])),
        "gscale": float(np.abs(y[0])),
    }

    tried = []
    for corner in (False, True):
        result, (ceq, esr, gpar, corner_hz, clow), worst = _solve(f, zb, start, corner)
        tried.append(worst)
        if result.success and worst <= FIT_ERROR_BOUND:
            break
    else:
        raise MeasError(f"impedance fit does not describe the sweep: worst error "
                        f"{min(tried) * 100:.3g}% against a bound of {FIT_ERROR_BOUND * 100:g}%")

    plr = 1.0 / gpar if gpar != 0 else float("inf")
    return {"ceq": float(ceq), "esr": float(esr), "gpar": float(gpar), "plr": float(plr),
            "corner_hz": None if corner_hz is None else float(corner_hz),
            "clow": float(clow), "worst_error": worst}
