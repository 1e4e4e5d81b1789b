"""Peaking-time trim search: successive approximation on the four bits, then the neighbouring code."""

BITS = 4
CODES = 1 << BITS


def search(measure, target, bits=BITS):
    """Code whose peaking time lies nearest the target.

    measure(code) returns the peaking time at that code; it falls as the code rises, because the
    code raises the biquads' current. Each code is measured at most once. Returns the chosen code,
    its peaking time and every measured (code, peaking time) pair in the order measured.
    """
    measured = {}
    order = []

    def at(code):
        if code not in measured:
            measured[code] = float(measure(code))
            order.append((code, measured[code]))
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if at(trial) > target:
            code = trial

    # successive approximation stops on the slow side of the target; compare with the next code
    candidates = [code] + ([code + 1] if code + 1 < (1 << bits) else [])
    best = min(candidates, key=lambda candidate: (abs(at(candidate) - target), candidate))
    return best, measured[best], order
