import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "spectrum.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(TOOL.parent))

import spectrum  # noqa: E402


def tone(count, tone_bin, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count + phase)


def write_record(path, codes, **fields):
    lines = [f"# {key} = {value}" for key, value in fields.items()]
    path.write_text("\n".join(lines + [str(code) for code in codes]) + "\n")
    return path


def ideal_loop(amplitude, tone_bin, count):
    codes = np.empty(count, dtype=int)
    x1 = x2 = 0.0
    for n, u in enumerate(tone(count, tone_bin, amplitude, phase=0.0)):
        y = u + 2 * x1 + x2
        code = min(max(math.floor((7 * y + 8) / 2), 0), 7)
        codes[n] = code
        x1, x2 = x1 + u - (2 * code - 7) / 7, x2 + x1
    return codes


def predicted_loop_noise(fs_hz=40e6, band_hz=1e6):
    """In-band noise of the ideal loop, in FS^2.

    P = (Delta^2 / 12) (2 / fs) integral from 0 to fB of |NTF|^2 df, with Delta = 2/7 and
    |NTF(f)|^2 = 16 sin^4(pi f / fs). With theta = pi fB / fs this is
    P = (Delta^2 / 12) (2 / pi) (6 theta - 4 sin 2 theta + sin(4 theta) / 2), close to (Delta^2 / 12) pi^4 / (5 OSR^5).
    """
    theta = math.pi * band_hz / fs_hz
    return (2 / 7) ** 2 / 12 * (2 / math.pi) * (6 * theta - 4 * math.sin(2 * theta) + math.sin(4 * theta) / 2)


def run(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)


# PURE TONE
@pytest.mark.parametrize("count, tone_bin", [(8192, 23), (16384, 101)])
@pytest.mark.parametrize("amplitude", [0.9, 0.37])
def test_pure_tone_amplitude(count, tone_bin, amplitude):
    result = spectrum.measure(tone(count, tone_bin, amplitude), tone_bin)
    assert result.amplitude_dbfs == pytest.approx(20 * math.log10(amplitude), abs=0.1)

    half = spectrum.measure(tone(count, tone_bin, amplitude / 2), tone_bin)
    assert result.amplitude_dbfs - half.amplitude_dbfs == pytest.approx(6.02, abs=0.1)


def test_dc_offset_and_out_of_band_tone_are_not_counted():
    count, tone_bin = 8192, 23
    x = tone(count, tone_bin, 0.5) + 0.05 + tone(count, 301, 0.01)
    result = spectrum.measure(x, tone_bin)
    assert result.amplitude_dbfs == pytest.approx(-6.02, abs=0.1)
    assert result.sndr_db > 200
    assert result.sfdr_dbc > 200


def test_window_noise_bandwidth_is_four_term_blackman_harris():
    taper = spectrum.window(4096)
    assert len(taper) * np.sum(taper**2) / np.sum(taper) ** 2 == pytest.approx(2.0044, abs=1e-3)


# HARMONICS
def test_second_harmonic_sets_sfdr_and_sndr():
    count, tone_bin = 8192, 23
    x = tone(count, tone_bin, 0.5) + tone(count, 2 * tone_bin, 0.5 * 10 ** (-64 / 20), phase=1.1)
    result = spectrum.measure(x, tone_bin)
    assert result.sfdr_dbc == pytest.approx(64.0, abs=0.1)
    assert result.sndr_db == pytest.approx(64.0, abs=0.1)


def test_largest_in_band_spur_sets_sfdr_and_every_spur_counts_in_sndr():
    count, tone_bin = 8192, 23
    third = 0.5 * 10 ** (-72 / 20)
    edge = 0.5 * 10 ** (-68 / 20)
    beyond = 0.5 * 10 ** (-40 / 20)
    x = tone(count, tone_bin, 0.5) + tone(count, 3 * tone_bin, third) + tone(count, 203, edge) + tone(count, 211, beyond)
    result = spectrum.measure(x, tone_bin)
    assert result.sfdr_dbc == pytest.approx(68.0, abs=0.1)
    assert result.sndr_db == pytest.approx(-10 * math.log10(10 ** -6.8 + 10 ** -7.2), abs=0.1)


# WHITE NOISE
def test_white_noise_sndr():
    count, tone_bin, sigma = 65536, 331, 2e-3
    x = tone(count, tone_bin, 0.5) + np.random.default_rng(7).normal(0, sigma, count)
    band_bin = math.floor(1e6 / 40e6 * count)
    counted = band_bin - spectrum.DC_BINS + 1 - (2 * spectrum.LOBE + 1)
    expected = 10 * math.log10(0.125 / (sigma**2 * counted / (count / 2)))
    result = spectrum.measure(x, tone_bin)
    assert result.sndr_db == pytest.approx(expected, abs=0.5)
    assert result.noise_power == pytest.approx(sigma**2 * counted / (count / 2), rel=0.12)


# IDEAL SECOND-ORDER LOOP
@pytest.mark.parametrize("amplitude_dbfs, tone_bin", [(-6, 331), (-12, 1021)])
def test_ideal_loop_noise_matches_its_ntf(tmp_path, amplitude_dbfs, tone_bin):
    count = 65536
    codes = ideal_loop(10 ** (amplitude_dbfs / 20), tone_bin, count)
    path = write_record(tmp_path / "loop.txt", codes, samples=count, fs_hz="40e6", bin=tone_bin)
    result = spectrum.measure_record(path, fs_hz=40e6)
    assert 10 * math.log10(result.noise_power / predicted_loop_noise()) == pytest.approx(0, abs=1.0)
    assert result.amplitude_dbfs == pytest.approx(amplitude_dbfs, abs=0.05)


