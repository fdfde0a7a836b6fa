import re
import subprocess

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|singular matrix|timestep too small")


class SimulationError(RuntimeError):
    pass


def ngspice(folder, name, text):
    """Run NAME.sp in folder in batch mode, keep NAME.log beside it, and return the log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        raise SimulationError(f"ngspice failed on {deck}")
    return log


def log_value(log, name):
    """The number that a deck printed as "name = number" in its log."""
    match = re.search(rf"(?m)^{name}[ \t]*=[ \t]*(\S+)", log)
    if not match:
        raise SimulationError(f"no value {name} in the log")
    try:
        return float(match[1])
    except ValueError:
        raise SimulationError(f"{name} = {match[1]} is not a number") from None
