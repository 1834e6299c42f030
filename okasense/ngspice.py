import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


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


class Session:
    """ngspice in interactive mode on one deck, fed one command at a time.

    The circuit is read and expanded once, so the operating points that follow cost only
    their own iterations. Every command's output goes to the deck's log.
    """

    MARK = "okasense-session-mark"
    FAILURE = re.compile(r"(?im)^.*(\berror\b|solution failed|timestep too small|no such vector).*$")

    def __init__(self, deck, folder):
        folder = pathlib.Path(folder)
        deck = pathlib.Path(deck)
        self.log = open(folder / (deck.stem + ".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-i", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            self.command("")
        except SimulationError:
            self.close()
            raise

    def command(self, text):
        """Output of the given control lines; a line that reports an error raises SimulationError."""
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                output = "".join(lines)
                failure = self.FAILURE.search(output)
                if failure:
                    raise SimulationError(f"ngspice: {failure[0].strip()} (see {self.log.name})")
                return output
            lines.append(line)
        raise SimulationError(f"ngspice ended with {self.process.wait()} before the command finished (see {self.log.name})")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        self.log.write(self.process.stdout.read())
        self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()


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


def command_deck(template, header, netlist, temperature=None):
    """A bench deck with signoff's header and cells in place of the project's paths.

    The header's .temp line is rewritten when a temperature is given, and the
    template's .include lines are made absolute, so the deck runs in any folder.
    """
    title, _, body = pathlib.Path(template).read_text().partition("\n")
    header_text = pathlib.Path(header).read_text()
    if temperature is not None:
        header_text = re.sub(r"(?m)^\.temp .*$", f".temp {temperature:g}", header_text)
        if f".temp {temperature:g}" not in header_text:
            raise SimulationError(f"{header} has no .temp line to set")

    includes = "\n".join(f".include {ROOT / path}" for path in re.findall(r"(?m)^\.include (\S+)", body))
    body = re.sub(r"(?m)^\.include .*\n", "", body)
    return f"{title}\n{header_text}\n.include {netlist}\n{includes}\n{body}"
