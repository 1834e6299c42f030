import dataclasses
import json
import math
import pathlib

import numpy

from okasense import trim

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SETTLE_TOLERANCE = 0.01  # OUT within 1 % of its final value

# SEQUENCER COUNTS
CLOCK_PERIOD = 1e-6
EN_SYNC = 2      # flops between EN and the state register
CH_SYNC = 2      # flops between CH and the state register of seq4
BIAS_COUNT = 2
WAKE_COUNT = 3   # clocks with both gates closed after amp_en
AMP_OK_SYNC = 2  # flops on the returned amp_en
SETTLE_COUNT = 14
RANGE_SYNC = 2
MAKE_COUNT = 4

# BENCH CONDITIONS
VREF = 0.2
SOURCE_CAPACITANCE = 10e-12  # sense mirror's output node, as every bench loads IN
FIRST_EDGE = 0.5e-6          # EN and RANGE change half a clock before a rising edge
NOISE_BAND = (1.0, 1e6)


class ParameterError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Branch:
    resistance: float   # replica resistor (Ohm)
    gate: float         # gate on-resistance with IN at VREF (Ohm)
    capacitance: float  # feedback capacitor (F)

    @property
    def total(self):
        return self.resistance + self.gate


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    temperature: float        # C
    low: Branch               # 500 kOhm range
    high: Branch              # 3.9 MOhm range
    open_loop_gain: float     # V/V, OUT mid-supply
    unity_hz: float
    code_step: float          # input offset per trim code (V), run temperature
    offset: float             # input offset at the middle code (V), run temperature
    offset_27c: float         # the same at 27 C, as the production trim reads it
    leakage: float            # current that the bank draws from IN (A), zero volts across
    noise_frequency: tuple    # Hz
    noise_density: tuple      # op-amp input noise (V/sqrt(Hz))

    def branch(self, range_hi):
        return self.high if range_hi else self.low


# PARAMETER FILE
def save(parameters, path):
    pathlib.Path(path).write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")


