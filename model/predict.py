"""Code and calibrated R_in predicted from block figures."""

from dataclasses import dataclass, field

from .blocks import (ModelError, collector_current, emission_coefficient, emitter_resistance, finite,
                     input_resistance, interpolate, inverse_transconductance, line_current, search)

CODES = 32
CHORD_STEPS = 40


@dataclass
class Stage:
    """The channel or its replica: passives, input devices and the tables taken against collector current.

    injection, heating and share are (current, value) pairs: h and the mean temperature rise of the input devices
    against their total collector current, and the divider's share against the line current."""
    feedback: float
    lower_leg: float
    instances: int
    instance_emitter_ohm: float
    emitter_exponent: float
    emission: float
    emission_slope: float
    nominal_celsius: float
    injection: list
    heating: list
    share: list
    vbe_slope: float = 0.0

    def inverse_gprime(self, collector, ambient, heated=False):
        """1/g' at a collector current. With heated, the static self-heating that a slow step sees is added."""
        rise = interpolate(self.heating, collector)
        device = ambient + rise
        emission = emission_coefficient(self.emission, self.emission_slope, device, self.nominal_celsius)
        injection = interpolate(self.injection, collector)
        emitter = emitter_resistance(self.instance_emitter_ohm, self.emitter_exponent, device, self.nominal_celsius)
        value = inverse_transconductance(collector, emission, device, injection, emitter, self.instances)
        if heated:
            value += self.vbe_slope * self.heating_slope(collector)
        return value

    def heating_slope(self, collector):
        span = max(point[0] for point in self.heating) - min(point[0] for point in self.heating)
        delta = span / 100
        return (interpolate(self.heating, collector + delta) - interpolate(self.heating, collector - delta)) / (2 * delta)

    def input_resistance(self, collector, ambient, heated=False):
        return input_resistance(self.feedback, self.lower_leg, 1 / self.inverse_gprime(collector, ambient, heated))

    def collector(self, line):
        return collector_current(line, interpolate(self.share, line))

    def chord(self, low_collector, step, ambient):
        """Step of the input voltage over a test current step, divided by it: R_in integrated along the collector
        current, which the step itself moves by g' R_in a unit of input current."""
        finite(low_collector, step)
        if step <= 0:
            raise ModelError(f"a test step of {step} A does not rise")
        collector, voltage, increment = low_collector, 0.0, step / CHORD_STEPS
        for _ in range(CHORD_STEPS):
            middle = collector + increment / 2 * self.gain(collector, ambient)
            voltage += increment * self.input_resistance(middle, ambient, heated=True)
            collector += increment * self.gain(middle, ambient)
        return voltage / step

    def gain(self, collector, ambient):
        """Collector current moved by a unit of input current, g' R_in."""
        inverse = self.inverse_gprime(collector, ambient, heated=True)
        return input_resistance(self.feedback, self.lower_leg, 1 / inverse) / inverse


@dataclass
class Bias:
    """DAC currents and mirror ratios at each code, the CTAT shares and the test step.

    line_ratios holds, for each code, every channel line over the reference; the replica's ratio is its line over
    its own reference. step_replica and step_resistor are the test current steps into REP_IN and ZQ at each code."""
    dac: list
    dac_replica: list
    half: float
    ctat: float
    ctat_replica: float
    line_ratios: list
    replica_ratios: list
    step_replica: list
    step_resistor: list
    resistor: float = 240.0
    threshold: float = 0.0

    def __post_init__(self):
        for name in ("dac", "dac_replica", "line_ratios", "replica_ratios", "step_replica", "step_resistor"):
            if len(getattr(self, name)) != CODES:
                raise ModelError(f"{name} holds {len(getattr(self, name))} codes, not {CODES}")
        if len({len(ratios) for ratios in self.line_ratios}) != 1:
            raise ModelError("the codes hold different numbers of channel lines")


@dataclass
class Prediction:
    code: int
    crossing: float
    differences: list
    replica_ohm: list
    lines: list = field(default_factory=list)
    collectors: list = field(default_factory=list)
    r_in: list = field(default_factory=list)


def predict(bias, channel, replica, ambient):
    """The code that the search keeps and every channel's R_in once the half-unit leg is on."""
    replica_ohm, differences = [], []
    for code in range(CODES):
        line = line_current(bias.dac_replica[code], bias.ctat_replica, bias.replica_ratios[code])
        chord = replica.chord(replica.collector(line), bias.step_replica[code], ambient)
        replica_ohm.append(chord)
        differences.append(chord * bias.step_replica[code] - bias.resistor * bias.step_resistor[code] - bias.threshold)
    code = search(lambda trial: differences[trial] > 0)
    prediction = Prediction(code, crossing(differences), differences, replica_ohm)

    # Channels after DONE
    for ratio in bias.line_ratios[code]:
        line = line_current(bias.dac[code] + bias.half, bias.ctat, ratio)
        collector = channel.collector(line)
        prediction.lines.append(line)
        prediction.collectors.append(collector)
        prediction.r_in.append(channel.input_resistance(collector, ambient))
    return prediction


def crossing(differences):
    """The fractional code where the step difference falls through zero, extended past the end codes."""
    for code in range(1, len(differences)):
        if differences[code] <= 0 < differences[code - 1]:
            return code - 1 + differences[code - 1] / (differences[code - 1] - differences[code])
    below, above = (0, 1) if differences[0] <= 0 else (len(differences) - 2, len(differences) - 1)
    slope = differences[above] - differences[below]
    if slope >= 0:
        raise ModelError("the step difference does not fall with the code")
    return below - differences[below] / slope


def error_pct(model, transistors):
    """The model's figure against the transistors', in percent of the transistors'."""
    finite(model, transistors)
    if transistors == 0:
        raise ModelError("a transistor figure of zero gives no relative error")
    return (model - transistors) / transistors * 100


def worst_error_pct(models, transistors):
    """The largest error in magnitude of paired figures, with its sign, and the pair's index."""
    if len(models) != len(transistors) or not models:
        raise ModelError("the model and the transistors give different numbers of figures")
    errors = [error_pct(model, measured) for model, measured in zip(models, transistors)]
    index = max(range(len(errors)), key=lambda position: abs(errors[position]))
    return errors[index], index
