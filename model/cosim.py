# ============================================================================
# cosim.py      Verilator build of the logic for ngspice d_cosim
# ============================================================================

import glob
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "pll_cosim"
PREFIX = "Vlng"

# ----------------------------------------------------------------------------
# Shim fixes
# ----------------------------------------------------------------------------

# The shim that ngspice installs shifts an int, which loses every bit above 31
# of the 47-bit input vector, and it frees the Verilator context at the end of
# setup while the model still holds it. Both are patched in a private copy.
SHIM_FIXES = [
    ("(1 << (msb - index))", "((uint64_t)1 << (msb - index))"),
    ("(1 << i)", "((uint64_t)1 << i)"),
    ("const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};",
     "VerilatedContext *contextp = new VerilatedContext;"),
    ("new Vlng{contextp.get()}", "new Vlng{contextp}"),
]


class CosimError(RuntimeError):
    pass


def _ngspice_sources():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CosimError("ngspice is not on PATH")
    prefix = Path(ngspice).resolve().parent.parent
    source = prefix / "share" / "ngspice" / "scripts" / "src"
    for name in ("verilator_shim.cpp", "verilator_main.cpp", "ngspice/cosim.h"):
        if not (source / name).is_file():
            raise CosimError(f"ngspice d_cosim source {source / name} is missing")
    return source


def _run(command, folder, log):
    with open(log, "a") as stream:
        stream.write("$ " + " ".join(command) + "\n")
        stream.flush()
        result = subprocess.run(command, cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise CosimError(f"{command[0]} failed (log {log}):\n" + "\n".join(tail))


def _port_headers(header, folder):
    # One VL_DATA line per port, in header order, as vlnggen writes them.
    text = Path(header).read_text()
    groups = {"inputs.h": [], "outputs.h": [], "inouts.h": []}
    pattern = re.compile(r"VL_(INOUT|IN|OUT)(\d*)\(&(\w+),(\d+),(\d+)\)")
    for kind, size, name, msb, lsb in pattern.findall(text):
        line = f"VL_DATA({size},{name},{msb},{lsb})"
        key = {"IN": "inputs.h", "OUT": "outputs.h", "INOUT": "inouts.h"}[kind]
        groups[key].append(line)
    if groups["inputs.h"] != ["VL_DATA(64,inputs,49,0)"] or \
       groups["outputs.h"] != ["VL_DATA(64,outputs,63,0)"]:
        raise CosimError(f"unexpected ports in {header}: {groups}")
    for name, lines in groups.items():
        Path(folder, name).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(release_cycles, out_dir):
    """Build the d_cosim library of pll_cosim with RELEASE=release_cycles."""
    if shutil.which("verilator") is None:
        raise CosimError("Verilator is not on PATH, so the logic cannot be built")
    if shutil.which("g++") is None:
        raise CosimError("g++ is not on PATH, so the logic cannot be built")
    rtl = sorted(glob.glob(str(ROOT / "rtl" / "*.sv")))
    if not any(Path(path).name == "pll_logic.sv" for path in rtl):
        raise CosimError(f"{ROOT / 'rtl' / 'pll_logic.sv'} is missing")
    sources = rtl + [str(ROOT / "model" / "pll_cosim.sv")]
    return build_sources(release_cycles, out_dir, sources)


def build_sources(release_cycles, out_dir, sources):
    out_dir = Path(out_dir).resolve()
    work = out_dir / f"{TOP}_release{release_cycles}_obj"
    library = out_dir / f"{TOP}_release{release_cycles}.so"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "build.log"
    ngspice_src = _ngspice_sources()

    # Private shim
    shim = (ngspice_src / "verilator_shim.cpp").read_text()
    for old, new in SHIM_FIXES:
        if old not in shim:
            raise CosimError(f"ngspice shim has changed, '{old}' not found")
        shim = shim.replace(old, new)
    (work / "verilator_shim.cpp").write_text(shim)
    shutil.copy(ngspice_src / "verilator_main.cpp", work / "verilator_main.cpp")

    verilator = shutil.which("verilator")
    if verilator is None:
        raise CosimError("Verilator is not on PATH, so the logic cannot be built")
    common = [
        verilator, "--cc", "--no-timing",
        "--top-module", TOP, "--prefix", PREFIX, "--Mdir", str(work),
        f"-GRELEASE={int(release_cycles)}",
        "--x-assign", "0", "--x-initial", "0", "-Wno-fatal",
        "--CFLAGS", "-fpic", "--CFLAGS", "-O1",
        "--CFLAGS", f"-I{ngspice_src}", "--CFLAGS", f"-I{work}",
    ]

    # Port list from the Verilated header
    _run(common + sources, work, log)
    _port_headers(work / f"{PREFIX}.h", work)

    # Model, shim and runtime
    _run(common + ["--build", "--exe", "-j", "1",
                   str(work / "verilator_main.cpp"),
                   str(work / "verilator_shim.cpp")] + sources, work, log)
    objects = [work / "verilator_shim.o", work / "verilated.o",
               work / "verilated_threads.o", work / f"{PREFIX}__ALL.a"]
    for path in objects:
        if not path.is_file():
            raise CosimError(f"Verilator did not produce {path} (log {log})")
    _run(["g++", "--shared"] + [str(path) for path in objects] +
         ["-pthread", "-lpthread", "-o", str(library)], work, log)
    return str(library)


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="Build the d_cosim logic library")
    parser.add_argument("--release", type=int, default=64)
    parser.add_argument("--out", default=str(ROOT / "build"))
    arguments = parser.parse_args()
    print(build(arguments.release, arguments.out))
