"""Measurements on ngspice results."""

import cmath
import math
import re


class MeasureError(RuntimeError):
    """A measurement that cannot be made from what the simulation gave."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(text, names):
    """The last value printed as 'name = number' for each name; any name missing or unparsed fails."""
    found = {}
    for line in text.split("\n"):
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            if not re.fullmatch(NUMBER, match[2]):
                raise MeasureError(f"{match[1]} was printed as {match[2]!r}, which is no number")
            found[match[1].lower()] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"the log has no value for {', '.join(missing)}")
    return found


def read_table(path, width, least=2):
    """Rows of a wrdata file as tuples of floats; a short, empty or garbled file fails."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != width:
                raise MeasureError(f"{path}:{number} has {len(words)} columns, not {width}")
            try:
                rows.append(tuple(float(word) for word in words))
            except ValueError:
                raise MeasureError(f"{path}:{number} is not numeric: {line.strip()!r}") from None
    if len(rows) < least:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    return rows


def _checked(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs two or more points, with a value for every time")
    if any(not math.isfinite(value) for value in (*times, *values)):
        raise MeasureError("a waveform holds a value that is not finite")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("a waveform's times must not run backwards")


def settle_time(times, values, start, tolerance, hold=None):
    """Time from start until the waveform stays within tolerance (a share) of its last value.

    It must then stay there for hold seconds at least (default: a quarter of the run after start), so that the
    last value is a settled one."""
    _checked(times, values)
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"the start {start:g} s lies outside the waveform")
    final = values[-1]
    if final == 0:
        raise MeasureError("the waveform ends at zero, so a relative band has no meaning")
    band = abs(final) * tolerance
    settled = start
    for time, value in zip(times, values):
        if abs(value - final) > band:
            settled = max(settled, time)
    hold = (times[-1] - start) / 4 if hold is None else hold
    if settled > times[-1] - hold:
        raise MeasureError("the waveform does not settle within the run")
    return settled - start


def average(times, values, begin, end):
    """Mean of a waveform over [begin, end] by the trapezoid rule."""
    _checked(times, values)
    if not (times[0] <= begin < end <= times[-1]):
        raise MeasureError(f"the window {begin:g} to {end:g} s lies outside the waveform")
    area, last_time, last_value = 0.0, begin, value_at(times, values, begin)
    for time, value in zip(times, values):
        if begin < time < end:
            area += (time - last_time) * (value + last_value) / 2
            last_time, last_value = time, value
    area += (end - last_time) * (value_at(times, values, end) + last_value) / 2
    return area / (end - begin)


