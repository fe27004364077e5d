import math
import os
import sys
import resource

import numpy as np

from quillo import conversion
from quillo.edges import crossings, first_after
from quillo.skew import (aligned_code, centre, check_decisions, gain_error, held_instant, largest_change,
                         mdac_value, worst)
from quillo.spice import Session, stage_deck
from quillo.waveform import MeasurementError, environment, load, value_at

VREF = 0.5
PERIOD = 100e-9
FIRST_FALL = 50.1e-9
SLOPE = 2 * math.pi * 47.3e6 * VREF
THRESHOLDS = [(2 * i - 5) / 8 * VREF for i in range(6)]
COMPARATORS = range(6)

# a comparator decides 1 while its top plates hold tp below tn
POLARITY = -1

# ramps, each linear from RAMP_START before to RAMP_END after the clk source's fall
RAMP_START, RAMP_END = 0.5e-9, 4.5e-9
FIRST_HALF_SPAN = 300e-12
HALF_SPAN = 150e-12
# the source's ramp reaches a comparator's switch some 200 ps late through the input network,
# so the first guess of its instant lies ahead of the edge that opens the switch
INPUT_LAG = 200e-12
DC_LEVELS = (-0.04, 0.04)
# conversions before those at the trim code, and one more triple of ramps that the code pick may need
FIRST_TRIM = 6
SPARE = 3

# fine time steps from each clk fall to the latest sampling edge (benches/pace.inc), and the pacing tone's
# shift in ps for the floor's second pass, half its period
PACE_FROM = 10e-9
PACE = f".param pace_centre=1.3n pace_width=1.5n pace_from={PACE_FROM:.3e}"
FLOOR_SHIFT = 50

# inputs and codes change this long after the clk rise that starts a conversion's track phase,
# and the transient pauses before it
TRACK_CHANGE = 1e-9
PAUSE = 0.5e-9

# each tran point is capped at 5 ns so the quiet amplify and track phases cost few points
TRAN = "tran 0.5n {stop:.12e} 0 5n"


def fall_of(index):
    return FIRST_FALL + index * PERIOD


def waves_of():
    names = ["clk", "vinp_s", "vinn_s"] + [f"d{i}" for i in range(6)] + ["loadp", "loadn", "vrefp", "vrefn"]
    names += ["xdut.phi1e"] + [f"xdut.xcore.smp{k}" for k in COMPARATORS]
    for k in COMPARATORS:
        names += [f"xdut.xcore.xcmp{k}.{node}" for node in ("tp", "tn", "latclk")]
    return names


def number(value):
    return f"{value:.12e}"


