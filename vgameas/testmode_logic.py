import sys

import numpy as np

from vgameas.data import DataError, print_figure, read_table, run_file

ENABLES = ["en_short", "en_ia", "en_ib", "en_i0", "en_cm1", "en_cm2"]
ROUTES = {1: "en_ia", 2: "en_ib", 3: "en_i0", 4: "en_cm1", 5: "en_cm2"}
COLUMNS = ["time", "supply", *ENABLES, "atest", "cm1", "i_atest"]

LOW, HIGH = 0.1, 0.9   # an enable between these fractions of vdd is neither on nor off
OFF_UA = 0.5           # atest current with no route, held at 0.4 V
IA_UA = (15.0, 45.0)   # Ia/4 at vc = 1.4 V over the corners, clear of I0 and Ib/4
CM_TOLERANCE_MV = 10   # atest against the stage-1 common mode, 10 Mohm meter


def expected_enables(code):
    """Enables that a code asserts, as the test-mode note lists them."""
    if not 0 <= code <= 15:
        raise DataError(f"code {code} has more than four bits")
    on = {"en_short"} if code & 8 else set()
    if code & 7 in ROUTES:
        on.add(ROUTES[code & 7])
    return {name: name in on for name in ENABLES}


def read_checks(path):
    """Rows of time, code, meter (current or voltage) and the start of the load window."""
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["time", "code", "meter", "window"]:
        raise DataError(f"{path}: no header 'time code meter window'")
    checks = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            time, code, meter, window = float(fields[0]), int(fields[1]), fields[2], float(fields[3])
        except (ValueError, IndexError):
            raise DataError(f"{path}, line {number}: unread check {' '.join(fields)!r}") from None
        if len(fields) != 4 or meter not in ("current", "voltage") or not window < time:
            raise DataError(f"{path}, line {number}: unread check {' '.join(fields)!r}")
        checks.append((time, code, meter, window))
    if not checks:
        raise DataError(f"{path}: no checks")
    return checks


def window_max(time, values, start, stop):
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return max(ends.max(), values[inside].max(initial=-np.inf))


def route_errors(waves, checks):
    """Count route errors at each check; returns the count, notes, and the readings."""
    time = waves["time"]
    errors, notes, readings = 0, [], {}
    before, before_flagged = None, set()
    for time_check, code, meter, window in checks:
        if not time[0] <= window < time_check <= time[-1]:
            raise DataError(f"check at {time_check:.4g} s lies outside the run")
        vdd = np.interp(time_check, time, waves["supply"])
        expected = expected_enables(code)
        label = f"code {code:04b} at {time_check * 1e6:.3f} us"

        # ENABLE LEVELS
        flagged = set()
        for name in ENABLES:
            level = np.interp(time_check, time, waves[name])
            if LOW * vdd < level < HIGH * vdd:
                flagged.add(name)
                notes.append(f"{label}: {name} at {level:.3f} V, neither on nor off")
            elif (level >= HIGH * vdd) != expected[name]:
                flagged.add(name)
                notes.append(f"{label}: {name} at {level:.3f} V, wrong route")
        errors += len(flagged)

        # NO GLITCH ON AN ENABLE THAT STAYS OFF
        for name in ENABLES:
            # An enable on, or already counted, at either check is no glitch.
            if expected[name] or (before and before[name]) or name in flagged | before_flagged:
                continue
            peak = window_max(time, waves[name], window, time_check)
            if peak > LOW * vdd:
                errors += 1
                notes.append(f"{label}: {name} reached {peak:.3f} V while the code changed")
        before, before_flagged = expected, flagged

        # ATEST
        atest = np.interp(time_check, time, waves["atest"])
        current_ua = np.interp(time_check, time, waves["i_atest"]) * 1e6
        route = code & 7
        if meter == "current" and route == 0:
            readings["off_ua"] = max(readings.get("off_ua", 0.0), abs(current_ua))
            if abs(current_ua) > OFF_UA:
                errors += 1
                notes.append(f"{label}: {current_ua:.3f} uA into atest with no route")
        elif meter == "current" and route == 1:
            readings["ia_ua"] = current_ua
            if not IA_UA[0] <= current_ua <= IA_UA[1]:
                errors += 1
                notes.append(f"{label}: {current_ua:.3f} uA into atest, not Ia/4")
        elif meter == "voltage" and route == 4:
            error_mv = (atest - np.interp(time_check, time, waves["cm1"])) * 1e3
            readings["cm1_v"] = atest
            readings["cm1_error_mv"] = error_mv
            if abs(error_mv) > CM_TOLERANCE_MV:
                errors += 1
                notes.append(f"{label}: atest {atest:.4f} V is {error_mv:.1f} mV off the stage-1 common mode")
        else:
            raise DataError(f"{label}: no reading for a {meter} meter")
    return errors, notes, readings


def main():
    waves = dict(zip(COLUMNS, read_table(run_file("waves.txt"), COLUMNS)))
    if np.any(np.diff(waves["time"]) <= 0):
        raise DataError("waves.txt: time does not rise")
    checks = read_checks(run_file("checks.txt"))
    errors, notes, readings = route_errors(waves, checks)
    for note in notes:
        print(note, file=sys.stderr)
    print_figure("route_errors", errors)
    for name, value in readings.items():
        print_figure(name, value)


if __name__ == "__main__":
    main()
