import math


def number(value, what, error=ValueError):
    """value as a float; error names it when it is no finite number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{what} = {value!r} is not a number")
    return float(value)


def positive(value, what, error=ValueError):
    value = number(value, what, error)
    if value <= 0:
        raise error(f"{what} = {value!r} is not positive")
    return value


def not_negative(value, what, error=ValueError):
    value = number(value, what, error)
    if value < 0:
        raise error(f"{what} = {value!r} is negative")
    return value
