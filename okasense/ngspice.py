import os
import pathlib
import subprocess


class SimulationError(Exception):
    pass


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def write_spiceinit(folder, root=None):
    # The kit subcircuits also declare an NQS model for rfmode, which is only
    # parsed cleanly when its OSDI library is loaded as well.
    osdi = (root or pdk_root()) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    libraries = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    text = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    text += "".join(f"osdi {osdi / name}\n" for name in libraries)
    (pathlib.Path(folder) / ".spiceinit").write_text(text)


def run(deck, folder):
    """Run one deck in batch mode in folder; return its log text."""
    folder = pathlib.Path(folder)
    deck = pathlib.Path(deck)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck} (see {log})")
    return text


def figures(text):
    """Lines 'name = number' that a deck echoed, as a dict of floats."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or " " in name.strip():
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError:
            continue
    return values
