import re

import numpy as np

NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3, "j": 3}


def _logical_lines(text):
    """Join SPICE continuation lines, keeping each statement whole."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _split_comment(line):
    for marker in (";", "$ "):
        position = line.find(marker)
        if position >= 0:
            return line[:position], line[position:]
    return line, ""


def _node_span(tokens):
    """Index range of the node tokens of an instance line."""
    kind = tokens[0][0].lower()
    if kind == "x":
        end = len(tokens)
        for index, token in enumerate(tokens):
            if "=" in token or token.lower() == "params:":
                end = index
                break
        if end < 3:
            raise ValueError(f"instance {tokens[0]} has no nodes")
        return 1, end - 1
    if kind not in NODE_COUNTS:
        raise ValueError(f"instance {tokens[0]} is of a kind that the loop tools do not parse")
    count = NODE_COUNTS[kind]
    if len(tokens) < 1 + count:
        raise ValueError(f"instance {tokens[0]} has too few nodes")
    return 1, 1 + count


def _subckt_lines(lines, subckt):
    start = end = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if start is None and head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == subckt.lower():
            start = index
        elif start is not None and head == ".ends":
            end = index
            break
    if start is None or end is None:
        raise ValueError(f"subcircuit {subckt} not found whole in the netlist")
    return start, end


def gates_on(netlist_text, subckt, net):
    """Names of the MOS instances in subckt whose gate is net.

    This finds a loop's break by connection, so it holds for an extracted cell, whose
    devices are renumbered. A MOS instance is an x line whose model name contains "fet",
    with its nodes in the order drain, gate, source, body.
    """
    lines = _logical_lines(netlist_text)
    start, end = _subckt_lines(lines, subckt)
    found = []
    for line in lines[start + 1:end]:
        body = re.sub(r"\s*=\s*", "=", _split_comment(line)[0])
        tokens = body.split()
        if not tokens or tokens[0][0].lower() != "x":
            continue
        first, last = _node_span(tokens)
        model = tokens[last]
        if "fet" in model.lower() and last - first == 4 and tokens[first + 1].lower() == net.lower():
            found.append(tokens[0])
    if not found:
        raise ValueError(f"no MOS gate on net {net} in {subckt}")
    return found


def phase_margin(freq, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain.

    gain is the complex return ratio T, with the closed loop at 1 / (1 + T), so a
    negative-feedback loop has T > 0 at low frequency. Where |T| falls through
    unity more than once, in either direction, the crossing with the least
    margin is returned.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or gain.shape != freq.shape:
        raise ValueError("frequency and gain must be one-dimensional and of equal length")
    if freq.size < 2:
        raise ValueError("at least two points are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError("frequency or gain holds a value that is not finite")
    if np.any(freq <= 0):
        raise ValueError("frequencies must be positive")
    order = np.argsort(freq)
    freq, gain = freq[order], gain[order]
    if np.any(np.diff(freq) == 0):
        raise ValueError("repeated frequency")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) >= 120.0:
        raise ValueError(f"loop gain at the lowest frequency has phase {phase[0]:.0f} deg, not negative feedback")
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain is below unity at the lowest frequency")

    level = np.log(magnitude)
    logf = np.log(freq)
    results = []
    for i in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[i] / (level[i] - level[i + 1])
        crossing = logf[i] + share * (logf[i + 1] - logf[i])
        angle = phase[i] + share * (phase[i + 1] - phase[i])
        margin = (180.0 + angle + 180.0) % 360.0 - 180.0  # a phase that rose past zero wraps
        results.append((margin, float(np.exp(crossing))))
    if not results:
        raise ValueError("loop gain never falls through unity")
    margin, unity = min(results)
    return float(margin), unity


def break_net(netlist_text, subckt, net, instances):
    """Return the netlist with a copy of subckt, named subckt_break, in which the
    listed instances connect to a new net net_x, joined to net by a series voltage
    source vbreak (from net_x to net) with a shunt current source ibreak into net.

    Both sources are zero at DC and for AC until a deck alters their acmag, so the
    operating point is the closed loop's. Driving each in turn gives the two
    injections of double injection (see middlebrook).
    """
    if not instances:
        raise ValueError("no instance given to break the loop at")
    lines = _logical_lines(netlist_text)
    start, end = _subckt_lines(lines, subckt)
    body_lines = [line for line in lines[start + 1:end] if not line.lstrip().startswith("*")]
    header = lines[start].split()
    ports = [token for token in header[2:] if "=" not in token and token.lower() != "params:"]
    if net.lower() not in (port.lower() for port in ports) and not any(
        net.lower() in (token.lower() for token in _split_comment(line)[0].split()) for line in body_lines
    ):
        raise ValueError(f"net {net} does not occur in {subckt}")
    inner = f"{net}_x"
    if inner.lower() in (token.lower() for line in lines[start:end] for token in line.split()):
        raise ValueError(f"net {inner} already exists in {subckt}")

    copy = [" ".join([".subckt", f"{subckt}_break"] + header[2:])]
    wanted = {name.lower() for name in instances}
    moved = set()
    for line in lines[start + 1:end]:
        body, comment = _split_comment(line)
        body = re.sub(r"\s*=\s*", "=", body)
        tokens = body.split()
        if tokens and tokens[0].lower() in wanted:
            first, last = _node_span(tokens)
            hits = [i for i in range(first, last) if tokens[i].lower() == net.lower()]
            if not hits:
                raise ValueError(f"instance {tokens[0]} does not connect to {net}")
            for i in hits:
                tokens[i] = inner
            moved.add(tokens[0].lower())
            line = " ".join(tokens) + (" " + comment if comment else "")
        copy.append(line)
    missing = wanted - moved
    if missing:
        raise ValueError(f"instances not found in {subckt}: {', '.join(sorted(missing))}")
    copy.append(f"vbreak {inner} {net} dc 0 ac 0")
    copy.append(f"ibreak 0 {net} dc 0 ac 0")
    copy.append(f".ends {subckt}_break")
    text = netlist_text if netlist_text.endswith("\n") else netlist_text + "\n"
    return text + "\n".join(copy) + "\n"


def middlebrook(v_load, v_drive, i_load):
    """Loop gain T from the two injections at a break made by break_net.

    v_load and v_drive are the voltages of net_x and net with the series source
    driven at unit AC, and i_load the current from net into net_x (that is, minus
    the current of vbreak) with the shunt source driven at unit AC. The result
    keeps the loading of both sides of the break.
    """
    v_load, v_drive, i_load = (np.asarray(a, dtype=complex) for a in (v_load, v_drive, i_load))
    if not (v_load.shape == v_drive.shape == i_load.shape) or v_load.ndim != 1:
        raise ValueError("the injection results must be one-dimensional and of equal length")
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise ValueError("an injection result is zero, so the loop does not pass the break")
    voltage_ratio = -v_drive / v_load
    current_ratio = -(i_load - 1) / i_load
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_injections(voltage_path, current_path):
    """Frequencies and loop gain from the wrdata files of the two injections.

    voltage_path holds v(net_x) and v(net) with the series source driven, current_path
    i(vbreak) with the shunt source driven, each as ngspice writes complex AC vectors.
    """
    voltages = np.loadtxt(voltage_path, ndmin=2)
    currents = np.loadtxt(current_path, ndmin=2)
    if voltages.shape[1] != 6 or currents.shape[1] != 3 or voltages.shape[0] != currents.shape[0]:
        raise ValueError(f"the injection files {voltage_path} and {current_path} have the wrong shape")
    load = voltages[:, 1] + 1j * voltages[:, 2]
    drive = voltages[:, 4] + 1j * voltages[:, 5]
    into_load = -(currents[:, 1] + 1j * currents[:, 2])
    return voltages[:, 0], middlebrook(load, drive, into_load)
