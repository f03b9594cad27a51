import tomllib

from pecdac.core import bootsw, bootsw_bench, spec

COX = 8.33e-3          # F/m2, 4.15 nm of oxide
OVERLAP = 0.3e-15      # F per um of width, per side
CAREA = 2.0e-15        # cap_mim_m3_1, F/um2
CPERI = 0.19e-15       # cap_mim_m3_1, F/um


def hand_boost_ratio(cell):
    """Cb/(Cb + Cp), Cp the gates hung on G in inversion plus their overlaps."""
    boost = next(d for d in cell.devices if d.is_cap)
    cb = CAREA * boost.w * boost.l + CPERI * 2 * (boost.w + boost.l)
    on_gate = [d for d in cell.devices if not d.is_cap and d.g == "g" and not d.is_pfet]
    cp = sum(COX * d.w * d.l * 1e-12 + 2 * OVERLAP * d.w for d in on_gate)
    return cb / (cb + cp)


def test_schematic_boost_matches_charge_sharing(tmp_path):
    sizes = tomllib.loads(open("design/pecdac8.toml").read())["bootsw"]
    cell = bootsw.cell(bootsw.Sizes(**sizes))
    corner = {c.name: c for c in spec.read_corners("signoff/pecdac8.limits.toml")}["tt"]
    figures = bootsw_bench.transient("netlist/pecdac8_bootsw.spice", corner, "boost_hand", corner.vdd / 2, tmp_path)
    hand = hand_boost_ratio(cell)

    # The loss 1 - k is what the calculation predicts; it must agree within 40 %,
    # which a doubled gate load or a halved boost capacitor would break.
    assert 0.6 < (1 - figures["k_end"]) / (1 - hand) < 1.4, (figures["k_end"], hand)
