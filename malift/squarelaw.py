"""Square-law MOSFET model and fits"""

import math


class SquareLawError(RuntimeError):
    pass


def square_law(gain, threshold, gate, drain):
    """Drain current of a long-channel MOSFET with gate and drain voltages taken from its source."""
    overdrive = gate - threshold
    if overdrive <= 0 or drain <= 0:
        return 0.0
    if drain >= overdrive:
        return gain / 2 * overdrive ** 2
    return gain * (overdrive * drain - drain ** 2 / 2)


def inverter_point(nmos, pmos, vin, vddh):
    """Output voltage and supply current of an inverter whose devices follow the square law."""
    (gain_n, threshold_n), (gain_p, threshold_p) = nmos, pmos
    if vin <= threshold_n or vddh - vin <= threshold_p:
        raise SquareLawError("the square law leaves one device of the inverter off")

    # bisect the output where the two currents meet
    low, high = 0.0, vddh
    for _ in range(200):
        out = (low + high) / 2
        pull_down = square_law(gain_n, threshold_n, vin, out)
        pull_up = square_law(gain_p, threshold_p, vddh - vin, vddh - out)
        if pull_down > pull_up:
            high = out
        else:
            low = out
    out = (low + high) / 2
    current = square_law(gain_n, threshold_n, vin, out)
    return {
        "out": out, "current": current,
        "nmos_saturated": out >= vin - threshold_n,
        "pmos_saturated": vddh - out >= vddh - vin - threshold_p,
    }


def steepest_tangent(gates, values, sweep):
    """Slope and index of the steepest central difference of values against the gate voltage."""
    if len(gates) != len(values):
        raise SquareLawError(f"{sweep} sweep has {len(gates)} gate voltages and {len(values)} values")
    if len(gates) < 5:
        raise SquareLawError(f"{sweep} sweep too short")
    if not all(map(math.isfinite, [*gates, *values])):
        raise SquareLawError(f"{sweep} sweep holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(gates, gates[1:])):
        raise SquareLawError(f"{sweep} sweep gate voltages do not rise")

    slopes = [(values[i + 1] - values[i - 1]) / (gates[i + 1] - gates[i - 1])
              for i in range(1, len(gates) - 1)]
    steepest = max(range(len(slopes)), key=slopes.__getitem__)
    if slopes[steepest] <= 0:
        raise SquareLawError(f"{sweep} sweep never turns on")
    return slopes[steepest], steepest + 1


def fit_saturation(gates, currents):
    """Threshold and gain factor from the steepest tangent of sqrt(Id) against Vgs."""
    roots = [math.sqrt(max(current, 0.0)) for current in currents]
    slope, i = steepest_tangent(gates, roots, "saturation")
    return {"threshold": gates[i] - roots[i] / slope, "gain": 2 * slope ** 2}


def fit_linear(gates, currents, drain):
    """Threshold and gain factor from the steepest tangent of Id against Vgs at a small Vds."""
    slope, i = steepest_tangent(gates, currents, "linear")
    return {"threshold": gates[i] - currents[i] / slope - drain / 2, "gain": slope / drain}
