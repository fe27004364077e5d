import os
import sys
import tomllib

import numpy as np

from quillo import conversion, stress
from quillo.edges import crossings, peak_shift
from quillo.ripple import input_referred_ripple, worst_case
from quillo.skew import mdac_sample
from quillo.waveform import MeasurementError, at_corner, environment, load, value_at

VREF = 0.5
LIMITS = "signoff/quillo.limits.toml"
REFERENCES = {"vrefp_s": 1.15, "vrefn_s": 0.65, "vladp_s": 1.15, "vladn_s": 0.65, "vcm_s": 0.9, "vcmi_s": 0.5}


def run_file(name):
    return os.path.join(environment("SIGNOFF_DIR"), name)


def average_power(time, waves, start, stop, vdda, vddd):
    """Power drawn from both supplies and the reference sources, averaged from start to stop."""
    inside = (time >= start) & (time <= stop)
    drawn = -(vdda * waves["i_vdda"] + vddd * waves["i_vddd"])
    for source, volts in REFERENCES.items():
        drawn = drawn - volts * waves[f"i_{source}"]
    return np.trapezoid(drawn[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def function():
    vdda = float(environment("SIGNOFF_VDD"))
    vddd = float(environment("SIGNOFF_VDDD"))
    names = ["clk", "vinp_s", "vinn_s", "vinp", "vinn"] + [f"d{i}" for i in range(6)] + [
        "loadp", "loadn", "oor_hi", "oor_lo", "phi1e", "i_vdda", "i_vddd"] + [f"i_{s}" for s in REFERENCES]
    time, waves = load(run_file("function.txt"), names)
    found = conversion.read(time, waves, vddd, VREF)
    if found["sample"].size != conversion.SETTLING + 24:
        raise MeasurementError(f"{found['sample'].size} conversions instead of {conversion.SETTLING} + 24")
    found = {key: value[conversion.SETTLING:] for key, value in found.items()}
    errors = conversion.gross_errors(found["vin"], found["bits"], found["residue"], VREF)

    instants = crossings(time, waves["phi1e"], vddd / 2, "fall")
    instants = instants[(instants > found["sample"][0]) & (instants < found["read"][-1])]
    if instants.size != found["sample"].size:
        raise MeasurementError(f"{instants.size} MDAC instants for {found['sample'].size} conversions")
    kick = value_at(time, (waves["vinp"] - waves["vinn"]) - (waves["vinp_s"] - waves["vinn_s"]), instants)

    power = average_power(time, waves, found["sample"][0], found["read"][-1], vdda, vddd)
    print(f"conversions = {found['sample'].size}")
    print(f"gross_errors = {errors}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"fullscale_margin_mv = {conversion.margin(found['residue'], VREF) * 1e3:.3f}")
    print(f"kick_mv = {np.max(np.abs(kick)) * 1e3:.4f}")

    devices = stress.checked_devices("build/netlist/{cell}.spice", "spice/quillo.spice")
    stress_time, stress_waves = stress.load_columns(run_file("stress.txt"), stress.NODES)
    volts, device, pair = stress.largest_pair(stress_time, stress_waves, devices, found["sample"][0], found["read"][-1])
    print(f"max_device_v = {volts:.4f}")
    print(f"max_device = {device}")
    print(f"max_device_pair = {stress.PAIRS.index(pair)}")
    print(f"{devices[device][0]} {pair} sets max_device_v", file=sys.stderr)


def converted(name, vddd):
    time, waves = load(run_file(name), conversion.WAVES)
    found = conversion.read(time, waves, vddd, VREF)
    found["input_referred"] = mdac_sample(found["residue"], found["bits"], VREF)
    return found


def settling():
    vddd = float(environment("SIGNOFF_VDDD"))
    normal = converted("settling_normal.txt", vddd)
    long = converted("settling_long.txt", vddd)
    shifted = converted("settling_shifted.txt", vddd)
    if not normal["sample"].size == long["sample"].size == shifted["sample"].size:
        raise MeasurementError("the three runs converted different numbers of samples")
    error = np.abs(normal["input_referred"] - long["input_referred"])[conversion.SETTLING:]
    floor = np.abs(normal["input_referred"] - shifted["input_referred"])[conversion.SETTLING:]
    print(f"conversions = {error.size}")
    print(f"error_mv = {error.max() * 1e3:.4f}")
    print(f"error_floor_mv = {floor.max() * 1e3:.4f}")
    print_floor_share("error_floor_share", floor.max(), error.max(), spec_limit("settling", "max") * 1e-3)
    print(f"fullscale_residue_v = {np.max(np.abs(normal['residue'][conversion.SETTLING:])):.4f}")


# benches/vdda_ripple.sp: the sine's runs have three settling conversions and five on the sine, each at its
# zero crossing; the dc run five settling conversions and five at each dc input
SINE_CASE = slice(conversion.SETTLING, conversion.SETTLING + 5)
SINE_RUN = conversion.SETTLING + 5
DC_SETTLING = 5
DC_CASES = {"dc_low": slice(DC_SETTLING, DC_SETTLING + 5), "dc_mid": slice(DC_SETTLING + 5, DC_SETTLING + 10),
            "dc_high": slice(DC_SETTLING + 10, DC_SETTLING + 15)}
DC_RUN = DC_SETTLING + 15
# the sine's conversions must sample where its slope is within 2 % of the steepest, 11.5 degrees or
# 0.67 ns from its zero crossing, as they still do with the MDAC's instant moved by mismatch
ZERO_CROSSING = 0.2 * VREF


def converted_run(name, count):
    found = converted(name, float(environment("SIGNOFF_VDDD")))
    if found["sample"].size != count:
        raise MeasurementError(f"{name}: {found['sample'].size} conversions instead of {count}")
    return found


def ripple_figures(with_ripple, without, dc):
    """Input-referred ripple of each case: the sine against its run without ripple, a dc case on its own.

    A dc case needs no reference run, because its residue would be constant, so any drift that it still
    has is counted as ripple. The sine's run needs one, because the clock path's drift after the operating
    point moves its samples.
    """
    with_ripple, without = np.asarray(with_ripple, dtype=float), np.asarray(without, dtype=float)
    dc = np.asarray(dc, dtype=float)
    if with_ripple.size != SINE_RUN or without.size != SINE_RUN or dc.size != DC_RUN:
        raise MeasurementError(f"{with_ripple.size}, {without.size} and {dc.size} conversions instead of "
                               f"{SINE_RUN}, {SINE_RUN} and {DC_RUN}")
    figures = {"sine": input_referred_ripple(with_ripple[SINE_CASE], without[SINE_CASE], gain=1.0)}
    for case, conversions in DC_CASES.items():
        figures[case] = input_referred_ripple(dc[conversions], np.zeros(dc[conversions].size), gain=1.0)
    return figures


def sine_run(name):
    """Input-referred residues of a run on the sine, whose conversions must sample its zero crossing."""
    found = converted_run(name, SINE_RUN)
    held = found["input_referred"][SINE_CASE]
    if np.max(np.abs(held)) > ZERO_CROSSING:
        raise MeasurementError(f"{name}: the sine's conversions held up to {np.max(np.abs(held)) * 1e3:.1f} mV, "
                               "not its zero crossing")
    return found["input_referred"]


def vdda_ripple():
    without = sine_run("ripple_without.txt")
    with_ripple = sine_run("ripple_with.txt")
    dc = converted_run("ripple_dc.txt", DC_RUN)["input_referred"]
    print(f"sine_held_mv = {np.max(np.abs(without[SINE_CASE])) * 1e3:.3f}")
    figures = ripple_figures(with_ripple, without, dc)
    for case, figure in figures.items():
        print(f"{case}_mvpp = {figure * 1e3:.4f}")
    _, worst = worst_case(figures)
    print(f"ripple_mvpp = {worst * 1e3:.4f}")
    # the floor's second pass runs at the corners, not in mismatch samples
    if at_corner():
        shifted = sine_run("ripple_shifted.txt")
        floor = input_referred_ripple(shifted[SINE_CASE], without[SINE_CASE], gain=1.0)
        print(f"ripple_floor_mvpp = {floor * 1e3:.4f}")
        print_floor_share("ripple_floor_share", floor, worst, spec_limit("analog_ripple", "max") * 1e-3)


EDGES = ["clk", "phi1e"] + [f"smp{i}" for i in range(6)]
# falls of clk while the clock path's bias settles, and then five that are judged
EDGE_SETTLING = 3
EDGE_CONVERSIONS = EDGE_SETTLING + 5


def edge_falls(name, vddd):
    time, waves = load(run_file(name), EDGES)
    falls = {edge: crossings(time, waves[edge], vddd / 2, "fall") for edge in EDGES}
    for edge, found in falls.items():
        if found.size != EDGE_CONVERSIONS:
            raise MeasurementError(f"{name}: {found.size} falls of {edge} instead of {EDGE_CONVERSIONS}")
    return {edge: found[EDGE_SETTLING:] for edge, found in falls.items()}


def sampling_shift(disturbed, undisturbed):
    """Worst movement of the six sub-ADC sampling edges, and that of phi1e, between two runs."""
    shifts = {edge: peak_shift(disturbed[edge], undisturbed[edge]) for edge in EDGES[2:]}
    _, worst = worst_case(shifts)
    return worst, peak_shift(disturbed["phi1e"], undisturbed["phi1e"])


def vddd_ripple():
    vddd = float(environment("SIGNOFF_VDDD"))
    without = edge_falls("edges_without.txt", vddd)
    shift, mdac_shift = sampling_shift(edge_falls("edges_with.txt", vddd), without)
    floor, mdac_floor = sampling_shift(edge_falls("edges_shifted.txt", vddd), without)
    print(f"shift_ps = {shift * 1e12:.3f}")
    print(f"mdac_shift_ps = {mdac_shift * 1e12:.3f}")
    print(f"shift_floor_ps = {floor * 1e12:.3f}")
    print(f"mdac_shift_floor_ps = {mdac_floor * 1e12:.3f}")
    print_floor_share("shift_floor_share", floor, shift, spec_limit("digital_ripple", "max") * 1e-12)


def spec_limit(row, bound, path=LIMITS):
    """A bound of one row of the locked limits, in the row's own unit."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: {error}")
    found = [spec[bound] for spec in rows if spec.get("name") == row and bound in spec]
    if len(found) != 1:
        raise MeasurementError(f"{path}: no single {bound} of row {row}")
    return float(found[0])


def print_floor_share(name, floor, figure, limit):
    """The floor as a part of the figure's margin to its limit.

    A figure at or beyond its limit leaves no margin, and the share is then not printed, so its row fails.
    """
    margin = limit - figure
    if margin > 0:
        print(f"{name} = {floor / margin:.4f}")
    else:
        print(f"{name} not printed: the figure {figure:.4g} leaves no margin to {limit:.4g}", file=sys.stderr)


def oor():
    vddd = float(environment("SIGNOFF_VDDD"))
    mismatches = high = low = 0
    for name in ("oor_early.txt", "oor_late.txt"):
        time, waves = load(run_file(name), conversion.WAVES + ["oor_hi", "oor_lo"])
        found = conversion.read(time, waves, vddd, VREF)
        found = {key: value[conversion.SETTLING:] for key, value in found.items()}
        events = conversion.out_of_range(found, time, waves, vddd, VREF)
        mismatches += conversion.event_mismatches(events)
        high += int(np.count_nonzero(events["expected_high"] & events["decided"]))
        low += int(np.count_nonzero(events["expected_low"] & events["decided"]))
    if high == 0 or low == 0:
        raise MeasurementError(f"the runs gave {high} high and {low} low events, so the outputs went untested")
    print(f"events_high = {high}")
    print(f"events_low = {low}")
    print(f"mismatches = {mismatches}")


def main(argv):
    benches = {"oor": oor, "function": function, "settling": settling, "vdda_ripple": vdda_ripple,
               "vddd_ripple": vddd_ripple}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m quillo.post {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
