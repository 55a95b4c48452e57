from .sheet import Sheet

PORTS = ["d_even", "d_odd", "e_even", "ck0", "ck180",
         "data7", "data6", "data5", "data4", "data3", "data2", "data1", "data0",
         "error3", "error2", "error1", "error0", "ck1g25", "ck625", "vdd", "vss"]
OUTPUTS = {port for port in PORTS if port.startswith(("data", "error"))} | {"ck1g25", "ck625"}
MODEL = {"n": "nmos_lvt", "p": "pmos_lvt"}
PITCH_X = 300
ROW_HEIGHT = 560
SHEET_WIDTH = 9000


class Group:
    def __init__(self, sheet, x, y, title):
        self.sheet = sheet
        self.x = x
        self.y = y
        self.column = 0
        sheet.text(x - 40, y - 110, title, 0.3)

    def pair(self, name, p_args, n_args):
        x = self.x + self.column * PITCH_X
        if p_args:
            d, g, s, nfin = p_args
            self.sheet.fet(x, self.y, f"N{name}_p", MODEL["p"], nfin, d, g, s)
        if n_args:
            d, g, s, nfin = n_args
            self.sheet.fet(x, self.y + 170, f"N{name}_n", MODEL["n"], nfin, d, g, s)
        self.column += 1

    def inverter(self, name, a, z, nfin):
        self.pair(name, (z, a, "vdd", nfin), (z, a, "vss", nfin))

    def gate(self, name, a, z, on, off, nfin):
        self.pair(name, (z, off, a, nfin), (a, on, z, nfin))


class Layout:
    def __init__(self, sheet):
        self.sheet = sheet
        self.x = 0
        self.y = 0

    def section(self, title):
        self.y += 300
        self.sheet.text(-200, self.y, title, 0.5)
        self.y += 260
        self.x = 0

    def group(self, title, width):
        if self.x + width * PITCH_X > SHEET_WIDTH:
            self.new_row()
        group = Group(self.sheet, self.x, self.y, title)
        self.x += width * PITCH_X + 200
        return group

    def new_row(self):
        self.x = 0
        self.y += ROW_HEIGHT

    def latch(self, name, d, on, off, title, pass_fins=2, inv_fins=2, hold_fins=1):
        # static TG latch, transparent while "on" is high; returns its x and xb nodes
        group = self.group(f"{name}: {title}", 4)
        x, xb, y = f"{name}_x", f"{name}_xb", f"{name}_y"
        group.gate(f"{name}_pass", d, x, on, off, pass_fins)
        group.inverter(f"{name}_inv", x, xb, inv_fins)
        group.inverter(f"{name}_fbinv", xb, y, hold_fins)
        group.gate(f"{name}_hold", y, x, off, on, hold_fins)
        return x, xb

    def buffer(self, name, a, z, nfin, title):
        self.group(f"{name}: {title}", 1).inverter(name, a, z, nfin)

    def divider(self, name, on_master, on_slave, out, out_b, out_fins, load):
        self.latch(f"{name}_m", f"{name}_d", on_master, on_slave, "master, hold loop 2 fins", hold_fins=2)
        s_x, s_xb = self.latch(f"{name}_s", f"{name}_m_xb", on_slave, on_master,
                               "slave, 3-fin inverter drives the clock drivers", inv_fins=3, hold_fins=2)
        self.buffer(f"{name}_tog", s_xb, f"{name}_d", 2, "toggle feedback")
        if out:
            self.buffer(f"{name}_out", s_x, out, out_fins, f"{out} driver, {out_fins} fins for {load}")
        self.buffer(f"{name}_outb", s_xb, out_b, out_fins, f"{out_b} driver")

    def demux(self, name, d, inverted, clock, clock_b, title):
        # path a samples on the clock rise and path b on its fall, and both launch on the fall
        _, am = self.latch(f"{name}a_m", d, clock_b, clock, f"{title} a master, clock low")
        _, asl = self.latch(f"{name}a_s", am, clock, clock_b, "a slave, clock high")
        a_x, a_xb = self.latch(f"{name}a_l", asl, clock_b, clock, "a launch, clock low")
        self.new_row()
        _, bm = self.latch(f"{name}b_m", d, clock, clock_b, f"{title} b master, clock high")
        b_x, b_xb = self.latch(f"{name}b_s", bm, clock_b, clock, "b slave, clock low")
        self.new_row()
        return {"a": (a_x, a_xb, inverted), "b": (b_x, b_xb, not inverted)}  # x, xb, x carries the stream inverted


