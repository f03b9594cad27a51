import pytest
from pytest import approx

from bench_stub import BENCHES, REPO, VDD, levels, run, stub
from pecdac.core import bootsw_stress, runner
from pecdac.core.cells import Cell, Device
from pecdac.pecdac8 import design

NS = 1e-9
BOOST = BENCHES / "bootsw_boost.sp"
PDLEAK = BENCHES / "bootsw_pdleak.sp"
TURNOFF = BENCHES / "bootsw_turnoff.sp"
WAKE = BENCHES / "bootsw_wake.sp"
STRESS = BENCHES / "bootsw_stress.sp"
ACQUIRE = BENCHES / "acquire.sp"

# SAMPLE is high from 31 ns; SAMPLE and PD fall through VDD/2 at these times
SAMPLE_HIGH = 31e-9
SAMPLE_FALL = 115.5e-9
PD_FALL = 20.5e-9

# Stub cells told apart by their IN level: 0, VDD/2 and the rest
INPUTS = (0.0, VDD / 2, VDD)
BY_INPUT = ("v(in) < 0.3", "v(in) < 0.9", "")


def gate_stub(rows, shift=None):
    return stub("stub_gate.sp.j2", shift=shift, cells=rows)


def fails(naming):
    return pytest.raises(runner.SimulationError, match=naming)


# BOOST

def boost_gate(level_in, k, dip=None):
    high = level_in + k * VDD
    changes = [(SAMPLE_HIGH, high)]
    if dip is not None:
        changes += [(dip, level_in + 0.5 * VDD), (dip + 0.2 * NS, high)]
    return levels(0.0, *changes, (116 * NS, 0.0))


def boost_stub(ratios, dip=None):
    rows = [{"when": when, "levels": boost_gate(level_in, k, dip if index == 0 else None)}
            for index, (when, level_in, k) in enumerate(zip(BY_INPUT, INPUTS, ratios))]
    return gate_stub(rows)


def test_boost_hand_case(tmp_path):
    figures = run(tmp_path, BOOST, boost_stub((0.93, 0.95, 0.97)), ["k_0", "k_mid", "k_vdd", "k_min"])
    assert figures["k_0"] == approx(0.93, abs=1e-4)
    assert figures["k_mid"] == approx(0.95, abs=1e-4)
    assert figures["k_vdd"] == approx(0.97, abs=1e-4)
    assert figures["k_min"] == approx(0.93, abs=1e-4)


# The least stands in each cell once, and each comparison of the deck sees
# both orders.
@pytest.mark.parametrize("ratios", [(0.92, 0.95, 0.98), (0.95, 0.98, 0.92), (0.98, 0.92, 0.95)])
def test_boost_least_either_order(tmp_path, ratios):
    figures = run(tmp_path, BOOST, boost_stub(ratios), ["k_min"])
    assert figures["k_min"] == approx(0.92, abs=1e-4)


# The window runs from 10 ns after SAMPLE rises until its fall starts; a 0.2 ns
# dip to k = 0.5 in the cell at IN = 0 counts only inside it.
@pytest.mark.parametrize("dip, least", [
    (40.2 * NS, 0.93),
    (41.2 * NS, 0.5),
    (114.6 * NS, 0.5),
    (115.3 * NS, 0.93),
])
def test_boost_window(tmp_path, dip, least):
    figures = run(tmp_path, BOOST, boost_stub((0.95, 0.93, 0.97), dip), ["k_min"])
    assert figures["k_min"] == approx(least, abs=1e-4)


def test_boost_without_gate_fails(tmp_path):
    with fails("xdut0.g"):
        run(tmp_path, BOOST, gate_stub([]), ["k_min"])


# POWER-DOWN LEAKAGE

# Deck cells in order: EN low with IN at 0 and at VDD, then EN high
BY_INPUT_AND_ENABLE = ("v(in) < 0.6 && v(en) < 0.6", "v(in) > 0.6 && v(en) < 0.6", "v(in) < 0.6 && v(en) > 0.6", "")


