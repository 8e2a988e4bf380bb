"""Expressions of the TechNote on temperature compensation of BJT diff-amps, section Current-Source Circuits."""
import sympy as sp

T, V, VBE, VT, slope = sp.symbols("T V V_BE V_T dVBE_dT", real=True)
R0, R1, R2, I0, ID = sp.symbols("R_0 R_1 R_2 I_0 I_D", positive=True)

# base-divider source: I0 = ((R2/(R1+R2))*V - VBE) / R0, with TC(beta) ignored
DIVIDED = R2 / (R1 + R2) * V
TC_VT = 1 / T


def _base_divider_tc():
    """TC%(I0) of the base-divider source, as the TechNote writes it: -TC%(VBE) / ((R2/(R1+R2))*V/VBE - 1)."""
    vbe_of_t = sp.Function("vbe")(T)
    current = (DIVIDED - vbe_of_t) / R0
    tc = sp.diff(current, T) / current
    return sp.simplify(tc.subs(sp.Derivative(vbe_of_t, T), slope).subs(vbe_of_t, VBE))


TC_BASE_DIVIDER = _base_divider_tc()


def _zero_tc_voltage():
    """TC%(I0) = TC%(VT), solved for the unloaded divider voltage U = (R2/(R1+R2))*V."""
    unloaded = sp.Symbol("U", real=True)
    (solution,) = sp.solve(sp.Eq(TC_BASE_DIVIDER.subs(R2, unloaded * R1 / (V - unloaded)), TC_VT), unloaded)
    return sp.simplify(solution)


ZERO_TC_VOLTAGE = _zero_tc_voltage()

# diode-compensated source: VT*ln(I0/ID) = ID*R2 - I0*R0
TC_DIODE_COMPENSATED = -(VT / (I0 * R0)) * sp.log(I0 / ID) / (T * (1 + VT / (I0 * R0)))


def _diode_ratio():
    ratio = sp.Symbol("r", positive=True)
    tc = TC_DIODE_COMPENSATED.subs(ID, ratio * I0)
    (solution,) = sp.solve(sp.Eq(sp.expand_log(tc, force=True), TC_VT), ratio)
    return sp.simplify(solution)


DIODE_RATIO = _diode_ratio()


def base_divider_tc(lower, upper, supply, vbe, vbe_slope):
    """TC%(I0) in 1/K of the base-divider source, lower = R2 and upper = R1 of the TechNote's divider."""
    return float(TC_BASE_DIVIDER.subs({R2: lower, R1: upper, V: supply, VBE: vbe, slope: vbe_slope}))


def zero_tc_voltage(vbe, vbe_slope, kelvin):
    """The unloaded divider voltage that gives TC%(I0) = TC%(VT) = 1/T."""
    return float(ZERO_TC_VOLTAGE.subs({VBE: vbe, slope: vbe_slope, T: kelvin}))


def diode_ratio(current, resistance, thermal_voltage):
    """I_D/I0 of the diode-compensated source for TC%(I0) = TC%(VT)."""
    return float(DIODE_RATIO.subs({I0: current, R0: resistance, VT: thermal_voltage}))


def diode_compensated_tc(current, resistance, thermal_voltage, diode_current, kelvin):
    """TC%(I0) in 1/K of the diode-compensated source."""
    return float(TC_DIODE_COMPENSATED.subs({I0: current, R0: resistance, VT: thermal_voltage, ID: diode_current,
                                            T: kelvin}))
