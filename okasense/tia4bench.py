import argparse
import os
import pathlib
import re
import sys

import numpy as np

from okasense import measure, model, modelbench, ngspice, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "tia4"
MICROSECOND = 1e-6
OUT_TOLERANCE = 0.01

# SWITCH DECK TIMES (s)
EN_RISE = 3e-6
IDLE_STEP = 40e-6
SWITCHES = (50e-6, 80e-6)  # to channel 0 at 0.5 uA, then back to channel 1 at 10 nA
CURRENTS = {"500na": 0.5e-6, "10na": 10e-9}
SWITCH_END = 110e-6
ACTIVE_WINDOW = (35e-6, 40e-6)  # channel 1 settled, before the idle step


class BenchError(Exception):
    pass


# NETLIST
def tail_devices(netlist, cell="tia"):
    """Instances of the op-amp's tail mirror in the extracted cell: PMOS from vdd to xamp_xt,
    gated by itail. Each copy of XMT is a device of its own in the extraction."""
    text = pathlib.Path(netlist).read_text().replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt {cell} .*?^\.ends", text)
    if not body:
        raise BenchError(f"{netlist} has no subcircuit {cell}")
    devices = []
    for line in body[0].splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        drain, gate, source, model_name = fields[1].lower(), fields[2].lower(), fields[3].lower(), fields[5].lower()
        if model_name == "sg13_hv_pmos" and gate == "itail" and {drain, source} == {"xamp_xt", "vdd"}:
            devices.append(fields[0].lower())
    if not devices:
        raise BenchError(f"no tail device of the op-amp found in {cell} of {netlist}")
    return devices


def tail_vectors(instance, devices):
    return [f"@n.{instance}.{device}.nsg13_hv_pmos[ids]" for device in devices]


# WAVEFORM EDGES
def crossing(time, signal, level, after, rising):
    """First crossing of level in the given sense after the time `after`."""
    times = measure.crossings(time, signal, level, rising)
    times = times[times > after]
    if len(times) == 0:
        raise measure.MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    return float(times[0])


