"""SFDR, THD and tone level of the last 64 held differential samples."""

import math

import numpy as np

import waves

COLUMNS = ("time", "clk", "vhp", "vhn")
RECORD = 64
FULL_SCALE = 1.0
HARMONICS = range(2, 6)


def folded(index, length):
    index %= length
    return length - index if index > length // 2 else index


def amplitudes(record):
    """One-sided amplitude spectrum, bins 0 to N/2."""
    length = len(record)
    spectrum = np.abs(np.fft.rfft(record)) / length
    spectrum[1:(length + 1) // 2] *= 2
    return spectrum


def spectrum_figures(held, expected_bin):
    """SFDR, THD, tone level and worst spur bin of one coherent record of held values."""
    length = len(held)
    power = amplitudes(held) ** 2
    tone = int(np.argmax(power[1:])) + 1
    if tone != expected_bin:
        raise waves.WaveError(f"largest bin is {tone}, expected the tone at bin {expected_bin}")

    others = power.copy()
    others[[0, tone]] = 0
    spur = int(np.argmax(others))
    if others[spur] <= 0:
        raise waves.WaveError("no spur above zero, the record is not a simulation")

    # harmonics that fold onto DC or the tone cannot be told apart from them
    harmonic_bins = {folded(order * tone, length) for order in HARMONICS}
    if harmonic_bins & {0, tone}:
        raise waves.WaveError(f"a harmonic of bin {tone} folds onto DC or the tone")
    harmonic_power = sum(power[index] for index in harmonic_bins)

    return [
        ("sfdr_db", 10 * math.log10(power[tone] / others[spur]), 3),
        ("thd_db", 10 * math.log10(harmonic_power / power[tone]), 3),
        ("tone_dbfs", 10 * math.log10(power[tone] / FULL_SCALE ** 2), 3),
        ("spur_bin", spur, 0),
    ]


def held_record(path, skip=0.0):
    """The last RECORD held differential values of an sfdr.txt written by the sfdr deck."""
    data = waves.read_wrdata(path, COLUMNS)
    _, reads = waves.sample_times(data["time"], data["clk"], skip)
    if len(reads) < RECORD:
        raise waves.WaveError(f"{len(reads)} samples after {skip} s, need {RECORD}")
    return waves.differential(data, "vhp", "vhn", reads[-RECORD:])


def figure_values(figures):
    return {name: value for name, value, _ in figures}


def add_arguments(parser):
    parser.add_argument("--bin", type=int, default=31, help="expected tone bin of the record")


def main(argv=None):
    args = waves.parse_args(argv, "sfdr.txt", add_arguments)
    if not 0 < args.bin <= RECORD // 2:
        raise waves.WaveError(f"--bin {args.bin} is outside 1..{RECORD // 2}")
    figures = spectrum_figures(held_record(args.file, args.skip), args.bin)
    waves.report(figures)
    return {name: value for name, value, _ in figures}


if __name__ == "__main__":
    waves.run(main)
