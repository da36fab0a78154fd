"""Measurements on converter records: codes, linearity, spectra and offset."""

import sys
from pathlib import Path

import numpy as np

BITS = 10
CODES = 1 << BITS
VREF = 1.2
FULL_SCALE = 2.0 * VREF
LSB_INPUT = FULL_SCALE / CODES
LSB_NODE = LSB_INPUT / 2.0
KEPT_READY_US = 5.0
NEVER_WRITTEN = 63


class RecordError(ValueError):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file and return {name: array}.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    A missing, empty, ragged or non-numeric file raises RecordError.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(columns):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    table = np.array(rows)
    result = {"time": table[:, 0]}
    for index, name in enumerate(columns):
        result[name] = table[:, 2 * index + 1]
    return result


def ideal_code(differential_input):
    """Offset-binary code of an ideal converter; the 511/512 transition is at zero."""
    code = np.floor(np.asarray(differential_input) / LSB_INPUT) + CODES // 2
    return np.clip(code, 0, CODES - 1).astype(int)


def codes_at_strobes(table, bits, valid, threshold):
    """Codes latched while `valid` is high, one per pulse, MSB first in `bits`."""
    high = table[valid] > threshold
    starts = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    if high[0]:
        starts = np.insert(starts, 0, 0)
    codes = []
    for start in starts:
        end = start
        while end + 1 < len(high) and high[end + 1]:
            end += 1
        middle = (start + end) // 2
        value = 0
        for name in bits:
            value = 2 * value + int(table[name][middle] > threshold)
        codes.append((table["time"][middle], value))
    return codes


DOUT = [f"dout{bit}" for bit in range(BITS - 1, -1, -1)]


def valid_codes(record, expected, threshold, extra=()):
    """Codes flagged by DVALID in a record of dvalid, dout9 .. dout0 and `extra` columns.

    Returns the table and the (time, code) pairs; a count other than `expected` fails.
    """
    table = read_table(record, ["dvalid"] + DOUT + list(extra))
    codes = codes_at_strobes(table, DOUT, "dvalid", threshold)
    if len(codes) != expected:
        raise RecordError(f"{record}: {len(codes)} valid codes, expected {expected}")
    return table, codes


def code_with_residue(code, residue_node):
    """Continuous code from the final code and the DAC-node residue after the last decision.

    After nine monotonic steps the node holds v - sum of the switched weights. With b0 the
    last decision, input/LSB + 512 = code - b0 + 1 + residue/LSB_node, which lies in
    [code, code + 1) for an ideal converter. The fraction is limited to one LSB each way.
    """
    fraction = residue_node / LSB_NODE + 1 - (int(code) & 1)
    return int(code) + float(np.clip(fraction, -1.0, 2.0))


def endpoint_inl(inputs, codes):
    """Largest distance, in LSB, of the points from the line through the first and last."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs) < 3 or len(inputs) != len(codes):
        raise RecordError("end-point fit needs at least three matched points")
    order = np.argsort(inputs)
    inputs, codes = inputs[order], codes[order]
    slope = (codes[-1] - codes[0]) / (inputs[-1] - inputs[0])
    line = codes[0] + slope * (inputs - inputs[0])
    ideal_slope = 1.0 / LSB_INPUT
    return float(np.max(np.abs(codes - line)) * ideal_slope / slope)


def ramp_dnl(codes):
    """DNL of every inner code from a histogram of a slow, uniform ramp."""
    codes = np.asarray(codes, dtype=int)
    histogram = np.bincount(codes, minlength=CODES)[1:-1].astype(float)
    if histogram.sum() == 0:
        raise RecordError("ramp holds no inner code")
    return histogram / histogram.mean() - 1.0


def sndr_db(samples, sample_rate, signal_frequency, leakage_bins=3):
    """SNDR of a coherently or Hann-windowed sampled sine, harmonics counted as distortion."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 64:
        raise RecordError("too few samples for a spectrum")
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    spectrum[: leakage_bins + 1] = 0.0
    signal_bin = int(round(signal_frequency / sample_rate * count))
    low, high = max(signal_bin - leakage_bins, 1), signal_bin + leakage_bins + 1
    signal = spectrum[low:high].sum()
    rest = spectrum.sum() - signal
    if signal <= 0 or rest <= 0:
        raise RecordError("spectrum has no signal or no noise")
    return float(10 * np.log10(signal / rest))


COHERENT_MINIMUM = 32


