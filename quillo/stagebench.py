import math
import os
import sys

import numpy as np

from quillo import conversion
from quillo.conversion import SETTLING
from quillo.flip import FlipSearch
from quillo.skew import mdac_sample, ramp_skew, worst
from quillo.spice import Session, stage_deck
from quillo.waveform import MeasurementError, environment, load

VREF = 0.5
PERIOD = 100e-9
FIRST_FALL = 50.1e-9
SLOPE = 2 * math.pi * 47.3e6 * VREF
THRESHOLDS = [(2 * i - 5) / 8 * VREF for i in range(6)]
RAMP_BEFORE, RAMP_AFTER = 1.2e-9, 0.8e-9
# a comparator's top-plate switch opens on the upper part of its sampling edge's fall, about 0.2 ns
# before the edge's midpoint, so the coarse search starts there
EARLY = -200e-12


def ramp_points(tests, centre, delays, lead):
    """Differential input: lead conversions at zero, then one per test that ramps through its threshold at its delay."""
    times, levels = [0.0], [0.0]
    for j, ((comparator, rising), delay) in enumerate(zip(tests, delays), start=lead):
        sign = 1 if rising else -1
        crossing = FIRST_FALL + j * PERIOD + centre + delay
        start = THRESHOLDS[comparator] - sign * SLOPE * RAMP_BEFORE
        end = THRESHOLDS[comparator] + sign * SLOPE * RAMP_AFTER
        times += [j * PERIOD, j * PERIOD + 0.2e-9, crossing - RAMP_BEFORE, crossing + RAMP_AFTER]
        levels += [levels[-1], start, start, end]
    return times, levels


def pwl(times, levels, sign):
    return " ".join(f"{time:.6e} {0.9 + sign * level / 2:.6f}" for time, level in zip(times, levels))


class Stage:
    """The whole stage in one ngspice process at this corner and sample.

    Sources and code pins are changed with alter, which keeps the parsed circuit and its mismatch draw.
    """

    def __init__(self, name, code, source_lines):
        self.vddd = float(environment("SIGNOFF_VDDD"))
        self.folder = environment("SIGNOFF_DIR")
        body = f".param code={code} clk_high=50n clk_low=50n\nvdda vdda_s 0 {{vdd}}\nvddd vddd_s 0 {{vddd}}\n{source_lines}\n.tran 0.5n 160n"
        self.session = Session(stage_deck(f"quillo {name}", body), self.folder, name)
        self.runs = 0

    def set_code(self, code):
        for bit in range(6):
            self.session.command(f"alter vc{bit} dc = {self.vddd * ((code >> bit) & 1):.4f}")

    def set_ramps(self, tests, centre, delays, lead):
        times, levels = ramp_points(tests, centre, delays, lead)
        self.session.command(f"alter @vinp[pwl] = [ {pwl(times, levels, 1)} ]")
        self.session.command(f"alter @vinn[pwl] = [ {pwl(times, levels, -1)} ]")

    def measure(self, name, text):
        for line in self.session.command(f"meas tran {name} {text}"):
            fields = line.split()
            if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
                return float(fields[2])
        raise MeasurementError(f"measure {name} found nothing")

    def delays(self, code):
        """Delays from the clk pin's first fall to the sub-ADC's sampling edge and to phi1e, at a code."""
        self.set_code(code)
        self.session.command("tran 0.2n 60n")
        half = self.vddd / 2
        clock = self.measure("clock_fall", f"when v(clk)={half} fall=1")
        sampling = [self.measure(f"smp{i}", f"when v(xdut.xcore.smp{i})={half} fall=1") - clock for i in range(6)]
        mdac = self.measure("phi1e_fall", f"when v(xdut.phi1e)={half} fall=1") - clock
        return float(np.mean(sampling)), mdac

    def run_tests(self, tests, centre, delays, lead):
        self.set_ramps(tests, centre, delays, lead)
        found = self.convert((lead + len(tests)) * PERIOD + 5e-9, "ramp")
        if found["sample"].size != lead + len(tests):
            raise MeasurementError(f"{found['sample'].size} conversions for {lead} + {len(tests)}")
        return found

    def convert(self, stop, tag):
        self.runs += 1
        self.session.command(f"tran 0.5n {stop:.6e}")
        path = os.path.join(self.folder, f"{tag}_{self.runs}.txt")
        self.session.command(f"wrdata {path} " + " ".join(f"v({name})" for name in conversion.WAVES))
        time, waves = load(path, conversion.WAVES)
        os.remove(path)
        return conversion.read(time, waves, self.vddd, VREF)

    def record(self, line):
        with open(os.path.join(self.folder, "search.log"), "a") as handle:
            handle.write(line + "\n")

    def close(self):
        self.session.close()


RAMP_SOURCES = "vinp vinp_s 0 pwl(0 0.9 1 0.9)\nvinn vinn_s 0 pwl(0 0.9 1 0.9)"
ORDER = [2, 3, 0, 1, 4, 5]
TESTS = [(comparator, rising) for comparator in ORDER for rising in (True, False)]


