#!/usr/bin/env python3
"""Sampled-value SFDR and the largest terminal voltages of the bootstrapped switches."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

SAMPLES = 64
CYCLES = 31
SETTLE = 100e-9
SWITCHES = ("xsp", "xsn")


class PostError(Exception):
    pass


def read_waveforms(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    if not header or header[0] != "time":
        raise PostError(f"{path}: no header line starting with 'time'")
    if not rows:
        raise PostError(f"{path}: no data")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise PostError(f"{path}:{number}: {len(row)} columns, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise PostError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PostError(f"{path}: time is not increasing")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def column(waves, node):
    if node == "0":
        return np.zeros_like(waves["time"])
    name = f"v({node.lower()})"
    if name not in waves:
        raise PostError(f"no waveform for node {node}")
    return waves[name]


def falling_edges(time, clock, threshold):
    high = clock > threshold
    edges = np.nonzero(high[:-1] & ~high[1:])[0]
    crossings = []
    for index in edges:
        fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(crossings)


def held_samples(waves):
    time = waves["time"]
    threshold = np.mean(column(waves, "vdda")) / 2
    edges = falling_edges(time, column(waves, "smp"), threshold)
    # the first frame charges the boost capacitors and is left out
    if edges.size != SAMPLES + 1:
        raise PostError(f"found {edges.size} sampling edges, expected {SAMPLES + 1}")
    instants = edges[1:] + SETTLE
    if instants[-1] > time[-1]:
        raise PostError("the run ends before the last held value")
    difference = column(waves, "top_p") - column(waves, "top_n")
    return np.interp(instants, time, difference)


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_devices(netlist_path, name):
    """Ports of the subcircuit and (device, d, g, s, b) of each MOS in it."""
    try:
        with open(netlist_path) as handle:
            lines = join_continuations(handle.read())
    except OSError as error:
        raise PostError(f"cannot read {netlist_path}: {error.strerror}") from None
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and "fet" in words[5]:
            devices.append((words[0], *words[1:5]))
    if ports is None:
        raise PostError(f"{netlist_path}: no subcircuit {name}")
    if not devices:
        raise PostError(f"{netlist_path}: subcircuit {name} has no MOS device")
    return ports, devices


def instance_nodes(deck_path, instance, cell):
    try:
        with open(deck_path) as handle:
            lines = join_continuations(handle.read())
    except OSError as error:
        raise PostError(f"cannot read {deck_path}: {error.strerror}") from None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == instance and words[-1] == cell:
            return words[1:-1]
    raise PostError(f"{deck_path}: no instance {instance} of {cell}")


def terminal_maxima(waves, deck_path, netlist_path):
    ports, devices = subckt_devices(netlist_path, "bootstrap_switch")
    worst = {pair: (-1.0, "") for pair in ("vgs", "vgd", "vds", "vgb")}
    for instance in SWITCHES:
        nodes = instance_nodes(deck_path, instance, "bootstrap_switch")
        if len(nodes) != len(ports):
            raise PostError(f"{instance} has {len(nodes)} nodes, bootstrap_switch has {len(ports)} ports")
        outside = dict(zip(ports, nodes))

        def wave(node):
            return column(waves, outside.get(node, f"{instance}.{node}"))

        for device, drain, gate, source, bulk in devices:
            d, g, s, b = (wave(node) for node in (drain, gate, source, bulk))
            for pair, value in (
                ("vgs", np.max(np.abs(g - s))),
                ("vgd", np.max(np.abs(g - d))),
                ("vds", np.max(np.abs(d - s))),
                ("vgb", np.max(np.abs(g - b))),
            ):
                if value > worst[pair][0]:
                    worst[pair] = (value, f"{instance}.{device}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--deck", default="benches/sampler.sp")
    parser.add_argument("--netlist", default="build/netlist/bootstrap_switch.spice")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        print("sampler_post: no run folder (SIGNOFF_DIR unset, no --dir)", file=sys.stderr)
        return 1

    try:
        waves = read_waveforms(os.path.join(arguments.dir, "sampler_nodes.txt"))
        samples = held_samples(waves)
        sfdr = spectrum.sfdr_dbc(samples, CYCLES)
        sndr = spectrum.sndr_db(samples, CYCLES)
        worst = terminal_maxima(waves, arguments.deck, arguments.netlist)
    except (PostError, ValueError) as error:
        print(f"sampler_post: {error}", file=sys.stderr)
        return 1

    np.savetxt(os.path.join(arguments.dir, "sampler_samples.txt"), samples, fmt="%.9e")
    print(f"sfdr_dbc = {sfdr:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sample_peak_v = {np.max(np.abs(samples)):.4f}")
    for pair in ("vgs", "vgd", "vds", "vgb"):
        value, device = worst[pair]
        print(f"{pair}_max_v = {value:.4f}")
        print(f"# {pair} largest at {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
