import pathlib
import sys

from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))  # the tests import benches.lib.checks


def main(folder, source=ROOT / "rtl" / "seq4.sv"):
    folder = pathlib.Path(folder).resolve()
    build = folder / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=[pathlib.Path(source).resolve()], hdl_toplevel="seq4", build_dir=build,
                 timescale=("1ns", "1ps"), always=True)
    runner.test(test_module="seq4_tests", hdl_toplevel="seq4", build_dir=build, test_dir=folder,
                results_xml=str(folder / "results.xml"), seed=1)


if __name__ == "__main__":
    main(*sys.argv[1:])
