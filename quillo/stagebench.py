import math
import os
import sys
import resource

import numpy as np

from quillo import conversion
from quillo.edges import crossings, first_after
from quillo.post import print_floor_share, spec_limit
from quillo.skew import (aligned_code, centre, check_decisions, gain_error, held_instant, largest_change,
                         mdac_value, threshold_delays, worst)
from quillo.spice import Session, stage_deck
from quillo.waveform import MeasurementError, at_corner, environment, load, value_at

VREF = 0.5
PERIOD = 100e-9
FIRST_FALL = 50.1e-9
SLOPE = 2 * math.pi * 47.3e6 * VREF
THRESHOLDS = [(2 * i - 5) / 8 * VREF for i in range(6)]
COMPARATORS = range(6)

# a comparator decides 1 while its top plates hold tp below tn
POLARITY = -1

# ramps, each linear from RAMP_START before to RAMP_END after the clk source's fall, all through zero, so
# that one triple holds every comparator's instant: rising and falling at one delay, and rising once more
# SECOND_DELAY later, where the input at the instants lies below comparator 2's threshold
RAMP_START, RAMP_END = 0.5e-9, 4.5e-9
SECOND_DELAY = 800e-12
BRACKETED = 2
# the comparators' instants lie some 300 ps ahead of their switches' edges at 0.7 vddd at tt, mostly the
# input network's lag, and the first triple is centred there
INPUT_LAG = 300e-12
DC_LEVELS = (-0.04, 0.04)
# conversions before those at the trim code
FIRST_TRIM = 6
# a held sample this near zero may be decided either way by the latch's own offset
DOUBT = 10e-3

