import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
from spectrum import convert, dout, linearity, predicted_sndr_db, read_weights, sfdr_dbc, sndr_db  # noqa: E402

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


# Prediction of a decoder's SNDR

# -1 dBFS in LSB of 2.4 V / 1024
AMPLITUDE = 1.2 * 10 ** (-1 / 20) / (2.4 / 1024)
BINARY = [256, 128, 64, 32, 16, 8, 4, 2, 1, 0.5, 0.25, 0.125]
# nominal DAC weights and a, from the DAC notes' table
DESIGN = [219.342, 122.177, 67.342, 37.519, 21.165, 11.544, 6.734, 3.848, 1.924,
          1.054, 0.601, 0.301]
DESIGN_A = 11.544


def quantizer_sndr(step):
    return 10 * np.log10(AMPLITUDE**2 / 2 / (step**2 / 12))


def test_convert_sign_and_value():
    assert convert([100.0], BINARY)[0] == pytest.approx(100.0, abs=0.125)
    assert convert([-100.0], BINARY)[0] == pytest.approx(-100.0, abs=0.125)
    assert convert([37.3], DESIGN)[0] == pytest.approx(37.3, abs=0.5)


def test_fine_binary_quantizer_without_rounding():
    predicted = predicted_sndr_db(BINARY, AMPLITUDE, rounding=False)
    assert predicted == pytest.approx(quantizer_sndr(0.25), abs=0.1)


def test_halved_resolution_costs_6_db():
    coarse = [2 * w for w in BINARY]
    fine = predicted_sndr_db(BINARY, AMPLITUDE, rounding=False)
    assert fine - predicted_sndr_db(coarse, AMPLITUDE, rounding=False) == pytest.approx(6.02, abs=0.1)


def test_rounding_to_one_lsb():
    assert predicted_sndr_db(BINARY, AMPLITUDE) == pytest.approx(quantizer_sndr(1.0), abs=0.1)


def test_prediction_matches_a_record_of_the_same_decoder():
    frames = np.arange(4096)
    record = dout(AMPLITUDE * np.sin(2 * np.pi * 587 * frames / 4096), DESIGN, DESIGN_A)
    predicted = predicted_sndr_db(DESIGN, AMPLITUDE, DESIGN_A)
    assert predicted == pytest.approx(sndr_db(record, 587), abs=0.3)
    assert 58 < predicted < 62


def test_wrong_decoder_weight_lowers_the_prediction():
    wrong = list(DESIGN)
    wrong[4] += 1.0
    exact = predicted_sndr_db(DESIGN, AMPLITUDE, DESIGN_A)
    assert predicted_sndr_db(DESIGN, AMPLITUDE, DESIGN_A, decoder_weights=wrong) < exact - 3


def test_dout_saturates():
    assert dout([600.0], BINARY, 0.0)[0] == 511
    assert dout([-600.0], BINARY, 0.0)[0] == -512


@pytest.mark.parametrize("weights, amplitude", [
    (BINARY[:11], AMPLITUDE),
    (BINARY[:11] + [float("nan")], AMPLITUDE),
    (BINARY[:11] + [-0.125], AMPLITUDE),
    (BINARY, 0.0),
    (BINARY, float("inf")),
])
def test_prediction_rejects_bad_input(weights, amplitude):
    with pytest.raises(ValueError):
        predicted_sndr_db(weights, amplitude)


def run_predict(*arguments):
    return subprocess.run(
        [sys.executable, str(BENCHES / "spectrum.py"), *map(str, arguments)],
        capture_output=True, text=True, timeout=60,
    )


def test_cli_prediction(tmp_path):
    path = tmp_path / "weights.txt"
    path.write_text("# binary\n" + "".join(f"w{k} {w}\n" for k, w in enumerate(BINARY, start=1)))
    result = run_predict("--predict", path, "--amplitude", AMPLITUDE)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split(" = ")[1])
    assert value == pytest.approx(quantizer_sndr(1.0), abs=0.1)


@pytest.mark.parametrize("text, message", [
    ("".join(f"w{k} 1\n" for k in range(1, 12)), "no w12"),
    ("w1 abc\n", "not a number"),
    ("w1 1 2\n", "expected 'name value'"),
])
def test_cli_prediction_rejects_bad_weights(tmp_path, text, message):
    path = tmp_path / "weights.txt"
    path.write_text(text)
    check_failure(run_predict("--predict", path, "--amplitude", AMPLITUDE), message)


def test_cli_prediction_rejects_missing_file(tmp_path):
    check_failure(run_predict("--predict", tmp_path / "absent.txt", "--amplitude", 100), "cannot read")


def test_read_weights_in_order(tmp_path):
    path = tmp_path / "weights.txt"
    path.write_text("".join(f"w{k} {k}\n" for k in range(12, 0, -1)))
    assert list(read_weights(path)) == list(range(1, 13))


# DNL and INL from a ramp's histogram

def ramp_codes(edges, hits=100):
    """codes of a uniform ramp through a converter with the given code edges"""
    inputs = np.linspace(edges[0], edges[-1], hits * (len(edges) - 1), endpoint=False)
    return np.searchsorted(edges, inputs, side="right") - 1


def test_ideal_ramp_has_no_error():
    dnl, inl = linearity(ramp_codes(np.arange(0.0, 65.0)), 0, 63)
    assert np.max(np.abs(dnl)) < 0.02
    assert np.max(np.abs(inl)) < 0.02


@pytest.mark.parametrize("wide, narrow", [(10, 40), (40, 10)])
def test_wide_and_narrow_codes(wide, narrow):
    edges = np.arange(0.0, 65.0)
    edges[wide + 1:] += 0.5
    edges[narrow + 1:] -= 0.5
    dnl, inl = linearity(ramp_codes(edges), 0, 63)
    assert dnl[wide] == pytest.approx(0.5, abs=0.03)
    assert dnl[narrow] == pytest.approx(-0.5, abs=0.03)
    # the INL between the two codes is offset by half an LSB with the sign of the first
    middle = (wide + narrow) // 2
    assert inl[middle] - inl[0] == pytest.approx(0.5 if wide < narrow else -0.5, abs=0.05)


def test_missing_code():
    edges = np.arange(0.0, 65.0)
    edges[21] = edges[20]
    dnl, _ = linearity(ramp_codes(edges), 0, 63)
    assert dnl[20] == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("codes, first, last", [
    (np.array([], dtype=int), 0, 10),
    (np.array([1.5, 2.0]), 0, 10),
    (np.array([0, 11]), 0, 10),
    (np.array([0, 1]), 5, 5),
])
def test_linearity_rejects_bad_input(codes, first, last):
    with pytest.raises(ValueError):
        linearity(codes, first, last)