def main():
    sheet = Sheet()
    layout = Layout(sheet)

    # PORTS
    sheet.port_list(PORTS, -400, 0, dy=40)
    layout.y = len(PORTS) * 40
    sheet.text(-200, layout.y + 100, "All devices lvt, l=20n. Latches are static transmission-gate latches: "
               "pass gate 2 fins, forward inverter 2 fins, hold loop 1 fin (no contention, the hold gate is off "
               "while transparent).", 0.3)
    layout.y += 100

    # LOCAL CLOCKS
    layout.section("LOCAL 5 GHZ CLOCKS")
    layout.buffer("ck0_buf", "ck180", "ck0_local", 4, "ck0_local = not ck180, 4 fins for 30 fins of latch gates")
    layout.buffer("ck180_buf", "ck0", "ck180_local", 4, "ck180_local = not ck0")

    # DIVIDER 5 GHZ TO 2.5 GHZ
    layout.section("DIVIDER 5 TO 2.5 GHZ (toggles on ck180_local rise, mid-eye of the ck0-domain data)")
    layout.divider("div1", "ck0_local", "ck180_local", "ck2g5", "ck2g5_b", 5, "53 fins of latch gates")

    # ALIGNMENT
    layout.section("ALIGNMENT TO THE CK0 DOMAIN")
    sheet.text(-200, layout.y - 160, "d_even and e_even are caught on ck0 fall and re-launched on ck0 rise; "
               "d_odd is caught on ck0 rise. Both streams then change together after ck0_local rises.", 0.3)
    stream_in = {}
    for stream, port in (("even", "d_even"), ("error", "e_even")):
        _, a = layout.latch(f"{stream}_a", port, "ck0_local", "ck180_local", "ck0 high")
        _, b = layout.latch(f"{stream}_b", a, "ck180_local", "ck0_local", "ck0 low")
        _, c = layout.latch(f"{stream}_c", b, "ck0_local", "ck180_local", "ck0 high")
        stream_in[stream] = (c, True)  # inverted three times
        layout.new_row()
    _, a = layout.latch("odd_a", "d_odd", "ck180_local", "ck0_local", "ck0 low")
    _, b = layout.latch("odd_b", a, "ck0_local", "ck180_local", "ck0 high")
    stream_in["odd"] = (b, False)

    # FIRST 1:2 STAGE
    layout.section("FIRST 1:2 STAGE AT 2.5 GHZ")
    stage2 = {}
    for stream in ("even", "odd", "error"):
        node, inverted = stream_in[stream]
        stage2[stream] = layout.demux(f"{stream}_h", node, inverted, "ck2g5", "ck2g5_b", stream)

    # DIVIDER 2.5 GHZ TO 1.25 GHZ
    layout.section("DIVIDER 2.5 TO 1.25 GHZ (toggles on ck2g5 rise, mid-eye of the first stage)")
    layout.divider("div2", "ck2g5_b", "ck2g5", "ck1g25_int", "ck1g25_b", 8, "about 100 fins of latch gates")

    # SECOND 1:2 STAGE
    layout.section("SECOND 1:2 STAGE AT 1.25 GHZ, WORDS LAUNCHED ON CK1G25 FALL")
    stage3 = {}
    for stream in ("even", "odd", "error"):
        for line in ("a", "b"):
            _, xb, inverted = stage2[stream][line]
            result = layout.demux(f"{stream}_{line}_q", xb, not inverted, "ck1g25_int", "ck1g25_b",
                                  f"{stream} line {line}")
            stage3[(stream, line, "a")] = result["a"]
            stage3[(stream, line, "b")] = result["b"]

    # DIVIDER 1.25 GHZ TO 625 MHZ
    layout.section("DIVIDER 1.25 GHZ TO 625 MHZ (toggles on ck1g25 fall)")
    layout.divider("div3", "ck1g25_int", "ck1g25_b", None, "ck625_b", 2, "the port driver")

    # OUTPUT DRIVERS
    layout.section("OUTPUT DRIVERS (1 fF of wire and the logic input each)")
    sheet.text(-200, layout.y - 160, "data0 is the earliest bit: stage-2 line a, stage-3 path a. "
               "Bit order a-a, b-a, a-b, b-b per stream, even and odd interleaved.", 0.3)
    order = [("a", "a"), ("b", "a"), ("a", "b"), ("b", "b")]
    for k, (line, path) in enumerate(order):
        for stream, port in (("even", f"data{2 * k}"), ("odd", f"data{2 * k + 1}"), ("error", f"error{k}")):
            x, xb, inverted = stage3[(stream, line, path)]
            # the driver inverts once more, so it takes whichever latch node restores the polarity
            source = x if inverted else xb
            layout.buffer(f"{port}_drv", source, port, 2, f"{port}, 2 fins for 1.5 fF")
    layout.new_row()
    layout.buffer("ck1g25_drv", "ck1g25_b", "ck1g25", 4, "ck1g25 port, falls with the launch, 4 fins")
    layout.buffer("ck625_drv", "ck625_b", "ck625", 2, "ck625 port")

    # WIRE LOADS
    layout.section("WIRE LOADS (0.15 fF local and input, 1 fF on outputs)")
    for index, net in enumerate(sorted(sheet.nets - {"vss"})):
        x = (index % 30) * 300
        y = layout.y + (index // 30) * 160
        value = "1f" if net in OUTPUTS else "0.15f"
        sheet.cap(x, y, f"Cw_{net}", f"{value}*cscale", net, "vss")

    sheet.write("deser", __spec__.name)


if __name__ == "__main__":
    main()
