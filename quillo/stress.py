import numpy as np

from quillo.waveform import MeasurementError

PAIRS = ("gs", "gd", "ds", "gb", "db", "sb")

# stage nets that the function bench writes to stress.txt, in its order; vss is ground
NODES = ["vdda", "vinp", "vinn", "phi1", "gatep", "gaten"] + [
    f"{side}.{net}" for side in ("xbootp", "xbootn")
    for net in ("top", "bottom", "pgate", "phib", "phid", "hold", "release", "keep")] + [
    f"xmdac.{plate}{unit}" for plate in ("bp", "bn") for unit in range(4)] + [
    "topp", "topn", "phi1e", "vcmi", "phi2", "xmdac.phi2b", "voutp", "voutn"]

# every device of the bootstraps, and the sampling, top-plate and feedback switches of the MDAC
CHECKED = {"bootstrap": ("XM",), "mdac": ("XMs", "XMt", "XMf")}


def subcircuit(path, name):
    """Ports and MOS devices (name, drain, gate, source, bulk) of one subcircuit in a netlist."""
    try:
        text = open(path).read().replace("\n+", " ")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}")
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
        elif ports is not None and words[0].lower() == ".ends":
            break
        elif ports is not None and words[0].upper().startswith("XM"):
            devices.append((words[0], tuple(words[1:5])))
    if ports is None or not devices:
        raise MeasurementError(f"{path}: no subcircuit {name} with devices")
    return ports, devices


def instances(path, cells):
    """Pins of each instance of the given cells in a SPICE level, by instance name."""
    try:
        text = open(path).read().replace("\n+", " ")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in cells:
            found[words[0]] = (words[-1], words[1:-1])
    return found


def checked_devices(netlist, top):
    """Each checked device as its stage name and the stage nets of its drain, gate, source and bulk."""
    table = []
    for instance, (cell, pins) in sorted(instances(top, CHECKED).items()):
        ports, devices = subcircuit(netlist.format(cell=cell), cell)
        if len(ports) != len(pins):
            raise MeasurementError(f"{instance}: {len(pins)} pins for the {len(ports)} ports of {cell}")
        for name, terminals in devices:
            if not name.startswith(CHECKED[cell]):
                continue
            nets = tuple(pins[ports.index(net)] if net in ports else f"{instance}.{net}" for net in terminals)
            table.append((f"{instance}.{name}", nets))
    if not table:
        raise MeasurementError(f"{top}: no checked device")
    return table


def largest_pair(time, waves, devices, start, stop):
    """Largest terminal-pair voltage of any device between start and stop: volts, device index, pair."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two samples in the judged window")
    ground = np.zeros(np.count_nonzero(inside))
    best = (-1.0, -1, "")
    for index, (name, nets) in enumerate(devices):
        missing = [net for net in nets if net != "vss" and net not in waves]
        if missing:
            raise MeasurementError(f"{name}: no waveform of {', '.join(missing)}")
        drain, gate, source, bulk = (ground if net == "vss" else waves[net][inside] for net in nets)
        pairs = (gate - source, gate - drain, drain - source, gate - bulk, drain - bulk, source - bulk)
        for pair, volts in zip(PAIRS, pairs):
            peak = float(np.max(np.abs(volts)))
            if peak > best[0]:
                best = (peak, index, pair)
    return best


def load_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale: a time column, then one column a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}")
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path}: expected {len(names) + 1} columns and two rows, found {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: a value is not finite or time does not increase")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}
