"""AGC acquisition time and error-amplifier tail headroom from the agc_acquire table."""

import numpy as np

from .prbs import FIRST_BIT, UNIT_INTERVAL, prbs7, unit_interval_beside
from .table import MeasureError, read, report, run

# columns: time, v(vtia), v(mf_gate), and the tail source's Vds (VDD less v(tail))
COLUMNS = 4
# Sample each bit this long after its centre, to allow for the TIA delay
SAMPLE_DELAY = 1.5e-9
# Trailing window of the swing estimate, in bits. It smooths the pattern-dependent ripple of the ones level,
# and because it trails it can only report the settling later than it happened.
WINDOW = 16
TOLERANCE = 0.1
# Settled figures are taken over the last 80 bits (0.53 us at 150 Mb/s, 0.32 us at 250 Mb/s)
FINAL_BITS = 80


def bit_samples(time, vtia, unit=UNIT_INTERVAL):
    """Bit-centre samples of vtia and the transmitted bits, for every bit that ends inside the table."""
    count = int(np.floor((time[-1] - FIRST_BIT - SAMPLE_DELAY) / unit - 0.5))
    if count < FINAL_BITS + 2 * WINDOW:
        raise MeasureError(f"the table covers {count} bits after the first light, fewer than {FINAL_BITS + 2 * WINDOW}")
    centres = FIRST_BIT + (np.arange(count) + 0.5) * unit + SAMPLE_DELAY
    return centres, np.interp(centres, time, vtia), prbs7(count)


def swing_envelope(samples, bits, window=WINDOW):
    """Mean zero less mean one over a trailing window, counting only bits that repeat the bit before."""
    settled = np.r_[False, bits[1:] == bits[:-1]]
    swing = np.full(len(bits), np.nan)
    for index in range(window, len(bits) + 1):
        span = slice(index - window, index)
        zeros = samples[span][settled[span] & (bits[span] == 0)]
        ones = samples[span][settled[span] & (bits[span] == 1)]
        if zeros.size and ones.size:
            swing[index - 1] = zeros.mean() - ones.mean()
    return swing


def acquisition(centres, swing):
    """Final swing, and the time from the first light until the swing stays within the tolerance of it.

    A swing that never forms, or that is still outside the tolerance in the last 80 bits, has not settled within
    the run. Its time is then the run's length after the first light, a lower bound.
    """
    final = np.nanmedian(swing[-FINAL_BITS:])
    span = centres[-1] - FIRST_BIT
    if not np.isfinite(final) or final <= 0:
        print(f"no swing at vtia in the last 80 bits ({final * 1e3:.3g} mV), not settled within the run")
        return final, span
    known = np.isfinite(swing)
    outside = known & (np.abs(swing - final) > TOLERANCE * final)
    if outside[-FINAL_BITS:].any():
        print("the swing is still outside the tolerance in the last 80 bits, not settled within the run")
        return final, span
    if not outside.any():
        first_known = np.flatnonzero(known)[0]
        return final, centres[first_known] - FIRST_BIT
    return final, centres[np.flatnonzero(outside)[-1] + 1] - FIRST_BIT


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.agc TABLE")
    unit = unit_interval_beside(arguments[0])
    time, vtia, gate, tail = read(arguments[0], COLUMNS)
    print(f"{len(time)} points, {time[-1] * 1e6:.3g} us")

    # Swing envelope and acquisition
    centres, samples, bits = bit_samples(time, vtia, unit)
    final, settle = acquisition(centres, swing_envelope(samples, bits))
    print(f"final swing {final * 1e3:.1f} mV, within {TOLERANCE:.0%} from {settle * 1e6:.3f} us after the first light")

    # Tail headroom over the same bits, and the gate for the record
    last = time >= centres[-FINAL_BITS]
    print(f"gate: mean {gate[last].mean() * 1e3:.1f} mV, lowest {gate[last].min() * 1e3:.1f} mV")
    report({"acquire_us": settle * 1e6, "swing_mv": final * 1e3, "tail_vds_mv": tail[last].min() * 1e3})

if __name__ == "__main__":
    run(main)
