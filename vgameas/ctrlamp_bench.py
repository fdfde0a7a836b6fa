import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from vgameas.loop import break_net, gates_on, phase_margin, read_injections

CELL = "vga_ctrl"
OUTPUT = "vc_inv"
RAIL_LIMIT = 0.01                 # V from Vmid at the summing node, beyond which the amplifier is railed
LIMIT_ON = 0.2                    # V on a limit node, below which that limit loop is not acting
SETTLE_BAND = 0.01
STEP_TIME = 10e-9

# Each loop opens at the gates on one net, found by connection: (name, net).
# The limit loops open at the control device's own gate, because the Miller capacitor spans
# the clamp, and a break at the clamp gate would leave it across the break.
AMPLIFIER = ("amplifier", "sum")
LIMIT_A = ("limit_a", "gate_a")
LIMIT_B = ("limit_b", "gate_b")

DUT_PORTS = "vdd 0 vc i0 ia1 ib1 ia2 ib2 ia_test ib_test"

LOADS = """
vma1 ia1 da1 0
vmb1 ib1 db1 0
xda1 da1 da1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdb1 db1 db1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xda2 ia2 ia2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdb2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
vta ia_test 0 0.4
vtb ib_test 0 0.4
vsup vdd 0 {vdd}
"""

BIAS_CELL = """
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 i0 bias_buf bias_test vga_bias
xbbuf bias_buf bias_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vbtest bias_test 0 0.4
"""

class BenchError(RuntimeError):
    pass


def run_ngspice(deck_text, folder, name):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(deck_text)
    log = Path(folder) / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise BenchError(f"ngspice reported errors on {deck.name}: {errors[0]}")
    return result.stdout


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, name, deck):
    if name not in values:
        raise BenchError(f"{deck} printed no {name}")
    return values[name]


def operating_point(header, netlist, fixture, folder):
    """Vmid, and the centre of the law in vc, where the two branch currents are equal."""
    deck = f"""* vga_ctrl law centre
{header}
{netlist}
{fixture}
vc vc 0 0.7
xdut {DUT_PORTS} {CELL}
.control
set num_threads=1
dc vc 0.3 1.4 10m
let balance = i(vma1) - i(vmb1)
meas dc vc_centre when balance=0
meas dc vmid find v(xdut.vmid) at=$&vc_centre
echo "vc_centre = $&vc_centre"
echo "vmid = $&vmid"
.endc
.end
"""
    values = read_values(run_ngspice(deck, folder, "centre"))
    return need(values, "vmid", "centre"), need(values, "vc_centre", "centre")


def loop_gains(header, netlist_text, fixture, folder, loop, points, probes):
    """Loop gain of one loop at each vc in points, with the probed node voltages at each.

    The loop is broken at the gates on its net by double injection, so the gate
    capacitance still loads the returned signal.
    """
    name, net = loop
    broken = Path(folder) / f"cells_{name}.spice"
    instances = gates_on(netlist_text, CELL, net)
    broken.write_text(break_net(netlist_text, CELL, net, instances))
    blocks = []
    for index, vc in enumerate(points):
        blocks.append(f"alter vc dc = {vc:.6f}\nop")
        for probe in probes:
            blocks.append(f'let probe = v(xdut.{probe})\necho "{probe}_{index} = $&probe"')
        blocks.append("alter @v.xdut.vbreak[acmag] = 1\nalter @i.xdut.ibreak[acmag] = 0\nac dec 40 10 1e10")
        blocks.append(f"wrdata {name}_{index}_v.txt v(xdut.{net}_x) v(xdut.{net})")
        blocks.append("alter @v.xdut.vbreak[acmag] = 0\nalter @i.xdut.ibreak[acmag] = 1\nac dec 40 10 1e10")
        blocks.append(f"wrdata {name}_{index}_i.txt i(v.xdut.vbreak)")
    deck = f"""* vga_ctrl loop gain, broken at the gates on {net}
{header}
.include {broken.resolve()}
{fixture}
vc vc 0 0.7
xdut {DUT_PORTS} {CELL}_break
.control
set num_threads=1
{chr(10).join(blocks)}
.endc
.end
"""
    values = read_values(run_ngspice(deck, folder, name))
    results = []
    for index, vc in enumerate(points):
        node = {probe: need(values, f"{probe}_{index}", name) for probe in probes}
        freq, gain = read_injections(Path(folder) / f"{name}_{index}_v.txt", Path(folder) / f"{name}_{index}_i.txt")
        results.append((vc, node, freq, gain))
    return results


