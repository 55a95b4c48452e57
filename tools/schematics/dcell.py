from .sheet import Sheet

SIZES = dict(
    pair0=38, r0=360, tail0=150,
    pair=19, r=800, tail=76,
    pair3s=10, tail3s=38, r3s=1000,
    pair3l=13, tail3l=52, r3l=716,
    xc=4, xtail=12, rx=5000,
    keep=150,
    p1=600, p2=660, p3=600, lp="80n", pmodel="pmos_rvt",
    cm_pair=2, cm_tail=6, d1=14, d2=27, d3=28,
    c1="0.5f", c2="18f", c3="46f",
)
PORTS = ["inp", "inn", "outp", "outn", "vcm", "mute", "vbd", "vbg", "vdd", "vss"]
WIRE = "0.15f*cscale*wire_scale"
WIRE_OUT = "1f*cscale*wire_scale"

BIAS_NOTE = """Bias ports
vbd is the gate of the diode-connected nmos_lvt l=20n nfin=10 in bias (24.6 uA at dcode 12, tt).
It gates every nmos_lvt l=20n tail here except those of gm3, so a tail of n fins carries about
n/10 of that current: gm0 (through the mute pass gates), gm1a, gm1b, gm2a, gm2b, xc, the CMFB tails
and, while muted, the node 1 keepers.
vbg is the gate of the diode-connected nmos_lvt l=20n nfin=10 in bias that carries the vbd current
times (16 + gcode)/20. It gates only the four gm3 tails (Ngm3stp, Ngm3stn, Ngm3ltp, Ngm3ltn)."""

NODE_NOTE = """Nodes at tt, dcode 12, gcode 4 (capacitance per side)
node 1: C1 0.5 fF + devices 11.3 fF + wire 0.15 fF = 12 fF, drain conductance 0.54 mS + gm3s 0.62 mS
node 2: C2 18 fF + devices 10.3 fF + wire 0.15 fF = 28.5 fF, drain conductance 0.28 mS - xc 0.18 mS
node 3: C3 46 fF + devices 9.0 fF + wire 1 fF + next-stage inputs, drain conductance 0.23 mS + gm3l 0.83 mS
The drain conductance is mostly the load PMOS, which sit at only 0.2 V Vsd. They are long rvt devices
at low current density to keep it down, and their capacitance is the bulk of node 1.
Each pair is degenerated so that its tail carries at least twice its peak current at 300 mVppd."""


def pair(sheet, column, name, gate_p, gate_n, drain_p, drain_n, fins, tail_fins, res, bias, note):
    at = sheet.at
    source_p, source_n = f"s{name}p", f"s{name}n"
    diode = "vbd" if bias == "vb0" else bias
    sheet.fet(*at(column, 0), f"N{name}p", "nmos_slvt", fins, drain_p, gate_p, source_p, note)
    sheet.fet(*at(column, 1), f"N{name}n", "nmos_slvt", fins, drain_n, gate_n, source_n)
    sheet.res(*at(column, 2), f"R{name}", f"{res}*rscale", source_p, source_n, "degeneration")
    sheet.fet(*at(column, 3), f"N{name}tp", "nmos_lvt", tail_fins, source_p, bias, "vss",
              f"tail, {tail_fins}/10 of the {diode} diode current")
    sheet.fet(*at(column, 4), f"N{name}tn", "nmos_lvt", tail_fins, source_n, bias, "vss")
    return [source_p, source_n]


