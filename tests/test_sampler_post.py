import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "sampler_post.py")

FRAME = 4e-6
TRACK_START = 10e-9
TRACK_END = 385e-9
CYCLES = 31
VDD = 1.8
# edges span whole steps of the 5 ns grid, so the crossing interpolates exactly
EDGE = 20e-9

NETLIST = """.subckt bootstrap_switch vin vout smp vdda vssa
XMsw vout g vin vssa sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1
+ ad=1 as=1 pd=1 ps=1
XMtop g z cp cp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends
"""

DECK = """test deck
xsp in_p top_p smp vdda 0 bootstrap_switch
xsn in_n top_n smp vdda 0 bootstrap_switch
"""


def clock(time):
    phase = np.mod(time, FRAME)
    rise = np.clip((phase - TRACK_START) / EDGE, 0, 1)
    fall = np.clip((TRACK_END + EDGE - phase) / EDGE, 0, 1)
    return VDD * np.minimum(rise, fall)


def signal(time, harmonic_dbc):
    omega = 2 * np.pi * CYCLES / (64 * FRAME)
    third = 10 ** (harmonic_dbc / 20)
    return 1.2 * (np.sin(omega * time) + third * np.sin(3 * omega * time))


def write_run(folder, harmonic_dbc=-70.0, frames=65, extra=None):
    time = np.arange(0, frames * FRAME + 200e-9, 5e-9)
    difference = signal(time, harmonic_dbc)
    columns = {
        "v(smp)": clock(time),
        "v(vdda)": np.full_like(time, VDD),
        "v(top_p)": 0.6 + difference / 2,
        "v(top_n)": 0.6 - difference / 2,
        "v(in_p)": np.full_like(time, 0.6),
        "v(in_n)": np.full_like(time, 0.6),
        "v(xsp.g)": np.full_like(time, 2.5),
        "v(xsn.g)": np.full_like(time, 2.0),
        "v(xsp.z)": np.full_like(time, 0.5),
        "v(xsn.z)": np.full_like(time, 0.2),
        "v(xsp.cp)": np.full_like(time, 1.0),
        "v(xsn.cp)": np.full_like(time, 1.5),
    }
    if extra:
        columns.update(extra(time))
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    np.savetxt(os.path.join(folder, "sampler_nodes.txt"), data, header=" ".join(names), comments=" ", fmt="%.10e")
    return time


def run_post(folder, tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    (tmp_path / "switch.spice").write_text(NETLIST)
    command = [
        sys.executable, POST, "--dir", str(folder),
        "--deck", str(tmp_path / "deck.sp"), "--netlist", str(tmp_path / "switch.spice"),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_third_harmonic_sets_sfdr(run_folder, tmp_path):
    write_run(run_folder, harmonic_dbc=-70.0)
    result, figures = run_post(run_folder, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sfdr_dbc"] == pytest.approx(70.0, abs=0.05)


def test_weaker_harmonic_raises_sfdr(run_folder, tmp_path):
    write_run(run_folder, harmonic_dbc=-82.0)
    result, figures = run_post(run_folder, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sfdr_dbc"] == pytest.approx(82.0, abs=0.05)


def test_samples_are_taken_after_the_falling_edge(run_folder, tmp_path):
    write_run(run_folder, harmonic_dbc=-70.0)
    result, _ = run_post(run_folder, tmp_path)
    assert result.returncode == 0, result.stderr
    samples = np.loadtxt(run_folder / "sampler_samples.txt")
    assert samples.size == 64
    # the first frame is warm-up; the crossing sits half way down the falling edge
    instants = (np.arange(1, 65) * FRAME) + TRACK_END + EDGE / 2 + 100e-9
    assert samples == pytest.approx(signal(instants, -70.0), abs=2e-6)


def test_largest_terminal_voltages(run_folder, tmp_path):
    write_run(run_folder)
    result, figures = run_post(run_folder, tmp_path)
    assert result.returncode == 0, result.stderr
    # xsp.Msw: g 2.5 against vin 0.6 and vout top_p up to 1.2; xsn.Mtop: cp 1.5 against g 2.0 and z 0.2
    assert figures["vgs_max_v"] == pytest.approx(1.9, abs=1e-6)
    # top_p swings 0.6 +/- 0.6, so g 2.5 against vout reaches 2.5 at the trough
    assert figures["vgd_max_v"] == pytest.approx(2.5, abs=1e-3)
    assert figures["vgb_max_v"] == pytest.approx(2.5, abs=1e-6)
    assert "# vgb largest at xsp.XMsw" in result.stdout


def test_largest_terminal_voltage_in_the_other_switch(run_folder, tmp_path):
    def swapped(time):
        return {"v(xsp.g)": np.full_like(time, 2.0), "v(xsn.g)": np.full_like(time, 2.5)}

    write_run(run_folder, extra=swapped)
    result, figures = run_post(run_folder, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vgb_max_v"] == pytest.approx(2.5, abs=1e-6)
    assert "# vgb largest at xsn.XMsw" in result.stdout


def test_maxima_keep_four_decimals(run_folder, tmp_path):
    # 1.98049 V would read 1.980 at three decimals and pass a 1.98 V row
    def near_limit(time):
        return {"v(xsp.g)": np.full_like(time, 0.6 + 1.98049)}

    write_run(run_folder, extra=near_limit)
    result, figures = run_post(run_folder, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "vgs_max_v = 1.9805" in result.stdout.splitlines()
    assert figures["vgs_max_v"] > 1.98


def test_missing_file_fails(run_folder, tmp_path):
    result, figures = run_post(run_folder, tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not figures


def test_garbled_file_fails(run_folder, tmp_path):
    write_run(run_folder)
    path = run_folder / "sampler_nodes.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_post(run_folder, tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not figures


def test_short_row_fails(run_folder, tmp_path):
    write_run(run_folder)
    path = run_folder / "sampler_nodes.txt"
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    result, _ = run_post(run_folder, tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr


def test_too_few_frames_fail(run_folder, tmp_path):
    write_run(run_folder, frames=40)
    result, figures = run_post(run_folder, tmp_path)
    assert result.returncode != 0
    assert "sampling edges" in result.stderr
    assert not figures


def test_missing_node_fails(run_folder, tmp_path):
    write_run(run_folder)
    path = run_folder / "sampler_nodes.txt"
    text = path.read_text().replace("v(xsn.cp)", "v(xsn.cq)", 1)
    path.write_text(text)
    result, _ = run_post(run_folder, tmp_path)
    assert result.returncode != 0
    assert "no waveform for node xsn.cp" in result.stderr
