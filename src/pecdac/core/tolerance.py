# A figure exactly at its tolerance passes; this much relative slack keeps float rounding from failing it.
SLACK = 1e-9


def deviation(measured, predicted):
    return measured / predicted - 1


def outside(value, tolerance):
    return abs(value) > tolerance * (1 + SLACK)
