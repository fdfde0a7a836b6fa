import os
import re
import sys
from pathlib import Path

from vgameas.loop import break_net, gates_on, phase_margin, read_injections
from vgameas.spice import SimulationError as RunError
from vgameas.spice import log_value as value
from vgameas.spice import ngspice

ROOT = Path.cwd()
STAGES = {"1": ("xs1", "vga_stage"), "2": ("xs2", "vga_stage2")}
RAIL_MARGIN = 0.1       # H closer than this to a rail counts as railed
SETTLE_TOLERANCE = 0.02  # volts between the settled H and its operating point


def fixture(top_name, extra_port=""):
    """The system fixture, with our own top cell in place of the one it includes."""
    text = (ROOT / "benches" / "fixture.sp").read_text()
    text, includes = re.subn(r"(?m)^\.include .*vga\.spice\s*$", "", text)
    text, instances = re.subn(r"(?m)^(xdut .*) vga\s*$", rf"\1{extra_port} {top_name}", text)
    if includes != 1 or instances != 1:
        raise RunError("the fixture no longer includes vga.spice once and instantiates vga once as xdut")
    return text


def header():
    return (f"* cmfb bench\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")


def broken_top(stage):
    """The top cell with one stage replaced by its copy broken at H."""
    top = (ROOT / "circuits" / "vga.spice").read_text()
    top = re.sub(r"(?m)^\.subckt vga (.*)$", r".subckt vga_broken \1", top)
    instance, cell = STAGES[stage]
    top, count = re.subn(rf"(?m)^({instance} .*) {cell}\s*$", rf"\1 {cell}_break", top)
    if count != 1:
        raise RunError(f"no instance {instance} of {cell} in the top cell")
    return top


def operating_point(folder, vc, tag):
    text = header() + (ROOT / "circuits" / "vga.spice").read_text() + fixture("vga")
    text += f".param vcv={vc}\n.control\nset num_threads=1\nop\n"
    for stage, (instance, _) in STAGES.items():
        text += f"let h{stage} = v(xdut.{instance}.h)\necho \"h{stage} = $&h{stage}\"\n"
    text += ".endc\n.end\n"
    log = ngspice(folder, f"op_{tag}", text)
    return {name: value(log, name) for name in ("h1", "h2")}


def rail_start(folder, vc, rail, tag):
    """H of both stages forced to one rail at the start of a transient; returns H at its end."""
    level = "0" if rail == "low" else "{vdd}"
    text = header() + (ROOT / "circuits" / "vga.spice").read_text() + fixture("vga")
    text += f".param vcv={vc}\n"
    text += ".ic " + " ".join(f"v(xdut.{instance}.h)={level}" for instance, _ in STAGES.values()) + "\n"
    text += ".control\nset num_threads=1\ntran 10n 30u\n"
    for stage, (instance, _) in STAGES.items():
        text += f"meas tran h{stage} avg v(xdut.{instance}.h) from=28u to=30u\n"
    text += ".endc\n.end\n"
    log = ngspice(folder, f"rail_{rail}_{tag}", text)
    return {f"h{stage}": value(log, f"h{stage}") for stage in STAGES}


def loop_gain(folder, vc, stage, tag):
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    instance, cell = STAGES[stage]
    # The trim devices are the gates on H, found by connection, so an extracted stage breaks too
    broken = break_net(cells, cell, "h", gates_on(cells, cell, "h"))
    text = f"* cmfb loop\n.include {os.environ['SIGNOFF_HEADER']}\n" + broken + broken_top(stage)
    text += fixture("vga_broken")
    source = f"xdut.{instance}"
    text += f".param vcv={vc}\n.control\nset num_threads=1\n"
    text += f"alter @v.{source}.vbreak[acmag] = 1\nalter @i.{source}.ibreak[acmag] = 0\nac dec 40 1e2 1e9\n"
    text += f"wrdata loop_v.txt v({source}.h_x) v({source}.h)\n"
    text += f"alter @v.{source}.vbreak[acmag] = 0\nalter @i.{source}.ibreak[acmag] = 1\nac dec 40 1e2 1e9\n"
    text += f"wrdata loop_i.txt i(v.{source}.vbreak)\n.endc\n.end\n"
    ngspice(folder, f"loop{stage}_{tag}", text)
    try:
        return phase_margin(*read_injections(folder / "loop_v.txt", folder / "loop_i.txt"))
    except ValueError as error:
        raise RunError(str(error)) from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for tag, vc in (("min", 0.3), ("mid", 0.85), ("max", 1.4)):
        point = operating_point(folder, vc, tag)
        for stage in STAGES:
            h = point[f"h{stage}"]
            print(f"h{stage}_{tag}_v = {h:.4f}")
            if not RAIL_MARGIN < h < vdd - RAIL_MARGIN:
                raise RunError(f"stage {stage} H sits at {h:.3f} V at vc = {vc:.3f} V, on its rail")
        for rail in ("low", "high"):
            settled = rail_start(folder, vc, rail, tag)
            for stage in STAGES:
                error = abs(settled[f"h{stage}"] - point[f"h{stage}"])
                print(f"h{stage}_{tag}_from_{rail}_mv = {error * 1e3:.2f}")
                if error > SETTLE_TOLERANCE:
                    raise RunError(f"stage {stage} H did not return from the {rail} rail at vc = {vc:.3f} V")
        for stage in STAGES:
            margin, crossing = loop_gain(folder, vc, stage, tag)
            print(f"pm{stage}_deg = {margin:.2f}")
            print(f"ugf{stage}_{tag}_mhz = {crossing / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"cmfb bench: {error}", file=sys.stderr)
        sys.exit(1)
