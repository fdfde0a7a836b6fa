from dataclasses import dataclass
from itertools import combinations

import numpy as np

from vgameas.lawfit import BOLTZMANN, FitError, ekv_gm
from vgameas.linefit import linear_span

SPECIFIC_RANGE = (1e-10, 1.0)  # amperes searched for an EKV specific current


def two_port(drive, inject):
    """Admittance matrix of a stage from two independent excitations.

    Each excitation is (gate voltage, output voltage, current into the gate,
    current into the output), complex, on one side of the differential stage.
    Returns Y with [i_gate, i_out] = Y [v_gate, v_out].
    """
    if len(drive) != 4 or len(inject) != 4:
        raise FitError("an excitation needs gate and output voltages and currents")
    voltages = np.array([drive[:2], inject[:2]], dtype=complex)
    currents = np.array([drive[2:], inject[2:]], dtype=complex)
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise FitError("an excitation has a value that is not finite")
    if abs(np.linalg.det(voltages)) < 1e-12 * np.abs(voltages).max() ** 2:
        raise FitError("the two excitations are not independent")
    return np.linalg.solve(voltages, currents).T


def _search_specific(error):
    """Specific current that minimises error(specific), on a log grid then refined."""
    grid = np.logspace(np.log10(SPECIFIC_RANGE[0]), np.log10(SPECIFIC_RANGE[1]), 201)
    costs = np.array([error(value) for value in grid])
    pick = int(np.nanargmin(costs))
    low = np.log(grid[max(pick - 1, 0)])
    high = np.log(grid[min(pick + 1, grid.size - 1)])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if error(np.exp(left)) < error(np.exp(right)):
            high = right
        else:
            low = left
    return float(np.exp((low + high) / 2))


@dataclass(frozen=True)
class PairFit:
    n: float
    specific: float
    worst: float  # largest relative error of gm


def fit_pair(current, gm, temp_c):
    """n and specific current of an EKV gm fitted to gm against device current."""
    current, gm = (np.asarray(v, dtype=float) for v in (current, gm))
    if current.shape != gm.shape or current.size < 3:
        raise FitError("pair fit needs at least 3 points of current and gm")
    if np.any(current <= 0) or np.any(gm <= 0) or not np.all(np.isfinite(gm)):
        raise FitError("pair fit needs positive currents and gm")

    def solve(specific):
        shape = ekv_gm(current, 1.0, specific, temp_c) / gm
        inverse_n = shape.sum() / (shape @ shape)
        return inverse_n, shape * inverse_n - 1

    def error(specific):
        return float(np.sum(solve(specific)[1] ** 2))

    specific = _search_specific(error)
    inverse_n, relative = solve(specific)
    return PairFit(1 / inverse_n, specific, float(np.max(np.abs(relative))))


@dataclass(frozen=True)
class OutputFit:
    n: float
    specific: float
    per_pair: float  # output conductance per ampere of pair current
    per_load: float  # output conductance per ampere of load current
    worst: float


def fit_output(pair_current, load_current, conductance, temp_c):
    """Load gm in EKV plus conductances proportional to pair and load current.

    The two proportional terms may not be negative; a term that would be is
    left out and the rest fitted again.
    """
    pair_current, load_current, conductance = (
        np.asarray(v, dtype=float) for v in (pair_current, load_current, conductance)
    )
    if not (pair_current.shape == load_current.shape == conductance.shape) or conductance.size < 4:
        raise FitError("output fit needs at least 4 points")
    if np.any(conductance <= 0) or np.any(load_current <= 0) or np.any(pair_current <= 0):
        raise FitError("output fit needs positive currents and conductances")
    extra = np.column_stack([pair_current, load_current])

    def solve(specific):
        best = None
        shape = ekv_gm(load_current, 1.0, specific, temp_c)
        for size in (2, 1, 0):
            for chosen in combinations(range(2), size):
                columns = np.column_stack([shape, extra[:, list(chosen)]]) / conductance[:, None]
                values, *_ = np.linalg.lstsq(columns, np.ones_like(conductance), rcond=None)
                if np.any(values <= 0):
                    continue
                relative = columns @ values - 1
                cost = float(relative @ relative)
                if best is None or cost < best[0]:
                    terms = np.zeros(2)
                    terms[list(chosen)] = values[1:]
                    best = (cost, values[0], terms, relative)
        return best

    def error(specific):
        found = solve(specific)
        return np.inf if found is None else found[0]

    specific = _search_specific(error)
    found = solve(specific)
    if found is None:
        raise FitError("no output conductance fit with a positive load gm")
    _, inverse_n, terms, relative = found
    return OutputFit(1 / inverse_n, specific, float(terms[0]), float(terms[1]), float(np.max(np.abs(relative))))


