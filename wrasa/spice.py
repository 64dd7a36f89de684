"""The one way the command benches start ngspice, and the one list of log lines that end a run."""

import re
import subprocess
from pathlib import Path

# ngspice recovers from a failed gmin step on its own, so only these end a run
FATAL = re.compile(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|failed!\s*$|singular matrix"
                   r"|unknown subckt|could not find a valid modelname|simulation interrupted")

PROMPT_MARK = "@@done"

ROOT = Path(__file__).resolve().parent.parent


def defined_cells(netlist):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {netlist}: {error}") from None
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def level_includes(netlist, names):
    """.include lines for the project's own levels above the leaf cells, except those that the configured
    netlist already holds, such as a drawn stage given as its extracted netlist."""
    present = defined_cells(netlist)
    return [f'.include "{ROOT / "netlist" / (name + ".sp")}"' for name in names if name.lower() not in present]


class SpiceError(Exception):
    """A simulation that did not run to its end, or a log that says it went wrong."""


def fatal_lines(log):
    return [line.strip() for line in log.split("\n") if FATAL.search(line)]


def run_batch(deck_text, folder, name, timeout=3600):
    """Writes NAME.sp in folder, runs it in batch mode and returns its log; any fatal line or exit code raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {name} within {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = fatal_lines(log)
    if done.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


class Session:
    """One ngspice process in pipe mode, so that every trial of a search keeps the same mismatch sample."""

    def __init__(self, path, folder):
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", str(Path(path).resolve())], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            raise SpiceError(f"cannot start ngspice: {error}") from None
        loaded = self.command("echo loaded")
        bad = fatal_lines(loaded)
        if bad:
            raise SpiceError("ngspice could not load the deck: " + bad[0])

    def command(self, text):
        self.count += 1
        mark = f"{PROMPT_MARK}{self.count}"
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError("ngspice ended early:\n" + "".join(lines[-20:]))
            if line.strip() == mark:
                return "".join(lines)
            lines.append(line)

    def run(self, text="run"):
        """A command that simulates; a fatal line in its output raises."""
        output = self.command(text)
        bad = fatal_lines(output)
        if bad:
            raise SpiceError(f"transient failed: {bad[0]}")
        return output

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except OSError:
            pass
        try:
            self.process.wait(timeout=30)
        except subprocess.TimeoutExpired:
            self.process.kill()
