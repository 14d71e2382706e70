import numpy as np

from . import reference

ROOM_C = 27.0


class FitError(RuntimeError):
    pass


def _checked(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    length = len(arrays[0])
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise FitError("inputs of unequal length")
        if not np.all(np.isfinite(array)):
            raise FitError("input that is not finite")
    return arrays


# slope factor of M5 in the circuit, from two gate voltages at each temperature
def slope_factor(temp_c, vgs_low, vgs_high, current_low, current_high):
    temp_c, vgs_low, vgs_high, current_low, current_high = _checked(
        temp_c, vgs_low, vgs_high, current_low, current_high)
    if np.any(current_low <= 0) or np.any(current_high <= 0):
        raise FitError("current not positive at a gate step")
    step = vgs_high - vgs_low
    rise = np.log(current_high / current_low)
    if np.any(step <= 0) or np.any(rise <= 0):
        raise FitError("current does not rise with the gate voltage of M5")
    return step / (reference.thermal_voltage(reference.kelvin(temp_c)) * rise)


# (2) and (3): I_B = K4 mu Cox / 2 (2 K3/K4 eta V_T ln N)^2, so the bias current goes as T^(2 - m)
def mobility_exponent(temp_c, bias_current):
    temp_c, bias_current = _checked(temp_c, bias_current)
    if len(temp_c) < 4 or np.ptp(temp_c) < 20:
        raise FitError("the fit needs four temperatures over at least 20 C")
    if np.any(bias_current <= 0):
        raise FitError("bias current not positive over the sweep")
    slope, _ = np.polyfit(np.log(reference.kelvin(temp_c)), np.log(bias_current), 1)
    return float(2 - slope)


# (5) against temperature with m and eta(T) known and V_GS5 = V_B - V_P read from the core:
# ln I - (2 - m) ln(T/T0) - V_GS5/(eta V_T) = ln S(T0) - (a5 + b5 T)/(eta V_T)
# The slope b5 adds b5 q/(eta k) to ln I, which only the temperature dependence of eta tells apart
# from the prefactor, so a flat eta is refused.
ETA_SPAN = 0.01


def source_current(temp_c, current, gate_source, eta, m, t0=reference.ROOM_K):
    temp_c, current, gate_source, eta = _checked(temp_c, current, gate_source, eta)
    if len(temp_c) < 4 or np.ptp(temp_c) < 20:
        raise FitError("the fit needs four temperatures over at least 20 C")
    if np.any(current <= 0):
        raise FitError("current not positive over the sweep")
    if np.any(eta < 1):
        raise FitError("slope factor below 1 is not physical")
    if np.ptp(eta) < ETA_SPAN * np.mean(eta):
        raise FitError("slope factor flat over temperature, the threshold slope cannot be fitted")
    if not np.isfinite(m):
        raise FitError("mobility exponent is not finite")
    temp_k = reference.kelvin(temp_c)
    thermal = eta * reference.thermal_voltage(temp_k)
    columns = np.column_stack([np.ones_like(temp_k), -1 / thermal, -temp_k / thermal])
    target = np.log(current) - (2 - m) * np.log(temp_k / t0) - gate_source / thermal
    (log_scale, vth_0k, slope), *_ = np.linalg.lstsq(columns, target, rcond=None)
    return {"scale_t0": float(np.exp(log_scale)), "m": float(m), "vth_0k": float(vth_0k), "slope": float(slope)}


# the mirror's departure from (7 + k) 2/3, as a straight line in temperature
def mirror_error(temp_c, unit_current, sink_current, code):
    temp_c, unit_current, sink_current = _checked(temp_c, unit_current, sink_current)
    if np.any(unit_current <= 0) or np.any(sink_current <= 0):
        raise FitError("mirror current not positive")
    ratio = sink_current / reference.sink_current(unit_current, code)
    slope, offset = np.polyfit(temp_c - ROOM_C, ratio, 1)
    return {"offset": float(offset), "slope": float(slope)}


def mirror_line(fitted, temp_c):
    return fitted["offset"] + fitted["slope"] * (np.asarray(temp_c, dtype=float) - ROOM_C)


# relative change per volt of supply, from a straight line through a supply sweep
def supply_slope(supply, current):
    supply, current = _checked(supply, current)
    if len(supply) < 2 or np.ptp(supply) <= 0:
        raise FitError("supply sweep has no span")
    if np.any(current <= 0):
        raise FitError("current not positive over the supply sweep")
    slope, offset = np.polyfit(supply, current, 1)
    return float(slope / np.mean(current))


# flicker and white parts of a current noise density, fitted with relative weights
def noise_terms(frequency, density):
    frequency, density = _checked(frequency, density)
    if len(frequency) < 3 or np.any(frequency <= 0) or np.any(density <= 0):
        raise FitError("noise spectrum empty or not positive")
    weight = 1 / density
    columns = np.column_stack([1 / frequency, np.ones_like(frequency)]) * weight[:, None]
    (flicker, white), *_ = np.linalg.lstsq(columns, density * weight, rcond=None)
    if flicker < 0 or white < 0:
        raise FitError("noise spectrum gives a negative flicker or white term")
    return {"flicker": float(flicker), "white": float(white)}


def worst_difference_pct(model, transistors):
    model, transistors = _checked(model, transistors)
    if np.any(transistors <= 0):
        raise FitError("transistor current not positive")
    return float(np.max(np.abs(model - transistors) / transistors) * 100)
