import math
import numbers

from . import guard

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def settle_tau_max(ts, bits):
    """Largest tau (s) that settles a full-scale step to 2^-(bits+1) in ts (s); time-interleaved SAR thesis, 3.2.1."""
    ts = _positive("ts", ts)
    bits = _bits(bits)
    return ts / (math.log(2) * (bits + 1))


def settle_f3db_min(ts, bits):
    """Smallest -3 dB frequency (Hz) of the same single-pole bound; time-interleaved SAR thesis, 3.2.1."""
    ts = _positive("ts", ts)
    bits = _bits(bits)
    return math.log(2) * (bits + 1) / (2 * math.pi * ts)


def settles(tau, ts, bits):
    """True when tau (s) is below settle_tau_max(ts, bits)."""
    tau = _positive("tau", tau)
    return tau < settle_tau_max(ts, bits)


def mismatch_sigma(a_c, area):
    """sigma(dC/C) = A_C/sqrt(area), A_C in %·um or fraction·um and area in um²; pipeline optimisation thesis, 2-2-3."""
    a_c = _positive("a_c", a_c)
    area = _positive("area", area)
    return a_c / math.sqrt(area)


def ktc_noise(c, temp_c):
    """Sampled rms noise sqrt(kT/C) (V) of one side, c in F, temp_c in Celsius; pipeline optimisation thesis, 2-2-1."""
    return math.sqrt(BOLTZMANN * _kelvin(temp_c) / _positive("c", c))


def ktc_noise_diff(c, temp_c):
    """Differential sampled rms noise sqrt(2kT/C) (V) of two sides of c (F) each; pipeline optimisation thesis, 2-2-1."""
    return math.sqrt(2 * BOLTZMANN * _kelvin(temp_c) / _positive("c", c))


def droop(i_off, t_hold, c):
    """Top-plate droop I·t/C (V) from the off-current magnitude i_off (A) over t_hold (s) on c (F); own relation."""
    return _positive("i_off", i_off) * _positive("t_hold", t_hold) / _positive("c", c)


def feedthrough(dv, c_off, c):
    """Top-plate step dV·Coff/C (V) from an input swing dv (V) through an off switch of c_off (F) onto c (F); own relation."""
    return _positive("dv", dv) * _positive("c_off", c_off) / _positive("c", c)


def meets(value, max=None, min=None):
    """True when min <= value <= max for whichever bounds are given."""
    value = _finite("value", value)
    if max is None and min is None:
        raise ValueError("meets needs a max, a min or both")
    if max is not None and value > _finite("max", max):
        return False
    if min is not None and value < _finite("min", min):
        return False
    return True


def _finite(name, value):
    return guard.number(value, name)


def _positive(name, value):
    return guard.positive(value, name)


def _bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits < 1:
        raise ValueError(f"bits {bits!r} is not a positive whole number")
    return int(bits)


def _kelvin(temp_c):
    kelvin = _finite("temp_c", temp_c) + ZERO_CELSIUS
    if kelvin <= 0:
        raise ValueError(f"temp_c {temp_c!r} is at or below absolute zero")
    return kelvin