def test_command_line_prints_the_figures(tmp_path):
    count, tone_bin = 8192, 23
    codes = ideal_loop(10 ** (-6 / 20), tone_bin, count)
    path = write_record(tmp_path / "loop.txt", codes, samples=count, bin=tone_bin)
    result = run(path, "--fs", "40e6", "--band", "1e6")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["sndr_db", "sfdr_dbc", "amplitude_dbfs"]
    measured = spectrum.measure(spectrum.levels(codes), tone_bin)
    assert float(figures["sndr_db"]) == pytest.approx(measured.sndr_db, abs=0.01)
    assert float(figures["sfdr_dbc"]) == pytest.approx(measured.sfdr_dbc, abs=0.01)
    assert float(figures["amplitude_dbfs"]) == pytest.approx(-6.0, abs=0.05)


# RECORDS
def test_code_levels_span_full_scale():
    assert spectrum.levels([0, 3, 4, 7]) == pytest.approx([-1, -1 / 7, 1 / 7, 1])


def test_short_record_reads():
    record = spectrum.read_record(CASES / "spectrum_short.txt", samples=16, fs_hz=40e6, tone_bin=3)
    assert list(record.codes) == [4, 5, 6, 5, 3, 2, 1, 2, 4, 6, 7, 6, 3, 1, 0, 1]
    assert record.fs_hz == 40e6
    assert record.tone_bin == 3


@pytest.mark.parametrize("name, message", [
    ("spectrum_truncated.txt", "truncated, 12 samples of 16"),
    ("spectrum_code_8.txt", "line 14: code 8 is outside 0..7"),
    ("spectrum_code_minus_1.txt", "line 18: code -1 is outside 0..7"),
    ("spectrum_garbled.txt", "line 10: '5?x' is not an output code"),
    ("spectrum_empty.txt", "no samples"),
    ("spectrum_missing.txt", "No such file"),
])
def test_bad_record_is_refused(name, message):
    with pytest.raises(spectrum.SpectrumError, match=re.escape(message)):
        spectrum.read_record(CASES / name)

    result = run(CASES / name)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr


def test_record_shorter_than_asked_is_refused(tmp_path):
    path = write_record(tmp_path / "short.txt", [3, 4] * 32)
    with pytest.raises(spectrum.SpectrumError, match="truncated, 64 samples of 128"):
        spectrum.read_record(path, samples=128)


@pytest.mark.parametrize("asked, message", [
    ({"samples": 32}, "header samples = 16 but 32"),
    ({"fs_hz": 20e6}, "header fs_hz = 4e[+]07 but 2e[+]07"),
    ({"tone_bin": 5}, "header bin = 3 but 5"),
])
def test_header_that_disagrees_with_the_caller_is_refused(asked, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.read_record(CASES / "spectrum_short.txt", **asked)


def test_binary_file_is_refused(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"3\n4\n\xff\xfe\n")
    with pytest.raises(spectrum.SpectrumError, match="not a text record"):
        spectrum.read_record(path)


# COHERENCE
def test_fractional_bin_is_refused(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="not an integer"):
        spectrum.measure(tone(8192, 23.5, 0.5), 23.5)

    path = write_record(tmp_path / "fraction.txt", [3, 4] * 4096, samples=8192, bin=23.5)
    with pytest.raises(spectrum.SpectrumError, match="bin 23.5 is not an integer"):
        spectrum.measure_record(path)
    assert run(path).returncode == 1


@pytest.mark.parametrize("count, tone_bin, message", [
    (8192, 24, "even"),
    (8000, 23, "not a power of 2"),
    (8192, 5, "outside 7..204"),
    (8192, 207, "outside 7..204"),
])
def test_record_that_is_not_coherent_in_band_is_refused(count, tone_bin, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.measure(tone(count, tone_bin, 0.5), tone_bin)


def test_record_without_a_bin_is_refused(tmp_path):
    path = write_record(tmp_path / "nobin.txt", [3, 4] * 4096, samples=8192)
    with pytest.raises(spectrum.SpectrumError, match="no tone bin"):
        spectrum.measure_record(path)


# PICKS
def test_peak_sndr_is_the_same_in_either_order():
    sweep = [(-20.0, 50.1), (-6.0, 65.3), (-2.0, 68.4), (-1.0, 67.9), (0.0, 41.2)]
    assert spectrum.peak_sndr(sweep) == (-2.0, 68.4)
    assert spectrum.peak_sndr(reversed(sweep)) == (-2.0, 68.4)


def test_worst_sfdr_is_the_same_in_either_order():
    sfdrs = [78.2, 71.4, 80.9, 74.0, 76.5]
    assert spectrum.worst_sfdr(sfdrs) == 71.4
    assert spectrum.worst_sfdr(sfdrs[::-1]) == 71.4


@pytest.mark.parametrize("pick, values", [
    (spectrum.peak_sndr, []),
    (spectrum.peak_sndr, [(-2.0, float("nan")), (-6.0, 65.0)]),
    (spectrum.worst_sfdr, []),
    (spectrum.worst_sfdr, [72.0, float("nan")]),
])
def test_pick_from_nothing_or_nan_is_refused(pick, values):
    with pytest.raises(spectrum.SpectrumError):
        pick(values)
