import os
import subprocess

from quillo.waveform import MeasurementError

FAILURES = ("error", "timestep too small", "aborted", "singular matrix", "source stepping failed",
            "transient op failed")


def stage_deck(title, body, root=None, trim=True):
    """A deck of the whole stage in its bench fixture, with the corner's models and the cells that signoff gives.

    Without trim the deck drives the nodes c0_s to c5_s itself.
    """
    root = root or os.getcwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    fixture = ""
    for name in ("stage.inc", "trim.inc") if trim else ("stage.inc",):
        with open(os.path.join(root, "benches", name)) as handle:
            fixture += handle.read().replace("$ROOT", root)
    return "\n".join([title, f".include {header}", f".include {netlist}", ".option num_threads=1",
                      body, fixture, ".end", ""])


class Session:
    """One interactive ngspice process, driven command by command."""

    def __init__(self, deck_text, folder, name):
        self.folder = folder
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck_text)
        self.log = open(os.path.join(folder, f"{name}.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", path], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.command("echo ready")

    def command(self, text):
        self.count += 1
        marker = f"quillo_done_{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasurementError(f"ngspice ended during: {text}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        for line in lines:
            lowered = line.lower()
            if any(word in lowered for word in FAILURES) and "echo" not in lowered:
                self.log.flush()
                raise MeasurementError(f"ngspice failed during {text}: {line.strip()}")
        return lines

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()
