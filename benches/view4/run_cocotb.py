import importlib.util
import pathlib
import sys

from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from okasense import model  # noqa: E402

RTL_SOURCES = ("tia4_view.sv", "tia_macro_view.sv", "adc_bus.sv", "seq4.sv")


def view_parameters(parameters):
    spec = importlib.util.spec_from_file_location("view_runner", ROOT / "benches" / "view" / "run_cocotb.py")
    runner = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(runner)
    return runner.view_parameters(parameters)


def main(folder, parameter_file, rtl=ROOT / "rtl"):
    folder = pathlib.Path(folder).resolve()
    parameter_file = pathlib.Path(parameter_file).resolve()
    rtl = pathlib.Path(rtl).resolve()
    sources = [ROOT / "benches" / "view4" / "view4_bench.sv"] + [rtl / name for name in RTL_SOURCES]
    build = folder / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=sources, includes=[rtl], hdl_toplevel="view4_bench", build_dir=build, timescale=("1ns", "1ps"),
                 parameters=view_parameters(model.load(parameter_file)), always=True)
    runner.test(test_module="view4_tests", hdl_toplevel="view4_bench", build_dir=build, test_dir=folder,
                results_xml=str(folder / "results.xml"), seed=1,
                extra_env={"VIEW_PARAMETERS": str(parameter_file)})


if __name__ == "__main__":
    main(*sys.argv[1:])
