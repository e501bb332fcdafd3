import sys

from awatile import logic
from awatile.layout import CellBuilder, snap

BITS = 12
BUFFERS = 4
PORTS = ["CLK", "START", "CMP"] + [f"B{bit}" for bit in range(BITS - 1, -1, -1)]
STRAP_X = -1.0


def code_slice(variant, step):
    """Cells of one code register bit: its instances and nets, step 0 deciding B11."""
    bit = f"B{BITS - 1 - step}"
    enable = f"s{step}"
    if variant == "gated":
        return [(f"xg{step}", "cgff", {"D": "CMP", "CK": "ck", "EN": enable, "Q": bit})]
    return [
        (f"xa{step}", "nand2", {"A": enable, "B": "CMP", "Y": f"na{step}"}),
        (f"xi{step}", "inv", {"A": enable, "Y": f"skb{step}"}),
        (f"xb{step}", "nand2", {"A": f"skb{step}", "B": bit, "Y": f"nb{step}"}),
        (f"xc{step}", "nand2", {"A": f"na{step}", "B": f"nb{step}", "Y": f"d{step}"}),
        (f"xf{step}", "dff", {"D": f"d{step}", "CK": "ck", "Q": bit}),
    ]


def columns(cells, entries):
    return sum(int(round(cells[name][1].width / logic.PITCH)) for _, name, _ in entries)


def build(variant):
    if variant not in ("plain", "gated"):
        raise SystemExit(f"variant is plain or gated, not {variant!r}")
    builder = CellBuilder(f"sar_register_{variant}")
    cells = logic.library(builder, ["inv", "dff", "cgff"] if variant == "gated" else ["inv", "nand2", "dff"])

    code = [(f"xk{index}", "inv", {"A": "ckn", "Y": "ck"}) for index in range(BUFFERS)]
    sequence = [(f"xc{index}", "inv", {"A": "CLK", "Y": "ckn"}) for index in range(BUFFERS)]
    for step in range(BITS):
        bit_cells = code_slice(variant, step)
        stage = (f"xs{step}", "dff", {"D": "START" if step == 0 else f"s{step - 1}", "CK": "ckn", "Q": f"s{step}"})
        width = max(columns(cells, bit_cells), columns(cells, [stage]))
        code += bit_cells
        if width > columns(cells, bit_cells):
            code.append(width - columns(cells, bit_cells))
        sequence.append(stage)
        if width > columns(cells, [stage]):
            sequence.append(width - columns(cells, [stage]))

    placed, width = logic.place_rows(builder, cells, [code, sequence])
    nets = logic.terminals(cells, placed)
    top = 2 * logic.height()
    lanes = [snap(0.6 + index * logic.VERTICAL_PITCH) for index in range(int((top - 1.2) / logic.VERTICAL_PITCH) + 1)]
    logic.route(builder, nets, lanes, ports=PORTS)

    # the two VSS rails joined at the left end, VDD shared between the rows
    rail = logic.RAIL_WIDTH / 2
    for y in (0.0, top):
        builder.box("m1", STRAP_X - 0.5, y - rail, 0.0, y + rail)
        builder.via_stack("m1", "m3", STRAP_X, y)
    builder.box("m3", STRAP_X - 0.2, -0.2, STRAP_X + 0.2, top + 0.2)
    builder.pin("m1", "VSS", STRAP_X - 0.5, -rail, 0.0, rail)
    builder.pin("m1", "VDD", 0.0, logic.height() - rail, 1.0, logic.height() + rail)
    return builder


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: sar_register.py plain|gated OUTPUT.gds")
    build(sys.argv[1]).write(sys.argv[2])
