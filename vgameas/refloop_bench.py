import os
import re
import sys
from pathlib import Path

import numpy as np

from vgameas.loop import break_net, gates_on, phase_margin, read_injections
from vgameas.spice import SimulationError, log_value, ngspice

CELL = "vga_ref"

# Each amplifier's loop opens at the gates on its output net: (name, net)
LOOPS = (("ptat", "gate_ptat"), ("ctat", "gate_ctat"))

FIXTURE = """
vsup vdd 0 {vdd}
vamu iu iu_load 0
xlu iu_load iu_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xlr iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
"""


def loop_gain(folder, header, netlist_text, vdd, loop):
    """Frequencies and loop gain of one loop, broken at the gates on its net by double injection.

    The law current at the operating point is printed too, so a broken copy that settles in
    another state than the closed cell is seen.
    """
    name, net = loop
    broken = folder / f"cells_{name}.spice"
    broken.write_text(break_net(netlist_text, CELL, net, gates_on(netlist_text, CELL, net)))
    deck = f"""* vga_ref loop gain, broken at the gates on {net}
.include {header}
.include {broken.resolve()}
.param vdd={vdd}
{FIXTURE}
xdut vdd 0 iu iref {CELL}_break
.control
set num_threads=1
op
let iu_ua = i(vamu) * 1e6
echo "iu_ua = $&iu_ua"
alter @v.xdut.vbreak[acmag] = 1
alter @i.xdut.ibreak[acmag] = 0
ac dec 40 10 1e9
wrdata {name}_v.txt v(xdut.{net}_x) v(xdut.{net})
alter @v.xdut.vbreak[acmag] = 0
alter @i.xdut.ibreak[acmag] = 1
ac dec 40 10 1e9
wrdata {name}_i.txt i(v.xdut.vbreak)
.endc
.end
"""
    log = ngspice(folder, name, deck)
    freq, gain = read_injections(folder / f"{name}_v.txt", folder / f"{name}_i.txt")
    return log_value(log, "iu_ua"), freq, gain


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and vdd):
        print("refloop: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    try:
        netlist_text = Path(netlist).read_text()
        if not re.search(rf"(?im)^\.subckt\s+{CELL}\s", netlist_text):
            raise SimulationError(f"{CELL} is not in the netlist; list it in the bench's cells")
        for loop in LOOPS:
            iu_ua, freq, gain = loop_gain(folder, Path(header).resolve(), netlist_text, float(vdd), loop)
            margin, unity = phase_margin(freq, gain)
            name = loop[0]
            print(f"{name}_iu_ua = {iu_ua:.4f}")
            print(f"{name}_dc_gain_db = {20 * np.log10(abs(gain[0])):.2f}")
            print(f"{name}_pm_deg = {margin:.2f}")
            print(f"{name}_ugf_mhz = {unity / 1e6:.4g}")
    except (SimulationError, ValueError, OSError) as error:
        print(f"refloop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
