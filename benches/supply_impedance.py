# ============================================================================
# supply_impedance.py      Supply impedance of package and decoupling
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.impedance import resonance  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402
from model import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BAND = (720e6, 960e6)

# The IP's decoupling between one supply pin and its ground pin, each through
# its package pin, with a 1 A test current between the chip's nodes. The
# blocks' own capacitance is left out. The plates alone are the reference
# case that the damping is judged against.
DECK = """supply impedance
.include {header}
.include {netlist}
.include {package}
.subckt plates vdd vss
xmim0 vdd vss cap_cmim w=91.3u l=91.3u
xmim1 vdd vss cap_cmim w=91.3u l=91.3u
xmim2 vdd vss cap_cmim w=91.3u l=91.3u
xmim3 vdd vss cap_cmim w=91.3u l=91.3u
.ends plates

v_board   board  0  {{vdd}}
xpkg_vdd  board  vdd  package_pin
xpkg_vss  0  vss  package_pin
xdec      vdd  vss  decap
i_test    vdd  vss  dc 0 ac 1

v_board2  board2  0  {{vdd}}
xpkg_vdd2 board2  vdd2  package_pin
xpkg_vss2 0  vss2  package_pin
xplates   vdd2  vss2  plates
i_test2   vdd2  vss2  dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 1000 10meg 10g
let damped = mag(v(vdd) - v(vss))
let plates = mag(v(vdd2) - v(vss2))
wrdata impedance.txt damped plates
echo "ngspice done"
.endc
.end
"""


def main():
    corner = spice.Corner.from_environment()
    deck = DECK.format(header=corner.header, netlist=corner.netlist, package=ROOT / "benches" / "package.spice")
    cpu = spice.run(deck, corner.folder, "supply")
    sweep = read_wrdata(corner.folder / "impedance.txt")
    frequency = sweep["frequency"]
    for name, prefix in (("damped", "supply"), ("plates", "plates")):
        found = resonance(frequency, np.abs(sweep[name]), BAND)
        print(f"{prefix}_peak_mhz = {found['peak_hz'] / 1e6:.4g}")
        print(f"{prefix}_peak_ohm = {found['peak_ohm']:.4g}")
        print(f"{prefix}_band_ohm = {found['band_ohm']:.4g}")
    print(f"bench_cpu_s = {cpu:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
