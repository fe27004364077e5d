import re

import numpy as np
import pytest

from quillo import stress
from quillo.waveform import MeasurementError

TIME = np.linspace(0, 10e-9, 1001)
DEVICES = [("x.MA", ("drain", "gate", "vss", "vss")), ("x.MB", ("drain", "gate", "source", "well"))]


def waves(gate_peak=2.9, well=0.0):
    gate = gate_peak * np.clip(np.sin(2 * np.pi * TIME / 10e-9), 0, None)
    return {"drain": np.full_like(TIME, 1.15), "gate": gate, "source": np.full_like(TIME, 1.15),
            "well": np.full_like(TIME, well)}


def test_gate_to_ground_is_found_with_its_device_and_pair():
    volts, device, pair = stress.largest_pair(TIME, waves(), DEVICES, 0, TIME[-1])
    assert volts == pytest.approx(2.9, abs=1e-3)
    assert (device, pair) == (0, "gs")


def test_the_worst_device_is_found_in_either_order():
    table = [DEVICES[1], DEVICES[0]]
    volts, device, pair = stress.largest_pair(TIME, waves(gate_peak=1.7, well=1.15), table, 0, TIME[-1])
    assert volts == pytest.approx(1.7, abs=1e-3)
    assert device == 1
    volts, device, pair = stress.largest_pair(TIME, waves(gate_peak=1.7, well=1.15), DEVICES, 0, TIME[-1])
    assert device == 0


def test_negative_pairs_count_by_magnitude():
    signals = waves(gate_peak=0.0)
    signals["drain"] = -2.0 * np.ones_like(TIME)
    volts, device, pair = stress.largest_pair(TIME, signals, DEVICES, 0, TIME[-1])
    assert volts == pytest.approx(3.15)
    assert (device, pair) == (1, "ds")


def test_the_window_leaves_out_what_lies_outside():
    volts, _, _ = stress.largest_pair(TIME, waves(), DEVICES, 6e-9, TIME[-1])
    assert volts == pytest.approx(1.15, abs=1e-3)


def test_a_missing_terminal_or_an_empty_window_fails():
    signals = waves()
    del signals["well"]
    with pytest.raises(MeasurementError):
        stress.largest_pair(TIME, signals, DEVICES, 0, TIME[-1])
    with pytest.raises(MeasurementError):
        stress.largest_pair(TIME, waves(), DEVICES, 20e-9, 30e-9)


def test_devices_are_read_through_the_hierarchy(tmp_path):
    (tmp_path / "cell.spice").write_text(
        ".subckt boost vin g vss\nXM1 g vin mid vss sky130_fd_pr__nfet_01v8 L=0.15\n+ W=1\nXC1 mid vss cap\n.ends\n")
    (tmp_path / "top.spice").write_text(".subckt top a b vss\nxone a b vss boost\n.ends\n")
    original = stress.CHECKED
    stress.CHECKED = {"boost": ("XM",)}
    try:
        table = stress.checked_devices(str(tmp_path / "cell.spice"), str(tmp_path / "top.spice"))
    finally:
        stress.CHECKED = original
    assert table == [("xone.XM1", ("b", "a", "xone.mid", "vss"))]


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        stress.load_columns(str(tmp_path / "none.txt"), ["a"])
    path = tmp_path / "bad.txt"
    path.write_text("0 1 2\n1e-9 1 x\n")
    with pytest.raises(MeasurementError):
        stress.load_columns(str(path), ["a", "b"])
    path.write_text("0 1 2\n1e-9 1 2\n")
    with pytest.raises(MeasurementError):
        stress.load_columns(str(path), ["a"])
    time, columns = stress.load_columns(str(path), ["a", "b"])
    assert columns["b"][1] == 2


def test_the_function_bench_writes_the_nets_in_order():
    deck = open("benches/function.sp").read().replace("\n+", " ")
    line = re.search(r"wrdata stress\.txt (.*)", deck).group(1)
    written = [re.sub(r"^v\((xdut\.)?(.*)\)$", r"\2", vector) for vector in line.split()]
    assert written == stress.NODES
    nets = {net for _, terminals in stress.checked_devices("build/netlist/{cell}.spice", "spice/quillo.spice")
            for net in terminals}
    assert nets - {"vss"} <= set(stress.NODES)
