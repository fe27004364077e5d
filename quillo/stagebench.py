import math
import os
import sys

import numpy as np

from quillo import conversion
from quillo.flip import FlipSearch
from quillo.skew import mdac_sample, ramp_skew, worst
from quillo.spice import Session, stage_deck
from quillo.waveform import MeasurementError, load

VREF = 0.5
PERIOD = 100e-9
FIRST_FALL = 50.1e-9
SLOPE = 2 * math.pi * 47.3e6 * VREF
THRESHOLDS = [(2 * i - 5) / 8 * VREF for i in range(6)]
RAMP_BEFORE, RAMP_AFTER = 1.2e-9, 0.8e-9
SAVED = "v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)"
NAMES = ["clk", "vinp_s", "vinn_s"] + [f"d{i}" for i in range(6)] + ["loadp", "loadn"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def ramp_input(tests):
    """PWL sources for one conversion per test after a dummy; each ramps through its threshold at its delay."""
    times = ["0"]
    levels = [0.0]
    for j, (comparator, rising) in enumerate(tests, start=1):
        sign = 1 if rising else -1
        start = THRESHOLDS[comparator] - sign * SLOPE * RAMP_BEFORE
        end = THRESHOLDS[comparator] + sign * SLOPE * RAMP_AFTER
        crossing = f"{FIRST_FALL + j * PERIOD:.4e}+centre+tau{j}"
        times += [f"{j * PERIOD:.4e}", f"{j * PERIOD + 0.2e-9:.4e}",
                  f"{{{crossing}-{RAMP_BEFORE:.3e}}}", f"{{{crossing}+{RAMP_AFTER:.3e}}}"]
        levels += [levels[-1], start, start, end]
    lines = []
    for name, sign in (("vinp", 1), ("vinn", -1)):
        points = [f"{time} {0.9 + sign * level / 2:.6f}" for time, level in zip(times, levels)]
        body = "\n".join("+ " + " ".join(points[i:i + 4]) for i in range(0, len(points), 4))
        lines.append(f"{name} {name}_s 0 pwl(\n{body} )")
    params = " ".join(f"tau{j}=0" for j in range(1, len(tests) + 1))
    return "\n".join([f".param centre=0 {params}"] + lines)


class Stage:
    """The whole stage in one ngspice process at this corner and sample."""

    def __init__(self, name, code, source_lines):
        self.vddd = float(environment("SIGNOFF_VDDD"))
        self.folder = environment("SIGNOFF_DIR")
        body = f".param code={code} clk_high=50n clk_low=50n\nvdda vdda_s 0 {{vdd}}\nvddd vddd_s 0 {{vddd}}\n{source_lines}\n.tran 20p 160n"
        self.session = Session(stage_deck(f"quillo {name}", body), self.folder, name)
        self.runs = 0

    def alter(self, **params):
        for name, value in params.items():
            self.session.command(f"alterparam {name}={value:.6e}")
        self.session.command("reset")

    def measure(self, name, text):
        for line in self.session.command(f"meas tran {name} {text}"):
            fields = line.split()
            if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
                return float(fields[2])
        raise MeasurementError(f"measure {name} found nothing")

    def delays(self, code):
        """Delays from the clk pin's first fall to the sub-ADC's sampling edge and to phi1e, at a code."""
        self.alter(code=code)
        self.session.command("tran 20p 60n")
        half = self.vddd / 2
        clock = self.measure("clock_fall", f"when v(clk)={half} fall=1")
        sampling = [self.measure(f"smp{i}", f"when v(xdut.xcore.smp{i})={half} fall=1") - clock for i in range(6)]
        mdac = self.measure("phi1e_fall", f"when v(xdut.phi1e)={half} fall=1") - clock
        return float(np.mean(sampling)), mdac

    def convert(self, stop, tag):
        self.runs += 1
        self.session.command(f"tran 20p {stop:.6e}")
        path = os.path.join(self.folder, f"{tag}_{self.runs}.txt")
        self.session.command(f"wrdata {path} {SAVED}")
        time, waves = load(path, NAMES)
        os.remove(path)
        return conversion.read(time, waves, self.vddd, VREF)

    def close(self):
        self.session.close()


ORDER = [2, 3, 0, 1, 4, 5]
TESTS = [(comparator, rising) for comparator in ORDER for rising in (True, False)]


def flip_skews(stage, count, centre, steps=5):
    """Ramp-method skew of the first count comparators of ORDER, both ramps searched together in each transient."""
    tests = TESTS[:2 * count]
    finders = [FlipSearch(-64e-12, 64e-12, steps) for _ in tests]
    stop = (len(tests) + 1) * PERIOD + 5e-9
    repeated = False
    while not repeated:
        repeated = all(finder.finished for finder in finders)
        delays = [finder.next_delay() for finder in finders]
        stage.alter(centre=centre, **{f"tau{j}": delay for j, delay in enumerate(delays, start=1)})
        found = stage.convert(stop, "ramp")
        if found["sample"].size != len(tests) + 1:
            raise MeasurementError(f"{found['sample'].size} conversions for {len(tests)} ramps")
        samples = mdac_sample(found["residue"], found["bits"], VREF)
        for j, ((comparator, _), finder, delay) in enumerate(zip(tests, finders, delays), start=1):
            finder.record(delay, int(found["bits"][j][comparator]), float(samples[j]))
    for finder in finders:
        if finder.repeats:
            raise MeasurementError(f"a repeated point gave another answer: {finder.repeats[0]}")
    return {comparator: ramp_skew(finders[2 * k].flip_sample(), finders[2 * k + 1].flip_sample(), SLOPE)
            for k, comparator in enumerate(ORDER[:count])}


def transistor_code(stage):
    """Code nearest zero skew, from the delays at codes 0, 32 and 63 and the skew at code 32 of two comparators."""
    delay = {code: stage.delays(code) for code in (0, 63, 32)}
    step = (delay[63][0] - delay[0][0]) / 63
    if not step > 0:
        raise MeasurementError("the delay line does not delay")
    coarse = flip_skews(stage, 2, delay[32][0])
    skew32 = float(np.mean(list(coarse.values())))
    code = int(min(63, max(0, round(32 - skew32 / step))))
    print(f"delay_code0_ps = {delay[0][0] * 1e12:.2f}")
    print(f"delay_code32_ps = {delay[32][0] * 1e12:.2f}")
    print(f"delay_code63_ps = {delay[63][0] * 1e12:.2f}")
    print(f"phi1e_delay_ps = {delay[32][1] * 1e12:.2f}")
    print(f"skew_code32_ps = {skew32 * 1e12:.2f}")
    print(f"code = {code}")
    return code, delay[32]


def skew():
    stage = Stage("skew", 32, ramp_input(TESTS))
    try:
        code, _ = transistor_code(stage)
        centre, _ = stage.delays(code)
        skews = flip_skews(stage, 6, centre)
    finally:
        stage.close()
    for comparator in range(6):
        print(f"skew_c{comparator}_ps = {skews[comparator] * 1e12:.2f}")
    print(f"skew_ps = {abs(worst(skews.values())) * 1e12:.2f}")


def convert():
    stage = Stage("convert_trim", 32, ramp_input(TESTS[:4]))
    try:
        code, reference = transistor_code(stage)
    finally:
        stage.close()

    sine = "vinp vinp_s 0 sin(0.9 0.25 47.3meg)\nvinn vinn_s 0 sin(0.9 -0.25 47.3meg)"
    stage = Stage("convert", 32, sine)
    try:
        # a second process must draw the same mismatch as the first, so one delay is measured again
        again = stage.delays(32)
        if abs(again[0] - reference[0]) > 0.05e-12:
            raise MeasurementError(f"the sine run's delay at code 32 differs: {again[0]} against {reference[0]}")
        stage.alter(code=code)
        found = stage.convert(100 * PERIOD + 5e-9, "sine")
    finally:
        stage.close()
    if found["sample"].size != 100:
        raise MeasurementError(f"{found['sample'].size} conversions instead of 100")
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
