import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
FLOW = ROOT / "flow"
PLATFORM_PATH = Path("sky130hd") / "vga_testctl" / "base"
TOOLS = ("make", "yosys", "openroad", "klayout")

# The kit's nearest views to the specification's corners, as in flow/config.mk:
# ss n40 C 1.60 V stands for 1.62 V at 0 C (slower), ff 100 C 1.95 V for 1.98 V (no 1.98 V view).
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}


class FlowError(RuntimeError):
    pass


def drc_violations(report, route_log):
    """Violations left by the detailed router, from its DRC report, checked against its log."""
    if not report.is_file():
        raise FlowError(f"{report}: no detailed-route DRC report")
    if not route_log.is_file():
        raise FlowError(f"{route_log}: no detailed-route log")
    entries = 0
    for line in report.read_text().splitlines():
        if line.strip().startswith("violation type:"):
            entries += 1
        elif line.strip() and not re.match(r"\s*(srcs:|bbox\s*=|comment:)", line):
            raise FlowError(f"{report}: unread line {line.strip()!r}")

    # The router writes an empty report when it ends clean, so its own last count must agree.
    counts = re.findall(r"Number of violations = (\d+)\.", route_log.read_text())
    if not counts:
        raise FlowError(f"{route_log}: no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"{report} lists {entries} violations, the router's log {counts[-1]}")
    return entries


def worst_slacks(text):
    """Worst setup and hold slack in ns from OpenSTA's report_worst_slack -max and -min."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {kind} (\S+)\s*$", text)
        if len(found) != 1:
            raise FlowError(f"{len(found)} 'worst slack {kind}' lines in the timing report")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst slack {kind} is {found[0]!r}") from None
        if abs(value) > 1e6:
            raise FlowError(f"worst slack {kind} is {found[0]}: no path is timed")
        slacks[kind] = value
    problem = re.search(r"(?m)^(Error.*|\[ERROR.*|Warning: There (is|are) .*)$", text)
    if problem:
        raise FlowError(f"the timing run says: {problem[1]}")
    return slacks["max"], slacks["min"]


def corner_slack(text):
    """The worse of a corner's setup and hold slack."""
    return min(worst_slacks(text))


def run(command, log, **options):
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, **options)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed, see {log}")
    return done.stdout


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not installed: {' '.join(missing)}")
    if not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
        raise FlowError("FLOW_HOME and PDK_ROOT must name the stock flow and the kit")
    flow_home = Path(os.environ["FLOW_HOME"])
    lib_dir = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    # WORK FOLDER, EMPTIED FIRST
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_flow")).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # STOCK FLOW
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=2"], work / "make.log")
    results = work / "results" / PLATFORM_PATH
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    violations = drc_violations(work / "reports" / PLATFORM_PATH / "5_route_drc.rpt",
                                work / "logs" / PLATFORM_PATH / "5_2_route.log")
    print(f"route_violations = {violations}", flush=True)

    # ONE CORNER AT A TIME
    for corner, lib in CORNER_LIBS.items():
        environment = dict(os.environ, CORNER_LIB=str(lib_dir / lib), RESULTS=str(results),
                           SDC=str(FLOW / "constraint.sdc"))
        text = run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "corner_sta.tcl")],
                   work / f"sta_{corner}.log", env=environment)
        setup, hold = worst_slacks(text)
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {corner_slack(text):.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        sys.exit(1)