def leak_stub(currents, floating=False):
    cells = [{"when": when, "vdd": vdd, "in": into, "out": out}
             for when, (vdd, into, out) in zip(BY_INPUT_AND_ENABLE, currents)]
    return stub("stub_leak.sp.j2", cells=cells, floating=floating)


def test_pdleak_hand_case(tmp_path):
    figures = run(tmp_path, PDLEAK, leak_stub([(0.2, 0, 0)] * 4), ["en_low_na", "en_high_na", "leak_na"])
    assert figures["en_low_na"] == approx(0.2, abs=1e-6)
    assert figures["en_high_na"] == approx(0.2, abs=1e-6)
    assert figures["leak_na"] == approx(0.2, abs=1e-6)


@pytest.mark.parametrize("supply, en_low, en_high", [
    ((0.1, 0.2, 0.3, 0.4), 0.2, 0.4),
    ((0.2, 0.3, 0.4, 0.1), 0.3, 0.4),
    ((0.3, 0.4, 0.1, 0.2), 0.4, 0.2),
    ((0.4, 0.1, 0.2, 0.3), 0.4, 0.3),
])
def test_pdleak_worst_either_order(tmp_path, supply, en_low, en_high):
    figures = run(tmp_path, PDLEAK, leak_stub([(current, 0, 0) for current in supply]),
                  ["en_low_na", "en_high_na", "leak_na"])
    assert figures["en_low_na"] == approx(en_low, abs=1e-6)
    assert figures["en_high_na"] == approx(en_high, abs=1e-6)
    assert figures["leak_na"] == approx(0.4, abs=1e-6)


def test_pdleak_adds_input_and_output(tmp_path):
    currents = [(0, 0, 0)] * 3 + [(0.1, 0.05, 0.02)]
    figures = run(tmp_path, PDLEAK, leak_stub(currents), ["en_low_na", "en_high_na", "leak_na"])
    assert figures["en_low_na"] == approx(0.0, abs=1e-6)
    assert figures["leak_na"] == approx(0.17, abs=1e-6)


@pytest.mark.xfail(strict=True, reason="when gmin and source stepping fail, ngspice falls back to a transient "
                                       "operating point and the deck prints its figures from it; neither the deck "
                                       "nor runner.check treats the failed operating point as an error")
def test_pdleak_without_dc_solution_fails(tmp_path):
    with pytest.raises(runner.SimulationError):
        run(tmp_path, PDLEAK, leak_stub([(0.2, 0, 0)] * 4, floating=True), ["leak_na"])


# TURN-OFF

# G steps are (ns after the SAMPLE edge, volts above IN); DOWN is below every
# terminal of every cell.
DOWN = -2.0
TURNOFF_FIGURES = ("turnoff_0_ns", "turnoff_mid_ns", "turnoff_vdd_ns")


def turnoff_stub(steps, shift=0.0, kicks=None):
    rows = []
    for index, (when, level_in, changes) in enumerate(zip(BY_INPUT, INPUTS, steps)):
        points = [(SAMPLE_HIGH, level_in + VDD)]
        points += [(SAMPLE_FALL + after * NS, level_in + above) for after, above in changes]
        rows.append({"when": when, "levels": levels(0.0, *points)})
        if kicks is not None:
            rows[-1]["kick"] = kicks[index]
    return gate_stub(rows, shift)


def test_turnoff_hand_case(tmp_path):
    steps = [[(1.3, DOWN)], [(0.7, DOWN)], [(0.4, DOWN)]]
    figures = run(tmp_path, TURNOFF, turnoff_stub(steps), [*TURNOFF_FIGURES, "turnoff_ns", "spread_ns"])
    assert [figures[name] for name in TURNOFF_FIGURES] == approx([1.3, 0.7, 0.4], abs=0.005)
    assert figures["turnoff_ns"] == approx(1.3, abs=0.005)
    assert figures["spread_ns"] == approx(0.9, abs=0.005)


