# ============================================================================
# metal_fill.py -- Metal2 to Metal5 fill of the routed GDS
# ============================================================================
# klayout -zz -rd gds=IN -rd out=OUT -r flow/metal_fill.py
#
# OpenROAD's density_fill left Metal2, Metal3 and Metal4 under the kit's global density
# of 35 % on two lanes: with the platform's rules it keeps 1 um from wires, and even at
# 0.42 um it placed 18 % on Metal2 beside 11 % of wires. Here each layer is filled in
# passes, largest pieces first, each pass in what the earlier ones left. The sparse upper
# layers take a wider spacing to stay well under the rule's 60 %.
import pya

SIZES = [(5.0, 2.0), (2.0, 2.0), (2.0, 1.0), (1.0, 2.0), (1.0, 1.0)]   # um, 1 um at least (MFil.a1)

# layer: GDS number, spacing to wires and other fill in um (0.42 at least: MFil.c, MFil.b)
LAYERS = {"Metal2": (10, 0.42),
          "Metal3": (30, 0.42),
          "Metal4": (50, 1.0),
          "Metal5": (67, 1.0)}
DRAWN, FILL = 0, 22

layout = pya.Layout()
layout.read(gds)  # noqa: F821  (-rd gds=FILE)
top = layout.top_cell()
die = pya.Region(top.bbox())


def dbu(microns):
    return int(round(microns / layout.dbu))


def density(region):
    return 100.0 * region.area() / die.area()


for name, (number, space) in LAYERS.items():
    wires = pya.Region(top.begin_shapes_rec(layout.layer(number, DRAWN))).merged()
    fill = layout.layer(number, FILL)
    layout.clear_layer(fill)
    for cell in [cell for cell in layout.each_cell() if cell.name.startswith(f"{name}_fill_")]:
        cell.delete()

    free = die.sized(-dbu(space)) - wires.sized(dbu(space))
    for width, height in SIZES:
        piece = layout.create_cell(f"{name}_fill_{width:g}x{height:g}")
        box = pya.Box(0, 0, dbu(width), dbu(height))
        piece.shapes(fill).insert(box)
        top.fill_region(free, piece.cell_index(), box, pya.Vector(dbu(width + space), 0),
                        pya.Vector(0, dbu(height + space)), None, None,
                        pya.Vector(dbu(space), dbu(space)), None)
        placed = pya.Region(top.begin_shapes_rec(fill)).merged()
        free -= placed.sized(dbu(space))

    print(f"{name}: wires {density(wires):.1f} %, fill {density(placed):.1f} %")

layout.write(out)  # noqa: F821  (-rd out=FILE)
