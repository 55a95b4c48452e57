from .sheet import Sheet

GILBERT_PORTS = "inp inn outp outn w5 w4 w3 w2 w1 w0 vbf vdd vss".split()
SUMNODE_PORTS = "inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 vbf vdd vss".split()


class Cell:
    def __init__(self, name, ports, bus=(), outputs=(), wire_scaled=False):
        self.name, self.ports = name, ports
        self.bus, self.outputs, self.wire_scaled = set(bus), set(outputs), wire_scaled
        self.groups = []  # (title, columns, devices, note)
        self.count = {"N": 0, "R": 0, "C": 0}

    def group(self, title, columns, note=""):
        self.groups.append((title, columns, [], note))

    def _add(self, kind, prefix, pins, value, note):
        self.count[prefix] += 1
        self.groups[-1][2].append((kind, f"{prefix}{self.count[prefix]}", pins, value, note))

    def fet(self, model, nfin, d, g, s, note=""):
        body = "vss" if model.startswith("nmos") else "vdd"
        self._add("fet", "N", (d, g, s, body), (model, nfin), note)

    def res(self, value, p, m, note=""):
        self._add("res", "R", (p, m), f"{value}*rscale", note)

    def cap(self, value, p, m, note=""):
        self._add("cap", "C", (p, m), f"{value}*cscale", note)

    def gap(self, count):
        self.groups[-1][2].extend([None] * count)

    def devices(self):
        for group in self.groups:
            yield from (device for device in group[2] if device is not None)

    def nets(self):
        seen = list(self.ports)
        for device in self.devices():
            seen += [net for net in device[2] if net not in seen]
        return [net for net in seen if net != "vss"]

    def wire_load(self, net):
        base = "3f" if net in self.bus else "1f" if net in self.outputs else "0.15f"
        return f"{base}*cscale*wire_scale" if self.wire_scaled else f"{base}*cscale"

    def draw(self):
        sheet = Sheet(mirror_right_labels=True, fet_note=(-20, 48), part_note=(-20, 48))
        sheet.port_list(self.ports, -300, 0, dy=40)

        # DEVICE GROUPS
        x0 = 0
        for title, columns, devices, note in self.groups:
            sheet.text(x0, -140, title, 0.3)
            if note:
                sheet.text(x0, -105, note)
            for index, device in enumerate(devices):
                if device is None:
                    continue
                kind, name, pins, value, device_note = device
                x = x0 + 80 + (index % columns) * 260
                y = (index // columns) * 190
                if kind == "fet":
                    sheet.fet(x, y, name, *value, *pins[:3], device_note or None)
                else:
                    place = sheet.res if kind == "res" else sheet.cap
                    place(x, y, name, value, *pins, device_note or None)
            x0 += 120 + columns * 260

        # WIRE LOADS
        sheet.text(x0, -140, "WIRE LOADS", 0.3)
        for index, net in enumerate(self.nets()):
            x = x0 + 80 + (index % 6) * 160
            y = (index // 6) * 120
            sheet.cap(x, y, f"Cw_{net}", self.wire_load(net), net, "vss")
        return sheet


def gilbert(r_unit=14000):
    cell = Cell("gilbert", GILBERT_PORTS, outputs=("outp", "outn"))

    # SIGN AND MAGNITUDE DECODE
    cell.group("SIGN AND MAGNITUDE DECODE", 10,
               "sel_aK = wK xor w5 steers the variable half of slice K to the A pairs")
    cell.fet("pmos_lvt", 1, "w5b", "w5", "vdd")
    cell.fet("nmos_lvt", 1, "w5b", "w5", "vss")
    cell.gap(8)
    for bit in range(5):
        w, wb = f"w{bit}", f"w{bit}b"
        sel_a, sel_b = f"sel_a{1 << bit}", f"sel_b{1 << bit}"
        cell.fet("pmos_lvt", 1, wb, w, "vdd")
        cell.fet("nmos_lvt", 1, wb, w, "vss")
        cell.fet("nmos_lvt", 1, sel_a, "w5b", w)
        cell.fet("pmos_lvt", 1, sel_a, "w5", w)
        cell.fet("nmos_lvt", 1, sel_a, "w5", wb)
        cell.fet("pmos_lvt", 1, sel_a, "w5b", wb)
        cell.fet("nmos_lvt", 1, sel_b, "w5b", wb)
        cell.fet("pmos_lvt", 1, sel_b, "w5", wb)
        cell.fet("nmos_lvt", 1, sel_b, "w5", w)
        cell.fet("pmos_lvt", 1, sel_b, "w5b", w)

    # SIGN AND MAGNITUDE SLICES
    for units in (31, 16, 8, 4, 2, 1):
        sign = units == 31
        title = "SIGN SLICE" if sign else f"MAGNITUDE SLICE {units}"
        plural = "s" if units > 1 else ""
        note = ("31 units always on the side w5 picks" if sign
                else f"w{units.bit_length() - 1} moves {units} unit{plural} from the B pairs to the A pairs")
        cell.group(title, 4, note)
        sel_a, sel_b = ("w5b", "w5") if sign else (f"sel_a{units}", f"sel_b{units}")
        tail_a, tail_b, dac = f"tail_a{units}", f"tail_b{units}", f"dac{units}"
        deg = {key: f"deg_{key}{units}" for key in ("ap", "an", "bp", "bn")}
        quad_note = ("1 fin a unit in every slice, so all slices share one current density and Gm is linear in the code"
                     if sign else "")
        cell.fet("nmos_slvt", units, "outn", "inp", deg["ap"], quad_note)
        cell.fet("nmos_slvt", units, "outp", "inn", deg["an"])
        cell.fet("nmos_slvt", units, "outp", "inp", deg["bp"])
        cell.fet("nmos_slvt", units, "outn", "inn", deg["bn"])
        value = f"{r_unit / units:.4g}"
        res_note = "14k / units gives 2 mS at code 31 and 4 % compression at 300 mVppd" if sign else ""
        cell.res(value, deg["ap"], tail_a, res_note)
        cell.res(value, deg["an"], tail_a)
        cell.res(value, deg["bp"], tail_b)
        cell.res(value, deg["bn"], tail_b)
        cell.fet("nmos_slvt", units, tail_a, sel_a, dac)
        cell.fet("nmos_slvt", units, tail_b, sel_b, dac)
        cell.fet("nmos_lvt", units, dac, "vbf", "vss", "about 8 uA a fin from vbf at Vds 0.12 V" if sign else "")
    return cell


def sumnode(r_feedback=1800, r_sense=10000, n_amp=80, n_load=50, n_supply=480,
            c_comp="200f", trim_diode=17):
    cell = Cell("sumnode", SUMNODE_PORTS, bus=("inp", "inn"), outputs=("outp", "outn"), wire_scaled=True)

    # TAP SUPPLY
    cell.group("TAP SUPPLY", 4, "supplies the taps' DC current, about 1.3 mA a side")
    stack = "stack of two, because the drain conductance of a single device took a third of the signal"
    cell.fet("pmos_slvt", n_supply, "stack_p", "supply_gate", "vdd", stack)
    cell.fet("pmos_slvt", n_supply, "inp", "supply_gate", "stack_p")
    cell.fet("pmos_slvt", n_supply, "stack_n", "supply_gate", "vdd")
    cell.fet("pmos_slvt", n_supply, "inn", "supply_gate", "stack_n")

    # TRANSIMPEDANCE STAGES
    cell.group("TRANSIMPEDANCE STAGES", 4, "inp drives outn, so current drawn out of inn raises outp - outn")
    cell.fet("nmos_rvt", n_amp, "outn", "inp", "vss", "rvt sets the input near 0.42 V for the taps")
    cell.fet("nmos_rvt", n_amp, "outp", "inn", "vss")
    cell.fet("pmos_lvt", n_load, "outn", "load_bias", "vdd", "0.45 mA a side")
    cell.fet("pmos_lvt", n_load, "outp", "load_bias", "vdd")
    cell.res(r_feedback, "outn", "inp", "1.8k gives 1 kohm differential with five taps on the bus")
    cell.res(r_feedback, "outp", "inn")

    # COMMON-MODE FEEDBACK
    cell.group("COMMON-MODE FEEDBACK", 4, "holds the output common mode at 0.57 vdd through the tap supply")
    cell.res(r_sense, "outp", "cm_sense")
    cell.res(r_sense, "outn", "cm_sense")
    cell.res(30000, "vdd", "cm_ref")
    cell.res(40000, "cm_ref", "vss")
    cell.fet("nmos_slvt", 8, "supply_gate", "cm_sense", "cm_tail")
    cell.fet("nmos_slvt", 8, "cm_mirror", "cm_ref", "cm_tail")
    cell.fet("nmos_lvt", 2, "cm_tail", "vbf", "vss")
    cell.fet("pmos_lvt", 2, "cm_mirror", "cm_mirror", "vdd")
    cell.fet("pmos_lvt", 2, "supply_gate", "cm_mirror", "vdd")
    cell.cap(c_comp, "vdd", "supply_gate", "dominant pole of the loop, and holds the supply Vgs against vdd noise")

    # BIAS
    cell.group("BIAS", 4)
    cell.fet("nmos_lvt", 2, "load_bias", "vbf", "vss")
    cell.fet("pmos_lvt", 2, "load_bias", "load_bias", "vdd")
    cell.fet("pmos_lvt", 2, "trim_bias", "load_bias", "vdd")
    cell.fet("nmos_lvt", trim_diode, "trim_bias", "trim_bias", "vss", "about 1.1 uA a fin in the trim cells")

    # OFFSET TRIM
    cell.group("OFFSET TRIM", 5, "code 63 draws 63 units from inn, and code 32 sits one unit above zero")
    for bit in range(6):
        trim, trim_b, tail = f"trim{bit}", f"trim{bit}b", f"trim_tail{bit}"
        switch = max(1, (1 << bit) // 4)
        cell.fet("pmos_lvt", 1, trim_b, trim, "vdd")
        cell.fet("nmos_lvt", 1, trim_b, trim, "vss")
        cell.fet("nmos_lvt", switch, "inn", trim, tail)
        cell.fet("nmos_lvt", switch, "inp", trim_b, tail)
        cell.fet("nmos_lvt", 1 << bit, tail, "trim_bias", "vss")
    return cell


def main():
    for cell in (gilbert(), sumnode()):
        cell.draw().write(cell.name, __spec__.name)


if __name__ == "__main__":
    main()
