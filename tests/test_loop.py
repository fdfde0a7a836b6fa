from pathlib import Path

import numpy as np
import pytest

from vgameas.loop import break_net, gates_on, middlebrook, phase_margin, read_injections

CASES = Path(__file__).parent / "cases"


def two_pole(freq, a0, p1, p2):
    s = 1j * freq
    return a0 / ((1 + s / p1) * (1 + s / p2))


def two_pole_answer(a0, p1, p2):
    a, b = 1 / p1**2, 1 / p2**2
    w2 = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - a0**2))) / (2 * a * b)
    unity = np.sqrt(w2)
    margin = 180 - np.degrees(np.arctan(unity / p1) + np.arctan(unity / p2))
    return margin, unity


def piecewise(freq, corners, levels_db, phases_deg):
    """Loop gain whose magnitude and phase are straight lines in log frequency."""
    logf = np.log10(freq)
    level = np.interp(logf, np.log10(corners), levels_db)
    phase = np.interp(logf, np.log10(corners), phases_deg)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


# PHASE MARGIN

def test_two_pole_margin_matches_analytic():
    freq = np.logspace(0, 9, 901)
    margin, unity = phase_margin(freq, two_pole(freq, 1000.0, 1e3, 1e6))
    expected_margin, expected_unity = two_pole_answer(1000.0, 1e3, 1e6)
    assert expected_margin == pytest.approx(51.9, abs=0.05)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_second_pole_moved_by_two_changes_answer():
    freq = np.logspace(0, 9, 901)
    near, _ = phase_margin(freq, two_pole(freq, 1000.0, 1e3, 0.5e6))
    far, _ = phase_margin(freq, two_pole(freq, 1000.0, 1e3, 2e6))
    assert near == pytest.approx(two_pole_answer(1000.0, 1e3, 0.5e6)[0], abs=0.3)
    assert far == pytest.approx(two_pole_answer(1000.0, 1e3, 2e6)[0], abs=0.3)
    assert far - near > 20


def test_descending_frequencies_give_same_answer():
    freq = np.logspace(0, 9, 901)
    gain = two_pole(freq, 1000.0, 1e3, 1e6)
    assert phase_margin(freq[::-1], gain[::-1]) == pytest.approx(phase_margin(freq, gain))


def test_sign_error_fails():
    freq = np.logspace(0, 9, 901)
    with pytest.raises(ValueError, match="negative feedback"):
        phase_margin(freq, -two_pole(freq, 1000.0, 1e3, 1e6))


def test_worst_crossing_first():
    corners = [1e3, 1e5, 1e6, 1e7, 1e8]
    freq = np.logspace(3, 8, 2001)
    gain = piecewise(freq, corners, [40, -10, 10, -10, -40], [-10, -180, -100, -100, -170])
    margin, unity = phase_margin(freq, gain)
    assert unity == pytest.approx(10 ** 4.6, rel=0.01)
    assert margin == pytest.approx(180 - 146, abs=0.5)


def test_worst_crossing_last():
    corners = [1e3, 1e5, 1e6, 1e7, 1e8]
    freq = np.logspace(3, 8, 2001)
    gain = piecewise(freq, corners, [40, -10, 10, -10, -40], [-10, -60, -100, -160, -170])
    margin, unity = phase_margin(freq, gain)
    assert unity == pytest.approx(10 ** 6.5, rel=0.01)
    assert margin == pytest.approx(180 - 130, abs=0.5)


def test_rising_crossing_counts():
    corners = [1e3, 1e5, 1e6, 1e7, 1e8]
    freq = np.logspace(3, 8, 2001)
    gain = piecewise(freq, corners, [40, -10, 10, -10, -40], [-10, -60, -180, -40, -170])
    margin, unity = phase_margin(freq, gain)
    assert unity == pytest.approx(10 ** 5.5, rel=0.01)
    assert margin == pytest.approx(180 - 120, abs=0.5)


def test_no_crossing_fails():
    freq = np.logspace(0, 3, 301)
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(freq, two_pole(freq, 1000.0, 1e3, 1e6))
    with pytest.raises(ValueError, match="below unity"):
        phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))