@pytest.mark.parametrize("delays", [(0.4, 0.9, 1.4), (0.9, 1.4, 0.4), (1.4, 0.4, 0.9)])
def test_turnoff_worst_either_order(tmp_path, delays):
    steps = [[(delay, DOWN)] for delay in delays]
    figures = run(tmp_path, TURNOFF, turnoff_stub(steps), ["turnoff_ns", "spread_ns"])
    assert figures["turnoff_ns"] == approx(1.4, abs=0.005)
    assert figures["spread_ns"] == approx(1.0, abs=0.005)


# G rests 0.2 V plus the margin above the lower of IN and OUT from 0.5 ns to
# 1.5 ns; OUT was sampled 0.3 V below IN or above it.
@pytest.mark.parametrize("shift", [-0.3, 0.3])
@pytest.mark.parametrize("margin, off", [(0.01, 1.5), (-0.01, 0.5)])
def test_turnoff_threshold(tmp_path, shift, margin, off):
    above = min(shift, 0.0) + 0.2 + margin
    steps = [[(0.5, above), (1.5, DOWN)]] * 3
    figures = run(tmp_path, TURNOFF, turnoff_stub(steps, shift), [*TURNOFF_FIGURES, "turnoff_ns"])
    assert [figures[name] for name in TURNOFF_FIGURES] == approx([off] * 3, abs=0.005)


def test_turnoff_gate_never_off_fails(tmp_path):
    steps = [[(1.3, DOWN)], [], [(0.4, DOWN)]]
    with fails("t_off1"):
        run(tmp_path, TURNOFF, turnoff_stub(steps), ["turnoff_ns"])


# A gate that turns on again counts as off only at the end of the run, 43.5 ns
# after the edge, which no turn-off row can pass.
def test_turnoff_gate_back_on_counts_to_the_end(tmp_path):
    steps = [[(1.3, DOWN), (10.0, VDD)], [(0.7, DOWN)], [(0.4, DOWN)]]
    figures = run(tmp_path, TURNOFF, turnoff_stub(steps), ["turnoff_ns", "turnoff_0_ns"])
    assert figures["turnoff_0_ns"] == approx(43.5, abs=0.01)
    assert figures["turnoff_ns"] == approx(43.5, abs=0.01)


# A gate that turns off at 0.5 ns, is on again from 2 ns and turns off for good
# at 3 ns is off from the last crossing; the other cells turn off at 0.4 ns.
@pytest.mark.parametrize("cell", [0, 1, 2])
def test_turnoff_counts_the_last_crossing(tmp_path, cell):
    steps = [[(0.4, DOWN)]] * 3
    steps[cell] = [(0.5, DOWN), (2.0, VDD), (3.0, DOWN)]
    figures = run(tmp_path, TURNOFF, turnoff_stub(steps), [*TURNOFF_FIGURES, "turnoff_ns"])
    expected = [3.0 if index == cell else 0.4 for index in range(3)]
    assert [figures[name] for name in TURNOFF_FIGURES] == approx(expected, abs=0.005)
    assert figures["turnoff_ns"] == approx(3.0, abs=0.005)


# Each held top plate takes a set charge between the two bottom-plate steps,
# so that it ends that far from its late twin; 3.2 pF takes 1 LSB from 60 uA in
# 0.5 ns.
@pytest.mark.parametrize("sizes", [(1, 2, 3), (2, 3, 1), (3, 1, 2)])
def test_turnoff_step_worst_either_order(tmp_path, sizes):
    steps = [[(0.4, DOWN)]] * 3
    kicks = [f"{size * 60}u" for size in sizes]
    figures = run(tmp_path, TURNOFF, turnoff_stub(steps, kicks=kicks), ["step_error_lsb"])
    assert figures["step_error_lsb"] == approx(3.0, abs=2e-3)


# WAKE

