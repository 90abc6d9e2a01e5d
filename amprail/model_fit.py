"""Parameters of the Verilog-A model from the block benches, and the -3 dB bandwidth."""

import numpy as np

from amprail import MeasurementError

# Kept in step with the defaults of model/amprailgain.va
LOAD_R = 10e3
LOAD_C = 10e-12
GM_EDGE = 0.1


def _checked(name, values, length=None):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"{name}: need a record of two points or more")
    if length is not None and values.size != length:
        raise MeasurementError(f"{name}: {values.size} points where {length} were expected")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: nan or inf in the record")
    return values


def bandwidth_3db(frequency, gain):
    """Frequency where |gain| first falls 3 dB below its value at the lowest frequency.

    The crossing is interpolated linearly in dB against log frequency.
    """
    frequency = _checked("frequency", frequency).astype(float)
    magnitude = np.abs(_checked("gain", gain, frequency.size))
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency must be positive and rising")
    if magnitude[0] <= 0:
        raise MeasurementError("no gain at the lowest frequency")
    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    below = np.nonzero(level <= -10 * np.log10(2))[0]
    if below.size == 0:
        raise MeasurementError("the gain never falls 3 dB within the sweep")
    index = below[0]
    if index == 0:
        raise MeasurementError("the gain is 3 dB down at the first point")
    target = -10 * np.log10(2)
    x0, x1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    y0, y1 = level[index - 1], level[index]
    return float(10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def fit_gm(cm, gm, vdd, edge=GM_EDGE, order=4):
    """gm0 at VDD/2 and the polynomial coefficients of the model in x = (cm - VDD/2)/(VDD/2 - edge)."""
    cm = _checked("common mode", cm).astype(float)
    gm = _checked("gm", gm, cm.size).astype(float)
    if np.any(gm <= 0):
        raise MeasurementError("gm must be positive at every level")
    if cm.size < order + 1:
        raise MeasurementError(f"{cm.size} levels are too few for a polynomial of order {order}")
    middle = vdd / 2
    x = (cm - middle) / (middle - edge)
    if x.min() > -0.9 or x.max() < 0.9:
        raise MeasurementError("the levels do not reach both ends of the common-mode range")
    coefficients = np.polynomial.polynomial.polyfit(x, gm, order)
    gm0 = coefficients[0]
    if gm0 <= 0:
        raise MeasurementError("the fitted gm at VDD/2 is not positive")
    shape = coefficients[1:] / gm0
    fitted = gm0 * (1 + np.polynomial.polynomial.polyval(x, np.concatenate([[0], shape])))
    return float(gm0), [float(c) for c in shape], float(np.max(np.abs(fitted / gm - 1)))


def open_loop(frequency, gm, r1, c1, cc, rz, gm2, ro, tau1=0.0, load_r=LOAD_R, load_c=LOAD_C):
    """OUT over the input difference of the model's two stages, loaded by load_r and load_c."""
    frequency = np.asarray(frequency, dtype=float)
    result = np.empty(frequency.size, dtype=complex)
    conductance_out = 1 / ro + 1 / load_r
    for index, f in enumerate(frequency):
        s = 2j * np.pi * f
        # nodes x, z, out; the first stage draws gm*vd out of x, lagged by tau1
        matrix = np.array([
            [1 / r1 + s * c1 + 1 / rz, -1 / rz, 0],
            [-1 / rz, 1 / rz + s * cc, -s * cc],
            [gm2, -s * cc, s * cc + conductance_out + s * load_c],
        ], dtype=complex)
        drive = np.array([-gm / (1 + s * tau1), 0, 0], dtype=complex)
        result[index] = np.linalg.solve(matrix, drive)[2]
    return result


def fit_first_stage(frequency, response, gm, c1, cc, rz, gm2, ro, load_r=LOAD_R, load_c=LOAD_C):
    """r1 from the DC gain, then the folding-node lag tau1 from the response below unity gain.

    Returns (r1, tau1, unity-gain frequency). tau1 is fitted from a thirtieth
    of the unity-gain frequency up to it, where the closed-loop bandwidths
    at gains 2 to 8 lie.
    """
    frequency = _checked("frequency", frequency).astype(float)
    response = _checked("response", response, frequency.size).astype(complex)
    magnitude = np.abs(response)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency must be positive and rising")
    if magnitude[0] <= 1:
        raise MeasurementError("open-loop gain at the lowest frequency is 1 or less")
    if magnitude[-1] >= 1:
        raise MeasurementError("the open-loop gain never falls to 1 within the sweep")
    load = 1 / (1 / ro + 1 / load_r)
    r1 = magnitude[0] / (gm * gm2 * load)
    unity = frequency[np.nonzero(magnitude < 1)[0][0]]
    band = (frequency >= unity / 30) & (frequency <= unity)
    if np.count_nonzero(band) < 5:
        raise MeasurementError("too few points below the unity-gain frequency")

    def error(log_tau):
        model = open_loop(frequency[band], gm, r1, c1, cc, rz, gm2, ro, 10 ** log_tau,
                          load_r, load_c)
        return float(np.sum(np.abs(np.log(model / response[band])) ** 2))

    # coarse grid from 1 ps to 1 us, then golden section around the best
    grid = np.linspace(-12, -6, 61)
    best = grid[int(np.argmin([error(value) for value in grid]))]
    low, high = best - 0.1, best + 0.1
    ratio = (np.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(40):
        if error(a) < error(b):
            high, b = b, a
            a = high - ratio * (high - low)
        else:
            low, a = a, b
            b = low + ratio * (high - low)
    return float(r1), float(10 ** ((low + high) / 2)), float(unity)


def fit_noise(frequency, density):
    """White and 1 Hz flicker densities (V/rtHz) of en^2 = white^2 + flicker^2 / f."""
    frequency = _checked("frequency", frequency).astype(float)
    density = _checked("density", density, frequency.size).astype(float)
    if np.any(density <= 0) or np.any(frequency <= 0):
        raise MeasurementError("noise density and frequency must be positive")
    power = density ** 2
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white < 0 or flicker < 0:
        raise MeasurementError("the noise does not fit white plus flicker")
    return float(np.sqrt(white)), float(np.sqrt(flicker))


def output_stage(vout, vdd, gm2, ro, iq, vsatp, vsatn, isource=3e-3, isink=3e-3, load_r=LOAD_R):
    """Small-signal gm and output conductance of the model's class-AB output held at vout.

    The load returns to VDD/2. The drive is found by bisection, since the
    output current rises with it.
    """
    middle = vdd / 2
    edge_p = np.exp(-max(vdd - vout, 0.0) / vsatp)
    edge_n = np.exp(-max(vout, 0.0) / vsatn)

    def sides(drive):
        both = np.sqrt(drive * drive + 4 * iq * iq)
        source = isource * np.tanh(0.5 * (both + drive) / isource)
        sink = isink * np.tanh(0.5 * (both - drive) / isink)
        return source, sink, both

    def net(drive):
        source, sink, _ = sides(drive)
        return source * (1 - edge_p) - sink * (1 - edge_n) - (vout - middle) / ro - (vout - middle) / load_r

    low, high = -0.99 * isink * 4, 0.99 * isource * 4
    if net(low) > 0 or net(high) < 0:
        raise MeasurementError(f"the model's output cannot hold {vout:.3g} V")
    for _ in range(200):
        drive = 0.5 * (low + high)
        if net(drive) > 0:
            high = drive
        else:
            low = drive
    source, sink, both = sides(drive)
    slope_source = 0.5 * (1 + drive / both) / np.cosh(0.5 * (both + drive) / isource) ** 2
    slope_sink = 0.5 * (1 - drive / both) / np.cosh(0.5 * (both - drive) / isink) ** 2
    gm = gm2 * (slope_source * (1 - edge_p) + slope_sink * (1 - edge_n))
    conductance = 1 / ro + 1 / load_r + source * edge_p / vsatp + sink * edge_n / vsatn
    return float(gm), float(conductance)


def fit_headroom(vout, gain, vdd, gm, r1, gm2, ro, iq, side, other=0.1, load_r=LOAD_R):
    """vsatp (side "p", OUT near VDD) or vsatn (side "n") that gives the open-loop DC gain at vout.

    Returns the smallest value tried, 1 mV, where the transistors' gain is
    not below the model's with no headroom loss at all.
    """
    if side not in ("p", "n"):
        raise MeasurementError(f"side must be p or n, not {side!r}")
    if not (np.isfinite(gain) and gain > 1):
        raise MeasurementError(f"open-loop gain {gain} at {vout} V is not above 1")

    def model_gain(log_vsat):
        vsat = 10 ** log_vsat
        pair = (vsat, other) if side == "p" else (other, vsat)
        stage_gm, conductance = output_stage(vout, vdd, gm2, ro, iq, *pair, load_r=load_r)
        return gm * r1 * stage_gm / conductance

    low, high = -3.0, np.log10(0.5)
    if model_gain(low) <= gain:
        return 10 ** low
    if model_gain(high) > gain:
        raise MeasurementError(f"open-loop gain {gain:.4g} at {vout:.3g} V is below the model's range")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if model_gain(middle) > gain:
            low = middle
        else:
            high = middle
    return float(10 ** (0.5 * (low + high)))