def main():
    size = SIZES
    sheet = Sheet(gate_label_second=True, fet_note=(60, -20), part_note=(40, -20))
    at = sheet.at
    sheet.port_list(PORTS, 0, -400, dx=100)
    nets = []

    # INPUT STAGE GM0
    nets += pair(sheet, 0, "gm0", "inp", "inn", "n1n", "n1p", size["pair0"], size["tail0"], size["r0"], "vb0",
                 "gm0: Gm 2.07 mS, tail 0.68 mA")

    # GYRATOR
    gyrator_note = "Gm 1.0 mS, tail 0.34 mA"
    nets += pair(sheet, 1, "gm1a", "n1p", "n1n", "n2n", "n2p", size["pair"], size["tail"], size["r"], "vbd",
                 f"gm1a: {gyrator_note}")
    nets += pair(sheet, 2, "gm1b", "outp", "outn", "n2p", "n2n", size["pair"], size["tail"], size["r"], "vbd",
                 f"gm1b: {gyrator_note}")
    nets += pair(sheet, 3, "gm2a", "n2p", "n2n", "outn", "outp", size["pair"], size["tail"], size["r"], "vbd",
                 f"gm2a: {gyrator_note}")
    nets += pair(sheet, 4, "gm2b", "n2p", "n2n", "n1p", "n1n", size["pair"], size["tail"], size["r"], "vbd",
                 f"gm2b: {gyrator_note}")

    # LOADS GM3
    nets += pair(sheet, 5, "gm3s", "n1p", "n1n", "n1p", "n1n", size["pair3s"], size["tail3s"], size["r3s"], "vbg",
                 "gm3s: 0.62 mS, Rs with the node 1 drains")
    nets += pair(sheet, 6, "gm3l", "outp", "outn", "outp", "outn", size["pair3l"], size["tail3l"], size["r3l"], "vbg",
                 "gm3l: 0.83 mS, RL with the node 3 drains")

    # GYRATOR LOSS CANCELLATION
    nets += pair(sheet, 7, "xc", "n2p", "n2n", "n2n", "n2p", size["xc"], size["xtail"], size["rx"], "vbd",
                 "xc: -0.18 mS at C2, 2x its peak current")

    # LOAD CURRENTS
    model, length = size["pmodel"], size["lp"]
    for column, node, fins in ((8, "n1", size["p1"]), (9, "n2", size["p2"]), (10, "out", size["p3"])):
        sheet.fet(*at(column, 0), f"Nl{node}p", model, fins, f"{node}p", f"vcmfb{node}", "vdd",
                  "long rvt at 0.5 uA a fin for low gds", length=length)
        sheet.fet(*at(column, 1), f"Nl{node}n", model, fins, f"{node}n", f"vcmfb{node}", "vdd",
                  length=length)

    # COMMON-MODE FEEDBACK
    for column, node, diode in ((11, "n1", size["d1"]), (13, "n2", size["d2"]), (15, "out", size["d3"])):
        feedback = f"vcmfb{node}"
        for offset, side in ((0, "p"), (1, "n")):
            sense = f"sc{node}{side}"
            sheet.fet(*at(column + offset, 0), f"Ncs{node}{side}", "nmos_slvt", size["cm_pair"],
                      "vdd", f"{node}{side}", sense, f"senses {node}{side}")
            sheet.fet(*at(column + offset, 1), f"Ncr{node}{side}", "nmos_slvt", size["cm_pair"],
                      feedback, "vcm", sense)
            sheet.fet(*at(column + offset, 2), f"Nct{node}{side}", "nmos_lvt", size["cm_tail"],
                      sense, "vbd", "vss", "tail" if side == "p" else None)
        sheet.fet(*at(column + 1, 3), f"Ncd{node}", model, diode, feedback, feedback, "vdd",
                  "diode for the load currents", length=length)
        nets += [f"sc{node}p", f"sc{node}n", feedback]

    # MUTE
    sheet.fet(*at(17, 0), "Nmip", "pmos_lvt", 2, "muteb", "mute", "vdd", "mute inverter")
    sheet.fet(*at(17, 1), "Nmi", "nmos_lvt", 2, "muteb", "mute", "vss")
    sheet.fet(*at(17, 2), "Nm0p", "pmos_lvt", 2, "vb0", "mute", "vbd", "gm0 tail bias passes while unmuted")
    sheet.fet(*at(17, 3), "Nm0", "nmos_lvt", 2, "vbd", "muteb", "vb0")
    sheet.fet(*at(17, 4), "Nm1", "nmos_lvt", 2, "vb0", "mute", "vss")
    sheet.fet(*at(18, 2), "Nm2p", "pmos_lvt", 2, "vbk", "muteb", "vbd", "keeper bias passes while muted")
    sheet.fet(*at(18, 3), "Nm2", "nmos_lvt", 2, "vbd", "mute", "vbk")
    sheet.fet(*at(18, 4), "Nm3", "nmos_lvt", 2, "vbk", "muteb", "vss")
    sheet.fet(*at(19, 0), "Nkp", "nmos_lvt", size["keep"], "n1p", "vbk", "vss",
              "keeps node 1 biased while muted")
    sheet.fet(*at(19, 1), "Nkn", "nmos_lvt", size["keep"], "n1n", "vbk", "vss")
    nets += ["muteb", "vb0", "vbk"]

    # LADDER CAPACITORS
    for row, (node_p, node_n, key) in enumerate((("n1p", "n1n", "c1"), ("n2p", "n2n", "c2"), ("outp", "outn", "c3"))):
        name = key.upper()
        value = f"{size[key]}*cscale"
        sheet.cap(*at(20, 2 * row), f"{name}p", value, node_p, "vss", name)
        sheet.cap(*at(20, 2 * row + 1), f"{name}n", value, node_n, "vss")
    nets += ["n1p", "n1n", "n2p", "n2n"]

    # SECTION TITLES
    for x, title in ((0, "INPUT STAGE"), (300, "GYRATOR"), (1500, "LOADS"), (2100, "C2 LOSS"),
                     (2400, "LOAD CURRENTS"), (3300, "COMMON-MODE FEEDBACK"), (5100, "MUTE"),
                     (6000, "LADDER CAPACITORS"), (6300, "WIRE LOADS")):
        sheet.text(x, -200, title, 0.3)

    # NOTES
    sheet.text(6000, -300, BIAS_NOTE)
    sheet.text(6000, 1300, NODE_NOTE)

    # WIRE LOADS
    loaded = [net for net in PORTS if net != "vss"] + nets
    for index, net in enumerate(loaded):
        value = WIRE_OUT if net in ("outp", "outn") else WIRE
        sheet.cap(*at(21 + index // 8, index % 8), f"Cw_{net}", value, net, "vss")

    sheet.write("dcell", __spec__.name)


if __name__ == "__main__":
    main()
