import numpy as np

from quillo.edges import crossings
from quillo.skew import mdac_sample
from quillo.waveform import MeasurementError, value_at

# waveforms of the whole stage that a conversion is read from
WAVES = ["clk", "vinp_s", "vinn_s"] + [f"d{i}" for i in range(6)] + ["loadp", "loadn"]

# the end of the amplify phase, before the next stage's own switch adds its charge
BEFORE_RISE = 0.5e-9
# conversions after the operating point while the common-mode feedback settles
SETTLING = 3


def read(time, waves, vddd, vref):
    """Each conversion's input, thermometer code and residue as the next stage saw them.

    A conversion samples at a falling edge of the clk pin; its code is read at the following rising
    edge, and its residue on the next stage's capacitors 0.5 ns before that edge, while the op-amp
    still drives them.
    """
    falls = crossings(time, waves["clk"], vddd / 2, "fall")
    rises = crossings(time, waves["clk"], vddd / 2, "rise")
    samples, reads = [], []
    for fall in falls:
        later = rises[rises > fall]
        if later.size and later[0] <= time[-1]:
            samples.append(fall)
            reads.append(later[0])
    if not samples:
        raise MeasurementError("no complete conversion in the run")
    samples, reads = np.array(samples), np.array(reads)
    vin = value_at(time, waves["vinp_s"] - waves["vinn_s"], samples)
    bits = np.stack([value_at(time, waves[f"d{i}"], reads) > vddd / 2 for i in range(6)], axis=-1).astype(int)
    residue = value_at(time, waves["loadp"] - waves["loadn"], reads - BEFORE_RISE)
    return {"sample": samples, "read": reads, "vin": vin, "bits": bits, "residue": residue}


def gross_errors(vin, bits, residue, vref):
    """Conversions whose input-referred error exceeds Vref/32 or whose residue leaves +-Vref."""
    error = mdac_sample(residue, bits, vref) - vin
    return int(np.count_nonzero((np.abs(error) > vref / 32) | (np.abs(residue) > vref)))


def margin(residue, vref):
    """Smallest distance of a residue from +-Vref."""
    return float(np.min(vref - np.abs(residue)))


# residues this close to +-5/8 Vref may fall either way within the comparators' offset
OOR_BAND = 0.02
EVENT_READ = 40e-9


def out_of_range(found, time, waves, vddd, vref):
    """Expected and reported out-of-range events of each conversion, read one period late as they are valid."""
    limit = 5 / 8 * vref
    instants = found["read"] + EVENT_READ
    keep = instants <= time[-1]
    residue = found["residue"][keep]
    bits = found["bits"][keep]
    reported_high = value_at(time, waves["oor_hi"], instants[keep]) > vddd / 2
    reported_low = value_at(time, waves["oor_lo"], instants[keep]) > vddd / 2
    expected_high = (residue > limit) & (bits[:, 5] == 0)
    expected_low = (residue < -limit) & (bits[:, 0] == 1)
    decided = np.abs(np.abs(residue) - limit) > OOR_BAND
    return {"expected_high": expected_high, "expected_low": expected_low, "reported_high": reported_high,
            "reported_low": reported_low, "decided": decided}


def event_mismatches(events):
    wrong = (events["expected_high"] != events["reported_high"]) | (events["expected_low"] != events["reported_low"])
    return int(np.count_nonzero(wrong & events["decided"]))