# Deck cells (IN, OUT): xdut0 (0, VCM), xdut3 (VDD, VCM), xdut1 (VCM, 0) and
# xdut2 (VCM, VDD); OUT floats at its initial level because EN stays high and
# the stub drives no plate.
WAKE_CELLS = (
    ("v(in) < 0.3", 0.0, "wake_0_ns"),
    ("v(in) > 0.9", VDD, "wake_vdd_ns"),
    ("v(out) < 0.3", VDD / 2, "wake_vcm_low_ns"),
    ("", VDD / 2, "wake_vcm_high_ns"),
)
WAKE_FIGURES = tuple(name for _, _, name in WAKE_CELLS)


def wake_stub(steps):
    """steps: for each wake figure, (ns after the PD edge, fraction of IN + VDD) levels of G."""
    rows = []
    for when, level_in, name in WAKE_CELLS:
        points = [(PD_FALL + after * NS, fraction * (level_in + VDD)) for after, fraction in steps[name]]
        rows.append({"when": when, "levels": levels(0.0, *points)})
    return gate_stub(rows)


def test_wake_hand_case(tmp_path):
    delays = dict(zip(WAKE_FIGURES, (2.0, 2.5, 3.0, 3.5)))
    steps = {name: [(delay, 1.0)] for name, delay in delays.items()}
    figures = run(tmp_path, WAKE, wake_stub(steps), [*WAKE_FIGURES, "wake_ns"])
    assert {name: figures[name] for name in WAKE_FIGURES} == approx(delays, abs=0.005)
    assert figures["wake_ns"] == approx(3.5, abs=0.005)


# Deck order is xdut0, xdut1, xdut2, xdut3, paired up before the last
# comparison; the latest stands in each cell once.
@pytest.mark.parametrize("delays", [(1.0, 2.0, 3.0, 4.0), (2.0, 3.0, 4.0, 1.0), (3.0, 4.0, 1.0, 2.0),
                                    (4.0, 1.0, 2.0, 3.0)])
def test_wake_worst_either_order(tmp_path, delays):
    order = ("wake_0_ns", "wake_vcm_low_ns", "wake_vcm_high_ns", "wake_vdd_ns")
    steps = {name: [(delay, 1.0)] for name, delay in zip(order, delays)}
    figures = run(tmp_path, WAKE, wake_stub(steps), ["wake_ns"])
    assert figures["wake_ns"] == approx(4.0, abs=0.005)


# G rests at 90 % of IN + VDD plus or minus 1 % from its first step to 2 ns
# later; each cell has its own threshold in the deck.
@pytest.mark.parametrize("margin, late", [(0.01, 0.0), (-0.01, 2.0)])
def test_wake_threshold(tmp_path, margin, late):
    firsts = dict(zip(WAKE_FIGURES, (1.0, 1.1, 1.2, 1.3)))
    steps = {name: [(first, 0.9 + margin), (first + 2.0, 1.0)] for name, first in firsts.items()}
    figures = run(tmp_path, WAKE, wake_stub(steps), [*WAKE_FIGURES, "wake_ns"])
    assert {name: figures[name] for name in WAKE_FIGURES} == approx(
        {name: first + late for name, first in firsts.items()}, abs=0.005)


def test_wake_gate_short_of_threshold_fails(tmp_path):
    steps = {name: [(1.0, 1.0)] for name in WAKE_FIGURES}
    steps["wake_vdd_ns"] = [(1.0, 0.85)]
    with fails("t_up3"):
        run(tmp_path, WAKE, wake_stub(steps), ["wake_ns"])


# The cell at IN = VDD has its gate up 5 ns before PD falls, drops with the
# edge and is back 4 ns after it; the other cells wake in 1 ns.
def test_wake_counts_from_pd_edge(tmp_path):
    steps = {name: [(1.0, 1.0)] for name in WAKE_FIGURES}
    steps["wake_vdd_ns"] = [(-5.0, 1.0), (0.0, 0.0), (4.0, 1.0)]
    figures = run(tmp_path, WAKE, wake_stub(steps), ["wake_ns"])
    assert figures["wake_ns"] == approx(4.0, abs=0.005)


