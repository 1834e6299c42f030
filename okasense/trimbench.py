import os
import pathlib
import re
import sys

from okasense import ngspice, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim.sp"
BITS = 5


def deck_text(header, netlist, temperature):
    """The trim deck on signoff's header and netlist, without its own control section.

    The session below gives the commands, so the circuit is read once for all three readings.
    """
    text = ngspice.command_deck(TEMPLATE, header, netlist, temperature)
    text, found = re.subn(r"(?ms)^\.control$.*?^\.endc$\n", "", text)
    if found != 1:
        raise ngspice.SimulationError(f"{TEMPLATE} has no single control section to replace")
    return text


def code_levels(code, vdd):
    """Levels of the trim pins' sources vt0..vt4 for a code, as benches/lib/trim_code.inc sets them."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"trim code {code} is out of range")
    return [vdd * ((code >> bit) & 1) for bit in range(BITS)]


def read_commands(code, temperature, vdd):
    lines = [f"alter vt{bit} dc={level:g}" for bit, level in enumerate(code_levels(code, vdd))]
    lines += [f"option temp={temperature:g}", "op",
              "let offset_mv = 1e3*(v(out) - v(vref))", 'echo "offset_mv = $&offset_mv"']
    return "\n".join(lines)


def read_offset(session, code, temperature, vdd):
    values = ngspice.figures(session.command(read_commands(code, temperature, vdd)))
    if "offset_mv" not in values:
        raise ngspice.SimulationError(f"no offset_mv was printed at code {code}, {temperature:g} C")
    return values["offset_mv"]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    ngspice.write_spiceinit(folder)

    deck = folder / "trim.sp"
    deck.write_text(deck_text(header, netlist, trim.TRIM_TEMPERATURE))
    with ngspice.Session(deck, folder) as session:
        raw_mv = read_offset(session, trim.MIDDLE_CODE, trim.TRIM_TEMPERATURE, vdd)
        code = trim.pick_code(raw_mv, trim.NOMINAL_CODE_STEP_MV, middle=trim.MIDDLE_CODE)
        trimmed_mv = read_offset(session, code, temperature, vdd)
        at_run_mv = read_offset(session, trim.MIDDLE_CODE, temperature, vdd)

    print(f"raw_offset_mv = {at_run_mv:.6g}")
    print(f"trim_code = {code}")
    print(f"offset_mv = {trimmed_mv:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        print(f"okasense.trimbench: {error}", file=sys.stderr)
        sys.exit(1)
