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
