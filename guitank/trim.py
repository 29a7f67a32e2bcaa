import math
import re

import numpy as np

TARGET_UA = 100.0
KNOWN_CODE = 8
FIXED_UNITS = 16
CODE_MIN = 0
CODE_MAX = 15


class TrimError(ValueError):
    pass


def check_current(current_ua):
    if current_ua is None:
        raise TrimError("no current was measured")
    if isinstance(current_ua, (bool, np.bool_)) or not isinstance(current_ua, (int, float, np.integer, np.floating)):
        raise TrimError(f"current {current_ua!r} is not a number")
    value = float(current_ua)
    if math.isnan(value) or math.isinf(value):
        raise TrimError(f"current {value} is not finite")
    if value <= 0:
        raise TrimError(f"current {value} uA is not positive")
    return value


def step_fraction():
    return 1.0 / (FIXED_UNITS + KNOWN_CODE)


def current_at(code, measured_ua, known_code=KNOWN_CODE):
    measured = check_current(measured_ua)
    return measured * (FIXED_UNITS + code) / (FIXED_UNITS + known_code)


def ideal_code(measured_ua, target_ua=TARGET_UA, known_code=KNOWN_CODE):
    measured = check_current(measured_ua)
    target = check_current(target_ua)
    return (FIXED_UNITS + known_code) * target / measured - FIXED_UNITS


def trim_code(measured_ua, target_ua=TARGET_UA, known_code=KNOWN_CODE):
    code = int(np.floor(ideal_code(measured_ua, target_ua, known_code) + 0.5))
    return min(max(code, CODE_MIN), CODE_MAX)


def trim_bits(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"trim code {code!r} is not an integer from {CODE_MIN} to {CODE_MAX}")
    return [(int(code) >> bit) & 1 for bit in range(4)]


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_value(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise TrimError(f"{name} is missing from the simulator output")
    if len(found) > 1:
        raise TrimError(f"{name} is printed {len(found)} times")
    if not re.fullmatch(_NUMBER, found[0]):
        raise TrimError(f"{name} = {found[0]} is not a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise TrimError(f"{name} = {found[0]} is not finite")
    return value