# Fine time steps come from the pacing tone (benches/pace.inc), switched on by vpace_on only in each timed
# conversion: from just before the clk pin's fall to PACE_TAIL after its latest sampling edge, and again
# while the bottom plates settle on their taps until the latch clock, where the held sample is read. The
# fixed window of the include is made wide enough to stay out of the way. The floor's second pass moves
# the tone by FLOOR_SHIFT ps, half its period.
PACE_FROM = 10e-9
PACE = f".param pace_centre=2n pace_width=4n pace_from={PACE_FROM:.3e}"
PACE_LEAD = -0.15e-9
PACE_TAIL = 0.3e-9
LATCH_LEAD, LATCH_TAIL = 0.45e-9, 0.1e-9
PACE_RAMP = 0.1e-9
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

    The input, the code pins and the pacing tone's windows and phase change with alter while the transient is
    paused, which keeps the parsed circuit, its mismatch draw and its settled state.
    """

    def __init__(self, name, conversions):
        self.vddd = float(environment("SIGNOFF_VDDD"))
        self.folder = environment("SIGNOFF_DIR")
        self.name = name
        self.stop = conversions * PERIOD + 1e-9
        self.plan, self.codes, self.windows = {}, {}, {}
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
                _, level, sign, delay = kind
                crossing = fall_of(index) + delay
                begin, end = fall_of(index) - RAMP_START, fall_of(index) + RAMP_END
                shape = [(start + 0.2e-9, level + sign * SLOPE * (begin - crossing)),
                         (begin, level + sign * SLOPE * (begin - crossing)),
                         (end, level + sign * SLOPE * (end - crossing))]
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

    def pace_points(self):
        points = [(0.0, 0.0)]
        for index in sorted(self.windows):
            fall = fall_of(index)
            merged = []
            for start, stop in sorted(self.windows[index]):
                if merged and start - PACE_RAMP <= merged[-1][1] + PACE_RAMP:
                    merged[-1][1] = max(merged[-1][1], stop)
                else:
                    merged.append([start, stop])
            for start, stop in merged:
                points += [(fall + start - PACE_RAMP, 0.0), (fall + start, 1.0), (fall + stop, 1.0),
                           (fall + stop + PACE_RAMP, 0.0)]
        if len(points) == 1:
            points.append((1.0, 0.0))
        return points

    def apply(self):
        def pwl(points, scale, offset):
            return " ".join(f"{number(t)} {offset + scale * v:.7f}" for t, v in points)

        points = self.input_points()
        self.session.command(f"alter @vinp[pwl] = [ {pwl(points, 0.5, 0.9)} ]")
        self.session.command(f"alter @vinn[pwl] = [ {pwl(points, -0.5, 0.9)} ]")
        for bit in range(6):
            self.session.command(f"alter @vc{bit}[pwl] = [ {pwl(self.code_points(bit), 1, 0)} ]")
        self.session.command(f"alter @vpace_on[pwl] = [ {pwl(self.pace_points(), 1, 0)} ]")
        self.session.command(f"alter vpace_shift dc = {self.shift}")

    def start_sine(self, index, phase=0.0):
        # the sine starts at phase (degrees, 0 a zero crossing) as the track phase's inputs change, and its
        # conversions are left without pacing because their residues need no timed edge
        begin = index * PERIOD + TRACK_CHANGE
        self.session.command(f"alter @vsinep[sin] = [ 0 {VREF / 2} 47.3meg {number(begin)} 0 {phase:.6f} ]")
        self.session.command(f"alter @vsinen[sin] = [ 0 {-VREF / 2} 47.3meg {number(begin)} 0 {phase:.6f} ]")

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
        self.clock_falls = crossings(time, waves["clk"], vddd / 2, "fall")
        # the first pause comes before any conversion is complete, where only edges are read
        self.found = conversion.read(time, waves, vddd, VREF) if self.clock_falls.size > 1 else None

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
        if self.found is None or index >= self.found["sample"].size:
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


def plan_triple(stage, first, code, centre, windows):
    """Rising and falling ramps through zero at the delay centre, and a second rising one SECOND_DELAY later."""
    for index, (sign, delay) in zip(range(first, first + 3), ((1, centre), (1, centre + SECOND_DELAY),
                                                              (-1, centre))):
        stage.plan[index] = ("ramp", 0.0, sign, delay)
        stage.codes[index] = code
        stage.windows[index] = windows
    return first + 3


def pace_windows(edges, latch):
    return [(PACE_LEAD, max(edges) + PACE_TAIL), (latch - LATCH_LEAD, latch + LATCH_TAIL)]


def triple(stage, record, first, eps, log, bracketed):
    """Sampling instants of the six comparators and of the MDAC from the three ramps of conversion first on.

    Each comparator sees the shared ramps cross its own threshold at delays of its own. A bracketed triple
    also requires the flip of comparator BRACKETED to lie between its two rising ramps.
    """
    indices = [first, first + 1, first + 2]
    kinds = [stage.plan.get(i) for i in indices]
    if any(kind is None or kind[0] != "ramp" or kind[1] != 0 for kind in kinds) or \
            [kind[2] for kind in kinds] != [1, 1, -1]:
        raise MeasurementError(f"conversions {indices} are not a triple of ramps through zero")
    ramps = [(kind[3], kind[2]) for kind in kinds]

    values = [record.mdac(i, eps) for i in indices]
    mdac = held_instant(*zip([delay for delay, _ in ramps], values))
    gain = mdac["slope"] / SLOPE
    log(f"conversions {first} to {first + 2}: MDAC " + " ".join(f"{v * 1e3:+9.4f}" for v in values) +
        f" mV, instant {mdac['instant'] * 1e12:.2f} ps, gain {gain:.4f}")
    if not 0.8 < gain < 1.2:
        raise MeasurementError(f"the MDAC follows the ramp with a gain of {gain:.3f}")

    instants = {}
    for k in COMPARATORS:
        delays = threshold_delays(ramps, THRESHOLDS[k], SLOPE)
        held = [record.held(i, k) for i in indices]
        decisions = [record.decision(i, k) for i in indices]
        fit = held_instant(*zip(delays, held))
        log(f"comparator {k}: held " + " ".join(f"{h * 1e3:+8.3f}" for h in held) + " mV, decisions " +
            "".join(str(d) for d in decisions) + f", instant {fit['instant'] * 1e12:.2f} ps, "
            f"alpha {fit['slope'] / SLOPE:.4f}")
        rows = list(zip(delays, held, decisions, [True, True, False]))
        check_decisions(fit, rows, POLARITY, bracketed=bracketed and k == BRACKETED, doubt=DOUBT)
        instants[k] = fit["instant"]
    return instants, mdac["instant"]


def pick_code(stage, log):
    """Code nearest zero skew from the delays at codes 0, 32 and 63 and the six skews at code 32.

    Conversion 0 settles the common-mode feedback, conversions 1 and 2 hold the DC inputs that give the
    gain error, and conversions 3 to 5 are a triple of ramps at code 32. Conversion 0 is not paced, because
    its edges serve only the step and the guess of the instants. The DC residues moved the gain error from
    0.19 to 1.80 % with the time step, so conversions 1 and 2 are paced up to the MDAC's edge.
    """
    stage.plan[0] = ("dc", 0.0)
    stage.plan[1], stage.plan[2] = ("dc", DC_LEVELS[0]), ("dc", DC_LEVELS[1])
    stage.codes[0], stage.codes[1], stage.codes[2] = 0, 63, 32
    time, waves = stage.run_until(fall_of(0) + 10e-9)
    phi1e = Record(time, waves, stage.vddd).edges(0)["mdac"]
    stage.windows[1] = stage.windows[2] = [(PACE_LEAD, phi1e + PACE_TAIL)]
    time, waves = stage.run_until(fall_of(2) + 10e-9)
    record = Record(time, waves, stage.vddd)
    edges = {0: record.edges(0), 63: record.edges(1), 32: record.edges(2)}
    latest = max(np.max(edges[c]["latches"]) for c in edges)
    if latest > RAMP_END - 0.15e-9:
        raise MeasurementError(f"a latch fires {latest * 1e12:.0f} ps after the clk pin's fall, too near the ramps' end")

    guess = float(np.mean(edges[32]["switches"])) - INPUT_LAG
    windows = pace_windows(list(edges[32]["switches"]) + [edges[32]["mdac"]], np.max(edges[32]["latches"]))
    after = plan_triple(stage, 3, 32, guess, windows)
    time, waves = stage.run_until(after * PERIOD + PAUSE)
    record = Record(time, waves, stage.vddd)
    eps = record.gain_error([1, 2], DC_LEVELS)
    log(f"gain error {eps * 100:.4f} %")
    instants, mdac = triple(stage, record, 3, eps, log, bracketed=False)
    skews32 = {k: instants[k] - mdac for k in COMPARATORS}
    step = (edges[63]["middle"] - edges[0]["middle"]) / 63
    code = aligned_code(32, centre(skews32.values()), step)
    log(f"code 32: skews " + " ".join(f"{skews32[k] * 1e12:.2f}" for k in COMPARATORS) +
        f" ps, step {step * 1e12:.3f} ps, code {code}")

    def at_code(values):
        if code <= 32:
            return values[0] + (values[32] - values[0]) * code / 32
        return values[32] + (values[63] - values[32]) * (code - 32) / 31

    switches = at_code({c: edges[c]["switches"] for c in edges})
    latch = np.max(at_code({c: edges[c]["latches"] for c in edges}))
    moved = switches - edges[32]["switches"]
    expected = [instants[k] + moved[k] for k in COMPARATORS] + [mdac]
    return {"code": code, "step": step, "skew32": centre(skews32.values()), "edges": edges, "eps": eps,
            "next": after, "centre": float(np.mean(expected)), "expected": expected,
            "windows": pace_windows(list(switches) + [edges[32]["mdac"]], latch)}


def print_code(picked):
    for code in (0, 32, 63):
        print(f"delay_code{code}_ps = {picked['edges'][code]['middle'] * 1e12:.2f}")
    print(f"skew_code32_ps = {picked['skew32'] * 1e12:.2f}")
    print(f"gain_error_pct = {picked['eps'] * 100:.4f}")
    print(f"code = {picked['code']}")


def child_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def open_log(folder):
    log_file = open(os.path.join(folder, "ramps.log"), "w")

    def log(line):
        log_file.write(line + "\n")
        log_file.flush()

    return log_file, log


def skew_bench():
    # the floor's second pass runs at the corners, not in mismatch samples, to halve their cost
    nominal = at_corner()
    passes = 2 if nominal else 1
    stage = Stage("skew", FIRST_TRIM + 3 * passes)
    log_file, log = open_log(stage.folder)
    try:
        picked = pick_code(stage, log)
        results, spreads = [], []
        first = picked["next"]
        for repeat in range(passes):
            after = plan_triple(stage, first, picked["code"], picked["centre"], picked["windows"])
            stage.shift = FLOOR_SHIFT * repeat
            time, waves = stage.run_until(after * PERIOD + PAUSE)
            record = Record(time, waves, stage.vddd)
            instants, mdac = triple(stage, record, first, picked["eps"], log, bracketed=True)
            skews = {k: instants[k] - mdac for k in COMPARATORS}
            results.append(skews)
            log(f"pass {repeat}: " + " ".join(f"{skews[k] * 1e12:.2f}" for k in COMPARATORS) + " ps")
            edges = [record.edges(index) for index in range(first, after)]
            spreads.append(max(np.ptp([e["mdac"] for e in edges]),
                               max(np.ptp([e["switches"][k] for e in edges]) for k in COMPARATORS)))
            first = after
    finally:
        stage.close()
        log_file.close()

    skews = results[0]
    print_code(picked)
    for k in COMPARATORS:
        print(f"skew_c{k}_ps = {skews[k] * 1e12:.2f}")
    print(f"skew_ps = {abs(worst(skews.values())) * 1e12:.2f}")
    print(f"aligned_code = {aligned_code(picked['code'], centre(skews.values()), picked['step'])}")
    # the clock edges at the trim code should not move from one conversion to the next, so their spread
    # shows the time step's error in every run, the mismatch samples too
    print(f"edge_spread_ps = {max(spreads) * 1e12:.2f}")
    if nominal:
        floor = largest_change(results[0], results[1])
        print(f"skew_floor_ps = {floor * 1e12:.3f}")
        print_floor_share("skew_floor_share", floor, abs(worst(skews.values())),
                          spec_limit("skew_after_trim", "max") * 1e-12)
    print(f"cpu_minutes = {child_minutes():.2f}")


SINE_CONVERSIONS = 100
# The floor of the residue peak: after the hundred, one conversion on the restarted sine and then the
# conversion that set the peak once more, at the same phase of the sine. Its time points differ from the
# first time, and so does the conversion before it, so the floor bounds the time step's error and the
# stage's memory of one conversion together.
REPEAT = 2
OMEGA = 2 * math.pi * 47.3e6


def repeat_phase(offset):
    """Phase in degrees for a sine restarted at a conversion's track change, so that the conversion after it
    samples where the first sine, started offset conversions before the peak's, sampled the peak.

    The first sine is at OMEGA (offset PERIOD + s) at the peak's sample, s after its track change; the
    restarted one at OMEGA (PERIOD + s) + theta one conversion on, so theta = OMEGA (offset - 1) PERIOD.
    """
    if offset < 0:
        raise MeasurementError(f"the peak lies {-offset} conversions before the sine")
    return math.degrees(OMEGA * (offset - 1) * PERIOD) % 360.0


def convert_bench():
    stage = Stage("convert", FIRST_TRIM + SINE_CONVERSIONS + REPEAT)
    log_file, log = open_log(stage.folder)
    try:
        picked = pick_code(stage, log)

        # the hundred at the code, then the repeat of the peak
        first = picked["next"]
        end = first + SINE_CONVERSIONS
        for index in range(first, end + REPEAT):
            stage.codes[index] = picked["code"]
            stage.plan[index] = ("sine",)
        stage.start_sine(first)
        time, waves = stage.run_until(end * PERIOD + PAUSE)
        record = Record(time, waves, stage.vddd)
        record.complete(end - 1)
        peak = first + int(np.argmax(np.abs(record.found["residue"][first:end])))
        stage.start_sine(end, repeat_phase(peak - first))
        time, waves = stage.run_until((end + REPEAT) * PERIOD + PAUSE)
        record = Record(time, waves, stage.vddd)
        record.complete(end + 1)
        again = record.found
        inputs = (again["vin"][peak], again["vin"][end + 1])
        log(f"peak at conversion {peak}: input {inputs[0] * 1e3:+.3f} mV, residue {again['residue'][peak] * 1e3:+.3f} mV; "
            f"repeated at {end + 1}: input {inputs[1] * 1e3:+.3f} mV, residue {again['residue'][end + 1] * 1e3:+.3f} mV")
    finally:
        stage.close()
        log_file.close()

    found = {key: value[first:end] for key, value in again.items()}
    if found["sample"].size != SINE_CONVERSIONS:
        raise MeasurementError(f"{found['sample'].size} sine conversions instead of {SINE_CONVERSIONS}")
    if abs(inputs[1] - inputs[0]) > 1e-3:
        raise MeasurementError(f"the repeat sampled {inputs[1] * 1e3:.3f} mV against {inputs[0] * 1e3:.3f} mV")
    draw(found, os.path.join(stage.folder, "convert.png"))
    print_code(picked)
    print(f"conversions = {found['sample'].size}")
    residue_peak = float(np.max(np.abs(found["residue"])))
    print(f"residue_peak_v = {residue_peak:.5f}")
    floor = abs(abs(again["residue"][end + 1]) - residue_peak)
    print(f"residue_floor_mv = {floor * 1e3:.4f}")
    print_floor_share("residue_floor_share", floor, residue_peak, spec_limit("residue_after_trim", "max"))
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
