"""Code transitions, DNL and INL of a whole transfer, and the boxcar's worst-phase response."""

import numpy as np

from . import model
from .measure import CODES, RecordError


def transition_levels(code_at, low, high, tolerance, codes=CODES):
    """Input at which each code 1 .. codes - 1 is first reached, for a monotonic `code_at`.

    The range is split in halves wherever the code changes across it, until each change is
    bracketed within `tolerance`, and the level is the middle of that bracket. The codes of a
    missing code's two edges therefore come out equal. A range that does not reach code 0 and
    the last code fails, as does a code found outside the codes at the ends of its bracket
    (a transfer that falls where the search happens to look).
    """
    if not high - low > tolerance > 0:
        raise RecordError("transition search needs a range wider than its positive tolerance")
    first, last = code_at(low), code_at(high)
    if first != 0 or last != codes - 1:
        raise RecordError(f"codes {first} to {last} over {low} to {high}, not 0 to {codes - 1}")

    levels = np.full(codes, np.nan)
    pending = [(low, first, high, last)]
    while pending:
        start, start_code, end, end_code = pending.pop()
        if start_code == end_code:
            continue
        if end - start <= tolerance:
            levels[start_code + 1:end_code + 1] = (start + end) / 2
            continue
        middle = (start + end) / 2
        middle_code = code_at(middle)
        if not start_code <= middle_code <= end_code:
            raise RecordError(f"code {middle_code} at {middle} lies outside {start_code} to {end_code}")
        pending.append((middle, middle_code, end, end_code))
        pending.append((start, start_code, middle, middle_code))
    return levels[1:]


def code_linearity(levels):
    """DNL of each inner code and INL at each transition, in LSB, after an end-point fit.

    `levels` holds the transitions into codes 1 .. N - 1. The LSB is the mean width of the inner
    codes, so the first and last transitions sit on the line. INL at a transition is the sum of
    the DNL of the codes below it. A code of zero width is missing.
    Returns (dnl, inl, missing codes).
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise RecordError("linearity needs at least three transition levels")
    if not np.all(np.isfinite(levels)):
        raise RecordError("a transition level is missing")
    widths = np.diff(levels)
    if np.any(widths < 0):
        raise RecordError("transition levels fall as the code rises")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise RecordError("every transition sits at one level")
    dnl = widths / step - 1.0
    inl = (levels - levels[0]) / step - np.arange(len(levels))
    return dnl, inl, int(np.count_nonzero(widths == 0))


def boxcar_worst_phase(parameters, frequencies, amplitude=0.2, bank=0, common_mode=0.9):
    """Shared-node response to a tone, worst over its phase, relative to a DC input of equal amplitude.

    The model is linear in its samples, so a tone of phase p gives cos(p) times the response to
    its sine plus sin(p) times the response to its cosine, and the largest over p is their root
    sum of squares. What the common mode alone leaves on the node (P and N halves that differ)
    is taken off first.
    """
    def response(frequency, level, phase):
        return model.boxcar_response(parameters, frequency, level, phase, common_mode, bank)

    rest = response(0.0, 0.0, 0.0)
    dc = abs(response(0.0, amplitude, np.pi / 2) - rest)
    if not dc > 0:
        raise RecordError("the boxcar passes no DC")
    worst = [np.hypot(response(frequency, amplitude, 0.0) - rest, response(frequency, amplitude, np.pi / 2) - rest)
             for frequency in frequencies]
    return np.array(worst) / dc
