from .sheet import Sheet

SIZES = dict(rref="9.6k", rstart="200k", dfix=37, diode=10)
PORTS = ["dcode4", "dcode3", "dcode2", "dcode1", "dcode0", "gcode2", "gcode1", "gcode0",
         "vbd", "vbg", "vbf", "vdd", "vss"]

CURRENT_NOTE = """The vbd diode carries 0.625 uA x (18.5 + dcode) by design, 0.6 + dcode/31 of nominal.
In simulation at tt it carries 15.3, 24.6 and 38.2 uA at dcode 0, 12 and 31, because the DAC drains sit above
the reference diode. The vbg diode carries the vbd current times (16 + gcode)/20, so gcode 4 is nominal and a
step is 5 %. vbf is 20 uA in Nfd, fixed over the codes."""


def main():
    size = SIZES
    sheet = Sheet(gate_label_second=True, fet_note=(60, -20), part_note=(40, -20))
    at = sheet.at
    sheet.port_list(PORTS, 0, -400, dx=100)
    nets = []

    # CONSTANT-GM REFERENCE
    sheet.fet(*at(0, 0), "Nr1", "nmos_lvt", 2, "vbn", "vbn", "vss", "10 uA reference diode")
    sheet.fet(*at(0, 1), "Nr2", "nmos_lvt", 16, "vbp", "vbn", "vrs", "8 times Nr1")
    sheet.res(*at(0, 2), "Rref", f"{size['rref']}*rscale", "vrs", "vss", "sets 10 uA")
    sheet.fet(*at(1, 0), "Nrp1", "pmos_lvt", 4, "vbn", "vbp", "vdd")
    sheet.fet(*at(1, 1), "Nrp2", "pmos_lvt", 4, "vbp", "vbp", "vdd")
    nets += ["vbn", "vbp", "vrs"]

    # START-UP
    sheet.res(*at(2, 0), "Rst", f"{size['rstart']}*rscale", "vdd", "vst", "weak pull-up")
    sheet.fet(*at(2, 1), "Nst1", "nmos_lvt", 4, "vst", "vbn", "vss", "releases vst once current flows")
    sheet.fet(*at(2, 2), "Nst2", "nmos_lvt", 1, "vbp", "vst", "vss", "pulls vbp low from the zero-current state")
    nets += ["vst"]

    # FIXED OUTPUT VBF
    sheet.fet(*at(3, 0), "Nfp", "pmos_lvt", 8, "vbf", "vbp", "vdd", "20 uA")
    sheet.fet(*at(3, 1), "Nfd", "nmos_lvt", 2, "vbf", "vbf", "vss", "vbf diode")

    # DCODE DAC
    sheet.fet(*at(4, 0), "Nqn", "nmos_lvt", 1, "vbq", "vbn", "vss", "5 uA")
    sheet.fet(*at(4, 1), "Nqp", "pmos_lvt", 16, "vbq", "vbq", "vdd", "0.31 uA a fin for the DAC")
    sheet.fet(*at(5, 0), "Ndf", "pmos_lvt", size["dfix"], "vbd", "vbq", "vdd", "fixed part, 0.6 of nominal")
    for bit in range(5):
        sheet.fet(*at(6 + bit, 0), f"Nd{bit}p", "pmos_lvt", 2 << bit, f"vdac{bit}", "vbq", "vdd", f"dcode{bit}")
        sheet.fet(*at(6 + bit, 1), f"Nd{bit}s", "nmos_lvt", 2, f"vdac{bit}", f"dcode{bit}", "vbd")
        nets.append(f"vdac{bit}")
    sheet.fet(*at(11, 0), "Ndd", "nmos_lvt", size["diode"], "vbd", "vbd", "vss", "vbd diode, 19.4 uA at nominal")
    nets += ["vbq"]

    # GCODE DAC
    sheet.fet(*at(12, 0), "Ngn", "nmos_lvt", size["diode"], "vbgq", "vbd", "vss", "copy of the vbd current")
    sheet.fet(*at(12, 1), "Ngq", "pmos_lvt", 20, "vbgq", "vbgq", "vdd", "20 units")
    sheet.fet(*at(13, 0), "Ngf", "pmos_lvt", 16, "vbg", "vbgq", "vdd", "fixed part, 0.8")
    for bit in range(3):
        sheet.fet(*at(14 + bit, 0), f"Ng{bit}p", "pmos_lvt", 1 << bit, f"vgdac{bit}", "vbgq", "vdd",
                  f"gcode{bit}, 0.05 a step")
        sheet.fet(*at(14 + bit, 1), f"Ng{bit}s", "nmos_lvt", 2, f"vgdac{bit}", f"gcode{bit}", "vbg")
        nets.append(f"vgdac{bit}")
    sheet.fet(*at(17, 0), "Ngd", "nmos_lvt", size["diode"], "vbg", "vbg", "vss", "vbg diode")
    nets += ["vbgq"]

    # SECTION TITLES
    for x, title in ((0, "CONSTANT-GM REFERENCE"), (600, "START-UP"), (900, "VBF"), (1200, "DCODE DAC AND VBD"),
                     (3600, "GCODE DAC AND VBG"), (5400, "WIRE LOADS")):
        sheet.text(x, -200, title, 0.3)

    # NOTES
    sheet.text(0, 900, CURRENT_NOTE)

    # WIRE LOADS
    loaded = [net for net in PORTS if net != "vss"] + nets
    for index, net in enumerate(loaded):
        value = "1f*cscale" if net in ("vbd", "vbg", "vbf") else "0.15f*cscale"
        sheet.cap(*at(18 + index // 8, index % 8), f"Cw_{net}", value, net, "vss")

    sheet.write("bias", __spec__.name)


if __name__ == "__main__":
    main()
