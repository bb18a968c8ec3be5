"""Model parameter fit"""

import math

import numpy

T_REF = 27.0
T_SCALE = 100.0

# coefficients of each temperature polynomial, lowest power first
CORE_DEGREE = 6
DELTA_I_DEGREE = 4
R_S_DEGREE = 2
CONDUCTANCE_DEGREE = 2
OFFSET_DEGREE = 2
GAIN_DEGREE = 2


class FitError(ValueError):
    """The block data cannot give the parameter."""


def scaled(temps):
    return (numpy.asarray(temps, dtype=float) - T_REF) / T_SCALE


def checked(name, temps, values, least):
    """Return both lists as arrays, or raise FitError."""
    if temps is None or values is None:
        raise FitError(f"{name}: no data")
    temps = numpy.asarray(temps, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.shape != values.shape:
        raise FitError(f"{name}: {temps.size} temperatures against {values.size} values")
    if temps.size < least:
        raise FitError(f"{name}: {temps.size} points, at least {least} needed")
    if not (numpy.all(numpy.isfinite(temps)) and numpy.all(numpy.isfinite(values))):
        raise FitError(f"{name}: a value is not finite")
    if len(set(temps.tolist())) != temps.size:
        raise FitError(f"{name}: a temperature is repeated")
    return temps, values


def poly_fit(name, temps, values, degree):
    """Least-squares polynomial in x = (T - 27 C) / 100 K, lowest power first."""
    temps, values = checked(name, temps, values, degree + 2)
    basis = numpy.vander(scaled(temps), degree + 1, increasing=True)
    coefficients, _, rank, _ = numpy.linalg.lstsq(basis, values, rcond=None)
    if rank < degree + 1:
        raise FitError(f"{name}: the temperatures do not fix {degree + 1} coefficients")
    return [float(c) for c in coefficients]


def poly_value(coefficients, temps):
    """Evaluate a poly_fit polynomial at `temps` (a number or a list)."""
    x = scaled(temps)
    total = numpy.zeros_like(x)
    for coefficient in reversed(coefficients):
        total = total * x + coefficient
    return total


def fit_slope(temps, string_v, delta_i, steps):
    """dI(T) and R_s(T) = rs_0 (1 + rs_1 x + rs_2 x^2) from the slope string.

    `string_v` is V(FB) - V(VC) with `steps` units of the string between
    them, and `delta_i` the current that the string carries into VC.
    """
    if steps <= 0:
        raise FitError(f"slope: {steps} string units")
    temps, string_v = checked("slope string", temps, string_v, DELTA_I_DEGREE + 2)
    _, delta_i = checked("slope current", temps, delta_i, DELTA_I_DEGREE + 2)
    di = poly_fit("slope current", temps, delta_i, DELTA_I_DEGREE)

    # linear in rs_0, rs_0 rs_1, rs_0 rs_2, with the fitted current as weight
    current = poly_value(di, temps)
    if numpy.max(numpy.abs(current)) <= 0:
        raise FitError("slope: the string carries no current")
    x = scaled(temps)
    basis = numpy.stack([current * x ** power for power in range(R_S_DEGREE + 1)], axis=1) * steps
    products, _, rank, _ = numpy.linalg.lstsq(basis, string_v, rcond=None)
    if rank < R_S_DEGREE + 1 or products[0] <= 0:
        raise FitError(f"slope: no positive unit resistance fits (rs_0 = {products[0]:.4g})")
    rs = [float(products[0])] + [float(p / products[0]) for p in products[1:]]
    return di, rs


def fit_conductance(temps, delta_i, delta_i_lowered, lowered_by):
    """Output conductance of the dI sources, in siemens against temperature.

    `delta_i_lowered` is the string current with the string's top
    `lowered_by` volts lower, which raises it.
    """
    if not lowered_by > 0:
        raise FitError(f"conductance: the top must be lowered, not moved by {lowered_by!r} V")
    temps, delta_i = checked("conductance", temps, delta_i, CONDUCTANCE_DEGREE + 2)
    _, delta_i_lowered = checked("conductance", temps, delta_i_lowered, CONDUCTANCE_DEGREE + 2)
    conductance = (delta_i_lowered - delta_i) / lowered_by
    if numpy.mean(conductance) <= 0:
        raise FitError("conductance: the current falls as the top is lowered")
    return poly_fit("conductance", temps, conductance, CONDUCTANCE_DEGREE)


def fit_buffer_gain(temps, offset, offset_lowered, lowered_by):
    """Change of the buffer's offset a volt of its input, over temperature.

    `offset_lowered` is the offset with the input `lowered_by` volts lower.
    """
    if not lowered_by > 0:
        raise FitError(f"buffer gain: the input must be lowered, not moved by {lowered_by!r} V")
    temps, offset = checked("buffer gain", temps, offset, GAIN_DEGREE + 2)
    _, offset_lowered = checked("buffer gain", temps, offset_lowered, GAIN_DEGREE + 2)
    return poly_fit("buffer gain", temps, (offset - offset_lowered) / lowered_by, GAIN_DEGREE)


def fit_level(codes, ratios):
    """R_0, R_u and R_tot in units of R_u, from V_L / V_C at several codes."""
    codes, ratios = checked("level", codes, ratios, 2)
    slope, intercept = numpy.polyfit(codes, ratios, 1)
    if slope <= 0 or intercept <= 0:
        raise FitError(f"level: ratio {intercept:.4g} + {slope:.4g} k does not rise from above zero")
    return {"r_0": float(intercept / slope), "r_u": 1.0, "r_tot": float(1.0 / slope)}


def parameters(core, slope, conductance, level, offset, gain, v_tap):
    """Model card parameters from the blocks' fits."""
    di, rs = slope
    values = {}
    values.update({f"go_{i}": c for i, c in enumerate(conductance)})
    values.update({f"vc_{i}": c for i, c in enumerate(core)})
    values.update({f"di_{i}": c for i, c in enumerate(di)})
    values.update({f"rs_{i}": c for i, c in enumerate(rs)})
    values.update(level)
    values.update({f"os_{i}": c for i, c in enumerate(offset)})
    values.update({f"gb_{i}": c for i, c in enumerate(gain)})
    values["vl_0"] = v_tap
    for name, value in values.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
    return values


def model_card(name, values):
    """An ngspice .model line for the compiled kusmo model."""
    fields = " ".join(f"{key}={value:.10g}" for key, value in sorted(values.items()))
    return f".model {name} kusmo {fields}\n"


def largest_error(reference, model):
    """Largest |model - reference| over every code pair and temperature.

    Both are {(level, slope): {temp: volts}}. Returns (volts, code pair, temp).
    """
    if not reference:
        raise FitError("no reference curves")
    worst = None
    for codes, curve in reference.items():
        if codes not in model:
            raise FitError(f"codes {codes}: no model curve")
        if not curve:
            raise FitError(f"codes {codes}: empty reference curve")
        for temp, volts in curve.items():
            if temp not in model[codes]:
                raise FitError(f"codes {codes}: no model value at {temp} C")
            difference = abs(model[codes][temp] - volts)
            if not math.isfinite(difference):
                raise FitError(f"codes {codes}: not finite at {temp} C")
            if worst is None or difference > worst[0]:
                worst = (difference, codes, temp)
    return worst
