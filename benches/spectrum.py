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


def convert(inputs, weights, decoder_weights=None):
    """Decoded values of an ideal sub-radix SAR with the given weights, in LSB.

    weights holds the eleven switched steps and the decoding weight of decision 12; each
    decision compares the residue with zero and takes its step off the higher side.
    """
    steps = _weight_array(weights, "weights")
    decoder = steps if decoder_weights is None else _weight_array(decoder_weights, "decoder weights")
    residue = np.array(inputs, dtype=float)
    decoded = np.zeros_like(residue)
    for k in range(12):
        bit = np.where(residue > 0, 1.0, -1.0)
        if k < 11:
            residue = residue - bit * steps[k]
        decoded += bit * decoder[k]
    return decoded


def _weight_array(weights, what):
    array = np.asarray(weights, dtype=float)
    if array.shape != (12,):
        raise ValueError(f"{what}: need 12 values, got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"{what}: every weight must be a positive number")
    return array


def dout(inputs, weights, injection, decoder_weights=None, rounding=True):
    """DOUT of the double conversion: conversion A of input - a, B of input + a."""
    inputs = np.asarray(inputs, dtype=float)
    if not np.isfinite(injection) or injection < 0:
        raise ValueError("injection must be a number of at least 0")
    total = (convert(inputs - injection, weights, decoder_weights)
             + convert(inputs + injection, weights, decoder_weights))
    if not rounding:
        return total / 2
    return np.clip(np.floor(total / 2 + 0.5), -512, 511)


def predicted_sndr_db(weights, amplitude, injection=0.0, decoder_weights=None,
                      rounding=True, points=1 << 16):
    """SNDR that a decoder with these weights gives a full-record sine, in dB.

    The sine is taken at points phases spread evenly over one period, which is what a long
    coherent record holds, and the error is split as the spectrum splits it: its part in
    phase with the sine counts as signal, its mean as DC, and the rest as noise.
    """
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise ValueError("amplitude must be a positive number of LSB")
    if points < MINIMUM_LENGTH:
        raise ValueError(f"need at least {MINIMUM_LENGTH} points")
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    sine, cosine = np.sin(phase), np.cos(phase)
    output = dout(amplitude * sine, weights, injection, decoder_weights, rounding)
    in_phase = 2 * np.mean(output * sine)
    quadrature = 2 * np.mean(output * cosine)
    signal = (in_phase**2 + quadrature**2) / 2
    rest = np.mean(output**2) - np.mean(output) ** 2 - signal
    return _ratio_db(signal, max(rest, 0.0))


def linearity(codes, first, last):
    """DNL and INL in LSB of codes first to last from a uniform ramp's histogram.

    INL is the running sum of DNL with its end-point line taken off. Codes outside the
    range are an error, since a ramp that runs past the ends must be cut by the caller.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("need a 1-D list of codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be whole numbers")
    if last <= first:
        raise ValueError("the last code must lie above the first")
    if codes.min() < first or codes.max() > last:
        raise ValueError(f"codes outside {first} to {last}")
    counts = np.bincount(codes - first, minlength=last - first + 1)
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


def read_weights(path):
    """w1 to w12 from 'name value' lines."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'name value': {line.strip()!r}")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {fields[1]!r}") from None
    missing = [f"w{k}" for k in range(1, 13) if f"w{k}" not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return np.array([values[f"w{k}"] for k in range(1, 13)])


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
    parser.add_argument("file", nargs="?", help="one sample per line, # starts a comment line")
    parser.add_argument("--cycles", type=int, help="signal bin, found as the largest bin if omitted")
    parser.add_argument("--predict", metavar="WEIGHTS",
                        help="predict the SNDR of these weights (w1 to w12 a line) in place of a record")
    parser.add_argument("--amplitude", type=float, help="sine amplitude in LSB, with --predict")
    parser.add_argument("--injection", type=float, default=0.0, help="a in LSB, with --predict")
    arguments = parser.parse_args(argv)

    if arguments.predict:
        if arguments.file or arguments.amplitude is None:
            print("spectrum.py: --predict takes --amplitude and no record", file=sys.stderr)
            return 1
        try:
            weights = read_weights(arguments.predict)
            predicted = predicted_sndr_db(weights, arguments.amplitude, arguments.injection)
        except OSError as error:
            print(f"spectrum.py: cannot read {arguments.predict}: {error.strerror}", file=sys.stderr)
            return 1
        except ValueError as error:
            print(f"spectrum.py: {error}", file=sys.stderr)
            return 1
        print(f"predicted_sndr_db = {predicted:.3f}")
        return 0
    if not arguments.file:
        print("spectrum.py: no record given", file=sys.stderr)
        return 1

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
