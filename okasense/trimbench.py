import os
import pathlib
import sys

from okasense import ngspice, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim.sp"


def deck_text(header, netlist, code, temperature):
    text = ngspice.command_deck(TEMPLATE, header, netlist, temperature)
    return text.replace(".param code=16", f".param code={code}")


def read_offset(folder, name, header, netlist, code, temperature):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(header, netlist, code, temperature))
    values = ngspice.figures(ngspice.run(deck, folder))
    if "offset_mv" not in values:
        raise ngspice.SimulationError(f"{deck}: no offset_mv was printed")
    return values["offset_mv"]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    ngspice.write_spiceinit(folder)

    raw_mv = read_offset(folder, "trim_read", header, netlist, trim.MIDDLE_CODE, trim.TRIM_TEMPERATURE)
    code = trim.pick_code(raw_mv, trim.NOMINAL_CODE_STEP_MV, middle=trim.MIDDLE_CODE)
    trimmed_mv = read_offset(folder, "trim_check", header, netlist, code, temperature)
    at_run_mv = read_offset(folder, "raw_check", header, netlist, trim.MIDDLE_CODE, temperature)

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
