import argparse
import re
import sys

import numpy as np

from okasense import measure, waveform

MICROSECOND = 1e-6
OUT_TOLERANCE = 0.01  # OUT settled within 1 % of its final value
OUT_LOW = 0.2  # linear window from VREF ...
OUT_HEADROOM = 0.2  # ... to VDD - 0.2 V

SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", re.IGNORECASE)
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "mil": 25.4e-6,
               "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """Number as a deck writes it (2u, 40us, 3.3, 1e-6)."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    value, suffix = match.groups()
    return float(value) * (SPICE_SCALE[suffix.lower()] if suffix else 1.0)


def settle(arguments):
    record = waveform.read(arguments.file, end=arguments.end)
    time = record[arguments.time]
    signal = record[arguments.signal]

    final = signal[-1] if arguments.final is None else arguments.final
    elapsed = measure.settling_time(time, signal, arguments.start, arguments.tol * abs(final), final)
    return {arguments.name: elapsed / MICROSECOND}


def wake(arguments):
    record = waveform.read(arguments.file, end=arguments.end)
    time = record[arguments.time]
    out = record[arguments.out]
    ready = record[arguments.ready]

    out_settled = measure.settling_time(time, out, arguments.release, OUT_TOLERANCE * abs(out[-1]))
    ready_high = measure.high_from(time, ready, arguments.ready_high, arguments.release)
    return {
        "wake_us": max(out_settled, ready_high) / MICROSECOND,
        "out_settle_us": out_settled / MICROSECOND,
        "ready_us": ready_high / MICROSECOND,
    }


def range_change(arguments):
    record = waveform.read(arguments.file, end=arguments.end)
    time = record[arguments.time]
    out = record[arguments.out]
    first, second = arguments.switch
    if not first < second < time[-1]:
        raise measure.MeasureError(f"switch times {first:g} and {second:g} s must be in order and inside the record")

    # Each leg settles to its own final value, the first one to OUT just before the second switch.
    leg = time <= second
    settle_first = measure.settling_time(time[leg], out[leg], first, OUT_TOLERANCE * abs(out[leg][-1]))
    settle_second = measure.settling_time(time, out, second, OUT_TOLERANCE * abs(out[-1]))
    margin = measure.rail_margin(time, out, arguments.vdd, first, time[-1])
    return {
        "settle_us": measure.longest([settle_first, settle_second]) / MICROSECOND,
        "rail_margin_v": margin,
    }


def pm(arguments):
    margins = []
    for path in arguments.files:
        record = waveform.read(path)
        frequency = record[arguments.freq]
        if arguments.real is not None or arguments.imag is not None:
            if arguments.real is None or arguments.imag is None:
                raise measure.MeasureError("--real and --imag go together")
            gain = record[arguments.real] + 1j * record[arguments.imag]
        else:
            gain = record[arguments.gain]
        margins.append(measure.phase_margin(frequency.real, gain)[0])
    return {arguments.name: measure.least(margins)}


def linearity(arguments):
    record = waveform.read(arguments.file)
    current = record[arguments.current]
    out = record[arguments.out]
    low, high = OUT_LOW, arguments.vdd - OUT_HEADROOM
    return {"inl_pct_fs": 100 * measure.nonlinearity(current, out, low, high)}


def scan(arguments):
    """Samples of an ADC that converts from each READY rise to the DONE that follows it: the
    sample is OUT at READY's rise and the channel's final is OUT at DONE. A failure is a sample
    out of turn, a tag whose channel's amp_en is low or another channel's amp_en high while
    READY is up, or a visit count other than the number of channels."""
    record = waveform.read(arguments.file, end=arguments.end)
    time = record[arguments.time]
    out = record[arguments.out]
    high = arguments.logic_high
    tag = ((record["v(ready_ch0)"] > high).astype(int) + 2 * (record["v(ready_ch1)"] > high).astype(int))
    amp = [record[f"v(xdut.amp{channel})"] for channel in range(arguments.channels)]

    rises = measure.crossings(time, record["v(ready)"], high, rising=True)
    dones = measure.crossings(time, record["v(done)"], high, rising=True)
    failures, errors = 0, []
    for visit, start in enumerate(rises):
        later = dones[dones > start]
        if len(later) == 0:
            raise measure.MeasureError(f"no DONE after the READY rise at {start:g} s")
        stop = later[0]
        channel = int(tag[np.searchsorted(time, start)])
        held = (time >= start) & (time <= stop)
        failures += channel != visit % arguments.channels
        failures += amp[channel][held].min() <= high
        failures += sum(amp[other][held].max() > high for other in range(arguments.channels) if other != channel)
        sample, final = np.interp(start, time, out), np.interp(stop, time, out)
        errors.append(100 * abs(sample - final) / abs(final))
    failures += abs(len(rises) - arguments.channels)
    if not errors:
        raise measure.MeasureError("READY never rose")
    return {"scan_failures": failures, "scan_samples": len(rises), "scan_error_pct": max(errors)}


