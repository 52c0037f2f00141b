"""Physical constants and the saturation rule for devices in weak inversion."""

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# a weak-inversion device counts as saturated with V_DS of this many U_T
SATURATION_THERMAL_VOLTAGES = 4


def thermal_voltage(temp_c):
    """U_T in V at temp_c in C; takes a number or a numpy array."""
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def saturation_margin(vds, temp_c):
    """V_DS over the saturation V_DS; a device is saturated at 1 or more."""
    return vds / (SATURATION_THERMAL_VOLTAGES * thermal_voltage(temp_c))
