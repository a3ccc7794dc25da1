import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
from spectrum import sfdr_dbc, sndr_db  # noqa: E402

NOISE_SEED = 17
PHASE_SEED = 23
LENGTH = 4096
CYCLES = 67


def tone(amplitude, cycles, length=LENGTH, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)


def noisy_record(sigma=1e-3):
    noise = np.random.default_rng(NOISE_SEED).normal(0.0, sigma, LENGTH)
    return tone(1.0, CYCLES) + noise, noise


# SNDR

@pytest.mark.parametrize("length", [1024, 1001])
def test_sndr_of_second_tone(length):
    record = tone(1.0, 31, length) + tone(0.01, 97, length, phase=0.4)
    assert sndr_db(record) == pytest.approx(40.0, abs=0.01)
    assert sfdr_dbc(record) == pytest.approx(40.0, abs=0.01)


def test_sndr_of_white_noise():
    record, noise = noisy_record()
    expected = 10 * np.log10(0.5 / np.var(noise))
    assert sndr_db(record) == pytest.approx(expected, abs=0.02)


def test_dc_offset_is_ignored():
    record, _ = noisy_record()
    assert sndr_db(record + 0.3) == pytest.approx(sndr_db(record), abs=1e-9)


def test_nyquist_spur_is_not_doubled():
    # A cosine at Nyquist holds its full power a**2 in one bin.
    spur = 0.01 * np.cos(np.pi * np.arange(LENGTH))
    record = tone(1.0, CYCLES) + spur
    expected = 10 * np.log10(0.5 / 0.01**2)
    assert sfdr_dbc(record) == pytest.approx(expected, abs=0.01)
    assert sndr_db(record) == pytest.approx(expected, abs=0.01)


# SFDR

@pytest.mark.parametrize("second, third", [(0.003, 0.001), (0.001, 0.003)])
def test_sfdr_picks_worst_harmonic(second, third):
    record = tone(1.0, CYCLES) + tone(second, 2 * CYCLES, phase=1.1) + tone(third, 3 * CYCLES, phase=2.0)
    assert sfdr_dbc(record) == pytest.approx(-20 * np.log10(0.003), abs=0.01)
    assert sndr_db(record) == pytest.approx(50.0, abs=0.01)


def test_known_cycles_matches_search():
    record, _ = noisy_record()
    assert sfdr_dbc(record, cycles=CYCLES) == pytest.approx(sfdr_dbc(record), abs=1e-9)


# Sign and phase

def test_sign_and_phase_change_nothing():
    noise = np.random.default_rng(NOISE_SEED).normal(0.0, 1e-3, LENGTH)
    harmonic = tone(0.002, 2 * CYCLES)
    reference = tone(1.0, CYCLES) + harmonic + noise
    shift = np.random.default_rng(PHASE_SEED).uniform(0, 2 * np.pi)
    for record in (-reference, tone(1.0, CYCLES, phase=shift) + harmonic + noise):
        assert sndr_db(record) == pytest.approx(sndr_db(reference), abs=0.01)
        assert sfdr_dbc(record) == pytest.approx(sfdr_dbc(reference), abs=0.01)


# Command line

def run_cli(path):
    return subprocess.run(
        [sys.executable, str(BENCHES / "spectrum.py"), str(path)],
        capture_output=True, text=True, timeout=60,
    )


def test_cli_prints_both_figures(tmp_path):
    record = tone(1.0, 13, 256) + tone(0.01, 39, 256)
    path = tmp_path / "record.txt"
    path.write_text("# sine plus third harmonic\n\n" + "\n".join(f"{x:.12g}" for x in record) + "\n")
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["sndr_db"]) == pytest.approx(40.0, abs=0.01)
    assert float(figures["sfdr_dbc"]) == pytest.approx(40.0, abs=0.01)


BAD_INPUTS = {
    "empty": ("", "no samples"),
    "comments only": ("# nothing\n\n", "no samples"),
    "garbled": ("0.1\n0.2\nabc\n" + "0.3\n" * 8, "not a number"),
    "nan": ("0.1\nnan\n" + "0.3\n" * 8, "non-finite"),
    "infinite": ("0.1\n-inf\n" + "0.3\n" * 8, "non-finite"),
    "too short": ("0\n1\n0\n-1\n0\n1\n0\n", "at least 8"),
    "constant": ("0.5\n" * 16, "no signal"),
    "zeros": ("0\n" * 16, "no signal"),
}


@pytest.mark.parametrize("name", BAD_INPUTS)
def test_cli_rejects_bad_input(tmp_path, name):
    text, message = BAD_INPUTS[name]
    path = tmp_path / "record.txt"
    path.write_text(text)
    check_failure(run_cli(path), message)


def test_cli_rejects_missing_file(tmp_path):
    check_failure(run_cli(tmp_path / "absent.txt"), "cannot read")


def check_failure(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
