"""Bank code search, as the search logic runs it, on any frequency source."""

BITS = 5


def _memoised(measure):
    """measure(code) run once a code, and the frequencies seen so far, by code."""
    seen = {}

    def at(code):
        if code not in seen:
            value = measure(code)
            if not value > 0:
                raise ValueError(f"no frequency at code {code}")
            seen[code] = value
        return seen[code]

    return at, seen


def search(measure, target):
    """Set the code bits from the MSB, then keep the nearer of the neighbours.

    measure(code) returns the frequency at a code; code 0 is the highest
    frequency.  A bit is kept while the frequency is still above target.
    Returns the chosen code and every frequency measured, by code.
    """
    if not target > 0:
        raise ValueError("target must be positive")
    at, seen = _memoised(measure)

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


def nearest(measure, target, start=16, probe=8):
    """The code that search() chooses on a bank whose frequency falls with every code, from fewer runs.

    The tank's capacitance grows about linearly with the code, so 1/f^2 is
    about linear in it: runs at start and at probe codes towards the target
    place the target between two codes, and runs then follow code by code
    until two adjacent codes bracket it, f(c) > target >= f(c + 1), or an
    end of the range is reached.  c is then the highest code above target
    (or 0 when none is), the code that search() keeps before it compares
    the neighbour, and the same comparison follows.  Returns the chosen
    code and every frequency measured, by code.
    """
    if not target > 0:
        raise ValueError("target must be positive")
    top = 2**BITS - 1
    at, seen = _memoised(measure)

    # code 0 is the highest frequency, so a frequency below target points to lower codes
    other = start - probe if at(start) < target else start + probe
    other = min(max(other, 0), top)
    inverse = {code: at(code)**-2 for code in (start, other)}
    if inverse[other] != inverse[start]:
        guess = start + (other - start) * (target**-2 - inverse[start]) / (inverse[other] - inverse[start])
    else:
        guess = start
    # the bracket holds the code on either side of the guess, so either end found first needs one more run
    code = min(max(round(guess), 0), top)
    while True:
        if at(code) > target:
            if code == top or at(code + 1) <= target:
                break
            code += 1
        else:
            if code == 0:
                break
            code -= 1

    neighbour = code + 1 if code < top else code - 1
    if abs(at(neighbour) - target) < abs(at(code) - target):
        code = neighbour
    return code, seen