class Stage:
    """The whole stage in one ngspice process and one transient, paused to plan what follows.

    The input, the code pins and the pacing tone's phase change with alter while the transient is paused,
    which keeps the parsed circuit, its mismatch draw and its settled state.
    """

    def __init__(self, name, conversions):
        self.vddd = float(environment("SIGNOFF_VDDD"))
        self.folder = environment("SIGNOFF_DIR")
        self.name = name
        self.stop = (conversions + SPARE) * PERIOD + 1e-9
        self.plan, self.codes = {}, {}
        self.names = waves_of()
        self.started = False
        self.shift = 0

        # Every corner of the input and code waveforms falls on a corner of vedges, because a pwl source
        # that is altered during a run no longer sets breakpoints at its own corners.
        change, ramp = TRACK_CHANGE, FIRST_FALL - RAMP_START
        lines = [".param clk_high=50n clk_low=50n", "vdda vdda_s 0 {vdd}", "vddd vddd_s 0 {vddd}",
                 "vinp vinp_s inp_sine pwl(0 0.9 1 0.9)", "vinn vinn_s inn_sine pwl(0 0.9 1 0.9)",
                 "vsinep inp_sine 0 sin(0 0 47.3meg)", "vsinen inn_sine 0 sin(0 0 47.3meg)",
                 f"vedges edges 0 pulse(0 1m {number(change)} 200p {number(RAMP_START + RAMP_END)} "
                 f"{number(ramp - change - 0.2e-9)} {number(PERIOD)})", "redges edges 0 1meg"]
        lines += [f"vc{bit} c{bit}_s 0 pwl(0 0 1 0)" for bit in range(6)]
        lines += [PACE, f".include {os.path.join(os.getcwd(), 'benches', 'pace.inc')}"]
        self.session = Session(stage_deck(f"quillo {name}", "\n".join(lines), trim=False), self.folder, name)
        self.session.command("option gminsteps=0")
        # the whole stage's operating point fails its Newton, gmin and source steps, so it is a 1 us transient
        self.session.command("optran 0 0 0 10n 1u 0")
        self.session.command("save " + " ".join(f"v({node})" for node in self.names))

    # stimulus

    def input_points(self):
        points = []
        level = 0.0
        for index in sorted(self.plan):
            kind = self.plan[index]
            start = index * PERIOD + TRACK_CHANGE
            if kind[0] == "dc":
                shape = [(start + 0.2e-9, kind[1])]
            elif kind[0] == "sine":
                shape = [(start + 0.2e-9, 0.0)]
            else:
                _, comparator, sign, delay = kind
                crossing = fall_of(index) + delay
                begin, end = fall_of(index) - RAMP_START, fall_of(index) + RAMP_END
                threshold = THRESHOLDS[comparator]
                shape = [(start + 0.2e-9, threshold + sign * SLOPE * (begin - crossing)),
                         (begin, threshold + sign * SLOPE * (begin - crossing)),
                         (end, threshold + sign * SLOPE * (end - crossing))]
            if not points:
                points.append((0.0, shape[0][1]))
                shape = shape[1:]
            else:
                points.append((start, level))
            points += shape
            level = points[-1][1]
        return points

    def code_points(self, bit):
        points, level = [], None
        for index in sorted(self.codes):
            value = self.vddd * ((self.codes[index] >> bit) & 1)
            if level is None:
                points.append((0.0, value))
            elif value != level:
                start = index * PERIOD + TRACK_CHANGE
                points += [(start, level), (start + 0.2e-9, value)]
            level = value
        return points

    def apply(self):
        def pwl(points, scale, offset):
            return " ".join(f"{number(t)} {offset + scale * v:.7f}" for t, v in points)

        points = self.input_points()
        self.session.command(f"alter @vinp[pwl] = [ {pwl(points, 0.5, 0.9)} ]")
        self.session.command(f"alter @vinn[pwl] = [ {pwl(points, -0.5, 0.9)} ]")
        for bit in range(6):
            self.session.command(f"alter @vc{bit}[pwl] = [ {pwl(self.code_points(bit), 1, 0)} ]")
        self.session.command(f"alter vpace_shift dc = {self.shift}")

    def start_sine(self, index):
        # The sine starts at a zero crossing, as the track phase's inputs change. Its residues need no
        # timed edge, so the pacing tone stops there.
        begin = index * PERIOD + TRACK_CHANGE
        corners = (0, 0, PACE_FROM, 0, PACE_FROM + 1e-9, 1, begin, 1, begin + 1e-9, 0)
        self.session.command(f"alter @vpace_on[pwl] = [ {' '.join(number(value) for value in corners)} ]")
        self.session.command(f"alter @vsinep[sin] = [ 0 {VREF / 2} 47.3meg {number(begin)} ]")
        self.session.command(f"alter @vsinen[sin] = [ 0 {-VREF / 2} 47.3meg {number(begin)} ]")

    # simulation

    def run_until(self, until):
        """Simulate to until and return the waveforms so far."""
        self.apply()
        self.session.command("delete all")
        if until < self.stop:
            self.session.command(f"stop when time = {number(until)}")
        if self.started:
            self.session.command("resume")
        else:
            self.session.command(TRAN.format(stop=self.stop))
            self.started = True
        path = os.path.join(self.folder, f"{self.name}_waves.txt")
        self.session.command(f"wrdata {path} " + " ".join(f"v({node})" for node in self.names))
        time, waves = load(path, self.names)
        if time[-1] < min(until, self.stop) - 1e-12:
            raise MeasurementError(f"the transient ended at {time[-1]:.4e} s, before {until:.4e} s")
        return time, waves

    def close(self):
        self.session.close()