@pytest.mark.parametrize(
    "freq, gain",
    [
        ([], []),
        ([1.0], [10.0]),
        ([1.0, 10.0, 100.0], [10.0, 1.0]),
        ([1.0, 10.0, 100.0], [10.0, np.nan, 0.1]),
        ([1.0, np.inf, 100.0], [10.0, 1.0, 0.1]),
        ([0.0, 10.0, 100.0], [10.0, 1.0, 0.1]),
        ([1.0, 10.0, 10.0], [10.0, 1.0, 0.1]),
        ([1.0, 10.0, 100.0], [10.0, 0.0, 0.1]),
        ([[1.0, 10.0], [100.0, 1000.0]], [[10.0, 1.0], [0.1, 0.01]]),
    ],
)
def test_garbled_input_fails(freq, gain):
    with pytest.raises(ValueError):
        phase_margin(freq, gain)


def test_text_input_fails():
    with pytest.raises(ValueError):
        phase_margin(["1", "x"], [10.0, 0.1])


def test_phase_risen_past_zero_wraps_to_small_margin():
    freq = np.logspace(3, 8, 501)
    gain = piecewise(freq, [1e3, 1e6, 1e7, 1e8], [30, 10, -10, -30], [0, 120, 190, 240])
    margin, unity = phase_margin(freq, gain)
    assert unity == pytest.approx(np.sqrt(1e6 * 1e7), rel=0.02)
    assert margin == pytest.approx(-25, abs=1)


# OPEN LOOP

def test_gates_on_finds_gate_by_connection():
    text = (CASES / "loop_amp.spice").read_text()
    assert gates_on(text, "amp", "sum") == ["xn1"]
    assert gates_on(text, "amp", "ref") == ["xn2"]


def test_gates_on_ignores_drain_and_resistor():
    text = (CASES / "loop_amp.spice").read_text()
    with pytest.raises(ValueError, match="no MOS gate"):
        gates_on(text, "amp", "out")
    with pytest.raises(ValueError, match="not found"):
        gates_on(text, "nothere", "sum")


def test_break_net_moves_gate_only():
    text = (CASES / "loop_amp.spice").read_text()
    broken = break_net(text, "amp", "sum", ["xn1"])
    assert broken.startswith(text)
    added = broken[len(text):]
    lines = [line for line in added.splitlines() if line.strip()]
    assert lines[0] == ".subckt amp_break vdd vss inp out"
    assert lines[-1] == ".ends amp_break"
    device = next(line for line in lines if line.lower().startswith("xn1"))
    assert device.split()[1:5] == ["mirror", "sum_x", "tail", "vss"]
    assert "ad=1.16" in device and "; inverting input" in device
    assert "xr1 inp sum vss" in added and "xr2 sum out vss" in added
    assert "Cw sum vss 5f" in added
    assert "xn2 first ref tail vss" in added
    assert lines[-3:-1] == ["vbreak sum_x sum dc 0 ac 0", "ibreak 0 sum dc 0 ac 0"]


def test_break_net_at_a_port_keeps_the_ports():
    text = (CASES / "loop_amp.spice").read_text()
    added = break_net(text, "amp", "out", ["xr2"])[len(text):]
    assert added.splitlines()[0] == ".subckt amp_break vdd vss inp out"
    assert "xr2 sum out_x vss" in added
    assert "vbreak out_x out dc 0 ac 0" in added


def test_break_net_two_instances_and_two_node_device():
    text = (CASES / "loop_amp.spice").read_text()
    added = break_net(text, "AMP", "sum", ["xr2", "Cw"])[len(text):]
    assert "xr2 sum_x out vss" in added
    assert "Cw sum_x vss 5f" in added
    assert "xr1 inp sum vss" in added


@pytest.mark.parametrize(
    "subckt, net, instances, message",
    [
        ("missing", "sum", ["xn1"], "not found"),
        ("amp", "sum", ["xn9"], "not found"),
        ("amp", "sum", ["xn2"], "does not connect"),
        ("amp", "nowhere", ["xn1"], "does not occur"),
        ("amp", "sum", [], "no instance"),
    ],
)
def test_break_net_bad_request_fails(subckt, net, instances, message):
    text = (CASES / "loop_amp.spice").read_text()
    with pytest.raises(ValueError, match=message):
        break_net(text, subckt, net, instances)


