import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15
ROOM_C = 27.0

# the slope search stays above this current to keep clear of junction leakage and solver noise
SLOPE_FLOOR = 1e-13

# overdrive for m, high enough that the moderate-inversion tail moves m by under 1 %
OVERDRIVE = 0.5


class ExtractError(RuntimeError):
    pass


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + ZERO_CELSIUS


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * kelvin(temp_c)


def log_current(current):
    current = np.asarray(current, dtype=float)
    return np.log(np.where(current > 0, current, np.nan))


# slope factor

def slope_factor(curve, temp_c, floor=SLOPE_FLOOR):
    vgs, current, vds = curve["vgs"], curve["id"], curve["vds"]
    vt = thermal_voltage(temp_c)

    # take out the weak-inversion drain factor so a diode, whose V_DS follows V_GS, gives the gate slope alone
    with np.errstate(divide="ignore", invalid="ignore"):
        drain_factor = np.log(-np.expm1(-vds / vt))
        gate_part = log_current(current) - np.where(vds > 0, drain_factor, np.nan)
        slope = np.gradient(gate_part, vgs)

    usable = (current >= floor) & np.isfinite(slope)
    if usable.sum() < 3:
        raise ExtractError(f"fewer than 3 points above {floor:g} A at {temp_c} C, no weak-inversion slope")
    steepest = slope[usable].max()
    if steepest <= 0:
        raise ExtractError(f"current does not rise with V_GS at {temp_c} C")

    eta = 1.0 / (vt * steepest)
    if eta < 1.0:
        raise ExtractError(f"slope factor {eta:.3f} below 1 at {temp_c} C, the sweep is not physical")
    return float(eta)


def slope_factors(table, floor=SLOPE_FLOOR):
    return {temp_c: slope_factor(table.at(temp_c), temp_c, floor) for temp_c in table.temperatures()}


# threshold

def operating_point(curve, current, floor=SLOPE_FLOOR):
    vgs, log_id = curve["vgs"], log_current(curve["id"])
    usable = curve["id"] >= floor
    vgs, log_id = vgs[usable], log_id[usable]
    if len(vgs) < 2 or np.any(np.diff(log_id) <= 0):
        raise ExtractError("drain current is not rising through the sweep, no operating point")
    target = np.log(current)
    if not log_id[0] <= target <= log_id[-1]:
        raise ExtractError(f"{current:g} A lies outside the swept current range")
    return float(np.interp(target, log_id, vgs))


def threshold_at(curve, current):
    vgs = operating_point(curve, current)
    return float(np.interp(vgs, curve["vgs"], curve["vth"]))


def threshold_line(temps_c, thresholds):
    temps_c = np.asarray(temps_c, dtype=float)
    if len(temps_c) < 2 or np.ptp(temps_c) == 0:
        raise ExtractError("a threshold line needs at least two temperatures")
    slope, intercept = np.polyfit(kelvin(temps_c), np.asarray(thresholds, dtype=float), 1)
    return float(intercept), float(slope)


def device_threshold(table, current):
    temps_c = table.temperatures()
    thresholds = [threshold_at(table.at(temp_c), current) for temp_c in temps_c]
    return threshold_line(temps_c, thresholds)


def threshold_value(line, temp_c=ROOM_C):
    intercept, slope = line
    return float(intercept + slope * kelvin(temp_c))


def corner_shift(line, typical_line, temp_c=ROOM_C):
    return threshold_value(line, temp_c) - threshold_value(typical_line, temp_c)


# mobility exponent

def mobility_exponent(table, line, overdrive=OVERDRIVE):
    temps_c = table.temperatures()
    if len(temps_c) < 2:
        raise ExtractError("a mobility exponent needs at least two temperatures")
    log_currents = []
    for temp_c in temps_c:
        curve = table.at(temp_c)
        vgs = threshold_value(line, temp_c) + overdrive
        if not curve["vgs"][0] <= vgs <= curve["vgs"][-1]:
            raise ExtractError(f"V_TH + {overdrive} V = {vgs:.3f} V lies outside the sweep at {temp_c} C")
        log_currents.append(np.interp(vgs, curve["vgs"], log_current(curve["id"])))
    if not np.all(np.isfinite(log_currents)):
        raise ExtractError("no positive current at the overdrive point")
    slope, _ = np.polyfit(np.log(kelvin(temps_c)), log_currents, 1)
    return float(-slope)


# inversion

def inversion_indicator(curve, eta, temp_c):
    with np.errstate(divide="ignore", invalid="ignore"):
        return curve["gm"] * eta * thermal_voltage(temp_c) / curve["id"]


def indicator_at(curve, eta, temp_c, current):
    vgs = operating_point(curve, current)
    usable = curve["id"] > 0
    indicator = inversion_indicator(curve, eta, temp_c)
    return float(np.interp(vgs, curve["vgs"][usable], indicator[usable]))


def weakest(entries):
    # entries are (indicator, label) pairs, the first lowest wins
    entries = list(entries)
    if not entries:
        raise ExtractError("no operating points to compare")
    return min(entries, key=lambda entry: entry[0])


def gm_id_table(table, etas, width, length, floor=SLOPE_FLOOR):
    rows = []
    for temp_c in table.temperatures():
        curve = table.at(temp_c)
        indicator = inversion_indicator(curve, etas[temp_c], temp_c)
        for index in np.flatnonzero(curve["id"] >= floor):
            current = curve["id"][index]
            rows.append((temp_c, curve["vgs"][index], current, current * length / width,
                         curve["gm"][index] / current, indicator[index]))
    return rows


def saturation_margin(curve, current, vds):
    vgs = operating_point(curve, current)
    vdsat = float(np.interp(vgs, curve["vgs"], curve["vdsat"]))
    drain = vgs if vds == "gate" else float(vds)
    return drain - vdsat


# condition (9)

def delta_a(intercepts):
    # exponent of (7): V_TH4 - V_TH5 + V_TH6 - V_TH7, from (4) to (6) with dV_TH76 = V_TH6 - V_TH7
    missing = [name for name in ("M4", "M5", "M6", "M7") if name not in intercepts]
    if missing:
        raise ExtractError(f"condition (9) needs {', '.join(missing)}")
    return intercepts["M4"] - intercepts["M5"] + intercepts["M6"] - intercepts["M7"]


def zero_tc_target(m, eta, temp_c=ROOM_C):
    # with V_TH = a + b T only a adds a 1/T term to the exponent, so (9) becomes Delta a = (2 - m) eta V_T
    return float((2.0 - m) * eta * thermal_voltage(temp_c))


def predicted_tc(m, eta, delta, temp_c=ROOM_C):
    return float((2.0 - m - delta / (eta * thermal_voltage(temp_c))) / kelvin(temp_c))
