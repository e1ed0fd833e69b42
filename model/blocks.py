"""Block equations of the bias chain, the channel and the replica."""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


class ModelError(ValueError):
    """Block figures that the model cannot use."""


def finite(*values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{value!r} is not a finite number")


def kelvin(celsius):
    finite(celsius)
    if celsius <= -ZERO_CELSIUS:
        raise ModelError(f"{celsius} C lies below absolute zero")
    return celsius + ZERO_CELSIUS


def thermal_voltage(celsius):
    return BOLTZMANN * kelvin(celsius) / CHARGE


def emission_coefficient(nominal, slope, celsius, nominal_celsius):
    """n_F at the device temperature, VBIC's linear temperature term."""
    finite(nominal, slope)
    return nominal * (1 + slope * (celsius - nominal_celsius))


def emitter_resistance(nominal, exponent, celsius, nominal_celsius):
    """r_E at the device temperature, VBIC's power law in absolute temperature."""
    finite(nominal, exponent)
    if nominal < 0:
        raise ModelError(f"an emitter resistance of {nominal} Ohm is negative")
    return nominal * (kelvin(celsius) / kelvin(nominal_celsius)) ** exponent


def high_injection(transconductance, collector, emission, celsius):
    """h from an operating point: the share of I_C/(n_F V_T) that the internal g_m lacks."""
    finite(transconductance, collector)
    if collector <= 0 or transconductance <= 0:
        raise ModelError("a high-injection share needs a positive collector current and g_m")
    return 1 - transconductance * emission * thermal_voltage(celsius) / collector


def inverse_transconductance(collector, emission, celsius, injection, emitter_ohm, emitters):
    """1/g' = n_F V_T / (I_C (1 - h)) + r_E / N."""
    finite(collector, injection)
    if collector <= 0:
        raise ModelError(f"a collector current of {collector} A gives no transconductance")
    if not 0 <= injection < 1:
        raise ModelError(f"a high-injection share of {injection} lies outside 0 to 1")
    if emitters < 1:
        raise ModelError(f"{emitters} emitters")
    return emission * thermal_voltage(celsius) / (collector * (1 - injection)) + emitter_ohm / emitters


def input_resistance(feedback, lower_leg, transconductance):
    """R_in = (R_F + R_b) / (1 + g' R_b)."""
    finite(feedback, lower_leg, transconductance)
    if feedback <= 0 or lower_leg <= 0 or transconductance <= 0:
        raise ModelError("R_F, R_b and g' must be positive")
    return (feedback + lower_leg) / (1 + transconductance * lower_leg)


def line_current(dac, ctat, ratio):
    """A mirror output: its ratio times the reference, the DAC's current plus the CTAT share."""
    finite(dac, ctat, ratio)
    return ratio * (dac + ctat)


def collector_current(line, divider_share):
    """I_C is the line current less what the divider and the cascode's base take."""
    finite(line, divider_share)
    collector = line - divider_share
    if collector <= 0:
        raise ModelError(f"the divider takes {divider_share} A of a {line} A line")
    return collector


def interpolate(table, x):
    """Piecewise-linear value of a table of (x, y) pairs, extended along its end segments."""
    points = sorted(table)
    if len(points) < 2 or len({point[0] for point in points}) < len(points):
        raise ModelError("a table needs two or more points with distinct abscissae")
    finite(x, *(value for point in points for value in point))
    for index in range(1, len(points)):
        if x <= points[index][0] or index == len(points) - 1:
            (x0, y0), (x1, y1) = points[index - 1], points[index]
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ModelError("unreachable")


def search(above, bits=5):
    """The code that a successive-approximation search keeps, from the most significant bit down: each trial bit
    stays where above(trial) holds, so for a falling difference it ends at the largest code still above."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if above(trial):
            code = trial
    return code
