from .sheet import Sheet

STRONGARM = dict(input=8, tail=12, cross_n=4, cross_p=4, reset=2, trim=4, buf_p=3, buf_n=3, sr_p=8, sr_n=4,
                 r_lsb=10.24e6, pull_up=179, pull_down=44, decap="20f")
CKBUF = dict(in_p=8, in_n=6, x_p=2, x_n=2, out_p=12, out_n=8, xo_p=2, xo_n=2, sa_tail=12, sa_reset=2)


def wire_loads(sheet, x0, y0, loads):
    for index, (net, value) in enumerate(loads):
        sheet.cap(x0 + 120 * (index % 8), y0 + 120 * (index // 8), f"Cw_{net}", f"{value}*cscale", net, "vss")


def strongarm(size):
    sheet = Sheet()
    ports = ["inp", "inn", "clk"] + [f"trim{k}" for k in range(6, -1, -1)] + ["q", "qb", "vdd", "vss"]
    sheet.port_list(ports, -400, 0, dy=100)

    # LATCH
    sheet.text(0, -260, "LATCH")
    sheet.fet(100, 0, "N1", "pmos_lvt", size["reset"], "xn", "clk", "vdd", "reset")
    sheet.fet(300, 0, "N2", "pmos_lvt", size["cross_p"], "xn", "xp", "vdd")
    sheet.fet(500, 0, "N3", "pmos_lvt", size["cross_p"], "xp", "xn", "vdd",
              f"{size['cross_p']} fins: regeneration to vdd")
    sheet.fet(800, 0, "N4", "pmos_lvt", size["reset"], "xp", "clk", "vdd", "reset")
    sheet.fet(300, 200, "N5", "nmos_lvt", size["cross_n"], "xn", "xp", "ap")
    sheet.fet(500, 200, "N6", "nmos_lvt", size["cross_n"], "xp", "xn", "an", f"{size['cross_n']} fins: regeneration gm")
    sheet.fet(100, 200, "N7", "pmos_lvt", size["reset"], "ap", "clk", "vdd", "reset")
    sheet.fet(800, 200, "N8", "pmos_lvt", size["reset"], "an", "clk", "vdd", "reset")

    # INPUT PAIR AND TAIL
    sheet.text(0, 320, "INPUT PAIR AND TAIL")
    sheet.fet(300, 400, "N9", "nmos_slvt", size["input"], "ap", "inp", "tail",
          f"slvt {size['input']} fins: about 11 mV sigma, runs at 0.40 V common mode")
    sheet.fet(500, 400, "N10", "nmos_slvt", size["input"], "an", "inn", "tail")
    sheet.fet(400, 600, "N11", "nmos_lvt", size["tail"], "tail", "clk", "vss",
          f"{size['tail']} fins: low drop under a 0.40 V input common mode")

    # TRIM PAIR
    sheet.text(0, 720, "TRIM PAIR")
    sheet.fet(300, 800, "N12", "nmos_slvt", size["trim"], "ap", "vref", "tail",
          f"{size['trim']} fins: 1.9 mV a code at tt and a 0.40 V input common mode")
    sheet.fet(500, 800, "N13", "nmos_slvt", size["trim"], "an", "vdac", "tail")

    # TRIM DAC
    sheet.text(900, 720, "TRIM DAC")
    unit = size["r_lsb"]
    pull_up = size["pull_up"]
    pull_down = size["pull_down"]
    total = 127 + pull_up + pull_down
    for k in range(7):
        sheet.res(1000 + 120 * k, 800, f"R{k + 1}", f"{unit / 2 ** k:.6g}*rscale", f"trim{k}", "vdac")
        sheet.res(1000 + 120 * k, 1000, f"R{k + 8}", f"{unit / 2 ** k:.6g}*rscale", f"trimb{k}", "vref")
    sheet.res(1000, 1200, "R15", f"{unit / pull_up:.6g}*rscale", "vdd", "vdac",
          f"vdac = vdd (code + {pull_up}) / {total}")
    sheet.res(1000, 1360, "R16", f"{unit / pull_down:.6g}*rscale", "vdac", "vss")
    sheet.res(1300, 1200, "R17", f"{unit / (pull_up - 85):.6g}*rscale", "vdd", "vref",
          f"vref = vdd ({127 + pull_up - 85} - code) / {total}, equal to vdac at code 21")
    sheet.res(1300, 1360, "R18", f"{unit / (pull_down + 85):.6g}*rscale", "vref", "vss",
          "the sum vdac + vref stays fixed, so the trim pair current is linear in the code")
    for k in range(7):
        sheet.fet(1900 + 160 * k, 800, f"N{26 + 2 * k}", "pmos_lvt", 1, f"trimb{k}", f"trim{k}", "vdd")
        sheet.fet(1900 + 160 * k, 1000, f"N{27 + 2 * k}", "nmos_lvt", 1, f"trimb{k}", f"trim{k}", "vss")
    sheet.cap(1600, 1200, "C1", f"{size['decap']}*cscale", "vdac", "vss", "holds vdac against kickback")
    sheet.cap(1750, 1200, "C2", f"{size['decap']}*cscale", "vref", "vss")

    # BUFFERS
    sheet.text(900, -260, "BUFFERS")
    sheet.fet(1000, 0, "N14", "pmos_lvt", size["buf_p"], "sn", "xn", "vdd",
          "keeps the latch state off xn and xp: a NAND latch on them held its last decision against 10 mV inputs")
    sheet.fet(1000, 200, "N15", "nmos_lvt", size["buf_n"], "sn", "xn", "vss")
    sheet.fet(1200, 0, "N16", "pmos_lvt", size["buf_p"], "sp", "xp", "vdd")
    sheet.fet(1200, 200, "N17", "nmos_lvt", size["buf_n"], "sp", "xp", "vss")

    # SR LATCH
    sheet.text(1400, -260, "SR LATCH")
    sheet.fet(1500, 0, "N18", "pmos_lvt", size["sr_p"], "mq", "sp", "vdd")
    sheet.fet(1500, 200, "N19", "pmos_lvt", size["sr_p"], "q", "qb", "mq")
    sheet.fet(1500, 400, "N20", "nmos_lvt", size["sr_n"], "q", "sp", "vss")
    sheet.fet(1700, 400, "N21", "nmos_lvt", size["sr_n"], "q", "qb", "vss")
    sheet.fet(2000, 0, "N22", "pmos_lvt", size["sr_p"], "mqb", "sn", "vdd")
    sheet.fet(2000, 200, "N23", "pmos_lvt", size["sr_p"], "qb", "q", "mqb")
    sheet.fet(2000, 400, "N24", "nmos_lvt", size["sr_n"], "qb", "sn", "vss")
    sheet.fet(2200, 400, "N25", "nmos_lvt", size["sr_n"], "qb", "q", "vss")

    # WIRE LOADS
    sheet.text(0, 1500, "WIRE LOADS")
    local = ["clk", "inp", "inn"] + [f"trim{k}" for k in range(6, -1, -1)] + ["vdd"]
    local += ["xn", "xp", "ap", "an", "tail", "vdac", "vref", "sn", "sp", "mq", "mqb"]
    local += [f"trimb{k}" for k in range(6, -1, -1)]
    loads = [(net, "0.15f") for net in local] + [("q", "1f"), ("qb", "1f")]
    wire_loads(sheet, 0, 1600, loads)
    return sheet


def ckbuf(size):
    sheet = Sheet()
    sheet.port_list(["ckp", "ckn", "ck0", "ck180", "vdd", "vss"], -400, 0, dy=100)

    # INPUT INVERTERS
    sheet.text(0, -160, "INPUT INVERTERS")
    sheet.fet(100, 0, "N1", "pmos_lvt", size["in_p"], "ca", "ckp", "vdd")
    sheet.fet(100, 200, "N2", "nmos_lvt", size["in_n"], "ca", "ckp", "vss")
    sheet.fet(700, 0, "N3", "pmos_lvt", size["in_p"], "cb", "ckn", "vdd")
    sheet.fet(700, 200, "N4", "nmos_lvt", size["in_n"], "cb", "ckn", "vss")

    # CROSS-COUPLING
    sheet.text(300, -160, "CROSS-COUPLING")
    sheet.fet(350, 0, "N5", "pmos_lvt", size["x_p"], "cb", "ca", "vdd",
          "weak against the input inverters: halves a skew between ckp and ckn")
    sheet.fet(350, 200, "N6", "nmos_lvt", size["x_n"], "cb", "ca", "vss")
    sheet.fet(500, 0, "N7", "pmos_lvt", size["x_p"], "ca", "cb", "vdd")
    sheet.fet(500, 200, "N8", "nmos_lvt", size["x_n"], "ca", "cb", "vss")

    # DRIVERS
    sheet.text(0, 340, "DRIVERS")
    sheet.fet(100, 400, "N9", "pmos_lvt", size["out_p"], "ck0", "ca", "vdd",
          "drives two slicers, the deserialiser and 3 fF")
    sheet.fet(100, 600, "N10", "nmos_lvt", size["out_n"], "ck0", "ca", "vss")
    sheet.fet(700, 400, "N11", "pmos_lvt", size["out_p"], "ck180", "cb", "vdd")
    sheet.fet(700, 600, "N12", "nmos_lvt", size["out_n"], "ck180", "cb", "vss")
    sheet.fet(350, 400, "N17", "pmos_lvt", size["xo_p"], "ck180", "ck0", "vdd",
          "output cross-coupling")
    sheet.fet(350, 600, "N18", "nmos_lvt", size["xo_n"], "ck180", "ck0", "vss")
    sheet.fet(500, 400, "N19", "pmos_lvt", size["xo_p"], "ck0", "ck180", "vdd")
    sheet.fet(500, 600, "N20", "nmos_lvt", size["xo_n"], "ck0", "ck180", "vss")

    # DUMMY SLICER LOAD
    sheet.text(1000, 340, "DUMMY SLICER CLOCK LOAD ON CK180")
    sheet.fet(1100, 400, "N13", "nmos_lvt", size["sa_tail"], "vss", "ck180", "vss",
          "tail gate of the slicer that ck180 lacks (ck0 clocks two)")
    sheet.fet(1100, 600, "N14", "pmos_lvt", 2 * size["sa_reset"], "vdd", "ck180", "vdd", "reset gates")
    sheet.fet(1300, 600, "N15", "pmos_lvt", 2 * size["sa_reset"], "vdd", "ck180", "vdd")

    # WIRE LOADS
    sheet.text(0, 760, "WIRE LOADS")
    loads = [("ckp", "0.15f"), ("ckn", "0.15f"), ("ck0", "3f"), ("ck180", "3f"), ("vdd", "0.15f"),
             ("ca", "0.15f"), ("cb", "0.15f")]
    wire_loads(sheet, 0, 860, loads)
    return sheet


def main():
    strongarm(STRONGARM).write("strongarm", __spec__.name)
    ckbuf(CKBUF).write("ckbuf", __spec__.name)


if __name__ == "__main__":
    main()
