import argparse
import pathlib
import sys

from okasense.seqbench import COCOTB_VARIABLES, BenchError, cocotb_test, reset_test, work_folder

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seq4"
RTL = ROOT / "rtl" / "seq4.sv"

# Under pytest the cocotb runner names its results file after the calling test.
HIDDEN_VARIABLES = COCOTB_VARIABLES + ("PYTEST_",)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m okasense.seq4bench")
    parser.add_argument("--rtl", type=pathlib.Path, default=RTL, help="sequencer source (default rtl/seq4.sv)")
    args = parser.parse_args(argv)
    source = args.rtl.resolve()
    if not source.is_file():
        raise BenchError(f"{source} does not exist")

    folder = work_folder("seq4bench_")
    unknown = reset_test(folder / "reset", BENCH, source)
    tests, failed = cocotb_test(folder / "cocotb", BENCH, [source], HIDDEN_VARIABLES)
    print(f"okasense.seq4bench: {failed} of {tests} cocotb tests failed, logs in {folder}", file=sys.stderr)

    # failures counts failed cocotb tests, each of which makes many checks
    print(f"sequencer4_bench = {failed}")
    print(f"sequencer4_reset = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"okasense.seq4bench: {error}", file=sys.stderr)
        sys.exit(1)
