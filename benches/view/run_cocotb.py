import pathlib
import sys

from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from okasense import model  # noqa: E402

SOURCES = [ROOT / "benches" / "view" / "view_bench.sv", ROOT / "rtl" / "tia_view.sv",
           ROOT / "rtl" / "tia_macro_view.sv", ROOT / "rtl" / "adc_bus.sv", ROOT / "rtl" / "seq.sv"]


def view_parameters(parameters):
    """The view's analog parameters from the model's."""
    values = {}
    for name in ("low", "high"):
        branch = parameters.branch(name == "high")
        values[f"{name.upper()}_RESISTANCE"] = branch.resistance
        values[f"{name.upper()}_GATE"] = branch.gate
        values[f"{name.upper()}_CAPACITANCE"] = branch.capacitance
    values["OPEN_LOOP_GAIN"] = parameters.open_loop_gain
    values["UNITY_HZ"] = parameters.unity_hz
    values["OFFSET"] = parameters.offset
    values["CODE_STEP"] = parameters.code_step
    values["LEAKAGE"] = parameters.leakage
    return {name: repr(float(value)) for name, value in values.items()}


def main(folder, parameter_file):
    folder = pathlib.Path(folder).resolve()
    parameter_file = pathlib.Path(parameter_file).resolve()
    build = folder / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, includes=[ROOT / "rtl"], hdl_toplevel="view_bench", build_dir=build,
                 timescale=("1ns", "1ps"),
                 parameters=view_parameters(model.load(parameter_file)), always=True)
    runner.test(test_module="view_tests", hdl_toplevel="view_bench", build_dir=build, test_dir=folder,
                results_xml=str(folder / "results.xml"), seed=1,
                extra_env={"VIEW_PARAMETERS": str(parameter_file)})


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
