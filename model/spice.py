# ============================================================================
# spice.py      ngspice runs for the loop benches
# ============================================================================

import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
    r"too (few|many) parameters for subcircuit|could not find a valid modelname|unknown subckt",
    re.I | re.M,
)


@dataclass
class Corner:
    """The corner a run belongs to, and the files that signoff wrote for it."""

    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset (use make loop CORNER=tt)")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


    def with_supply(self, vdd, name):
        """The same corner at another supply, in a folder of its own."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        text = self.header.read_text()
        lines = [line for line in text.splitlines() if not re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
        if len(lines) != len(text.splitlines()) - 1:
            raise SimulationError(f"{self.header} holds no single .param vdd line")
        header = folder / "header.spice"
        header.write_text("\n".join(lines + [f".param vdd={vdd:.6g}"]) + "\n")
        return Corner(f"{self.name}_{name}", vdd, self.temp, header, self.netlist, folder)


class SimulationError(RuntimeError):
    pass


# Independent fits of one bench run share these, one ngspice thread each
PROCESSES = 3
SLOTS = threading.BoundedSemaphore(PROCESSES)


def wait(process):
    """Exit code and CPU seconds of a finished child, from its own rusage."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(deck, folder, name):
    """Run one ngspice deck in batch mode and return its CPU seconds.

    Any error line, a missing 'ngspice done' marker or a non-zero exit raises,
    so a failed run never yields figures.
    """
    folder = Path(folder)
    deck_path = folder / f"{name}.spice"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with SLOTS, open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        code, cpu = wait(process)
    text = log_path.read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if code != 0 or errors or "ngspice done" not in text:
        reason = errors[0].strip() if errors else f"exit code {code}"
        raise SimulationError(f"ngspice run {deck_path} failed: {reason}")
    return cpu


def measures(text):
    """The 'name = number' lines that ngspice printed, as floats."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", text):
        found[name.lower()] = float(value)
    return found