def miller(gain, capacitance):
    """Cgs and Cgd from the input capacitance against the stage gain.

    Im(Y)/omega at the gate is Cgs + Cgd (1 + A) with A the real part of the
    gate-to-output gain on the same side, so the line has slope Cgd and
    intercept Cgs + Cgd.
    """
    gain, capacitance = (np.asarray(v, dtype=float) for v in (gain, capacitance))
    if gain.shape != capacitance.shape or gain.size < 3:
        raise FitError("Miller fit needs at least 3 points")
    if np.ptp(gain) <= 0:
        raise FitError("Miller fit needs more than one gain")
    slope, intercept = np.polyfit(gain, capacitance, 1)
    residual = capacitance - (intercept + slope * gain)
    return intercept - slope, slope, float(np.max(np.abs(residual)))


@dataclass(frozen=True)
class Coupling:
    series: float
    bottom: float
    resistance: float


def coupling(frequency, drive, hold):
    """Series C, bottom plate and bias resistor of a coupling cell.

    drive: (current into the input, current out of the held output) with
    1 V on the input; hold: current into the output with 1 V on it and the
    input held.
    """
    omega = 2 * np.pi * frequency
    into_input, out_of_output = drive
    series = out_of_output.imag / omega
    bottom = into_input.imag / omega - series
    conductance = hold.real
    if series <= 0 or bottom < 0 or conductance <= 0:
        raise FitError(f"coupling gives C {series:.3g} F, bottom plate {bottom:.3g} F, G {conductance:.3g} S")
    return Coupling(series, bottom, 1 / conductance)


def single_pole(frequency, response):
    """DC gain and pole of a one-pole fit, A / (1 + j f / fp), to a complex response."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 2:
        raise FitError("pole fit needs at least 2 frequencies")
    if np.any(response == 0) or not np.all(np.isfinite(response)):
        raise FitError("pole fit needs a finite, non-zero response")
    inverse = 1 / response
    gain = 1 / np.mean(inverse.real)
    slope = np.sum(frequency * inverse.imag) / np.sum(frequency * frequency)
    if gain <= 0 or slope <= 0:
        raise FitError("the response is not a low-pass")
    return float(gain), float(1 / (gain * slope))


def noise_corner(frequency, density):
    """White density and flicker corner of density^2 = w^2 (1 + fc / f), least squares in power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise FitError("noise fit needs at least 2 frequencies")
    if np.any(frequency <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise FitError("noise fit needs positive frequencies and densities")
    power = density**2
    columns = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(columns, np.ones_like(power), rcond=None)
    if white <= 0:
        raise FitError("noise fit gives no white floor")
    return float(np.sqrt(white)), float(max(flicker, 0.0) / white)


def source_noise(resistance, temp_c):
    """Thermal noise density of a resistance."""
    return float(np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance))


@dataclass(frozen=True)
class Agreement:
    error_db: float
    vc_low: float
    vc_high: float
    linear_span_db: float


def gain_error(vc, reference_db, model_db):
    """Largest model error over the reference's fitted linear window."""
    vc, reference_db, model_db = (np.asarray(v, dtype=float) for v in (vc, reference_db, model_db))
    if not (vc.shape == reference_db.shape == model_db.shape):
        raise FitError("vc, reference and model gains differ in length")
    if not np.all(np.isfinite(model_db)):
        raise FitError("the model gain is not finite")
    window = linear_span(vc, reference_db)
    inside = (vc >= window.vc_low - 1e-9) & (vc <= window.vc_high + 1e-9)
    error = np.abs(model_db[inside] - reference_db[inside])
    return Agreement(float(error.max()), window.vc_low, window.vc_high, window.span_db)

