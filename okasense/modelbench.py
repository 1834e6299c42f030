import os
import pathlib
import sys

from okasense import model, ngspice, trim, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
WAKE_CURRENTS = {"10na": 10e-9, "250na": 0.25e-6, "500na": 0.5e-6}
RANGE_CURRENT = 0.5e-6


def simulate(folder, name, header, netlist, temperature=None):
    folder.mkdir(exist_ok=True)
    ngspice.write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(ngspice.command_deck(DECKS / f"{name}.sp", header, netlist, temperature))
    return ngspice.figures(ngspice.run(deck, folder))


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise ngspice.SimulationError(f"{deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def block_parameters(folder, header, netlist, corner, temperature):
    values = {name: simulate(folder, name, header, netlist) for name in ("bank", "amplifier", "channel")}
    # The production trim reads at 27 C, so the amplifier runs there too.
    if temperature != trim.TRIM_TEMPERATURE:
        values["amplifier_27c"] = simulate(folder / "trim_temperature", "amplifier", header, netlist,
                                           trim.TRIM_TEMPERATURE)

    r_500k, r_3m9, branch_500k, branch_3m9, cf_500k, cf_3m9, leakage = need(
        values["bank"], ["r_500k_ohm", "r_3m9_ohm", "branch_500k_ohm", "branch_3m9_ohm",
                         "cf_500k_f", "cf_3m9_f", "leakage_a"], "bank")
    gain, unity, step, offset = need(
        values["amplifier"], ["open_loop_gain", "unity_hz", "code_step_v", "offset_v"], "amplifier")
    offset_27c = offset
    if "amplifier_27c" in values:
        offset_27c, = need(values["amplifier_27c"], ["offset_v"], "amplifier at 27 C")

    spectrum = waveform.read(folder / "amplifier_noise.txt")
    parameters = model.Parameters(
        corner=corner, temperature=temperature,
        low=model.Branch(r_500k, branch_500k - r_500k, cf_500k),
        high=model.Branch(r_3m9, branch_3m9 - r_3m9, cf_3m9),
        open_loop_gain=gain, unity_hz=unity, code_step=step,
        offset=offset, offset_27c=offset_27c, leakage=leakage,
        noise_frequency=[float(f) for f in spectrum["frequency"].real],
        noise_density=[float(d) for d in spectrum["inoise_spectrum"].real])
    model.check(parameters)
    transistors = need(values["channel"], ["gain_500k_ohm", "gain_3m9_ohm"], "channel")
    return parameters, transistors


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    built, (channel_500k, channel_3m9) = block_parameters(folder, header, netlist, corner, temperature)
    model.save(built, folder / "model_parameters.json")
    parameters = model.load(folder / "model_parameters.json")

    # AGREEMENT ON TRANSIMPEDANCE
    gain_500k = model.transimpedance(parameters, range_hi=False)
    gain_3m9 = model.transimpedance(parameters, range_hi=True)
    figures = {
        "gain_500k_err_pct": 100 * (gain_500k / channel_500k - 1),
        "gain_3m9_err_pct": 100 * (gain_3m9 / channel_3m9 - 1),
        "model_gain_500k_kohm": gain_500k / 1e3,
        "model_gain_3m9_kohm": gain_3m9 / 1e3,
        "channel_gain_500k_kohm": channel_500k / 1e3,
        "channel_gain_3m9_kohm": channel_3m9 / 1e3,
    }

    # PREDICTIONS
    for name, current in WAKE_CURRENTS.items():
        predicted = model.wake(parameters, current)
        figures[f"model_wake_{name}_us"] = predicted["wake_us"]
        figures[f"model_out_settle_{name}_us"] = predicted["out_settle_us"]
    figures["model_range_settle_us"] = max(model.range_change(parameters, RANGE_CURRENT, to_high)
                                           for to_high in (True, False))
    figures["model_noise_3m9_uv_rms"] = 1e6 * model.output_noise_rms(parameters, range_hi=True)
    figures["model_noise_500k_uv_rms"] = 1e6 * model.output_noise_rms(parameters, range_hi=False)
    trimmed, code = model.trimmed_offset(parameters, trim.NOMINAL_CODE_STEP_MV)
    figures["model_offset_trimmed_mv"] = 1e3 * trimmed
    figures["model_trim_code"] = code

    # BLOCK PARAMETERS
    figures["model_gate_500k_ohm"] = parameters.low.gate
    figures["model_gate_3m9_ohm"] = parameters.high.gate
    figures["model_cf_500k_pf"] = parameters.low.capacitance * 1e12
    figures["model_cf_3m9_pf"] = parameters.high.capacitance * 1e12
    figures["model_unity_mhz"] = parameters.unity_hz / 1e6
    figures["model_code_step_mv"] = parameters.code_step * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, model.ParameterError, waveform.WaveformError, KeyError, ValueError) as error:
        print(f"okasense.modelbench: {error}", file=sys.stderr)
        sys.exit(1)
