from dataclasses import dataclass

from .cells import Cell, Device

NAME = "pecdac8_bootsw"
PORTS = ("in", "out", "en", "pd", "vdd", "vss")


@dataclass(frozen=True)
class Sizes:
    """The sizes of the boost cell that a design file sets, in um."""
    switch_w: float
    switch_l: float
    boost_side: float
    bottom_w: float
    transfer_w: float


def cell(sizes):
    """The gate-boosted sampling and reset switch, pecdac8_bootsw.

    ENN is the complement of EN, ENI = NOR(ENN, PD) and ENB = NAND(EN, ENI).
    With ENB high the boost capacitor (top Q, bottom P) charges to VDD through
    MCH, P is held at VSS and the gate G is pulled to VSS through the cascode
    MGR. With ENI high MXE ties X to P, so MT passes Q to G, and G drives MBIN,
    which lets P follow IN so that Q and G ride at IN + VDD.
    """
    switch_w, switch_l, side = sizes.switch_w, sizes.switch_l, sizes.boost_side
    bottom_w, transfer_w = sizes.bottom_w, sizes.transfer_w

    # A pfet with VDD across it in power-down, or while the switch is off
    # with PD low, is a standard pfet_01v8 at L = 0.18 um. At 0.15 um
    # it leaks 76 pA/um at tt, and an lvt pfet at 0.35 um leaks 2.4 nA/um.
    # An lvt MOP drew 1.56 uA a cell from VDD at ff_hot with EN and PD low.
    # pfets that only conduct or sit at Vds = 0 in both states use the
    # stronger short or lvt devices.
    devices = (
        # EN INVERTER AND NOR
        Device("men", "nfet_01v8", 0.5, 0.15, "enn", "en", "vss", "vss"),
        Device("mon", "nfet_01v8", 1.0, 0.15, "eni", "enn", "vss", "vss"),
        Device("mdn", "nfet_01v8", 1.0, 0.15, "eni", "pd", "vss", "vss"),
        Device("mep", "pfet_01v8", 4.0, 0.18, "enn", "en", "vdd", "vdd"),
        Device("mop", "pfet_01v8", 6.0, 0.18, "mid", "enn", "vdd", "vdd"),
        Device("mdp", "pfet_01v8", 6.0, 0.18, "eni", "pd", "mid", "vdd"),
        # NAND AND HELPER PFETS
        Device("mbp", "pfet_01v8", 2.0, 0.15, "enb", "eni", "vdd", "vdd"),
        Device("map", "pfet_01v8_lvt", 3.0, 0.35, "enb", "en", "vdd", "vdd"),
        Device("mxp", "pfet_01v8", 1.0, 0.15, "x", "eni", "vdd", "vdd"),
        Device("mgu", "pfet_01v8", 5.0, 0.18, "y", "enb", "vdd", "vdd"),
        # NAND AND HELPER NFETS
        Device("man", "nfet_01v8", 2.0, 0.15, "enb", "eni", "nm", "vss"),
        Device("mbn", "nfet_01v8", 2.0, 0.15, "nm", "en", "vss", "vss"),
        Device("mgd", "nfet_01v8", 2.0, 0.15, "y", "enb", "vss", "vss"),
        Device("mb0", "nfet_01v8", 4.0, 0.15, "p", "enb", "vss", "vss"),
        Device("mxe", "nfet_01v8_lvt", 1.0, 0.15, "x", "eni", "p", "vss"),
        # GATE NODE
        Device("mxg", "nfet_01v8_lvt", 0.42, 1.0, "x", "g", "p", "vss"),
        Device("mbin", "nfet_01v8_lvt", bottom_w, switch_l, "p", "g", "in", "vss"),
        Device("ms", "nfet_01v8_lvt", switch_w, switch_l, "out", "g", "in", "vss"),
        Device("mgr", "nfet_01v8", 3.0, 0.35, "g", "vdd", "y", "vss"),
        Device("mt", "pfet_01v8", transfer_w, 0.18, "g", "x", "q", "q"),
        Device("mch", "pfet_01v8", 0.84, 0.35, "q", "g", "vdd", "q"),
        # BOOST CAPACITOR
        Device("cb", "cap_mim_m3_1", side, side, d="q", s="p"),
    )

    # The gate and the boost capacitor's top plate keep away from other nets,
    # because every femtofarad they share lowers the boost ratio. Names
    # starting with '-' hold an empty track.
    order = ("enb", "eni", "enn", "y", "x", "mid", "nm", "en", "pd", "out", "vss", "in", "vdd", "p", "-q", "q",
             "-g", "g")
    return Cell(NAME, PORTS, devices, order)


def main_switch(cell):
    return next(device for device in cell.devices if device.name == "ms")


def hold_devices(cell):
    """The pfets with a channel end on VDD: every path of the hold current but the wells' own junctions."""
    return [d for d in cell.devices if d.is_pfet and "vdd" in (d.d, d.s)]
