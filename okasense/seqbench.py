import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seq"
RTL = ROOT / "rtl" / "seq.sv"
TIMEOUT_S = 300

# A variable of this kind left in the caller's shell would filter or redirect the cocotb run.
COCOTB_VARIABLES = ("COCOTB_", "GPI_", "PYGPI_", "TESTCASE", "TOPLEVEL", "MODULE", "WAVES", "GUI")


class BenchError(Exception):
    pass


# RESULTS
def read_results(path):
    """Count the tests and the failed tests of a cocotb xUnit file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"{path}: results not readable ({error})") from error
    if root.tag not in ("testsuites", "testsuite"):
        raise BenchError(f"{path}: <{root.tag}> is not an xUnit results file")

    tests = failed = 0
    for case in root.iter("testcase"):
        if not case.get("name"):
            raise BenchError(f"{path}: a test case has no name")
        tests += 1

        # a skipped test checked nothing, so it counts as failed
        if any(child.tag in ("failure", "error", "skipped") for child in case):
            failed += 1
    if tests == 0:
        raise BenchError(f"{path}: no tests ran")
    return tests, failed


def read_reset_log(text):
    figures = {}
    for name, value in re.findall(r"(?m)^(outputs_checked|unknown_outputs) = (\d+)\s*$", text):
        if name in figures:
            raise BenchError(f"reset test printed {name} twice")
        figures[name] = int(value)
    if set(figures) != {"outputs_checked", "unknown_outputs"}:
        raise BenchError("reset test did not finish with its two counts")
    if figures["outputs_checked"] == 0:
        raise BenchError("reset test checked no outputs")
    return figures["unknown_outputs"]


def work_folder(prefix):
    """The run folder, signoff's or a new temporary one, once the simulator and cocotb are found."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix=prefix))
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for module in ("cocotb", "cocotb_tools"):
        if importlib.util.find_spec(module) is None:
            raise BenchError(f"{module} is not importable, see requirements.txt")
    return folder


# RUNS
def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                    stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s, see {log}") from error
        except OSError as error:
            raise BenchError(f"{command[0]} did not start ({error})") from error
    if result.returncode != 0:
        raise BenchError(f"{pathlib.Path(str(command[0])).name} exited with {result.returncode}, see {log}")


def reset_test(folder, bench=BENCH, source=RTL):
    """Unknown outputs after reset, from the bench's reset_tb.sv on the sequencer source."""
    folder.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-o", folder / "reset.vvp", bench / "reset_tb.sv", source], folder / "build.log",
        folder)
    run(["vvp", "-n", folder / "reset.vvp"], folder / "reset.log", folder)
    return read_reset_log((folder / "reset.log").read_text())


def cocotb_test(folder, bench=BENCH, arguments=(), hidden=COCOTB_VARIABLES):
    """Tests and failed tests of the bench's run_cocotb.py, with the caller's variables that start with
    one of hidden left out of its environment."""
    folder.mkdir(parents=True, exist_ok=True)
    env = {name: value for name, value in os.environ.items() if not name.startswith(hidden)}
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    results = folder / "results.xml"
    run([sys.executable, bench / "run_cocotb.py", folder, *arguments], folder / "cocotb.log", folder, env)
    if not results.exists():
        raise BenchError(f"cocotb left no {results}, see {folder / 'cocotb.log'}")
    return read_results(results)


def main():
    folder = work_folder("seqbench_")
    unknown = reset_test(folder / "reset")
    tests, failed = cocotb_test(folder / "cocotb")
    print(f"okasense.seqbench: {failed} of {tests} cocotb tests failed, logs in {folder}", file=sys.stderr)

    # failures counts failed cocotb tests, each of which makes many checks
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"okasense.seqbench: {error}", file=sys.stderr)
        sys.exit(1)
