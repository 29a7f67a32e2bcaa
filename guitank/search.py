"""Bank code search, as the search logic runs it, on any frequency source."""

BITS = 5


def search(measure, target):
    """Set the code bits from the MSB, then keep the nearer of the neighbours.

    measure(code) returns the frequency at a code; code 0 is the highest
    frequency.  A bit is kept while the frequency is still above target.
    Returns the chosen code and every frequency measured, by code.
    """
    if not target > 0:
        raise ValueError("target must be positive")
    seen = {}

    def at(code):
        if code not in seen:
            value = measure(code)
            if not value > 0:
                raise ValueError(f"no frequency at code {code}")
            seen[code] = value
        return seen[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if at(trial) > target:
            code = trial

    # code is the highest code still above target, or 0
    neighbour = code + 1 if code < 2**BITS - 1 else code - 1
    if abs(at(neighbour) - target) < abs(at(code) - target):
        code = neighbour
    return code, seen