class Record:
    """Edges, held samples, codes and residues of the conversions simulated so far."""

    def __init__(self, time, waves, vddd):
        self.time, self.waves, self.vddd = time, waves, vddd
        self.found = conversion.read(time, waves, vddd, VREF)
        self.clock_falls = crossings(time, waves["clk"], vddd / 2, "fall")

    def count(self):
        return self.clock_falls.size

    def clock_fall(self, index):
        if index >= self.count():
            raise MeasurementError(f"conversion {index} has not sampled")
        return self.clock_falls[index]

    def edge(self, node, index, fraction):
        start = self.clock_fall(index)
        return first_after(self.time, self.waves[node], fraction * self.vddd, "fall", start, start + 5e-9) - start

    def edges(self, index):
        """Comparators' and MDAC's switch openings and the comparators' latch clocks, after the clk pin."""
        start = self.clock_fall(index)
        switches = [self.edge(f"xdut.xcore.smp{k}", index, 0.7) for k in COMPARATORS]
        mdac = self.edge("xdut.phi1e", index, 0.5)
        middles = [self.edge(f"xdut.xcore.smp{k}", index, 0.5) for k in COMPARATORS]
        latches = [first_after(self.time, self.waves[f"xdut.xcore.xcmp{k}.latclk"], self.vddd / 4, "rise",
                               start, start + 10e-9) - start for k in COMPARATORS]
        return {"switches": np.array(switches), "mdac": mdac, "middle": float(np.mean(middles)),
                "latches": np.array(latches)}

    def held(self, index, comparator):
        """Top-plate differential of a comparator as its latch clock rises through a quarter of vddd."""
        start = self.clock_fall(index)
        node = f"xdut.xcore.xcmp{comparator}"
        read = first_after(self.time, self.waves[f"{node}.latclk"], self.vddd / 4, "rise", start, start + 10e-9)
        difference = self.waves[f"{node}.tp"] - self.waves[f"{node}.tn"]
        return float(value_at(self.time, difference, read)[0])

    def complete(self, index):
        if index >= self.found["sample"].size:
            raise MeasurementError(f"conversion {index} is not complete")

    def decision(self, index, comparator):
        self.complete(index)
        return int(self.found["bits"][index, comparator])

    def mdac(self, index, eps):
        self.complete(index)
        read = self.found["read"][index] - conversion.BEFORE_RISE
        vref = float(value_at(self.time, self.waves["vrefp"] - self.waves["vrefn"], read)[0])
        return float(mdac_value(self.found["residue"][index], self.found["bits"][index], vref, eps))

    def gain_error(self, indices, levels):
        self.complete(max(indices))
        return gain_error(levels, self.found["residue"][list(indices)], self.found["bits"][list(indices)])


def plan_ramps(stage, first, comparators, centres, half_span):
    """Three ramps a comparator from conversion first on: rising early and late, then falling early."""
    delays = {}
    index = first
    for comparator in comparators:
        early, late = centres[comparator] - half_span, centres[comparator] + half_span
        for sign, delay in ((1, early), (1, late), (-1, early)):
            stage.plan[index] = ("ramp", comparator, sign, delay)
            delays[index] = delay
            index += 1
    return delays


class SkewRun:
    def __init__(self, stage, log):
        self.stage, self.log = stage, log
        self.eps = None

    def fit(self, record, first, comparator):
        indices = [first, first + 1, first + 2]
        kinds = [self.stage.plan[i] for i in indices]
        delays = [kind[3] for kind in kinds]
        if [kind[2] for kind in kinds] != [1, 1, -1] or any(kind[1] != comparator for kind in kinds):
            raise MeasurementError(f"conversions {indices} are not the ramps of comparator {comparator}")
        held = [record.held(i, comparator) for i in indices]
        decisions = [record.decision(i, comparator) for i in indices]
        values = [record.mdac(i, self.eps) for i in indices]
        for i, delay, h, d, v in zip(indices, delays, held, decisions, values):
            self.log(f"conversion {i} comparator {comparator} {'rising' if self.stage.plan[i][2] > 0 else 'falling'} "
                     f"delay {delay * 1e12:8.2f} ps held {h * 1e3:+8.3f} mV decision {d} mdac {v * 1e3:+9.4f} mV")
        fit = held_instant(*zip(delays, held))
        mdac = held_instant(*zip(delays, values))
        gain = mdac["slope"] / SLOPE
        self.log(f"comparator {comparator}: instant {fit['instant'] * 1e12:.2f} ps, alpha {fit['slope'] / SLOPE:.4f}, "
                 f"MDAC instant {mdac['instant'] * 1e12:.2f} ps, gain {gain:.4f}")
        if not 0.8 < gain < 1.2:
            raise MeasurementError(f"the MDAC follows the ramp with a gain of {gain:.3f}")
        return fit, mdac, list(zip(delays, held, decisions, [True, True, False]))

    def triple(self, record, first, comparator):
        fit, mdac, conversions = self.fit(record, first, comparator)
        check_decisions(fit, conversions, POLARITY)
        return fit["instant"], mdac["instant"]


