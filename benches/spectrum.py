#!/usr/bin/env python3
"""SNDR and SFDR of a coherently sampled single-tone record."""

import argparse
import sys

import numpy as np

MINIMUM_LENGTH = 8


def power_spectrum(samples):
    """One-sided power per bin, in squared input units, DC at index 0."""
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1:
        raise ValueError(f"expected a 1-D record, got shape {record.shape}")
    if record.size < MINIMUM_LENGTH:
        raise ValueError(f"need at least {MINIMUM_LENGTH} samples, got {record.size}")
    if not np.all(np.isfinite(record)):
        raise ValueError("record contains a non-finite value")

    power = np.abs(np.fft.rfft(record)) ** 2 / record.size**2
    # The Nyquist bin of an even-length record has no mirror image, so only
    # the bins strictly between DC and Nyquist are doubled.
    last = power.size if record.size % 2 else power.size - 1
    power[1:last] *= 2
    return power


def _signal_and_rest(samples, cycles=None):
    power = power_spectrum(samples)
    tones = power[1:]
    if cycles is None:
        index = int(np.argmax(tones))
    elif 1 <= cycles < power.size:
        index = cycles - 1
    else:
        raise ValueError(f"cycles must be between 1 and {power.size - 1}, got {cycles}")

    signal = tones[index]
    if not signal > 1e-20 * np.sum(power):
        raise ValueError("record has no signal")
    return signal, np.delete(tones, index)


def _ratio_db(signal, other):
    return np.inf if other == 0 else float(10 * np.log10(signal / other))


def sndr_db(samples, cycles=None):
    signal, rest = _signal_and_rest(samples, cycles)
    return _ratio_db(signal, np.sum(rest))


def sfdr_dbc(samples, cycles=None):
    signal, rest = _signal_and_rest(samples, cycles)
    return _ratio_db(signal, np.max(rest))


def read_record(path):
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
            if not np.isfinite(value):
                raise ValueError(f"{path}:{number}: non-finite value: {text!r}")
            values.append(value)
    if not values:
        raise ValueError(f"{path}: no samples")
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR and SFDR of a coherent single-tone record")
    parser.add_argument("file", help="one sample per line, # starts a comment line")
    parser.add_argument("--cycles", type=int, help="signal bin, found as the largest bin if omitted")
    arguments = parser.parse_args(argv)

    try:
        record = read_record(arguments.file)
        sndr = sndr_db(record, arguments.cycles)
        sfdr = sfdr_dbc(record, arguments.cycles)
    except OSError as error:
        print(f"spectrum.py: cannot read {arguments.file}: {error.strerror}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_dbc = {sfdr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
