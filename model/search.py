"""The logic's successive-approximation search, bit 5 first."""

BITS = 6


def sar(decide, bits=BITS):
    """Set each bit from the top, keep it if decide(code) is 1 (the threshold still lies below the
    shorted input). Returns the largest code whose answer is 1, or 0."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if decide(trial):
            code = trial
    return code


THR_BITS = 4


def threshold_word(code, thr, bits=BITS, shift=0):
    """The trim word after DONE: the calibrated code plus THR steps (thr << shift), held at the
    top code. Returns (word, saturated)."""
    top = (1 << bits) - 1
    if not 0 <= code <= top:
        raise ValueError(f"code {code!r} outside 0 to {top}")
    if not 0 <= thr < 1 << THR_BITS:
        raise ValueError(f"THR {thr!r} outside 0 to {(1 << THR_BITS) - 1}")
    total = code + (thr << shift)
    return min(total, top), total > top