def pick_code(stage, run, log):
    """Code nearest zero skew from the delays at codes 0, 32 and 63 and comparator 2's skew at code 32.

    Conversion 0 settles the common-mode feedback, conversions 1 and 2 hold the DC inputs that give the
    gain error, and conversions 3 to 5 ramp through comparator 2's threshold at code 32. The instants of
    all six comparators at the chosen code follow from their edges.
    """
    stage.plan[0] = ("dc", 0.0)
    stage.plan[1], stage.plan[2] = ("dc", DC_LEVELS[0]), ("dc", DC_LEVELS[1])
    stage.codes[0], stage.codes[1], stage.codes[2] = 0, 63, 32
    time, waves = stage.run_until(fall_of(2) + 10e-9)
    record = Record(time, waves, stage.vddd)
    edges = {0: record.edges(0), 63: record.edges(1), 32: record.edges(2)}
    latest = max(np.max(edges[c]["latches"]) for c in edges)
    if latest > RAMP_END - 0.15e-9:
        raise MeasurementError(f"a latch fires {latest * 1e12:.0f} ps after the clk pin's fall, too near the ramps' end")

    # comparator 2 at code 32, its instant first guessed from its switch's edge, and once more from the
    # first triple's flip when that lies outside its rising ramps
    switches = edges[32]["switches"]
    first, guess = 3, switches[2] - INPUT_LAG
    while True:
        for index in range(first, first + 3):
            stage.codes[index] = 32
        plan_ramps(stage, first, [2], {2: guess}, FIRST_HALF_SPAN)
        time, waves = stage.run_until((first + 3) * PERIOD + PAUSE)
        record = Record(time, waves, stage.vddd)
        if run.eps is None:
            run.eps = record.gain_error([1, 2], DC_LEVELS)
            log(f"gain error {run.eps * 100:.4f} %")
        fit, _, _ = run.fit(record, first, 2)
        flip = fit["instant"] + fit["offset"] / fit["slope"]
        if abs(flip - guess) < FIRST_HALF_SPAN or first > 3:
            break
        log(f"flip at {flip * 1e12:.1f} ps, outside the ramps around {guess * 1e12:.1f} ps: ramps once more")
        first, guess = first + SPARE, flip
    comparator32, mdac32 = run.triple(record, first, 2)
    step = (edges[63]["middle"] - edges[0]["middle"]) / 63
    skew32 = comparator32 - mdac32
    code = aligned_code(32, skew32, step)
    log(f"code 32: comparator 2 skew {skew32 * 1e12:.2f} ps, step {step * 1e12:.3f} ps, code {code}")

    def at_code(values):
        if code <= 32:
            return values[0] + (values[32] - values[0]) * code / 32
        return values[32] + (values[63] - values[32]) * (code - 32) / 31

    switches = at_code({c: edges[c]["switches"] for c in edges})
    offset = comparator32 - edges[32]["switches"][2]
    return {"code": code, "step": step, "skew32": skew32, "edges": edges, "next": first + 3,
            "centres": {k: switches[k] + offset for k in COMPARATORS}}


def print_code(picked, eps):
    for code in (0, 32, 63):
        print(f"delay_code{code}_ps = {picked['edges'][code]['middle'] * 1e12:.2f}")
    print(f"skew_code32_ps = {picked['skew32'] * 1e12:.2f}")
    print(f"gain_error_pct = {eps * 100:.4f}")
    print(f"code = {picked['code']}")


