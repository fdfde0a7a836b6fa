from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREQUENCY = 2e6


def write(path, columns):
    """Write columns in the layout of ngspice wrdata with wr_vecnames."""
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with path.open("w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in table:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def tone(time, amplitude, hd2_dbc=-200.0, hd3_dbc=-200.0):
    phase = 2 * np.pi * FREQUENCY * time
    return amplitude * (
        np.sin(phase + 0.4)
        + 10 ** (hd2_dbc / 20) * np.sin(2 * phase + 1.1)
        + 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 2.3)
    )


def gain_curve(slope):
    """Straight from 0.45 to 1.25 V with a 6 dB jump and a shallow slope beyond."""
    vc = np.round(np.arange(0.30, 1.4001, 0.01), 6)
    gain = -10 + slope * (vc - 0.45)
    top = -10 + slope * 0.80
    gain = np.where(vc < 0.4499, -16 - 10 * (0.45 - vc), gain)
    gain = np.where(vc > 1.2501, top + 6 + 10 * (vc - 1.25), gain)
    return {"vc": vc, "gain_db": gain}


def soft_law(vc):
    """60 dB/V through 0.85 V, bending softly to 45 dB of span at the ends."""
    return 22.5 * np.tanh(60 * (vc - 0.85) / 22.5)


def route_waves(variant):
    """Pin levels of the testmode_logic sequence at 1.8 V, ideal edges 1 ns long."""
    loads = [0.79e-6, 1.59e-6, 2.69e-6]
    relay = (1.40e-6, 2.70e-6)
    on = {"en_ia": [(loads[0], loads[1])], "en_cm1": [(loads[1], loads[2])]}
    if variant == "lsb_first":
        on = {"en_short": [(loads[0], loads[1])], "en_ib": [(loads[1], loads[2])]}
    if variant == "glitch":
        on["en_ib"] = [(loads[1] - 2e-9, loads[1] + 1e-9)]
    breaks = {0.0, 3.35e-6, *relay}
    for spans in on.values():
        for start, stop in spans:
            breaks.update((start, stop))
    time = np.array(sorted(breaks | {t + 1e-9 for t in breaks if t < 3.3e-6}))

    def level(spans):
        wave = np.zeros_like(time)
        for start, stop in spans:
            wave[(time > start) & (time <= stop)] = 1.8
        return wave

    columns = {"time": time, "supply": np.full_like(time, 1.8)}
    for name in ["en_short", "en_ia", "en_ib", "en_i0", "en_cm1", "en_cm2"]:
        columns[name] = level(on.get(name, []))
    if variant == "midlevel":
        columns["en_i0"] = np.where(time > loads[1], 0.9, 0.0)
    relay_open = (time > relay[0]) & (time <= relay[1])
    ia_on = columns["en_ia"] > 0.9
    cm1_on = columns["en_cm1"] > 0.9
    current = np.where(ia_on, 28.9e-6, 0.04e-6)
    if variant == "no_current":
        current = np.full_like(time, 0.04e-6)
    columns["i_atest"] = np.where(relay_open, 0.0, current)
    columns["cm1"] = np.where(cm1_on, 0.782, 0.803)
    columns["atest"] = np.where(relay_open, np.where(cm1_on, 0.7816, 0.0), 0.4)
    return columns


CHECKS = """time code meter window
0.6e-6 0 current 0.41e-6
1.35e-6 1 current 0.69e-6
2.55e-6 4 voltage 1.49e-6
3.3e-6 0 current 2.59e-6
"""