def parser():
    main = argparse.ArgumentParser(prog="python3 -m okasense.post",
                                   description="Figures from a wrdata file, printed as 'name = number'.")
    commands = main.add_subparsers(dest="command", required=True)

    def command(name, function, help):
        sub = commands.add_parser(name, help=help)
        sub.add_argument("--file", required=True, help="wrdata file (wr_singlescale, wr_vecnames)")
        sub.set_defaults(function=function)
        return sub

    def timed(sub):
        sub.add_argument("--time", default="time", help="time column")
        sub.add_argument("--end", type=spice_number, help="stop time of the run, to catch a truncated record (s)")

    sub = command("settle", settle, "settling time of one signal")
    timed(sub)
    sub.add_argument("--signal", required=True, help="signal column")
    sub.add_argument("--start", "--t-start", type=spice_number, required=True, help="start of settling (s)")
    sub.add_argument("--tol", type=spice_number, required=True, help="tolerance as a fraction of the final value")
    sub.add_argument("--final", type=spice_number, help="final value (V), default the last sample")
    sub.add_argument("--name", default="settle_us", help="name of the printed figure")

    sub = command("wake", wake, "wake-up time to OUT settled and READY high")
    timed(sub)
    sub.add_argument("--out", default="v(out)", help="OUT column")
    sub.add_argument("--ready", default="v(ready)", help="READY column")
    sub.add_argument("--release", "--t-release", type=spice_number, required=True, help="time of the power-down release (s)")
    sub.add_argument("--ready-high", type=spice_number, default=0.6, help="READY logic threshold (V)")

    sub = command("range", range_change, "range change both ways: settling and rail margin")
    timed(sub)
    sub.add_argument("--out", default="v(out)", help="OUT column")
    sub.add_argument("--switch", "--t-switch", type=spice_number, nargs=2, required=True, metavar=("FIRST", "SECOND"),
                     help="times of the two range changes (s)")
    sub.add_argument("--vdd", type=spice_number, required=True, help="supply of the run (V)")

    sub = commands.add_parser("pm", help="least phase margin of one or more loop gains")
    sub.add_argument("--file", dest="files", nargs="+", required=True, help="wrdata files, one loop each")
    sub.set_defaults(function=pm)
    sub.add_argument("--freq", default="frequency", help="frequency column")
    sub.add_argument("--gain", default="loop", help="complex loop-gain vector (two columns of one name)")
    sub.add_argument("--real", help="real part column, with --imag instead of --gain")
    sub.add_argument("--imag", help="imaginary part column")
    sub.add_argument("--name", default="pm_deg", help="name of the printed figure")

    sub = command("linearity", linearity, "deviation from a straight line over 0.2 V to VDD - 0.2 V")
    sub.add_argument("--current", default="i(vsense)", help="input current column")
    sub.add_argument("--out", default="v(out)", help="OUT column")
    sub.add_argument("--vdd", type=spice_number, required=True, help="supply of the run (V)")

    sub = command("scan", scan, "a scan of every channel: order, tags and each sample against its channel's final")
    timed(sub)
    sub.add_argument("--out", default="v(out)", help="OUT column")
    sub.add_argument("--channels", type=int, default=4, help="channels in the scan")
    sub.add_argument("--logic-high", type=spice_number, default=0.6, help="logic threshold of READY, DONE, tags and amp_en (V)")
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = arguments.function(arguments)
    except (waveform.WaveformError, measure.MeasureError) as error:
        print(f"okasense.post {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