def test_break_net_unterminated_subckt_fails():
    text = ".subckt amp a b\nr1 a b 1k\n"
    with pytest.raises(ValueError, match="not found"):
        break_net(text, "amp", "a", ["r1"])


# DOUBLE INJECTION

def injections(forward, load, source):
    """Both injections at a break between a driver of output impedance source,
    whose open voltage is -forward times the load-side voltage, and a load."""
    ratio = source / load
    v_load = 1 / (1 + forward + ratio)
    node = 1 / (1 / load + (forward + 1) / source)
    return v_load, v_load - 1, node / load


def test_middlebrook_keeps_the_loading():
    freq = np.logspace(2, 9, 701)
    forward = two_pole(freq, 1000.0, 1e3, 1e6)
    load = 1 / (1j * 2 * np.pi * freq * 1e-12)  # 1 pF at the break
    source = 50e3 + 0 * freq
    v_load, v_drive, i_load = injections(forward, load, source)
    loop = middlebrook(v_load, v_drive, i_load)
    assert np.allclose(loop, forward * load / (load + source))
    # Voltage injection alone reads the unloaded forward gain, which is the error to avoid
    assert not np.allclose(-v_drive / v_load, loop, rtol=0.1)


def test_middlebrook_margin_falls_with_load_capacitance():
    freq = np.logspace(2, 9, 701)
    forward = two_pole(freq, 1000.0, 1e3, 20e6)
    source = 100e3 + 0 * freq
    margins = []
    for farad in (0.1e-12, 1e-12):
        load = 1 / (1j * 2 * np.pi * freq * farad)
        margins.append(phase_margin(freq, middlebrook(*injections(forward, load, source)))[0])
    assert margins[0] - margins[1] > 20


def test_middlebrook_bad_input_fails():
    with pytest.raises(ValueError):
        middlebrook([1, 2], [1], [1, 2])
    with pytest.raises(ValueError, match="zero"):
        middlebrook([0.0, 1.0], [1.0, 1.0], [1.0, 1.0])


# INJECTION FILES

def write_injections(folder, freq, v_load, v_drive, i_load):
    """The two files as wrdata writes them: frequency, then real and imaginary part of each vector."""
    voltage_rows = np.column_stack([freq, v_load.real, v_load.imag, freq, v_drive.real, v_drive.imag])
    current_rows = np.column_stack([freq, -i_load.real, -i_load.imag])
    np.savetxt(folder / "loop_v.txt", voltage_rows)
    np.savetxt(folder / "loop_i.txt", current_rows)
    return folder / "loop_v.txt", folder / "loop_i.txt"


def test_read_injections_gives_the_loaded_loop(tmp_path):
    freq = np.logspace(2, 9, 281)
    forward = two_pole(freq, 1000.0, 1e3, 1e6)
    load = 1 / (1j * 2 * np.pi * freq * 1e-12)
    source = 50e3 + 0 * freq
    read_freq, loop = read_injections(*write_injections(tmp_path, freq, *injections(forward, load, source)))
    assert np.allclose(read_freq, freq)
    assert np.allclose(loop, forward * load / (load + source))


def test_read_injections_sign_of_current_matters(tmp_path):
    freq = np.logspace(2, 9, 281)
    forward = two_pole(freq, 1000.0, 1e3, 1e6)
    load = 1 / (1j * 2 * np.pi * freq * 1e-12)
    v_load, v_drive, i_load = injections(forward, load, 50e3 + 0 * freq)
    _, loop = read_injections(*write_injections(tmp_path, freq, v_load, v_drive, -i_load))
    assert not np.allclose(loop, forward * load / (load + 50e3), rtol=0.1)


def test_read_injections_wrong_shape_fails(tmp_path):
    np.savetxt(tmp_path / "loop_v.txt", np.ones((5, 6)))
    np.savetxt(tmp_path / "loop_i.txt", np.ones((4, 3)))
    with pytest.raises(ValueError, match="wrong shape"):
        read_injections(tmp_path / "loop_v.txt", tmp_path / "loop_i.txt")


def test_read_injections_missing_file_fails(tmp_path):
    np.savetxt(tmp_path / "loop_v.txt", np.ones((5, 6)))
    with pytest.raises(OSError):
        read_injections(tmp_path / "loop_v.txt", tmp_path / "loop_i.txt")