def child_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def skew_bench():
    # the floor's second pass runs at the corners, not in mismatch samples, to halve their cost
    nominal = not os.environ.get("SIGNOFF_SEED")
    passes = 2 if nominal else 1
    stage = Stage("skew", FIRST_TRIM + 18 * passes)
    log_file = open(os.path.join(stage.folder, "ramps.log"), "w")

    def log(line):
        log_file.write(line + "\n")
        log_file.flush()

    run = SkewRun(stage, log)
    try:
        picked = pick_code(stage, run, log)
        results, spreads = [], []
        for repeat in range(passes):
            first = picked["next"] + 18 * repeat
            for index in range(first, first + 18):
                stage.codes[index] = picked["code"]
            plan_ramps(stage, first, COMPARATORS, picked["centres"], HALF_SPAN)
            stage.shift = FLOOR_SHIFT * repeat
            time, waves = stage.run_until((first + 18) * PERIOD + PAUSE)
            record = Record(time, waves, stage.vddd)
            skews = {}
            for k in COMPARATORS:
                instant, mdac = run.triple(record, first + 3 * k, k)
                skews[k] = instant - mdac
            results.append(skews)
            log(f"pass {repeat}: " + " ".join(f"{skews[k] * 1e12:.2f}" for k in COMPARATORS) + " ps")
            edges = [record.edges(index) for index in range(first, first + 18)]
            spreads.append(max(np.ptp([e["mdac"] for e in edges]),
                               max(np.ptp([e["switches"][k] for e in edges]) for k in COMPARATORS)))
    finally:
        stage.close()
        log_file.close()

    skews = results[0]
    print_code(picked, run.eps)
    for k in COMPARATORS:
        print(f"skew_c{k}_ps = {skews[k] * 1e12:.2f}")
    print(f"skew_ps = {abs(worst(skews.values())) * 1e12:.2f}")
    print(f"aligned_code = {aligned_code(picked['code'], centre(skews.values()), picked['step'])}")
    # the clock edges at the trim code should not move from one conversion to the next, so their spread
    # shows the time step's error in every run, the mismatch samples too
    print(f"edge_spread_ps = {max(spreads) * 1e12:.2f}")
    if nominal:
        print(f"skew_floor_ps = {largest_change(results[0], results[1]) * 1e12:.3f}")
    print(f"cpu_minutes = {child_minutes():.2f}")


SINE_CONVERSIONS = 100


def convert_bench():
    stage = Stage("convert", FIRST_TRIM + SINE_CONVERSIONS)
    log_file = open(os.path.join(stage.folder, "ramps.log"), "w")

    def log(line):
        log_file.write(line + "\n")
        log_file.flush()

    run = SkewRun(stage, log)
    try:
        picked = pick_code(stage, run, log)
        first = picked["next"]
        for index in range(first, first + SINE_CONVERSIONS):
            stage.codes[index] = picked["code"]
            stage.plan[index] = ("sine",)
        stage.start_sine(first)
        time, waves = stage.run_until((first + SINE_CONVERSIONS) * PERIOD + PAUSE)
        record = Record(time, waves, stage.vddd)
    finally:
        stage.close()
        log_file.close()

    found = {key: value[first:first + SINE_CONVERSIONS] for key, value in record.found.items()}
    if found["sample"].size != SINE_CONVERSIONS:
        raise MeasurementError(f"{found['sample'].size} sine conversions instead of {SINE_CONVERSIONS}")
    draw(found, os.path.join(stage.folder, "convert.png"))
    print_code(picked, run.eps)
    print(f"conversions = {found['sample'].size}")
    print(f"residue_peak_v = {np.max(np.abs(found['residue'])):.5f}")
    print(f"cpu_minutes = {child_minutes():.2f}")


def draw(found, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    figure, axes = plot.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=80)
    number = np.arange(found["sample"].size)
    axes[0].plot(number, found["vin"], ".", markersize=3)
    axes[0].set_ylabel("input (V)")
    axes[1].step(number, found["bits"].sum(axis=1) - 3, where="mid")
    axes[1].set_ylabel("code D")
    axes[2].plot(number, found["residue"], ".", markersize=3)
    for level in (-VREF, VREF):
        axes[2].axhline(level, color="grey", linewidth=0.8)
    axes[2].set_ylabel("residue (V)")
    axes[2].set_xlabel("conversion")
    figure.suptitle(f"47.3 MHz full-scale sine at 10 MS/s, schematic, {os.environ.get('SIGNOFF_CORNER', '')}")
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def main(argv):
    benches = {"skew": skew_bench, "convert": convert_bench}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: python3 -m quillo.stagebench {skew|convert}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