# STRESS

PORTS = ("in", "out", "en", "pd", "vdd", "vss")
INSTANCES = ("xresetp", "xresetn", "xsamplep", "xsamplen")
WIRING = {
    "xresetp": {"in": "vcm", "out": "topp", "en": "reset", "pd": "pd", "vdd": "vdd", "vss": "vss"},
    "xresetn": {"in": "vcm", "out": "topn", "en": "reset", "pd": "pd", "vdd": "vdd", "vss": "vss"},
    "xsamplep": {"in": "inp", "out": "topp", "en": "sample", "pd": "pd", "vdd": "vdd", "vss": "vss"},
    "xsamplen": {"in": "inn", "out": "topn", "en": "sample", "pd": "pd", "vdd": "vdd", "vss": "vss"},
}
SMALL = Cell("pecdac8_bootsw", PORTS, (
    Device("ms", "nfet_01v8_lvt", 2.0, 0.35, "out", "g", "in", "vss"),
    Device("mgr", "nfet_01v8", 3.0, 0.35, "g", "vdd", "y", "vss"),
    Device("mtie", "nfet_01v8", 1.0, 0.15, "vss", "en", "vss", "vss"),
    Device("cb", "cap_mim_m3_1", 20.0, 20.0, d="q", s="p"),
))


def test_stress_terminals_small_cell():
    assert bootsw_stress.stress_terminals(SMALL) == [
        ("xresetp", "ms", [("topp", "xresetp.g"), ("topp", "vcm"), ("xresetp.g", "vcm")]),
        ("xresetp", "mgr", [("xresetp.g", "vdd"), ("xresetp.g", "xresetp.y"), ("vdd", "xresetp.y")]),
        ("xresetp", "mtie", [("vss", "reset"), ("reset", "vss")]),
        ("xresetn", "ms", [("topn", "xresetn.g"), ("topn", "vcm"), ("xresetn.g", "vcm")]),
        ("xresetn", "mgr", [("xresetn.g", "vdd"), ("xresetn.g", "xresetn.y"), ("vdd", "xresetn.y")]),
        ("xresetn", "mtie", [("vss", "reset"), ("reset", "vss")]),
        ("xsamplep", "ms", [("topp", "xsamplep.g"), ("topp", "inp"), ("xsamplep.g", "inp")]),
        ("xsamplep", "mgr", [("xsamplep.g", "vdd"), ("xsamplep.g", "xsamplep.y"), ("vdd", "xsamplep.y")]),
        ("xsamplep", "mtie", [("vss", "sample"), ("sample", "vss")]),
        ("xsamplen", "ms", [("topn", "xsamplen.g"), ("topn", "inn"), ("xsamplen.g", "inn")]),
        ("xsamplen", "mgr", [("xsamplen.g", "vdd"), ("xsamplen.g", "xsamplen.y"), ("vdd", "xsamplen.y")]),
        ("xsamplen", "mtie", [("vss", "sample"), ("sample", "vss")]),
    ]


def real_cell():
    return design.load(REPO / "design" / "pecdac8.toml").cell()


def test_stress_terminals_real_cell():
    cell = real_cell()
    mos = [device for device in cell.devices if not device.is_cap]
    found = bootsw_stress.stress_terminals(cell)
    assert [(instance, name) for instance, name, _ in found] == [
        (instance, device.name) for instance in INSTANCES for device in mos]

    table = {device.name: device for device in mos}
    for instance, name, pairs in found:
        device = table[name]
        ends = {WIRING[instance].get(net, f"{instance}.{net}") for net in (device.d, device.g, device.s)}
        assert all(a != b for a, b in pairs), (instance, name)
        assert {frozenset(pair) for pair in pairs} == {frozenset((a, b)) for a in ends for b in ends if a != b}

    found = {(instance, name): pairs for instance, name, pairs in found}
    assert found["xsamplen", "ms"] == [("topn", "xsamplen.g"), ("topn", "inn"), ("xsamplen.g", "inn")]
    assert found["xresetp", "mgr"] == [("xresetp.g", "vdd"), ("xresetp.g", "xresetp.y"), ("vdd", "xresetp.y")]
    assert found["xsamplep", "men"] == [("xsamplep.enn", "sample"), ("xsamplep.enn", "vss"), ("sample", "vss")]


