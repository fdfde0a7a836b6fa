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


def main():
    # Gain sweeps
    write(HERE / "gain" / "gain.txt", gain_curve(60))
    write(HERE / "gain_short" / "gain.txt", gain_curve(45))
    garbled = HERE / "gain_garbled" / "gain.txt"
    write(garbled, gain_curve(60))
    lines = garbled.read_text().splitlines(keepends=True)
    lines[40] = " ".join(lines[40].split()[:1]) + "\n"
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


if __name__ == "__main__":
    main()