def amplifier_margins(header, netlist_text, fixture, folder, points):
    margins = []
    for vc, node, freq, gain in loop_gains(
        header, netlist_text, fixture, folder, AMPLIFIER, points, ["sum", "vmid", OUTPUT]
    ):
        if abs(node["sum"] - node["vmid"]) > RAIL_LIMIT:
            raise BenchError(
                f"amplifier railed at vc = {vc:.3f} V: summing node {node['sum']:.3f} V, "
                f"Vmid {node['vmid']:.3f} V, output {node[OUTPUT]:.3f} V"
            )
        margins.append(phase_margin(freq, gain))
    return margins


def limit_margins(header, netlist_text, fixture, folder, vdd):
    """Margins of the branch limits where they act, at vc = vdd (M1) and vc = 0 (M2).

    A limit whose node stays low at its end of the range never acts there, and one
    whose loop gain stays below unity is only entering its range; neither loop can
    ring, so neither has a margin. Each such case is reported as not acting.
    """
    margins = {}
    for loop, level in ((LIMIT_A, vdd), (LIMIT_B, 0.0)):
        name = loop[0]
        for vc, node, freq, gain in loop_gains(header, netlist_text, fixture, folder, loop, [level], [name]):
            acting = node[name] >= LIMIT_ON and abs(gain[np.argmin(freq)]) > 1.0
            margins[name] = phase_margin(freq, gain) if acting else None
    return margins


def settling_time(time, value, start, end):
    """Time after start for value to stay within the band around its level at end."""
    window = (time >= start) & (time <= end)
    if window.sum() < 10:
        raise BenchError("too few transient points in a settling window")
    t, v = time[window], value[window]
    tail = t >= end - 0.5e-6
    final = v[tail].mean()
    band = SETTLE_BAND * abs(final)
    if np.ptp(v[tail]) > band:
        raise BenchError(f"amplifier output still moving {np.ptp(v[tail]) * 1e3:.1f} mV at the end of a window")
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise BenchError("amplifier output never settled")
    return t[last + 1] - start


def recovery(header, netlist, fixture, folder, centre):
    times = [0.0, 4e-6, 14e-6, 18e-6, 28e-6]
    levels = [0.3, centre, 1.4, centre]
    pwl = [f"0 {levels[0]}"]
    for when, level, before in zip(times[1:4], levels[1:], levels[:-1]):
        pwl += [f"{when:.4g} {before:.6f}", f"{when + STEP_TIME:.4g} {level:.6f}"]
    deck = f"""* vga_ctrl amplifier recovery from its rails
{header}
{netlist}
{fixture}
vc vc_source 0 pwl({' '.join(pwl)})
rsource vc_source vc 1k
xdut {DUT_PORTS} {CELL}
.control
set num_threads=1
tran 2n {times[-1]:.4g} 0 5n
wrdata recovery.txt v(xdut.{OUTPUT})
.endc
.end
"""
    run_ngspice(deck, folder, "recovery")
    data = np.loadtxt(Path(folder) / "recovery.txt", ndmin=2)
    time, output = data[:, 0], data[:, 1]
    from_low = settling_time(time, output, times[1], times[2])
    from_high = settling_time(time, output, times[3], times[4])
    return from_low, from_high


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ctrlamp_")
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not (header_path and netlist_path and vdd_text):
        print("ctrlamp: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        vdd = float(vdd_text)
        netlist_text = Path(netlist_path).read_text()
        header = f".include {Path(header_path).resolve()}"
        netlist = f".include {Path(netlist_path).resolve()}"

        if not re.search(r"(?im)^\.subckt\s+vga_bias\s", netlist_text):
            raise BenchError("vga_bias is not in the netlist; list it in the bench's cells")
        fixture = LOADS + BIAS_CELL

        vmid, centre = operating_point(header, netlist, fixture, folder)
        if not 0.3 < centre < 1.4:
            raise BenchError(f"the law is centred at vc = {centre:.3f} V, outside the control range")
        print(f"vmid_v = {vmid:.4f}")
        print(f"vc_centre_v = {centre:.4f}")

        # The scaled control input keeps the amplifier off its rails over the whole control range
        for margin, unity in amplifier_margins(header, netlist_text, fixture, folder, [0.0, 0.3, centre, 1.4, vdd]):
            print(f"pm_deg = {margin:.2f}")
            print(f"ugf_mhz = {unity / 1e6:.4g}")

        for name, result in limit_margins(header, netlist_text, fixture, folder, vdd).items():
            print(f"{name}_acting = {0 if result is None else 1}")
            if result is not None:
                print(f"limit_pm_deg = {result[0]:.2f}")
                print(f"limit_ugf_mhz = {result[1] / 1e6:.4g}")

        from_low, from_high = recovery(header, netlist, fixture, folder, centre)
        print(f"ctrl_recovery_us = {max(from_low, from_high) * 1e6:.3f}")
    except (BenchError, ValueError, OSError) as error:
        print(f"ctrlamp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
