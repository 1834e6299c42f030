import dataclasses
import importlib.util
import math
import pathlib
import re

import numpy
import pytest

from okasense import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def parameters():
    return model.load(CASES / "model_parameters.json")


# the model bench at tt, from the signoff run of the channel on commit 6e0642c
@pytest.fixture
def typical():
    return model.load(CASES / "view_tt.json")


# TRANSIMPEDANCE
def test_transimpedance_adds_gate_and_loses_loop_gain(parameters):
    ideal = dataclasses.replace(parameters, open_loop_gain=999.0)
    assert model.transimpedance(ideal, range_hi=False) == pytest.approx(1e6 * 0.999, rel=1e-12)
    assert model.transimpedance(ideal, range_hi=True) == pytest.approx(4.001e6 * 0.999, rel=1e-12)


# CLOSED LOOP
def test_denominator():
    # wu = 1e6 rad/s, Rf = 1 MOhm, Cf = 0, Cin = 1 pF: wn = 1e6 rad/s, damping 0.5
    natural, damping = model.denominator(1e6, 0.0, 1e6 / (2 * math.pi), input_capacitance=1e-12)
    assert natural == pytest.approx(1e6, rel=1e-12)
    assert damping == pytest.approx(0.5, rel=1e-12)


def test_step_critical():
    assert float(model.step(1.0, 1.0, 1.0)) == pytest.approx(1 - 2 / math.e, rel=1e-9)


def test_step_overshoot():
    # damping 0.5 peaks 16.3 % over at pi / wd
    damped = math.sqrt(0.75)
    peak = float(model.step(math.pi / damped, 1.0, 0.5))
    assert peak == pytest.approx(1 + math.exp(-math.pi * 0.5 / damped), rel=1e-9)
    assert peak == pytest.approx(1.163, abs=1e-3)


def test_step_overdamped():
    # damping 1.25, wn = 1: roots -2 and -0.5
    expected = 1 - (4 / 3 * math.exp(-0.5 * 2.0) - 1 / 3 * math.exp(-2 * 2.0))
    assert float(model.step(2.0, 1.0, 1.25)) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.5156, abs=1e-4)


def test_settling_time_single_pole():
    # damping 50 leaves one pole at about -0.01, so 1 % takes 100 ln(100)
    slow = 50 - math.sqrt(50**2 - 1)
    expected = math.log(100 * (1 + slow**2 / (1 - slow**2))) / slow
    assert model.settling_time(0.0, 1.0, 1.0, 50.0) == pytest.approx(expected, rel=2e-3)
    assert model.settling_time(0.0, 1.0, 1.0, 50.0) == pytest.approx(460.5, rel=2e-3)


def test_settling_time_from_above():
    assert model.settling_time(2.0, 1.0, 1.0, 50.0) == pytest.approx(model.settling_time(0.0, 1.0, 1.0, 50.0),
                                                                     rel=1e-6)


def test_settling_time_already_settled():
    assert model.settling_time(1.005, 1.0, 1.0, 0.5) == 0.0


# WAKE AND RANGE CHANGE
def test_ready_time():
    # first edge at 0.5 us, then 2 + 2 + 2 + 14 clocks
    assert model.ready_time() == pytest.approx(20.5e-6, rel=1e-12)


def test_wake_at_zero_current(parameters):
    # OUT already sits at VREF, so it settles as the last gate opens: 0.5 + 4 + 3 us
    wake = model.wake(parameters, 0.0)
    assert wake["out_settle_us"] == pytest.approx(7.5, rel=1e-9)
    assert wake["wake_us"] == pytest.approx(20.5, rel=1e-9)


def test_wake_grows_with_time_constant(parameters):
    slower = dataclasses.replace(parameters, high=dataclasses.replace(parameters.high, capacitance=1e-12))
    assert model.wake(slower, 0.25e-6)["out_settle_us"] > model.wake(parameters, 0.25e-6)["out_settle_us"]


def test_settled_out_adds_trimmed_offset_and_leakage(parameters):
    leaky = dataclasses.replace(parameters, leakage=1e-9)
    expected = model.VREF + 3.5e-3 - 2 * 1e-3 + 0.251e-6 * model.transimpedance(leaky, range_hi=True)
    assert model.settled_out(leaky, 0.25e-6, range_hi=True, code=14) == pytest.approx(expected, rel=1e-12)


# CHANNEL SWITCH
def test_counts_are_those_of_seq4():
    source = (ROOT / "rtl" / "seq4.sv").read_text()
    counts = {name: int(value) for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)", source)}
    spec = importlib.util.spec_from_file_location("seq4_model", ROOT / "benches" / "seq4" / "seq4_model.py")
    seq4_model = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(seq4_model)
    for name in ("BIAS_COUNT", "WAKE_COUNT", "MAKE_COUNT", "SETTLE_COUNT"):
        assert getattr(model, name) == counts[name], name
    assert model.CH_SYNC == model.AMP_OK_SYNC == seq4_model.SYNC_STAGES


def test_switch_ready_time():
    # CH at 0.5 us before an edge, then 2 + 2 + 2 + 14 clocks, as after EN
    assert model.ready_time(model.CH_SYNC) == pytest.approx(20.5e-6, rel=1e-12)


def test_switch_from_vref_is_a_wake(typical):
    switch = model.channel_switch(typical, old_current=0.0, new_current=0.25e-6)
    wake = model.wake(typical, 0.25e-6)
    assert switch["out_settle_us"] == pytest.approx(wake["out_settle_us"], rel=1e-12)
    assert switch["switch_us"] == pytest.approx(wake["wake_us"], rel=1e-12)