def test_stress_deck_real_cell(tmp_path):
    cell = real_cell()
    text = bootsw_stress.write_stress(cell, tmp_path).read_text()
    for instance in INSTANCES:
        nets = " ".join(WIRING[instance][port] for port in PORTS)
        assert f"\n{instance} {nets} pecdac8_bootsw\n" in text
    for instance, name, pairs in bootsw_stress.stress_terminals(cell):
        for a, b in pairs:
            assert f"let {name}_v = larger({name}_v, vecmax(abs(v({a}) - v({b}))))" in text
        assert f"\nprint {name}_v\n" in text
    assert text.count("vecmax(") == sum(len(pairs) for _, _, pairs in bootsw_stress.stress_terminals(cell))
    assert "cb_v" not in text


# Stub levels stand from 60 to 70 ns, when each instance has its own IN and OUT:
# the reset cells sit at VCM with the top plates at 0 and VDD, xsamplep at 0 and
# xsamplen at VDD.
INSTANCE_WHEN = {
    "xresetp": "abs(v(in) - 0.6) < 0.1 && v(out) < 0.3",
    "xresetn": "abs(v(in) - 0.6) < 0.1 && v(out) > 0.9",
    "xsamplep": "v(in) < 0.3",
    "xsamplen": "v(in) > 0.9",
}
TINY = Cell("pecdac8_bootsw", PORTS, (
    Device("ma", "nfet_01v8", 1.0, 0.15, "na", "nb", "vss", "vss"),
    Device("mb", "pfet_01v8", 1.0, 0.15, "nc", "nd", "vss", "vss"),
    Device("mc", "nfet_01v8_lvt", 1.0, 0.35, "out", "ne", "in", "vss"),
    Device("cb", "cap_mim_m3_1", 2.0, 2.0, d="nb", s="nd"),
))


def stress_stub(on_ma, on_mb):
    """(instance, volts) of the drain of ma and of mb."""
    return stub("stub_stress.sp.j2", ma={"when": INSTANCE_WHEN[on_ma[0]], "level": on_ma[1]},
                mb={"when": INSTANCE_WHEN[on_mb[0]], "level": on_mb[1]})


# The largest stands first in the deck's order of devices and last in its order
# of instances, then the other way round. mc sees |OUT - IN| = VDD once the
# inputs swap at 150 ns, as the stub drives no plate.
@pytest.mark.parametrize("on_ma, on_mb", [
    (("xsamplen", 1.7), ("xresetp", 1.5)),
    (("xsamplen", 1.5), ("xresetp", 1.7)),
])
def test_stress_largest_either_order(tmp_path, on_ma, on_mb):
    deck = bootsw_stress.write_stress(TINY, tmp_path / "deck")
    figures = run(tmp_path / "run", deck, stress_stub(on_ma, on_mb), ["ma_v", "mb_v", "mc_v", "max_v"])
    assert figures["ma_v"] == approx(on_ma[1], abs=1e-3)
    assert figures["mb_v"] == approx(on_mb[1], abs=1e-3)
    assert figures["mc_v"] == approx(VDD, abs=1e-3)
    assert figures["max_v"] == approx(1.7, abs=1e-3)


def test_stress_net_not_in_cell_fails(tmp_path):
    cell = Cell("pecdac8_bootsw", PORTS, (Device("ma", "nfet_01v8", 1.0, 0.15, "na", "nz", "vss", "vss"),))
    deck = bootsw_stress.write_stress(cell, tmp_path / "deck")
    with fails("nz"):
        run(tmp_path / "run", deck, stress_stub(("xsamplen", 1.7), ("xresetp", 1.5)), ["max_v"])