def value_at(times, values, time):
    """The waveform at one time, by linear interpolation."""
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            share = 0.0 if span == 0 else (time - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def idle_power(analog_volts, analog_amps, line_amps, logic_volts, logic_amps):
    """Steady power less the channel lines: every current is a mean drawn from its supply, in amperes."""
    drawn = analog_amps - sum(line_amps)
    if drawn < 0 or logic_amps < 0:
        raise MeasureError("a supply delivers less than the lines it feeds, so a current has the wrong sign")
    return analog_volts * drawn + logic_volts * logic_amps


def impedance_at(frequencies, voltages, currents, frequency):
    """Magnitude and phase in degrees of V/I at one frequency, interpolated on a log axis."""
    if not (len(frequencies) == len(voltages) == len(currents)) or len(frequencies) < 2:
        raise MeasureError("an impedance needs two or more frequencies, each with a voltage and a current")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep")
    impedances = []
    for voltage, current in zip(voltages, currents):
        if current == 0:
            raise MeasureError("the input current is zero, so the impedance is undefined")
        impedances.append(voltage / current)
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            low, high = frequencies[index - 1], frequencies[index]
            share = 0.0 if high == low else math.log(frequency / low) / math.log(high / low)
            magnitude = math.exp((1 - share) * math.log(abs(impedances[index - 1])) + share * math.log(abs(impedances[index])))
            phase = (1 - share) * cmath.phase(impedances[index - 1]) + share * cmath.phase(impedances[index])
            return magnitude, math.degrees(phase)
    raise MeasureError("unreachable")


def port_impedance(reflection, reference):
    """The impedance seen at a port from its reflection coefficient against a real reference impedance."""
    if reflection == 1 or not (math.isfinite(reflection.real) and math.isfinite(reflection.imag)):
        raise MeasureError(f"the reflection {reflection} gives no finite impedance")
    return reference * (1 + reflection) / (1 - reflection)


def largest_change_pct(reference, values):
    """The largest departure of any value from the reference, in percent of the reference."""
    if reference == 0 or not values:
        raise MeasureError("a change needs a non-zero reference and one or more values")
    if any(not math.isfinite(value) for value in (reference, *values)):
        raise MeasureError("a value is not finite")
    return max(abs(value - reference) for value in values) / abs(reference) * 100


def crossing(evaluate, lowest=0, highest=31):
    """Where a falling function of the code crosses zero, as a fractional code, by bisection.

    evaluate(code) gives the replica's step less the resistor's. Returns (crossing, largest code still above zero,
    {code: value}). Outside the range the crossing is extrapolated from the two end codes."""
    seen = {}

    def value(code):
        if code not in seen:
            seen[code] = evaluate(code)
            if not math.isfinite(seen[code]):
                raise MeasureError(f"code {code} gave {seen[code]}")
        return seen[code]

    # Bisect first: for a falling function the ends are evaluated only when the crossing lies beyond them
    low, high = lowest, highest
    while high - low > 1:
        middle = (low + high) // 2
        if value(middle) > 0:
            low = middle
        else:
            high = middle
    if low == lowest and value(lowest) <= 0:
        high = lowest
    elif high == highest and value(highest) > 0:
        low = highest
    return closed(value, seen, low, high, lowest, highest)


def closed(value, seen, low, high, lowest, highest):
    """The fractional crossing between the highest code above zero (low) and the lowest one below (high), each an
    end of the range less or more one where the crossing lies outside it, with the kept code and the values seen."""
    if low == highest:
        below, above, kept = highest - 1, highest, highest
    elif high == lowest:
        below, above, kept = lowest, lowest + 1, lowest - 1
    else:
        below, above, kept = low, high, low
    slope = value(above) - value(below)
    if slope >= 0:
        raise MeasureError(f"the step difference does not fall from code {below} to {above}")
    return below + value(below) / -slope, kept, dict(sorted(seen.items()))


def crossing_from(evaluate, guess, slope, lowest=0, highest=31, limit=32):
    """The same crossing as crossing(), found from a first guess and an expected slope in fewer evaluations.

    Each next code comes from the line through the two evaluated codes nearest to zero (the expected slope
    while only one is known), kept strictly inside the bracket found so far, so the search always closes in.
    It stops when two adjacent codes bracket zero, or an end code shows that the crossing lies beyond it, and
    fails after limit evaluations. Returns what crossing() returns."""
    seen = {}

    def value(code):
        if code not in seen:
            if len(seen) >= limit:
                raise MeasureError(f"the search did not close within {limit} codes")
            seen[code] = evaluate(code)
            if not math.isfinite(seen[code]):
                raise MeasureError(f"code {code} gave {seen[code]}")
        return seen[code]

    code = min(max(guess, lowest), highest)
    while True:
        value(code)
        above = [trial for trial in seen if seen[trial] > 0]
        below = [trial for trial in seen if seen[trial] <= 0]
        if above and below and max(above) > min(below):
            raise MeasureError(f"the step difference does not fall with the code: {dict(sorted(seen.items()))}")
        low = max(above) if above else lowest - 1
        high = min(below) if below else highest + 1
        if high - low == 1 and lowest <= low and high <= highest:
            break
        if low == highest or high == lowest:
            break
        nearest = sorted(seen, key=lambda trial: abs(seen[trial]))[:2]
        if len(nearest) == 2 and seen[nearest[0]] != seen[nearest[1]]:
            first, second = nearest
            estimate = first + seen[first] * (second - first) / (seen[first] - seen[second])
        else:
            estimate = nearest[0] + seen[nearest[0]] / -slope
        # Take the unknown code nearest the estimate, strictly inside the bracket
        candidates = [trial for trial in range(max(low + 1, lowest), min(high - 1, highest) + 1) if trial not in seen]
        if not candidates:
            raise MeasureError(f"the search ran out of codes: {dict(sorted(seen.items()))}")
        code = min(candidates, key=lambda trial: abs(trial - estimate))
    return closed(value, seen, low, high, lowest, highest)


def agree(first, second, tolerance):
    """Whether two lists of currents agree, each within tolerance (a share) of the first."""
    if len(first) != len(second) or not first:
        raise MeasureError("the two lists of currents differ in length")
    return all(abs(b - a) <= abs(a) * tolerance for a, b in zip(first, second))


def first_rise(times, values, level, after=0.0):
    """The first time after 'after' that the waveform crosses level going up, or None."""
    _checked(times, values)
    for index in range(1, len(times)):
        if times[index] > after and values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def every_rise(times, values, level):
    """Every upward crossing of level."""
    _checked(times, values)
    found = []
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found
