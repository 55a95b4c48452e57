from .sheet import Sheet

PORTS = ["rxp", "rxn", "outp", "outn", "vcm", "vdd", "vss"]
WIRE_LOADS = [("rxp", "0.15f"), ("rxn", "0.15f"), ("outp", "1f"), ("outn", "1f"), ("vcm", "1f"), ("vdd", "0.15f")]


def main():
    sheet = Sheet(part_note=(20, -10))
    sheet.port_list(PORTS, -200, -300, dy=40)

    # L-PAD
    sheet.text(0, -360, "L-PAD", 0.3)
    sheet.res(0, -250, "Rseries_p", "25*rscale", "rxp", "outp",
              "25 ohm series and 25 ohm shunt: 100 ohm differential\nat the pads, half the swing at the outputs")
    sheet.res(0, -130, "Rshunt_p", "25*rscale", "outp", "vcm")
    sheet.res(0, 0, "Rseries_n", "25*rscale", "rxn", "outn")
    sheet.res(0, 120, "Rshunt_n", "25*rscale", "outn", "vcm")

    # VCM
    sheet.text(700, -360, "VCM", 0.3)
    sheet.res(700, -250, "Rup", "704*rscale", "vdd", "vcm", "704 and 1724 ohm: 0.71 VDD from 500 ohm Thevenin, 0.29 mA")
    sheet.res(700, -130, "Rdown", "1724*rscale", "vcm", "vss")
    sheet.cap(700, 0, "Cdecap", "20p*cscale", "vcm", "vss",
              "20 pF, 10 ns with the divider. Kept small because the\n"
              "2 nF of coupling capacitors settle through the same\n"
              "500 ohm (1.1 us)")

    # PADS
    sheet.text(1300, -360, "PADS", 0.3)
    sheet.cap(1300, -250, "Cpad_p", "150f*cscale", "rxp", "vss", "150 fF of pad and ESD")
    sheet.cap(1300, -130, "Cpad_n", "150f*cscale", "rxn", "vss")

    # WIRE LOADS
    sheet.text(1700, -360, "WIRE LOADS", 0.3)
    sheet.text(1700, -190, "1 fF on outp and outn (first delay cell and tap 0) and on vcm (delay line)")
    for index, (net, value) in enumerate(WIRE_LOADS):
        sheet.cap(1700 + 100 * index, -250, f"Cw_{net}", f"{value}*cscale", net, "vss")

    sheet.write("term", __spec__.name)


if __name__ == "__main__":
    main()
