"""First-order model of the reference and the cores (section 2 of the paper)"""

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c) + 273.15) / CHARGE


def aspect(w, l, segments=1):
    """Aspect ratio of a stack, taken as one device of the summed length."""
    return w / (segments * l)


def iref_triode(mucox, s3, vgs3, vth, vds3):
    """Equation 1: Mn3 in triode."""
    return mucox * s3 * (vgs3 - vth) * vds3


def iref_saturation(mucox, s4, vgs4, vth):
    """Equation 2: Mn4 in saturation."""
    return 0.5 * mucox * s4 * (vgs4 - vth) ** 2


def iref_from_vds3(s3, s4, mucox, vds3):
    """Equation 3."""
    return 2 * s3**2 / s4 * mucox * vds3**2


def vgs_subthreshold(vth, eta, temp_c, current, i0, s):
    """Equations 5 and 6."""
    return vth + eta * thermal_voltage(temp_c) * np.log(current / (i0 * s))


def vds3(eta, temp_c, s1, s2):
    """Equation 4 with 5 and 6: the drop across Mn3."""
    return eta * thermal_voltage(temp_c) * np.log(s2 / s1)


def iref(s1, s2, s3, s4, mucox, eta, temp_c):
    """Equation 7."""
    return 2 * s3**2 / s4 * mucox * eta**2 * thermal_voltage(temp_c) ** 2 * np.log(s2 / s1) ** 2


def reference_current(sizing, params_segment, params_pair, temp_c=27.0):
    """Equation 7 for a sizing, with mu*Cox of the segment device and eta of the pair."""
    devices = sizing["devices"]
    s1 = aspect(devices["Mn1"]["w"], devices["Mn1"]["l"]) * devices["Mn1"].get("mult", 1)
    s2 = aspect(devices["Mn2"]["w"], devices["Mn2"]["l"]) * devices["Mn2"].get("mult", 1)
    s3 = aspect(devices["Mn3"]["w"], devices["Mn3"]["l"], devices["Mn3"]["segments"])
    s4 = aspect(devices["Mn4"]["w"], devices["Mn4"]["l"], devices["Mn4"]["segments"])
    return float(iref(s1, s2, s3, s4, params_segment["mucox"], params_pair["eta"], temp_c))


# Cores (section 2.2 of the paper)

def specific_current(eta, mucox, temp_c):
    """2 eta mu Cox VT^2, the factor of equations 12 and 13."""
    return 2 * eta * mucox * thermal_voltage(temp_c) ** 2


def subthreshold_current(vgs, vth, eta, mucox, s, temp_c, vds=None):
    """Equation 12, or equation 13 when vds is None."""
    current = specific_current(eta, mucox, temp_c) * s * np.exp((vgs - vth) / (eta * thermal_voltage(temp_c)))
    if vds is None:
        return current
    return current * (1 - np.exp(-np.asarray(vds) / thermal_voltage(temp_c)))


def vgs_saturated(current, vth, eta, mucox, s, temp_c):
    """Equation 13 solved for the gate-source voltage."""
    return vth + eta * thermal_voltage(temp_c) * np.log(current / (specific_current(eta, mucox, temp_c) * s))


def vgs_a(ratio, eta, temp_c, s_b, s_d):
    """Equation 14: Mna's gate-source voltage, ratio N (or K for the PMOS dual)."""
    return eta * thermal_voltage(temp_c) * np.log(ratio * s_b / s_d)


def v_n(vth, eta, mucox, temp_c, ratio, current, s_b, s_c, s_d):
    """Equation 16: the CTAT core's output above vss."""
    argument = ratio * (ratio + 1) * s_b * current / (specific_current(eta, mucox, temp_c) * s_c * s_d)
    return vth + eta * thermal_voltage(temp_c) * np.log(argument)


def v_p(supply, vth, eta, mucox, temp_c, ratio, current, s_b, s_c, s_d):
    """Equation 17: the PTAT core's output, with the core's supply (the rail) in place of VDD."""
    return supply - v_n(vth, eta, mucox, temp_c, ratio, current, s_b, s_c, s_d)


def v_diff(supply, nmos, pmos, temp_c, n, k, i1, i2, sizes):
    """Equation 18 as V_P - V_N, each core with its own eta, Vth and mu Cox (the paper shares one eta)."""
    vn = v_n(nmos["vth"], nmos["eta"], nmos["mucox"], temp_c, n, i1, sizes["nb"], sizes["nc"], sizes["nd"])
    vp = v_p(supply, pmos["vth"], pmos["eta"], pmos["mucox"], temp_c, k, i2, sizes["pb"], sizes["pc"], sizes["pd"])
    return vp - vn


def core_currents(iref_value, alpha, beta):
    """Equation 19."""
    return alpha * iref_value, beta * iref_value


def v_diff_from_sizes(supply, nmos, pmos, temp_c, n, k, alpha, beta, sizes):
    """Equation 20: equation 18 with the currents of equations 7 and 19, the pair's eta and mu Cox in equation 7."""
    reference = iref(sizes["n1"], sizes["n2"], sizes["n3"], sizes["n4"], nmos["mucox"], nmos["eta"], temp_c)
    i1, i2 = core_currents(reference, alpha, beta)
    return v_diff(supply, nmos, pmos, temp_c, n, k, i1, i2, sizes)


def saturation_margin(ratio, eta, temp_c, s_b, s_c):
    """Drain-source voltage of Mnc (or source-drain of Mpc): Vgsc - Vgsb, body effect left out."""
    return eta * thermal_voltage(temp_c) * np.log((ratio + 1) * s_b / s_c)


def line_deviation(temp_c, values):
    """Equation 21: V_diff less its own least-squares line."""
    temp_c, values = np.asarray(temp_c, dtype=float), np.asarray(values, dtype=float)
    return values - np.polyval(np.polyfit(temp_c, values, 1), temp_c)


# Rail of the PTAT core

def rail_voltage(diode, follower, temp_c, diode_current, load_current):
    """The hvt diode's source-gate voltage less the native follower's gate-source voltage, each by equation 13."""
    gate = vgs_saturated(diode_current, diode["vth"], diode["eta"], diode["mucox"], diode["s"], temp_c)
    return gate - vgs_saturated(load_current, follower["vth"], follower["eta"], follower["mucox"], follower["s"], temp_c)
