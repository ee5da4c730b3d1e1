# --------------------------------------------------------------------------------------------------
# relations.py: equations (2) to (6) of the paper in sympy
# --------------------------------------------------------------------------------------------------

import math

import sympy as sp

T, k_q = sp.symbols("T k_q", positive=True)
VT = k_q * T
I, I_BIAS = sp.symbols("I I_BIAS", positive=True)

# symbols per device
DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10")
K  = {name: sp.Symbol(f"K{name[1:]}", positive=True) for name in DEVICES}
I0 = {name: sp.Function(f"I0_{name[1:]}")(T) for name in DEVICES}
m  = {name: sp.Function(f"m_{name[1:]}")(T) for name in DEVICES}
VTH = {name: sp.Function(f"VTH{name[1:]}")(T) for name in DEVICES}


# equation (2) for VGS
def vgs(name, current):
    return VTH[name] + m[name] * VT * sp.log(current / (K[name] * I0[name]))


# -- Bias loop -------------------------------------------------------------------------------------

# equations (3) and (4)
def bias_current():
    equation = sp.Eq(vgs("M10", I_BIAS), vgs("M9", I_BIAS) + vgs("M8", I_BIAS))
    return equation


def bias_current_paper():
    vgs9 = m["M8"] * VT * sp.log(K["M8"] / K["M10"])
    return K["M9"] * I0["M9"] * sp.exp((vgs9 - VTH["M9"]) / (m["M9"] * VT))


# -- Reference voltage -----------------------------------------------------------------------------

# equation (5)
def reference_voltage(current=I_BIAS):
    return (vgs("M1", current)
            + vgs("M3", 2 * current) - vgs("M2", current)
            + vgs("M5", 3 * current) - vgs("M4", current)
            + vgs("M7", 4 * current) - vgs("M6", current))


# equation (6)
def reference_in_full():
    return reference_voltage(bias_current_paper())


def reference_slope():
    return sp.diff(reference_in_full(), T)


# -- Evaluation at one point -----------------------------------------------------------------------

def substitutions(values, temp):
    result = {k_q: 8.617333e-5, T: temp + 273.15}
    for name, (i0, slope, threshold, k, derivatives) in values.items():
        result[K[name]] = k
        result[I0[name]] = i0
        result[m[name]] = slope
        result[VTH[name]] = threshold
        result[sp.Derivative(I0[name], T)] = i0 * derivatives["log_i0"]
        result[sp.Derivative(m[name], T)] = derivatives["m"]
        result[sp.Derivative(VTH[name], T)] = derivatives["vth"]
    return result


def evaluate(expression, values, temp):
    table = substitutions(values, temp)
    # Substitute the derivatives before the functions they hold, which would otherwise turn them to zero.
    derivatives = {key: value for key, value in table.items() if isinstance(key, sp.Derivative)}
    plain = {key: value for key, value in table.items() if not isinstance(key, sp.Derivative)}
    result = expression.subs(derivatives).subs(plain)
    return float(sp.N(result))


def solve_bias(values, temp, low=1e-18, high=1e-5):
    equation = bias_current()
    difference = sp.lambdify(I_BIAS, (equation.lhs - equation.rhs).subs(
        {key: value for key, value in substitutions(values, temp).items() if not isinstance(key, sp.Derivative)}))
    lower, upper = math.log(low), math.log(high)
    if not (difference(math.exp(lower)) > 0 > difference(math.exp(upper))):
        return float("nan")
    for _ in range(80):
        middle = (lower + upper) / 2
        if difference(math.exp(middle)) > 0:
            lower = middle
        else:
            upper = middle
    return math.exp((lower + upper) / 2)


def text(expression):
    return sp.sstr(sp.simplify(expression))