def main():
    # Gain sweeps
    write(HERE / "gain" / "gain.txt", gain_curve(60))
    write(HERE / "gain_short" / "gain.txt", gain_curve(45))
    garbled = HERE / "gain_garbled" / "gain.txt"
    write(garbled, gain_curve(60))
    lines = garbled.read_text().splitlines(keepends=True)
    lines[40] = " ".join(lines[40].split()[:1]) + "\n"
    garbled.write_text("".join(lines))

    # Coarse sweep of a smooth law, as the gain bench takes it
    coarse = np.round(np.arange(0.30, 1.4001, 0.05), 6)
    write(HERE / "gain_coarse" / "gain.txt", {"vc": coarse, "gain_db": soft_law(coarse)})

    # Gain at 0 and 70 C: the largest change inside 0.6 to 1.05 V is 2.5 dB at 0.6 V, and 5.5 dB at 0.3 V is outside
    sweeps = {"vc": coarse, "gain_0c_db": 60 * (coarse - 0.8) + 28, "gain_70c_db": 50 * (coarse - 0.8) + 28.5}
    write(HERE / "gain_temp" / "gain_temp.txt", sweeps)
    short = coarse <= 1.0001
    write(HERE / "gain_temp_short" / "gain_temp.txt", {name: column[short] for name, column in sweeps.items()})
    garbled = HERE / "gain_temp_garbled" / "gain_temp.txt"
    write(garbled, sweeps)
    lines = garbled.read_text().splitlines(keepends=True)
    lines[8] = lines[8].replace("e+01", "e+0x", 1)
    garbled.write_text("".join(lines))

    # HD3 at 20 dB and at maximum gain
    time = np.arange(600) * 10e-9
    drift = 0.02 + 2e3 * time
    write(HERE / "hd3" / "tran_20db.txt", {"time": time, "vout": drift + tone(time, 0.1, -70, -50)})
    levels = [0.025, 0.05, 0.1, 0.2]
    for number, amplitude in enumerate(levels, start=1):
        hd3_dbc = -36 + 40 * np.log10(amplitude / 0.1)
        write(
            HERE / "hd3" / f"tran_max_{number}.txt",
            {"time": time, "vout": drift + tone(time, amplitude, -80, hd3_dbc)},
        )
    coarse = np.arange(300) * 20e-9
    write(HERE / "hd3_gap" / "tran_20db.txt", {"time": coarse, "vout": tone(coarse, 0.1, -70, -50)})
    for number in (1, 3):
        write(
            HERE / "hd3_gap" / f"tran_max_{number}.txt",
            {"time": coarse, "vout": tone(coarse, 0.05 * number, -80, -50)},
        )

    # HD3 at 20 dB alone, over the limit and garbled
    write(HERE / "hd3_high" / "tran_20db.txt", {"time": time, "vout": drift + tone(time, 0.1, -70, -36)})
    garbled = HERE / "hd3_garbled" / "tran_20db.txt"
    write(garbled, {"time": time, "vout": drift + tone(time, 0.1, -70, -50)})
    lines = garbled.read_text().splitlines(keepends=True)
    lines[100] = lines[100].split()[0] + " nan\n"
    garbled.write_text("".join(lines))

    # Time-gain ramp with a bowed law
    time = np.arange(1201) * 20e-9
    vc = np.clip(0.3 + 1.1 * (time - 2e-6) / 20e-6, 0.3, 1.4)
    bow = (vc - 0.85) / 0.55
    level_db = -40 + 40 * (vc - 0.3) / 1.1 + 0.9 * bow**2
    vout = 3e-3 + 1e2 * time + tone(time, 0.1 * 10 ** (level_db / 20))
    write(HERE / "tgc" / "ramp.txt", {"time": time, "vout": vout, "vc": vc})

    # Gain reset at 3 us, tone and baseline settling with a 1 us time constant
    time = np.arange(751) * 20e-9
    after = np.arange(751) >= 150
    vc = np.where(after, 0.3, 1.4)
    since = np.where(after, time - 3e-6, 0.0)
    amplitude = np.where(after, 0.01 * (1 - 0.5 * np.exp(-since / 1e-6)), 0.1)
    baseline = 1e-3 + np.where(after, 12e-3 * np.exp(-since / 1e-6), 0.0)
    reset = {"time": time, "vout": baseline + tone(time, amplitude), "vc": vc}
    write(HERE / "tgc" / "reset.txt", reset)

    # The same reset with a row cut short
    garbled = HERE / "tgc_garbled" / "reset.txt"
    write(garbled, reset)
    lines = garbled.read_text().splitlines(keepends=True)
    lines[300] = " ".join(lines[300].split()[:2]) + "\n"
    garbled.write_text("".join(lines))
    (HERE / "tgc_garbled" / "ramp.txt").write_text((HERE / "tgc" / "ramp.txt").read_text())


    # Overload: a burst from 1 to 3 us, then a 10 mV tone on a baseline that decays with 2 us
    time = np.arange(1501) * 20e-9
    burst = ((time >= 1e-6 - 1e-12) & (time < 3e-6 - 1e-12)).astype(float)
    since = np.clip(time - 3e-6, 0.0, None)
    amplitude = np.where(burst > 0, 0.2, 0.01)
    baseline = 2e-3 + np.where(time >= 3e-6 - 1e-12, -33e-3 * np.exp(-since / 2e-6), 0.0)
    overload = {"time": time, "vout": baseline + tone(time, amplitude), "burst": burst}
    write(HERE / "overload" / "overload.txt", overload)
    write(HERE / "overload_garbled" / "overload.txt", {"time": time, "vout": overload["vout"]})

    # HD3 curve: two gains, levels of 100, 200 and 400 mVpp with HD3 rising 40 dB a decade
    write(HERE / "hd3_curve" / "curve_gain.txt", {"vc": np.array([0.5, 1.4]), "gain_db": np.array([10.0, 50.0]), "input_loss_db": np.array([1.0, 2.0])})
    time = np.arange(600) * 10e-9
    for point, hd3_at_200 in ((1, -52.0), (2, -34.0)):
        for vpp in (0.1, 0.2, 0.4):
            hd3_dbc = hd3_at_200 + 40 * np.log10(vpp / 0.2)
            write(
                HERE / "hd3_curve" / f"curve_{point}_{round(vpp * 1e3)}.txt",
                {"time": time, "vout": 0.01 + tone(time, vpp / 2, -80, hd3_dbc)},
            )
    gap = HERE / "hd3_curve_gap"
    write(gap / "curve_gain.txt", {"vc": np.array([0.5, 1.4]), "gain_db": np.array([10.0, 50.0]), "input_loss_db": np.array([1.0, 2.0])})
    coarse = np.arange(300) * 20e-9
    for point, level in ((1, 100), (1, 200), (1, 400), (2, 100), (2, 400)):
        write(gap / f"curve_{point}_{level}.txt", {"time": coarse, "vout": tone(coarse, 0.1, -80, -50)})

    # Test routes driven by the controller
    for variant in ["clean", "lsb_first", "midlevel", "glitch", "no_current"]:
        write(HERE / "routes" / variant / "waves.txt", route_waves(variant))
        (HERE / "routes" / variant / "checks.txt").write_text(CHECKS)
    garbled = HERE / "routes" / "garbled_checks"
    write(garbled / "waves.txt", route_waves("clean"))
    (garbled / "checks.txt").write_text(CHECKS.replace("4 voltage", "4 volts"))
    # Control law: EKV charge law with mobility reduction, limited at 14 uA, 10 mV steps
    write(HERE / "law" / "law.txt", law_sweep())
    garbled = HERE / "law_garbled" / "law.txt"
    write(garbled, law_sweep())
    lines = garbled.read_text().splitlines(keepends=True)
    lines[60] = lines[60].split()[0] + " 1.0e-06 x\n"
    garbled.write_text("".join(lines))

    # The law at 0 and 70 C: u 3 % wider and the centre 10 mV higher when hot, and the reverse
    write(HERE / "law_temp" / "law_0c.txt", law_sweep(0.0, 0.17, 0.78))
    write(HERE / "law_temp" / "law_70c.txt", law_sweep(70.0, 0.17 * 1.03, 0.79))
    write(HERE / "law_temp_falling" / "law_0c.txt", law_sweep(0.0, 0.17, 0.80))
    write(HERE / "law_temp_falling" / "law_70c.txt", law_sweep(70.0, 0.17 * 0.98, 0.795))
    write(HERE / "law_temp_half" / "law_0c.txt", law_sweep(0.0, 0.17, 0.78))

    # Model records: four echoes of known gain, and a 1 mV law with a 0.2 dB ripple
    time = np.arange(2001) * 10e-9
    source = np.zeros_like(time)
    vout = np.zeros_like(time)
    for centre, gain_db in zip((4e-6, 8e-6, 12e-6, 16e-6), (0.0, 12.0, 24.0, 30.0)):
        burst = 1e-3 * np.exp(-(((time - centre) / 0.6e-6) ** 2)) * np.sin(2 * np.pi * FREQUENCY * (time - centre))
        source += burst
        vout += 10 ** (gain_db / 20) * burst
    vc = 0.3 + 0.05 * time / 1e-6
    write(HERE / "records" / "ramp.txt", {"time": time, "vout": vout, "vc": vc})
    write(HERE / "records" / "ramp_source.txt", {"time": time, "vsrc": source})
    vc = 0.3 + 0.001 * np.arange(1101)
    write(HERE / "records" / "linearity.txt", {"vc": vc, "gain_db": 60 * (vc - 0.3) - 10 + 0.2 * np.sin(2 * np.pi * vc / 0.1)})
    coarse = 0.3 + 0.002 * np.arange(551)
    write(HERE / "records_coarse" / "linearity.txt", {"vc": coarse, "gain_db": 60 * (coarse - 0.3)})


LAW = {"i0c": 1.0e-6, "specific": 0.4e-6, "n": 1.2, "u": 0.17, "theta": 0.04, "vc0": 0.78}
LAW_TEMP = 27.0


def law_sweep(temp_c=LAW_TEMP, u=LAW["u"], vc0=LAW["vc0"]):
    """Ia/8 and Ib/8 of the law in LAW, at 27 C unless given, each held below 14 uA."""
    vc = np.round(np.arange(0.0, 1.8001, 0.01), 6)
    unit = 2 * LAW["n"] * 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
    x = 0.36 * (vc - vc0)
    branches = []
    for sign in (1, -1):
        charge = np.log1p(np.exp((u + sign * x) / unit))
        current = LAW["i0c"] + LAW["specific"] * charge**2 / (1 + LAW["theta"] * charge)
        branches.append(np.minimum(current, 14e-6))
    return {"vc": vc, "ia": branches[0], "ib": branches[1]}


if __name__ == "__main__":
    main()
