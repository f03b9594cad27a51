import math

import pytest

from pecdac.core import relations

TS = 20e-9
BITS = 8


# SETTLING
# tau = 20 ns / (0.693147 * 9) = 20 ns / 6.238325 = 3.2060 ns
# f3db = 6.238325 / (2 * pi * 20 ns) = 6.238325 / 125.6637 ns = 49.643 MHz

def test_settle_tau_hand_value():
    assert relations.settle_tau_max(TS, BITS) == pytest.approx(3.2060e-9, rel=1e-3)


def test_settle_f3db_hand_value():
    assert relations.settle_f3db_min(TS, BITS) == pytest.approx(49.643e6, rel=1e-3)


def test_settle_bounds_agree():
    tau = relations.settle_tau_max(TS, BITS)
    assert relations.settle_f3db_min(TS, BITS) == pytest.approx(1 / (2 * math.pi * tau), rel=1e-12)


def test_settles_just_inside_and_just_past():
    bound = relations.settle_tau_max(TS, BITS)
    assert relations.settles(bound * 0.999, TS, BITS)
    assert not relations.settles(bound * 1.001, TS, BITS)
    assert not relations.settles(bound, TS, BITS)


@pytest.mark.parametrize("ts, bits", [(0, 8), (-20e-9, 8), (float("nan"), 8), (float("inf"), 8), ("20n", 8), (True, 8),
                                      (20e-9, 0), (20e-9, 8.0), (20e-9, True), (20e-9, None)])
def test_settle_rejects_bad_inputs(ts, bits):
    with pytest.raises(ValueError):
        relations.settle_tau_max(ts, bits)
    with pytest.raises(ValueError):
        relations.settle_f3db_min(ts, bits)


def test_settles_rejects_bad_tau():
    for tau in (0, -1e-9, float("nan"), None):
        with pytest.raises(ValueError):
            relations.settles(tau, TS, BITS)


# MISMATCH
# A_C = 0.0047 um on a 2.15 x 2.15 um drawn-plus-bias plate: 0.0047 / 2.15 = 0.002186
# A_C = 0.47 %·um on 4 um2: 0.47 / 2 = 0.235 %

def test_mismatch_hand_values():
    assert relations.mismatch_sigma(0.0047, 2.15 * 2.15) == pytest.approx(0.002186, rel=1e-3)
    assert relations.mismatch_sigma(0.47, 4.0) == pytest.approx(0.235, rel=1e-9)


def test_mismatch_just_past_limit():
    sigma = relations.mismatch_sigma(0.47, 4.0)
    assert relations.meets(sigma, max=0.2351)
    assert not relations.meets(sigma, max=0.2349)


@pytest.mark.parametrize("a_c, area", [(0, 4), (0.47, 0), (-0.47, 4), (0.47, -4), (float("nan"), 4),
                                       (0.47, float("inf")), ("0.47", 4), (0.47, None), (False, 4)])
def test_mismatch_rejects_bad_inputs(a_c, area):
    with pytest.raises(ValueError):
        relations.mismatch_sigma(a_c, area)


# SAMPLED NOISE
# T = 125 + 273.15 = 398.15 K, kT = 1.380649e-23 * 398.15 = 5.4971e-21 J
# per side sqrt(5.4971e-21 / 2.4e-12) = sqrt(2.2905e-9) = 47.86 uV
# differential sqrt(2 * 2.2905e-9) = 67.68 uV

def test_ktc_hand_values():
    assert relations.ktc_noise(2.4e-12, 125) == pytest.approx(47.86e-6, rel=1e-3)
    assert relations.ktc_noise_diff(2.4e-12, 125) == pytest.approx(67.68e-6, rel=1e-3)


def test_ktc_just_past_limit():
    noise = relations.ktc_noise_diff(2.4e-12, 125)
    assert relations.meets(noise, max=67.7e-6)
    assert not relations.meets(noise, max=67.6e-6)


@pytest.mark.parametrize("c, temp_c", [(0, 27), (-1e-12, 27), (float("nan"), 27), (1e-12, float("nan")),
                                       (1e-12, -273.15), (1e-12, -300), ("1p", 27), (1e-12, None), (1e-12, True)])
def test_ktc_rejects_bad_inputs(c, temp_c):
    with pytest.raises(ValueError):
        relations.ktc_noise(c, temp_c)
    with pytest.raises(ValueError):
        relations.ktc_noise_diff(c, temp_c)


# DROOP AND FEEDTHROUGH
# droop: 1 nA * 500 ns / 2.4 pF = 0.5e-15 C / 2.4e-12 F = 208.3 uV
# feedthrough: 1.2 V * 0.5 fF / 2.4 pF = 250 uV

def test_droop_hand_value():
    assert relations.droop(1e-9, 500e-9, 2.4e-12) == pytest.approx(208.33e-6, rel=1e-4)


def test_droop_just_past_limit():
    value = relations.droop(1e-9, 500e-9, 2.4e-12)
    assert relations.meets(value, max=208.4e-6)
    assert not relations.meets(value, max=208.3e-6)


def test_feedthrough_hand_value():
    assert relations.feedthrough(1.2, 0.5e-15, 2.4e-12) == pytest.approx(250e-6, rel=1e-9)


def test_feedthrough_just_past_limit():
    value = relations.feedthrough(1.2, 0.5e-15, 2.4e-12)
    assert relations.meets(value, max=250.01e-6)
    assert not relations.meets(value, max=249.99e-6)


@pytest.mark.parametrize("function", [relations.droop, relations.feedthrough])
@pytest.mark.parametrize("arguments", [(0, 1, 1), (1, 0, 1), (1, 1, 0), (-1, 1, 1), (1, float("nan"), 1),
                                       (1, 1, float("inf")), ("1", 1, 1), (1, None, 1), (1, 1, True)])
def test_droop_and_feedthrough_reject_bad_inputs(function, arguments):
    with pytest.raises(ValueError):
        function(*arguments)


# LIMIT CHECK

def test_meets_both_bounds():
    assert relations.meets(1.0, max=1.0, min=1.0)
    assert not relations.meets(1.0 + 1e-12, max=1.0, min=0.0)
    assert not relations.meets(-1e-12, max=1.0, min=0.0)
    assert relations.meets(5.0, min=4.99)
    assert not relations.meets(4.98, min=4.99)


@pytest.mark.parametrize("value, bounds", [(float("nan"), {"max": 1}), (1.0, {}), ("1", {"max": 2}),
                                           (1.0, {"max": float("nan")}), (1.0, {"min": "0"}), (True, {"max": 2})])
def test_meets_rejects_bad_inputs(value, bounds):
    with pytest.raises(ValueError):
        relations.meets(value, **bounds)
