#!/usr/bin/env python3
import argparse
import math
import re
import sys
from typing import NamedTuple

import numpy as np

CODES = 8
FS_HZ = 40e6
BAND_HZ = 1e6
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)  # minimum 4-term Blackman-Harris, -92 dB sidelobes
LOBE = len(WINDOW) - 1  # bins each side of a coherent tone
DC_BINS = LOBE + 1  # bins 0 to 3 are never counted
HEADER = re.compile(r"#\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
CODE = re.compile(r"-?\d+")


class SpectrumError(ValueError):
    pass


class Record(NamedTuple):
    codes: np.ndarray
    fs_hz: float | None
    tone_bin: int | None


class Measurement(NamedTuple):
    sndr_db: float
    sfdr_dbc: float
    amplitude_dbfs: float
    noise_power: float  # in-band noise and distortion, FS^2 (0 dBFS tone is 0.5)


# RECORD
def whole_bin(value, where):
    if isinstance(value, bool):
        raise SpectrumError(f"{where}: tone bin {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpectrumError(f"{where}: tone bin {value!r} is not a number") from None
    if not math.isfinite(number) or not number.is_integer():
        raise SpectrumError(f"{where}: tone bin {value} is not an integer, so the record is not coherent")
    return int(number)


def header_value(key, text, where):
    try:
        if key == "samples":
            value = int(text)
            if value <= 0:
                raise ValueError
            return value
        if key == "fs_hz":
            value = float(text)
            if not math.isfinite(value) or value <= 0:
                raise ValueError
            return value
    except ValueError:
        raise SpectrumError(f"{where}: {key} = {text} is not a valid value") from None
    return whole_bin(text, where)


def read_record(path, samples=None, fs_hz=None, tone_bin=None):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SpectrumError(f"{path}: not a text record") from None

    header = {}
    codes = []
    for number, line in enumerate(lines, start=1):
        where = f"{path}: line {number}"
        text = line.strip()
        if text.startswith("#"):
            field = HEADER.match(text)
            if field and field.group(1) in ("samples", "fs_hz", "bin"):
                key = field.group(1)
                value = header_value(key, field.group(2), where)
                if header.setdefault(key, value) != value:
                    raise SpectrumError(f"{where}: {key} = {value} repeats with another value")
            continue
        if not CODE.fullmatch(text):
            raise SpectrumError(f"{where}: {line[:40]!r} is not an output code")
        code = int(text)
        if not 0 <= code < CODES:
            raise SpectrumError(f"{where}: code {code} is outside 0..{CODES - 1}")
        codes.append(code)

    if not codes:
        raise SpectrumError(f"{path}: no samples")

    # CALLER AGAINST HEADER
    if samples is not None and "samples" in header and samples != header["samples"]:
        raise SpectrumError(f"{path}: header samples = {header['samples']} but {samples} were asked for")
    if fs_hz is not None and "fs_hz" in header and not math.isclose(fs_hz, header["fs_hz"], rel_tol=1e-9):
        raise SpectrumError(f"{path}: header fs_hz = {header['fs_hz']:g} but {fs_hz:g} was asked for")
    if tone_bin is not None:
        tone_bin = whole_bin(tone_bin, path)
        if "bin" in header and tone_bin != header["bin"]:
            raise SpectrumError(f"{path}: header bin = {header['bin']} but {tone_bin} was asked for")

    expected = header.get("samples", samples)
    if expected is not None and len(codes) < expected:
        raise SpectrumError(f"{path}: truncated, {len(codes)} samples of {expected}")
    if expected is not None and len(codes) > expected:
        raise SpectrumError(f"{path}: {len(codes)} samples, more than the {expected} expected")

    return Record(
        codes=np.array(codes, dtype=np.int64),
        fs_hz=header.get("fs_hz", fs_hz),
        tone_bin=header.get("bin", tone_bin),
    )


def levels(codes):
    return (2.0 * np.asarray(codes) - (CODES - 1)) / (CODES - 1)


# SPECTRUM
def window(count):
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** term * weight * np.cos(term * phase) for term, weight in enumerate(WINDOW))


def spectrum(samples):
    """One-sided power in each bin, in FS^2, so a bin sum over noise is its power.

    The window is periodic (DFT-even), so a tone on an integer bin falls into exactly 2 LOBE + 1 bins.
    """
    x = np.asarray(samples, dtype=float)
    count = len(x)
    taper = window(count)
    power = np.abs(np.fft.rfft(x * taper)) ** 2 / (count * np.sum(taper**2))
    power[1:(count + 1) // 2] *= 2
    return power


def measure(samples, tone_bin, fs_hz=FS_HZ, band_hz=BAND_HZ):
    x = np.asarray(samples, dtype=float)
    count = len(x)
    if x.ndim != 1 or count < 64 or count & (count - 1):
        raise SpectrumError(f"{count} samples is not a power of 2 of at least 64")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("the samples are not all finite")
    if not 0 < band_hz < fs_hz / 2:
        raise SpectrumError(f"band {band_hz:g} Hz is not inside 0..fs/2 ({fs_hz:g} Hz)")
    tone_bin = whole_bin(tone_bin, "measure")
    if tone_bin % 2 == 0:
        raise SpectrumError(f"tone bin {tone_bin} is even, so the record repeats within {count} samples")

    # BINS
    band_bin = math.floor(band_hz / fs_hz * count + 1e-9)
    if not DC_BINS + LOBE <= tone_bin <= band_bin:
        raise SpectrumError(f"tone bin {tone_bin} is outside {DC_BINS + LOBE}..{band_bin}")
    power = spectrum(x)
    signal = np.zeros(len(power), dtype=bool)
    signal[tone_bin - LOBE:tone_bin + LOBE + 1] = True
    band = np.zeros(len(power), dtype=bool)
    band[DC_BINS:band_bin + 1] = True
    noise = band & ~signal
    if not noise.any():
        raise SpectrumError(f"no noise bins between bin {DC_BINS} and the band edge (bin {band_bin})")

    # FIGURES
    # SFDR compares peak bins, which is exact for harmonics of a coherent tone. A spur between bins reads
    # up to 0.8 dB low (scalloping of the window).
    signal_power = power[signal].sum()
    noise_power = power[noise].sum()
    spur = power[noise].max()
    return Measurement(
        sndr_db=decibels(signal_power, noise_power),
        sfdr_dbc=decibels(power[tone_bin], spur),
        amplitude_dbfs=decibels(signal_power, 0.5),
        noise_power=float(noise_power),
    )


def decibels(power, reference):
    if reference <= 0:
        return math.inf
    if power <= 0:
        return -math.inf
    return float(10 * math.log10(power / reference))


def measure_record(path, fs_hz=None, band_hz=BAND_HZ, samples=None, tone_bin=None):
    record = read_record(path, samples=samples, fs_hz=fs_hz, tone_bin=tone_bin)
    if record.tone_bin is None:
        raise SpectrumError(f"{path}: no tone bin (a '# bin = K' line or the caller's bin)")
    fs_hz = FS_HZ if record.fs_hz is None else record.fs_hz
    try:
        return measure(levels(record.codes), record.tone_bin, fs_hz, band_hz)
    except SpectrumError as error:
        raise SpectrumError(f"{path}: {error}") from None


# PICKS
def figures(values, what):
    values = [float(value) for value in values]
    if not values:
        raise SpectrumError(f"no {what} to pick from")
    if not all(math.isfinite(value) for value in values):
        raise SpectrumError(f"a {what} is not finite")
    return values


def peak_sndr(sweep):
    """(amplitude_dbfs, sndr_db) of the highest SNDR; on a tie the lower amplitude wins."""
    pairs = list(sweep)
    if any(len(pair) != 2 for pair in pairs):
        raise SpectrumError("a sweep point is not an (amplitude_dbfs, sndr_db) pair")
    amplitudes = figures((pair[0] for pair in pairs), "sweep amplitude")
    sndrs = figures((pair[1] for pair in pairs), "sweep SNDR")
    return max(zip(amplitudes, sndrs), key=lambda pair: (pair[1], -pair[0]))


def worst_sfdr(sfdrs):
    return min(figures(sfdrs, "SFDR"))


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="spectrum.py", description="SNDR, SFDR and tone amplitude of a modulator record")
    parser.add_argument("record")
    parser.add_argument("--fs", type=float, default=None, help="sample rate in Hz (header fs_hz, else 40e6)")
    parser.add_argument("--band", type=float, default=BAND_HZ, help="band edge in Hz (1e6)")
    parser.add_argument("--bin", type=float, default=None, help="tone bin (header bin)")
    args = parser.parse_args(argv)
    try:
        result = measure_record(args.record, fs_hz=args.fs, band_hz=args.band, tone_bin=args.bin)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"sfdr_dbc = {result.sfdr_dbc:.2f}")
    print(f"amplitude_dbfs = {result.amplitude_dbfs:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