def flip_skews(stage, count, centre, span, steps, repeat=False):
    """Ramp-method skew of the first count comparators of ORDER.

    The bisection transients need only the comparators' decisions, so they lead with one conversion that
    charges the bootstraps, and every test shares each transient. A last transient with settling
    conversions converts each test at the middle of its final bracket, and the settled residues give the
    MDAC's samples at the flips. With repeat, the last bisection transient is run twice and must agree.
    """
    tests = TESTS[:2 * count]
    finders = [FlipSearch(-span, span, steps) for _ in tests]
    done = False
    while not done:
        done = all(finder.finished for finder in finders)
        if done and not repeat:
            break
        delays = [finder.next_delay() for finder in finders]
        found = stage.run_tests(tests, centre, delays, lead=1)
        for (comparator, rising), finder, delay, bits in zip(tests, finders, delays, found["bits"][1:]):
            finder.record(delay, int(bits[comparator]))
            stage.record(f"run {stage.runs} comparator {comparator} {'rising' if rising else 'falling'} "
                         f"delay {delay * 1e12:8.2f} ps decision {bits[comparator]}")
    for finder in finders:
        if finder.repeats:
            raise MeasurementError(f"a repeated point gave another answer: {finder.repeats[0]}")

    flips = [finder.flip_delay() for finder in finders]
    found = stage.run_tests(tests, centre, flips, lead=SETTLING)
    samples = mdac_sample(found["residue"], found["bits"], VREF)[SETTLING:]
    for (comparator, rising), flip, sample in zip(tests, flips, samples):
        stage.record(f"flip comparator {comparator} {'rising' if rising else 'falling'} "
                     f"delay {flip * 1e12:8.2f} ps sample {sample:+.6f}")
    skews = {comparator: ramp_skew(samples[2 * k], samples[2 * k + 1], SLOPE)
             for k, comparator in enumerate(ORDER[:count])}
    return skews, float(np.mean(flips))


def transistor_code(stage):
    """Code nearest zero skew, from the delays at codes 0, 32 and 63 and the skew at code 32 of one comparator.

    The coarse search brackets ±64 ps about a point EARLY ahead of the sampling edge's midpoint, widening
    when it must, stops at 16 ps, finer than a code, and runs its last transient twice. It also gives the
    mean flip delay, which centres the fine search.
    """
    delay = {code: stage.delays(code) for code in (0, 63, 32)}
    for code, (sampling, mdac) in delay.items():
        stage.record(f"code {code}: sampling edge {sampling * 1e12:.2f} ps, phi1e {mdac * 1e12:.2f} ps after the clk pin")
    step = (delay[63][0] - delay[0][0]) / 63
    if not step > 0:
        raise MeasurementError("the delay line does not delay")
    coarse, flip = flip_skews(stage, 1, delay[32][0] + EARLY, span=64e-12, steps=3, repeat=True)
    flip += EARLY
    skew32 = float(np.mean(list(coarse.values())))
    code = int(min(63, max(0, round(32 - skew32 / step))))
    print(f"delay_code0_ps = {delay[0][0] * 1e12:.2f}")
    print(f"delay_code32_ps = {delay[32][0] * 1e12:.2f}")
    print(f"delay_code63_ps = {delay[63][0] * 1e12:.2f}")
    print(f"phi1e_delay_ps = {delay[32][1] * 1e12:.2f}")
    print(f"skew_code32_ps = {skew32 * 1e12:.2f}")
    print(f"code = {code}")
    return code, delay[32], delay[32][0] + flip


def skew():
    stage = Stage("skew", 32, RAMP_SOURCES)
    try:
        code, at32, flip32 = transistor_code(stage)
        sampling, _ = stage.delays(code)
        skews, _ = flip_skews(stage, 6, flip32 + sampling - at32[0], span=64e-12, steps=4)
    finally:
        stage.close()
    for comparator in range(6):
        print(f"skew_c{comparator}_ps = {skews[comparator] * 1e12:.2f}")
    print(f"skew_ps = {abs(worst(skews.values())) * 1e12:.2f}")


def convert():
    stage = Stage("convert_trim", 32, RAMP_SOURCES)
    try:
        code, reference, _ = transistor_code(stage)
    finally:
        stage.close()

    sine = "vinp vinp_s 0 sin(0.9 0 47.3meg)\nvinn vinn_s 0 sin(0.9 0 47.3meg)"
    stage = Stage("convert", 32, sine)
    try:
        # a second process must draw the same mismatch as the first, so one delay is measured again,
        # with the input held at its common mode as in the first
        again = stage.delays(32)
        if abs(again[0] - reference[0]) > 0.5e-12:
            raise MeasurementError(f"the sine run's delay at code 32 differs: {again[0]} against {reference[0]}")
        stage.session.command("alter @vinp[sin] = [ 0.9 0.25 47.3meg ]")
        stage.session.command("alter @vinn[sin] = [ 0.9 -0.25 47.3meg ]")
        stage.set_code(code)
        found = stage.convert((SETTLING + 100) * PERIOD + 5e-9, "sine")
    finally:
        stage.close()
    if found["sample"].size != SETTLING + 100:
        raise MeasurementError(f"{found['sample'].size} conversions instead of {SETTLING} + 100")
    found = {key: value[SETTLING:] for key, value in found.items()}
    errors = conversion.gross_errors(found["vin"], found["bits"], found["residue"], VREF)
    print(f"conversions = {found['sample'].size}")
    print(f"gross_errors = {errors}")
    print(f"residue_peak_v = {np.max(np.abs(found['residue'])):.5f}")


def main(argv):
    benches = {"skew": skew, "convert": convert}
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
