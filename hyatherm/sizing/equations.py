"""First-order model of the reference (section 2.1 of the paper)"""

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
