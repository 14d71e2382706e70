import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15
ROOM_K = 300.15


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + ZERO_CELSIUS


def thermal_voltage(temp_k):
    return BOLTZMANN_OVER_CHARGE * np.asarray(temp_k, dtype=float)


# (1) subthreshold drain current
def drain_current(aspect, i0, vgs, vth, eta, temp_k):
    return aspect * i0 * np.exp((vgs - vth) / (eta * thermal_voltage(temp_k)))


# (4) bias voltage of the triode resistor loop
def bias_voltage(vth4, eta, temp_k, k3_over_k4, k2_over_k1):
    return vth4 + 2 * k3_over_k4 * eta * thermal_voltage(temp_k) * np.log(k2_over_k1)


# (6) source voltage of M5
def source_voltage(eta, temp_k, two_k6_over_k7, dvth76):
    return eta * thermal_voltage(temp_k) * np.log(two_k6_over_k7) - dvth76


# (5) with I0 ~ mu V_T^2 ~ T^(2 - m), scaled to its prefactor at T0
def source_current(temp_k, scale_t0, m, gate_source, vth5, eta, t0=ROOM_K):
    temp_k = np.asarray(temp_k, dtype=float)
    return scale_t0 * (temp_k / t0) ** (2 - m) * np.exp((gate_source - vth5) / (eta * thermal_voltage(temp_k)))


# threshold of M5 as a straight line in kelvin
def threshold(temp_k, vth_0k, slope):
    return vth_0k + slope * np.asarray(temp_k, dtype=float)


# the threshold difference of (7): what is left of the exponent of (5) once (4) and (6) take their ratio terms
def threshold_difference(gate_source, vth5, eta, temp_k, ratio_terms):
    return gate_source - vth5 - eta * thermal_voltage(temp_k) * ratio_terms


# (7) with mu ~ T^-m, so I0 ~ T^(2 - m): the output current against its value at T0
def output_current(temp_k, current_t0, m, delta_vth, eta, t0=ROOM_K):
    temp_k = np.asarray(temp_k, dtype=float)
    exponent = delta_vth / (eta * thermal_voltage(temp_k)) - delta_vth / (eta * thermal_voltage(t0))
    return current_t0 * (temp_k / t0) ** (2 - m) * np.exp(exponent)


# (8)
def temperature_coefficient(temp_k, m, delta_vth, eta):
    temp_k = np.asarray(temp_k, dtype=float)
    return (2 - m - delta_vth / (eta * thermal_voltage(temp_k))) / temp_k


# (9): the threshold difference that cancels the mobility term at T
def zero_tc_delta(temp_k, m, eta):
    return (2 - m) * eta * thermal_voltage(temp_k)


# trim DAC: 7 fixed and k switched units of 15, into a diode of three stacks against two in a sink
FIXED_UNITS = 7
MID_UNITS = 15
DIODE_STACKS = 3
SINK_STACKS = 2


def dac_units(code):
    code = np.asarray(code)
    if np.any((code < 0) | (code > 15)):
        raise ValueError("trim code outside 0 to 15")
    return FIXED_UNITS + code


def sink_current(unit_current, code, mirror_error=1.0):
    return unit_current * dac_units(code) * SINK_STACKS / DIODE_STACKS * mirror_error


# line and rejection: relative changes of the core and of the mirror add
def line_sensitivity(core_per_v, mirror_per_v):
    return core_per_v + mirror_per_v


def rejection_db(supply_v, ripple_v, relative_current_ripple):
    return 20 * np.log10((ripple_v / supply_v) / relative_current_ripple)


# noise: flicker plus white, integrated in closed form
def noise_density(frequency, flicker, white):
    return flicker / np.asarray(frequency, dtype=float) + white


def integrated_noise(flicker, white, low=1.0, high=1e4):
    return np.sqrt(flicker * np.log(high / low) + white * (high - low))


# mismatch: a threshold offset dv of a group moves ln I by g(T) dv
def offset_current(nominal, gains, offsets):
    return nominal * np.exp(np.dot(gains, offsets))