def test_stress_cell_without_mos_fails(tmp_path):
    cell = Cell("pecdac8_bootsw", PORTS, (Device("cb", "cap_mim_m3_1", 2.0, 2.0, d="nb", s="nd"),))
    with pytest.raises((ValueError, runner.SimulationError)):
        deck = bootsw_stress.write_stress(cell, tmp_path / "deck")
        run(tmp_path / "run", deck, stress_stub(("xsamplen", 1.7), ("xresetp", 1.5)), ["max_v"])


# ACQUISITION

LSB = 2 * VDD / 256
MINUS_FROM = 160 * NS


def acquire_stub(plus=0.0, minus=0.0, kick=None):
    """Offsets of the cell sampling VDD at +FS and at -FS, and the start of a 1 LSB kick into its plate."""
    current = levels(0.0) if kick is None else levels(0.0, (kick, 0.06), (kick + 0.5 * NS, 0.0))
    return stub("stub_acquire.sp.j2", offset=levels(plus, (MINUS_FROM, minus)), kick=current)


def test_acquire_perfect_switch(tmp_path):
    figures = run(tmp_path, ACQUIRE, acquire_stub(), ["plus_fs_lsb", "minus_fs_lsb", "error_lsb"])
    assert figures["plus_fs_lsb"] == approx(0.0, abs=2e-3)
    assert figures["minus_fs_lsb"] == approx(0.0, abs=2e-3)
    assert figures["error_lsb"] == approx(0.0, abs=2e-3)


# At +FS the offset lifts VTOPP, at -FS it lifts VTOPN.
@pytest.mark.parametrize("plus, minus, plus_lsb, minus_lsb", [
    (3e-3, -4.5e-3, 0.32, 0.48),
    (-4.5e-3, 3e-3, -0.48, -0.32),
])
def test_acquire_offset_either_order(tmp_path, plus, minus, plus_lsb, minus_lsb):
    figures = run(tmp_path, ACQUIRE, acquire_stub(plus, minus), ["plus_fs_lsb", "minus_fs_lsb", "error_lsb"])
    assert figures["plus_fs_lsb"] == approx(plus_lsb, abs=2e-3)
    assert figures["minus_fs_lsb"] == approx(minus_lsb, abs=2e-3)
    assert figures["error_lsb"] == approx(0.48, abs=2e-3)


# The +FS plates are read 20 ns after SAMPLE falls through VDD/2 at 131.5 ns.
@pytest.mark.parametrize("kick, error", [(150.5 * NS, 1.0), (152.0 * NS, 0.0)])
def test_acquire_read_time(tmp_path, kick, error):
    figures = run(tmp_path, ACQUIRE, acquire_stub(kick=kick), ["plus_fs_lsb", "error_lsb"])
    assert figures["plus_fs_lsb"] == approx(error, abs=2e-3)
    assert figures["error_lsb"] == approx(error, abs=2e-3)



# The -FS plates are read 20 ns after SAMPLE falls at 281.5 ns; the kick lifts
# VTOPN, whose cell samples VINN at VDD, so it lowers VTOPP - VTOPN.
@pytest.mark.parametrize("kick, error", [(300.5 * NS, -1.0), (302.0 * NS, 0.0)])
def test_acquire_read_time_of_the_second_sample(tmp_path, kick, error):
    figures = run(tmp_path, ACQUIRE, acquire_stub(kick=kick), ["minus_fs_lsb", "error_lsb"])
    assert figures["minus_fs_lsb"] == approx(error, abs=2e-3)
    assert figures["error_lsb"] == approx(abs(error), abs=2e-3)

# MISSING CELL

@pytest.mark.parametrize("bench", [BOOST, PDLEAK, TURNOFF, WAKE, STRESS, ACQUIRE], ids=lambda path: path.stem)
def test_deck_without_cell_fails(tmp_path, bench):
    with fails("unknown subckt"):
        run(tmp_path, bench, stub("stub_other.sp"), [])