def load(path):
    """Parameters from a file written by save(), every value checked."""
    try:
        record = json.loads(pathlib.Path(path).read_text())
        branches = {name: Branch(**record.pop(name)) for name in ("low", "high")}
        parameters = Parameters(**record, **branches)
    except (OSError, ValueError, TypeError, KeyError, AttributeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    check(parameters)
    return parameters


def check(parameters):
    def positive(name, value):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParameterError(f"{name} is {value!r}, not a positive number")

    for range_name in ("low", "high"):
        branch = getattr(parameters, range_name)
        positive(f"{range_name}.resistance", branch.resistance)
        positive(f"{range_name}.capacitance", branch.capacitance)
        if not math.isfinite(branch.gate) or branch.gate < 0:
            raise ParameterError(f"{range_name}.gate is {branch.gate!r}")
    for name in ("open_loop_gain", "unity_hz", "code_step"):
        positive(name, getattr(parameters, name))
    for name in ("temperature", "offset", "offset_27c", "leakage"):
        if not math.isfinite(getattr(parameters, name)):
            raise ParameterError(f"{name} is not finite")

    frequency = numpy.asarray(parameters.noise_frequency, dtype=float)
    density = numpy.asarray(parameters.noise_density, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or frequency.shape != density.shape:
        raise ParameterError("noise spectrum needs matching frequency and density lists")
    if not (numpy.all(numpy.isfinite(density)) and numpy.all(density > 0) and numpy.all(numpy.diff(frequency) > 0)):
        raise ParameterError("noise spectrum must be positive on rising frequencies")
    if frequency[0] > NOISE_BAND[0] or frequency[-1] < NOISE_BAND[1]:
        raise ParameterError(f"noise spectrum does not span {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz")


# TRANSIMPEDANCE
def transimpedance(parameters, range_hi):
    """dOUT/dI at DC: the branch with its gate, reduced by the finite loop gain."""
    gain = parameters.open_loop_gain
    return parameters.branch(range_hi).total * gain / (1 + gain)


def settled_out(parameters, current, range_hi, code=trim.MIDDLE_CODE):
    """Final OUT with the op-amp's offset at a trim code and the bank's leakage through the selected branch."""
    offset = parameters.offset + (code - trim.MIDDLE_CODE) * parameters.code_step
    return VREF + offset + (current + parameters.leakage) * transimpedance(parameters, range_hi)


# CLOSED LOOP
# A one-pole op-amp A = wu/s around Rf || Cf, with Cin at IN, gives
#   OUT/I   = Rf / D(s)
#   OUT/e_n = (1 + s Rf (Cf + Cin)) / D(s)
#   D(s)    = 1 + s (Rf Cf + 1/wu) + s^2 Rf (Cf + Cin) / wu
def denominator(resistance, capacitance, unity_hz, input_capacitance=SOURCE_CAPACITANCE):
    """Natural frequency (rad/s) and damping of D(s)."""
    unity = 2 * math.pi * unity_hz
    natural = math.sqrt(unity / (resistance * (capacitance + input_capacitance)))
    damping = 0.5 * natural * (resistance * capacitance + 1 / unity)
    return natural, damping


def step(time, natural, damping):
    """Unit step response of 1/D(s) from rest."""
    time = numpy.asarray(time, dtype=float)
    if damping < 1 - 1e-9:
        damped = natural * math.sqrt(1 - damping**2)
        decay = numpy.exp(-damping * natural * time)
        return 1 - decay * (numpy.cos(damped * time) + damping * natural / damped * numpy.sin(damped * time))
    if damping > 1 + 1e-9:
        root = math.sqrt(damping**2 - 1)
        fast, slow = -natural * (damping + root), -natural * (damping - root)
        return 1 - (fast * numpy.exp(slow * time) - slow * numpy.exp(fast * time)) / (fast - slow)
    return 1 - (1 + natural * time) * numpy.exp(-natural * time)


def settling_time(start, final, natural, damping, tolerance=SETTLE_TOLERANCE):
    """Time after which OUT, stepping from start to final, stays within tolerance of final."""
    band = tolerance * abs(final)
    if abs(start - final) <= band:
        return 0.0
    slowest = natural * (damping - math.sqrt(damping**2 - 1) if damping > 1 else damping)
    horizon = 60 / slowest
    time = numpy.linspace(0, horizon, 200001)
    error = numpy.abs((start - final) * (1 - step(time, natural, damping)))
    outside = numpy.nonzero(error > band)[0]
    last = outside[-1]
    if last + 1 >= len(time):
        raise ValueError("OUT does not settle inside the horizon")
    # linear interpolation across the last crossing of the band
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def value_after(start, final, natural, damping, elapsed):
    return final + (start - final) * (1 - float(step(elapsed, natural, damping)))


def parallel(first, second):
    return first * second / (first + second)


# WAKE AND RANGE CHANGE
def ready_time(sync=EN_SYNC):
    """READY after EN, or after CH with CH_SYNC: synchroniser, state register, bias count, amp_ok synchroniser
    and settle count."""
    return FIRST_EDGE + (sync + BIAS_COUNT + AMP_OK_SYNC + SETTLE_COUNT) * CLOCK_PERIOD


def wake(parameters, current, start=VREF, range_hi=True, sync=EN_SYNC):
    """OUT settling and READY after EN, in microseconds.

    The loop is taken as linear from amp_en, with OUT starting at start (VREF after power-down). Both branches
    carry the current for WAKE_COUNT clocks, then the selected one alone.
    """
    both = parallel(parameters.low.total, parameters.high.total)
    both_capacitance = parameters.low.capacitance + parameters.high.capacitance
    selected = parameters.branch(range_hi)

    amp_en = FIRST_EDGE + (sync + BIAS_COUNT) * CLOCK_PERIOD
    natural, damping = denominator(both, both_capacitance, parameters.unity_hz)
    joined = value_after(start, VREF + current * both, natural, damping, WAKE_COUNT * CLOCK_PERIOD)

    final = VREF + current * selected.total
    natural, damping = denominator(selected.total, selected.capacitance, parameters.unity_hz)
    out = amp_en + WAKE_COUNT * CLOCK_PERIOD + settling_time(joined, final, natural, damping)
    ready = ready_time(sync)
    return {"out_settle_us": out * 1e6, "ready_us": ready * 1e6, "wake_us": max(out, ready) * 1e6}


def channel_switch(parameters, old_current, new_current, old_range_hi=True, new_range_hi=True):
    """OUT settling and READY after CH changes on tia4, in microseconds.

    seq4 runs the new channel through the counts of a wake, with CH in place of EN. No channel drives
    OUT from the old amp_en falling to the new one rising, and the ADC input holds the old channel's
    OUT meanwhile, so the new loop starts from there.
    """
    held = VREF + old_current * parameters.branch(old_range_hi).total
    new = wake(parameters, new_current, start=held, range_hi=new_range_hi, sync=CH_SYNC)
    return {"out_settle_us": new["out_settle_us"], "ready_us": new["ready_us"], "switch_us": new["wake_us"]}


def range_change(parameters, current, to_high):
    """OUT settling after a RANGE change, in microseconds, through MAKE (both gates) and BREAK."""
    old, new = parameters.branch(not to_high), parameters.branch(to_high)
    both = parallel(old.total, new.total)
    make = FIRST_EDGE + RANGE_SYNC * CLOCK_PERIOD

    natural, damping = denominator(both, old.capacitance + new.capacitance, parameters.unity_hz)
    joined = value_after(VREF + current * old.total, VREF + current * both, natural, damping,
                         MAKE_COUNT * CLOCK_PERIOD)

    final = VREF + current * new.total
    natural, damping = denominator(new.total, new.capacitance, parameters.unity_hz)
    return (make + MAKE_COUNT * CLOCK_PERIOD + settling_time(joined, final, natural, damping)) * 1e6


# OUTPUT NOISE
def input_noise(parameters, frequency):
    """Op-amp input noise density, interpolated on log axes (V/sqrt(Hz))."""
    return numpy.exp(numpy.interp(numpy.log(frequency), numpy.log(parameters.noise_frequency),
                                  numpy.log(parameters.noise_density)))


def output_noise_density(parameters, range_hi, frequency):
    """Output noise density (V/sqrt(Hz)): the branch's thermal current through OUT/I, e_n through OUT/e_n."""
    branch = parameters.branch(range_hi)
    natural, damping = denominator(branch.total, branch.capacitance, parameters.unity_hz)
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    shape = 1 + s * 2 * damping / natural + (s / natural) ** 2
    resistor = 4 * BOLTZMANN * (parameters.temperature + KELVIN) / branch.total * abs(branch.total / shape) ** 2
    noise_gain = 1 + s * branch.total * (branch.capacitance + SOURCE_CAPACITANCE)
    amplifier = (input_noise(parameters, frequency) * abs(noise_gain / shape)) ** 2
    return numpy.sqrt(resistor + amplifier)


def output_noise_rms(parameters, range_hi, band=NOISE_BAND, points=2000):
    frequency = numpy.geomspace(band[0], band[1], points)
    density = output_noise_density(parameters, range_hi, frequency)
    return math.sqrt(numpy.trapezoid(density**2, frequency))


# OFFSET AND TRIM
def channel_offset(parameters, temperature_offset=None):
    """OUT - VREF at zero input, 500 kOhm range: the op-amp's offset and the bank's leakage through R."""
    offset = parameters.offset if temperature_offset is None else temperature_offset
    return offset + parameters.leakage * parameters.low.total


def trimmed_offset(parameters, nominal_step_mv, reading_error=0.0):
    """Offset at the run temperature after the production trim, which reads once at 27 C."""
    reading_mv = 1e3 * (channel_offset(parameters, parameters.offset_27c) + reading_error)
    code = trim.pick_code(reading_mv, nominal_step_mv)
    return channel_offset(parameters) + (code - trim.MIDDLE_CODE) * parameters.code_step, code


# PRODUCTION TRIM OVER SAMPLES
def drift_law(offset_27c, offset_at):
    """Gain and shift of the raw offset at a temperature against the same samples' 27 C offset (least squares)."""
    gain, shift = numpy.polyfit(numpy.asarray(offset_27c, dtype=float), numpy.asarray(offset_at, dtype=float), 1)
    return float(gain), float(shift)


def trim_samples(offset_27c, reading, gain, shift, code_step_mv, nominal_step_mv):
    """Trimmed offsets (mV) of samples whose raw 27 C offsets and trim readings are given in mV.

    At the run temperature the raw offset is gain x offset_27c + shift, and each code
    away from the middle moves it by the code step of that temperature.
    """
    codes = numpy.array([trim.pick_code(value, nominal_step_mv) for value in reading])
    raw = gain * numpy.asarray(offset_27c, dtype=float) + shift
    return raw + (codes - trim.MIDDLE_CODE) * code_step_mv, codes
