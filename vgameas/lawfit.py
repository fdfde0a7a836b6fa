from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SCALE = 0.36          # control input scale, the resistor ratio of the control string
VC_MIN = 0.3
VC_MAX = 1.4
LIMIT_SHARE = 0.9     # points above this share of a branch limit are left out of the fit


class FitError(ValueError):
    """A fit that has too little data or does not converge."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def inversion(v):
    """Normalised inversion charge of the EKV model, ln(1 + e^v)."""
    return np.logaddexp(0.0, v)


def drain_current(specific, theta, v):
    """EKV charge law with mobility reduction, Is q^2 / (1 + theta q)."""
    charge = inversion(v)
    return specific * charge**2 / (1 + theta * charge)


def ekv_gm(current, n, specific, temp_c):
    """EKV interpolation of gm from weak to strong inversion."""
    ratio = np.sqrt(np.asarray(current, dtype=float) / specific)
    return current / (n * thermal_voltage(temp_c)) * (1 - np.exp(-ratio)) / ratio


def levenberg_marquardt(residual, start, iterations=300, tolerance=1e-10):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian."""
    p = np.asarray(start, dtype=float).copy()
    r = residual(p)
    if not np.all(np.isfinite(r)):
        raise FitError("the fit's start point gives no finite residual")
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for j in range(p.size):
            step = 1e-7 * max(abs(p[j]), 1e-3)
            q = p.copy()
            q[j] += step
            jacobian[:, j] = (residual(q) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            q = p + move
            rq = residual(q)
            cq = rq @ rq
            if np.all(np.isfinite(rq)) and cq < cost:
                break
            damping *= 10
            if damping > 1e12:
                return p
        shrink = cost - cq
        p, r, cost = q, rq, cq
        damping = max(damping / 3, 1e-12)
        if shrink <= tolerance * max(cost, 1e-30):
            break
    return p


@dataclass(frozen=True)
class Law:
    i0c: float       # floor of each Ia/8 and Ib/8 copy
    specific: float  # M1 specific current
    n: float
    u: float         # M1 overdrive at the centre
    theta: float     # mobility reduction per unit of inversion charge
    vc0: float
    temp_c: float
    scale: float = SCALE

    def currents(self, vc):
        """Ia/8 and Ib/8 copies against vc, unlimited."""
        x = self.scale * (np.asarray(vc, dtype=float) - self.vc0)
        unit = 2 * self.n * thermal_voltage(self.temp_c)
        ia = self.i0c + drain_current(self.specific, self.theta, (self.u + x) / unit)
        ib = self.i0c + drain_current(self.specific, self.theta, (self.u - x) / unit)
        return ia, ib

    @property
    def k(self):
        """Branch current over the floor at the centre, the k of the law."""
        unit = 2 * self.n * thermal_voltage(self.temp_c)
        return drain_current(self.specific, self.theta, self.u / unit) / self.i0c


@dataclass(frozen=True)
class LawFit:
    law: Law
    ia_limit: float
    ib_limit: float
    vc_low: float
    vc_high: float
    worst_db: float  # largest error of Ia or Ib over the fitted points


def fit_window(vc, ia, ib):
    """Points inside the control range where neither branch is near its limit.

    The limits are the largest currents of the sweep, which must reach
    beyond the control range on both sides.
    """
    vc, ia, ib = (np.asarray(v, dtype=float) for v in (vc, ia, ib))
    if vc.ndim != 1 or vc.shape != ia.shape or vc.shape != ib.shape:
        raise FitError("vc, Ia and Ib need the same length")
    if not (np.all(np.isfinite(vc)) and np.all(np.isfinite(ia)) and np.all(np.isfinite(ib))):
        raise FitError("vc, Ia and Ib need finite values")
    if np.any(np.diff(vc) <= 0):
        raise FitError("vc is not a rising sweep")
    if np.any(ia <= 0) or np.any(ib <= 0):
        raise FitError("a branch current is not positive")
    if vc[0] > VC_MIN or vc[-1] < VC_MAX:
        raise FitError(f"the sweep covers {vc[0]:.3f} to {vc[-1]:.3f} V, not the control range")
    ia_limit, ib_limit = ia.max(), ib.max()
    inside = (vc >= VC_MIN - 1e-9) & (vc <= VC_MAX + 1e-9)
    inside &= (ia < LIMIT_SHARE * ia_limit) & (ib < LIMIT_SHARE * ib_limit)
    if np.count_nonzero(inside) < 8:
        raise FitError(f"{np.count_nonzero(inside)} points to fit the law, at least 8 needed")
    return inside, ia_limit, ib_limit


def fit_law(vc, ia, ib, temp_c, scale=SCALE):
    """EKV charge law of M1 and M2 fitted to the Ia/8 and Ib/8 copies.

    Both branches share the floor i0c, the specific current, n, the mobility
    reduction and the overdrive u at the centre vc0. The error is taken in dB
    of each current.
    """
    vc, ia, ib = (np.asarray(v, dtype=float) for v in (vc, ia, ib))
    inside, ia_limit, ib_limit = fit_window(vc, ia, ib)
    v, a, b = vc[inside], ia[inside], ib[inside]

    # Start: centre where the branches cross, floor from the smallest current
    difference = a - b
    if not (difference[0] < 0 < difference[-1]):
        raise FitError("Ia and Ib do not cross inside the fitted window")
    cross = np.flatnonzero(np.diff(np.sign(difference)) > 0)[0]
    vc0 = v[cross] - difference[cross] * (v[cross + 1] - v[cross]) / (difference[cross + 1] - difference[cross])
    i0c = 0.9 * min(ia.min(), ib.min())
    n, u = 1.3, 0.15
    centre = np.interp(vc0, v, a)
    specific = (centre - i0c) / drain_current(1.0, 0.0, u / (2 * n * thermal_voltage(temp_c)))
    start = np.log([i0c, specific, n, u]).tolist() + [0.0, vc0]

    def unpack(p):
        return Law(*np.exp(p[:4]), p[4], p[5], temp_c, scale)

    def residual(p):
        model_a, model_b = unpack(p).currents(v)
        return 20 * np.log10(np.concatenate([model_a / a, model_b / b]))

    best = levenberg_marquardt(residual, start)
    worst = float(np.max(np.abs(residual(best))))
    law = unpack(best)
    if not (0.3 < law.n < 5 and 0.01 < law.u < 1 and law.theta > -0.1 and np.isfinite(worst)):
        raise FitError(f"the law fit ended at n = {law.n:.3g}, u = {law.u:.3g} V, theta = {law.theta:.3g}")
    return LawFit(law, float(ia_limit), float(ib_limit), float(v[0]), float(v[-1]), worst)
