from .sheet import Sheet

SIZES = dict(pair0=38, r0=360, tail0=150, load=16)
PORTS = ["inp", "inn", "vcm", "vbd", "vdd", "vss"]


def main():
    size = SIZES
    sheet = Sheet(gate_label_second=True, fet_note=(60, -20), part_note=(40, -20))
    at = sheet.at
    sheet.port_list(PORTS, 0, -400, dx=100)

    # REPLICA OF THE GM0 STAGE
    sheet.fet(*at(0, 0), "Ngm0p", "nmos_slvt", size["pair0"], "dn", "inp", "sgm0p",
              "as dcell gm0, biased from vbd like it")
    sheet.fet(*at(0, 1), "Ngm0n", "nmos_slvt", size["pair0"], "dp", "inn", "sgm0n")
    sheet.res(*at(0, 2), "Rgm0", f"{size['r0']}*rscale", "sgm0p", "sgm0n", "degeneration")
    sheet.fet(*at(0, 3), "Ngm0tp", "nmos_lvt", size["tail0"], "sgm0p", "vbd", "vss", "tail")
    sheet.fet(*at(0, 4), "Ngm0tn", "nmos_lvt", size["tail0"], "sgm0n", "vbd", "vss")

    # DRAIN LOADS
    sheet.fet(*at(1, 0), "Nldp", "pmos_lvt", size["load"], "dp", "vss", "vdd", "triode, drains near vcm")
    sheet.fet(*at(1, 1), "Nldn", "pmos_lvt", size["load"], "dn", "vss", "vdd")
    sheet.text(300, 600, "vcm is kept for the port list; the replica does not use it")

    # SECTION TITLES
    sheet.text(0, -200, "REPLICA OF THE DCELL GM0 STAGE", 0.3)
    sheet.text(300, -200, "DRAIN LOADS", 0.3)
    sheet.text(600, -200, "WIRE LOADS", 0.3)

    # WIRE LOADS
    loaded = [net for net in PORTS if net != "vss"] + ["dp", "dn", "sgm0p", "sgm0n"]
    for index, net in enumerate(loaded):
        sheet.cap(*at(2 + index // 8, index % 8), f"Cw_{net}", "0.15f*cscale*wire_scale", net, "vss")

    sheet.write("dload", __spec__.name)


if __name__ == "__main__":
    main()
