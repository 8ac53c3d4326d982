# ============================================================================
# process_cpu.py      CPU seconds of the simulator that runs this script
# ============================================================================

import argparse
import os
import sys


def process_stat(pid, proc="/proc"):
    """Name, parent and CPU clock ticks (user and system) of one process."""
    with open(f"{proc}/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def ancestor_cpu(name, pid=None, proc="/proc"):
    """CPU seconds of the nearest process above pid with this name, or None."""
    pid = os.getppid() if pid is None else pid
    while pid > 1:
        found, parent, ticks = process_stat(pid, proc)
        if found == name:
            return ticks / os.sysconf("SC_CLK_TCK")
        pid = parent
    return None


# ngspice's own figures (rusage time and totalcputime) are elapsed times, so
# a deck calls this through "shell" after its last analysis.
def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the CPU seconds of the calling simulator process")
    parser.add_argument("--name", default="ngspice", help="process name to look for above this one")
    arguments = parser.parse_args(argv)
    seconds = ancestor_cpu(arguments.name)
    if seconds is None:
        print(f"process_cpu.py: no {arguments.name} process above this one", file=sys.stderr)
        return 1
    print(f"deck_cpu_s = {seconds:.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
