# ----------------------------------------------------------------------------
# make_cases.py : loop-gain halves with a known answer
# ----------------------------------------------------------------------------

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent

# Two poles: 50 dB below 3 kHz, second pole at 2 MHz
DC_GAIN = 10 ** (50 / 20)
POLES_HZ = (3e3, 2e6)

# Share of 1/(1+T) that the voltage half carries
VOLTAGE_SHARE = 0.3


def loop_gain(frequency, sign=1):
    s = 2j * np.pi * frequency
    return sign * DC_GAIN / ((1 + s / (2 * np.pi * POLES_HZ[0])) * (1 + s / (2 * np.pi * POLES_HZ[1])))


def halves(gain):
    """Tv and Ti whose combination is gain."""
    return (1 + gain) / VOLTAGE_SHARE - 1, (1 + gain) / (1 - VOLTAGE_SHARE) - 1


def write(path, frequency, differential, common):
    dm_tv, dm_ti = halves(differential)
    cm_tv, cm_ti = halves(common)
    columns = {"frequency": frequency}
    for name, curve in (("dm_tv", dm_tv), ("dm_ti", dm_ti), ("cm_tv", cm_tv), ("cm_ti", cm_ti)):
        columns[f"{name}_re"] = curve.real
        columns[f"{name}_im"] = curve.imag
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def main():
    frequency = np.logspace(1, 9, 161)
    write(HERE / "two_pole.txt", frequency, loop_gain(frequency), loop_gain(frequency))
    write(HERE / "positive_feedback.txt", frequency, loop_gain(frequency, -1), loop_gain(frequency))
    garbled = (HERE / "two_pole.txt").read_text().splitlines()
    garbled[40] = garbled[40].replace("e", "x", 1)
    (HERE / "garbled.txt").write_text("\n".join(garbled) + "\n")
    short = (HERE / "two_pole.txt").read_text().splitlines()[0]
    (HERE / "header_only.txt").write_text(short.replace(" cm_ti_im", "") + "\n")


if __name__ == "__main__":
    main()