def test_switch_starts_from_the_held_level(typical):
    # 0.5 uA in 3.9 MOhm leaves OUT at about 2.15 V on the ADC input
    switch = model.channel_switch(typical, old_current=0.5e-6, new_current=10e-9, old_range_hi=True,
                                  new_range_hi=False)
    held = model.VREF + 0.5e-6 * typical.high.total
    assert held == pytest.approx(2.15, abs=1e-3)
    wake = model.wake(typical, 10e-9, start=held, range_hi=False)
    assert switch["out_settle_us"] == pytest.approx(wake["out_settle_us"], rel=1e-12)
    assert switch["out_settle_us"] > model.wake(typical, 10e-9, range_hi=False)["out_settle_us"]


@pytest.mark.parametrize("old_current, new_current, out_settle_us", [(0.5e-6, 10e-9, 11.59), (10e-9, 0.5e-6, 13.40)])
def test_switch_between_500na_and_10na(typical, old_current, new_current, out_settle_us):
    # the tia4 row: both channels in 3.9 MOhm, READY at most 25 us after CH
    switch = model.channel_switch(typical, old_current, new_current)
    assert switch["out_settle_us"] == pytest.approx(out_settle_us, abs=0.01)
    assert switch["ready_us"] == pytest.approx(20.5, rel=1e-12)
    assert switch["switch_us"] == pytest.approx(20.5, rel=1e-12)
    assert switch["switch_us"] <= 25.0


def test_range_change_at_zero_current(parameters):
    # MAKE at 0.5 + 2 us, BREAK 4 clocks later
    assert model.range_change(parameters, 0.0, to_high=True) == pytest.approx(6.5, rel=1e-9)


# OUTPUT NOISE
def test_resistor_noise_at_low_frequency(parameters):
    quiet = dataclasses.replace(parameters, noise_density=[1e-15] * len(parameters.noise_frequency))
    density = model.output_noise_density(quiet, range_hi=False, frequency=[1.0])[0]
    assert density == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 1e6), rel=1e-4)
    assert density == pytest.approx(128.7e-9, rel=1e-3)


def test_amplifier_noise_gain(parameters):
    # at absolute zero only e_n is left: gain 1 at low frequency, 1 + Cin/Cf = 11 well above Rf Cf
    cold = dataclasses.replace(parameters, temperature=-model.KELVIN, unity_hz=1e12)
    low, high = model.output_noise_density(cold, range_hi=False, frequency=[1.0, 1e6])
    assert low == pytest.approx(10e-9, rel=1e-3)
    assert high == pytest.approx(110e-9, rel=0.03)


def test_resistor_noise_is_kt_over_c(parameters):
    quiet = dataclasses.replace(parameters, noise_density=[1e-15] * len(parameters.noise_frequency),
                                unity_hz=1e12)
    rms = model.output_noise_rms(quiet, range_hi=False, band=(1.0, 1e9), points=20000)
    assert rms == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-12), rel=0.01)


def test_noise_interpolates_on_log_axes(parameters):
    sloped = dataclasses.replace(parameters, noise_density=[1e-6 / math.sqrt(f) for f in parameters.noise_frequency])
    assert model.input_noise(sloped, numpy.array([1e4 * math.sqrt(10)]))[0] == pytest.approx(
        1e-6 / math.sqrt(1e4 * math.sqrt(10)), rel=1e-9)


# OFFSET AND TRIM
def test_trim_cancels_reading(parameters):
    # 3 mV read at 1 mV per code picks code 13; at the run temperature 3.5 mV - 3 x 1 mV is left
    offset, code = model.trimmed_offset(parameters, nominal_step_mv=1.0)
    assert code == 13
    assert offset == pytest.approx(0.5e-3, rel=1e-9)


def test_trim_reading_error_moves_code(parameters):
    offset, code = model.trimmed_offset(parameters, nominal_step_mv=1.0, reading_error=-1e-3)
    assert code == 14
    assert offset == pytest.approx(1.5e-3, rel=1e-9)


def test_leakage_raises_offset(parameters):
    leaky = dataclasses.replace(parameters, leakage=1e-9)
    assert model.channel_offset(leaky) == pytest.approx(3.5e-3 + 1e-3, rel=1e-9)


# PARAMETER FILE
def test_round_trip(parameters, tmp_path):
    model.save(parameters, tmp_path / "parameters.json")
    assert model.load(tmp_path / "parameters.json") == parameters


@pytest.mark.parametrize("name", ["model_garbled.json", "model_no_capacitance.json", "no_such_file.json"])
def test_bad_file_fails(name):
    with pytest.raises(model.ParameterError):
        model.load(CASES / name)


@pytest.mark.parametrize("change", [
    {"unity_hz": -5e6},
    {"code_step": float("nan")},
    {"noise_density": [1e-9, 2e-9]},
    {"noise_frequency": [1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e5, 1e8, 1e9]},
])
def test_bad_value_fails(parameters, change):
    with pytest.raises(model.ParameterError):
        model.check(dataclasses.replace(parameters, **change))


# PRODUCTION TRIM OVER SAMPLES
def test_drift_law_recovers_line():
    offset_27c = numpy.array([-2.0, -0.5, 0.0, 1.0, 3.0])
    assert model.drift_law(offset_27c, 1.3 * offset_27c - 0.2) == pytest.approx((1.3, -0.2), rel=1e-9)


def test_trim_samples():
    # readings of 2 mV and -2 mV at 1 mV per code pick codes 14 and 18
    trimmed, codes = model.trim_samples([2.0, -2.0], [2.0, -2.0], gain=1.5, shift=0.1, code_step_mv=1.2,
                                        nominal_step_mv=1.0)
    assert list(codes) == [14, 18]
    assert trimmed == pytest.approx([3.1 - 2.4, -2.9 + 2.4], rel=1e-9)