def coherent_sndr_db(samples, signal_bin):
    """SNDR of a sine with exactly `signal_bin` cycles in the record, without a window.

    Every bin but DC and the tone counts as noise and distortion. A short record such as 64
    conversions with the tone in bin 1 needs this reading, because the Hann window of sndr_db
    spreads the tone over the first bins, which that function then zeroes.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < COHERENT_MINIMUM:
        raise RecordError(f"{count} samples, a coherent spectrum needs {COHERENT_MINIMUM}")
    if not 0 < signal_bin < count // 2:
        raise RecordError(f"tone bin {signal_bin} lies outside 1 to {count // 2 - 1}")
    power = np.abs(np.fft.fft(samples - samples.mean())) ** 2
    signal = power[signal_bin] + power[count - signal_bin]
    rest = power.sum() - power[0] - signal
    if signal <= 0 or rest <= 0:
        raise RecordError("spectrum has no signal or no noise")
    return float(10 * np.log10(signal / rest))


def spectrum_dbfs(samples, full_scale=CODES / 2, floor_dbfs=-200.0):
    """Power of bins 1 to count/2 against a full-scale sine of `full_scale` peak, no window.

    A bin with no power at all reads `floor_dbfs`.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < COHERENT_MINIMUM:
        raise RecordError(f"{count} samples, a coherent spectrum needs {COHERENT_MINIMUM}")
    power = 2 * np.abs(np.fft.rfft(samples - samples.mean()) / count) ** 2
    if count % 2 == 0:
        power[-1] /= 2
    relative = power[1:] / (full_scale ** 2 / 2)
    return np.maximum(10 * np.log10(np.maximum(relative, 1e-300)), floor_dbfs)


def worst(figures, larger_is_worse=True):
    """Worst of named figures, as (name, value); ties go to the first name in sort order."""
    if not figures:
        raise RecordError("no figures to pick from")
    if larger_is_worse:
        return min(figures.items(), key=lambda item: (-item[1], item[0]))
    return min(figures.items(), key=lambda item: (item[1], item[0]))


def offset_bound(conversions):
    """Bound on the 511/512 transition, in LSB, from conversions near zero input.

    `conversions` holds (input in LSB, code) pairs of one bank. A code of 512 or more means
    the input lies above that bank's transition. The bound is the larger distance from zero
    of the two inputs that bracket the transition. Without a bracket there is no bound.
    """
    below = [level for level, code in conversions if code < CODES // 2]
    above = [level for level, code in conversions if code >= CODES // 2]
    if not below or not above:
        return float("inf")
    lower, upper = max(below), min(above)
    if lower >= upper:
        return float("inf")
    return float(max(abs(lower), abs(upper)))


def bank_offset_bounds(conversions):
    """Offset bound of each bank, as offset_bound gives it, from (bank, input in LSB, code) triples."""
    pairs = {}
    for bank, level, code in conversions:
        pairs.setdefault(bank, []).append((level, code))
    if not pairs:
        raise RecordError("no conversions to bracket")
    return {bank: offset_bound(pairs[bank]) for bank in sorted(pairs)}


def offset_figures(conversions):
    """Offset bound of each bank and the worse of them, in LSB, named as the benches print them.

    Fails when a bank's transition lies outside its inputs, because then there is no bound.
    """
    bounds = bank_offset_bounds(conversions)
    unbracketed = [bank for bank, bound in bounds.items() if bound == float("inf")]
    if unbracketed:
        raise RecordError(f"transition of bank {', '.join(unbracketed)} lies outside its inputs; no bound")
    figures = {f"offset_bank_{bank}_lsb": bound for bank, bound in bounds.items()}
    figures["offset_lsb"] = max(bounds.values())
    return figures


def print_offset_report(codes, levels, first=0):
    """Print every code and the offset figures of a bracket as the benches print them.

    `codes` holds (time, code) pairs, and `levels` the (bank, input in LSB) of codes[first:].
    """
    conversions = [(bank, level, code) for (bank, level), (_, code) in zip(levels, codes[first:])]
    for bank, level, code in conversions:
        print(f"bank {bank}: {level:+.2f} LSB -> {code}", file=sys.stderr)
    for index, (_, code) in enumerate(codes):
        print(f"code_{index} = {code}")
    for name, value in offset_figures(conversions).items():
        print(f"{name} = {value}")


def _numbers(record, count, what):
    """Exactly `count` numbers from a record that a deck echoed, or a RecordError naming `what`."""
    try:
        words = record.read_text().split()
        if len(words) != count:
            raise ValueError(f"{len(words)} words")
        return [float(word) for word in words]
    except (OSError, ValueError) as error:
        raise RecordError(f"{record}: no {what}: {error}") from None


def stored_start(record, kept_ready_us=KEPT_READY_US):
    """READY time and trim code of a start from the stored code, which the check must keep.

    The record holds the READY time after EN in us, the trim code at the end and the stored code.
    A check that keeps the code raises READY about 4.1 us after EN, and one that throws it away
    runs the search and raises READY about 7.1 us after EN.
    """
    ready_us, trim_code, stored_code = _numbers(record, 3, "READY time, trim and stored code")
    if ready_us > kept_ready_us or trim_code != stored_code:
        raise RecordError(f"the check threw the stored code {stored_code:.0f} away: READY {ready_us:.3f} us "
                          f"after EN, trim {trim_code:.0f}")
    return {"ready_us": ready_us, "trim_code": int(trim_code)}


def rejected_start(record, kept_ready_us=KEPT_READY_US):
    """READY time and trim code of a start from the never-written code, which the check must reject.

    The record holds the READY time after EN in us and the trim code that the search then found.
    """
    ready_us, trim_code = _numbers(record, 2, "READY time and trim code")
    if ready_us <= kept_ready_us or trim_code == NEVER_WRITTEN:
        raise RecordError(f"the check kept the never-written code: READY {ready_us:.3f} us after EN, "
                          f"trim {trim_code:.0f}")
    return {"stored_ready_us": ready_us, "searched_trim_code": int(trim_code)}