def average(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise measure.MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


# SWITCH BENCH
def switch_deck(folder, header, netlist, temperature):
    devices = tail_devices(netlist)
    dut = tail_vectors("xdut.xch1", devices)
    lone = tail_vectors("xlone", devices)
    text = ngspice.command_deck(DECKS / "switch.sp", header, netlist, temperature)
    text = text.replace("TAIL_SAVES", " ".join(dut + lone))
    text = text.replace("TAIL_DUT", " + ".join(f"abs({vector})" for vector in dut))
    text = text.replace("TAIL_LONE", " + ".join(f"abs({vector})" for vector in lone))
    return local_cosim(folder, text)


def local_cosim(folder, text):
    """The sequencer harnesses inlined, with d_cosim reading its compiled logic from a link in the
    run folder, as in signoff's own decks."""
    for name in ("seq4.vvp",):
        link = folder / name
        if not (ROOT / "build" / "rtl" / name).is_file():
            raise BenchError(f"build/rtl/{name} is missing, run make rtl")
        if not link.exists():
            link.symlink_to(ROOT / "build" / "rtl" / name)
    for harness in ("seq4.inc",):
        path = ROOT / "benches" / "lib" / harness
        text = text.replace(f".include {path}\n", path.read_text().replace("$ROOT/build/rtl/", "./"))
    if "$ROOT" in text:
        raise BenchError("a $ROOT path is left in the deck")
    return text


def switch(folder, header, netlist, vddl, temperature):
    deck = folder / "switch.sp"
    deck.write_text(switch_deck(folder, header, netlist, temperature))
    ngspice.run(deck, folder)
    return switch_figures(waveform.read(folder / "switch.txt", end=SWITCH_END), vddl)


def switch_figures(record, vddl):
    """Figures of the switch deck's record: each switch's time and break, the idle step, the
    tail against the lone channel, and the supply with one channel awake."""
    time = record["time"]
    out = record["v(out)"]
    ready = record["v(ready)"]
    amp = {0: record["v(xdut.amp0)"], 1: record["v(xdut.amp1)"]}

    figures = {}
    legs = [(SWITCHES[0], SWITCHES[1], 1, 0, "500na"), (SWITCHES[1], SWITCH_END, 0, 1, "10na")]
    for start, stop, old, new, name in legs:
        leg = time <= stop
        out_settled = measure.settling_time(time[leg], out[leg], start, OUT_TOLERANCE * abs(out[leg][-1]))
        ready_high = measure.high_from(time[leg], ready[leg], vddl / 2, start)
        figures[f"switch_to_{name}_us"] = max(out_settled, ready_high) / MICROSECOND
        figures[f"out_settle_to_{name}_us"] = out_settled / MICROSECOND
        figures[f"ready_to_{name}_us"] = ready_high / MICROSECOND
        figures[f"out_start_{name}_v"] = float(np.interp(start, time, out))
        figures[f"out_final_{name}_v"] = float(out[leg][-1])
        old_off = crossing(time, amp[old], vddl / 2, start, rising=False)
        new_on = crossing(time, amp[new], vddl / 2, start, rising=True)
        figures[f"break_to_{name}_us"] = (new_on - old_off) / MICROSECOND
    figures["switch_us"] = max(figures["switch_to_500na_us"], figures["switch_to_10na_us"])
    figures["break_us"] = min(figures["break_to_500na_us"], figures["break_to_10na_us"])

    # IDLE INPUT STEP
    window = (time >= IDLE_STEP) & (time < SWITCHES[0])
    before = float(np.interp(IDLE_STEP, time, out))
    figures["idle_step_shift_mv"] = 1e3 * float(np.max(np.abs(out[window] - before)))

    # TAIL AGAINST A LONE CHANNEL, AND SUPPLY
    tail_dut = average(time, record["tail_dut"], *ACTIVE_WINDOW)
    tail_lone = average(time, record["tail_lone"], *ACTIVE_WINDOW)
    figures["tail_ua"] = tail_dut / MICROSECOND
    figures["tail_lone_ua"] = tail_lone / MICROSECOND
    figures["tail_error_pct"] = abs(100 * (tail_dut / tail_lone - 1))
    figures["idd_active_ua"] = average(time, record["idd"], *ACTIVE_WINDOW) / MICROSECOND
    return figures


def model_switch(folder, header, netlist, corner, temperature, figures):
    """The model's switch times from its block runs at this corner, against the transistors'."""
    parameters, _ = modelbench.block_parameters(folder / "model", header, netlist, corner, temperature)
    predictions = {}
    for name, old in (("500na", "10na"), ("10na", "500na")):
        predicted = model.channel_switch(parameters, CURRENTS[old], CURRENTS[name])
        predictions[f"model_switch_to_{name}_us"] = predicted["switch_us"]
        predictions[f"model_out_settle_to_{name}_us"] = predicted["out_settle_us"]
        predictions[f"model_out_settle_to_{name}_error_us"] = (
            predicted["out_settle_us"] - figures[f"out_settle_to_{name}_us"])
    predictions["model_switch_error_us"] = max(
        abs(predictions[f"model_switch_to_{name}_us"] - figures[f"switch_to_{name}_us"]) for name in CURRENTS)
    return predictions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m okasense.tia4bench")
    parser.add_argument("bench", choices=["switch"])
    parser.parse_args(argv)  # the switch is its only bench so far
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vddl = float(re.search(r"(?m)^\.param vddl=(\S+)", pathlib.Path(header).read_text())[1])
    ngspice.write_spiceinit(folder)

    figures = switch(folder, header, netlist, vddl, temperature)
    figures.update(model_switch(folder, header, netlist, os.environ["SIGNOFF_CORNER"], temperature, figures))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, measure.MeasureError, model.ParameterError, waveform.WaveformError,
            KeyError) as error:
        print(f"okasense.tia4bench: {error}", file=sys.stderr)
        sys.exit(1)
