"""Draw the bias rails, bias straps and enable ties into the placed block (openroad -python)."""

import argparse
import os
import sys

import odb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rails  # noqa: E402

STRAP_WIDTH = 480
GRID = 480
VIAS = (rails.STRAP_VIA,) + tuple(rails.TIE_VIAS.values())


def box_of(shape, layer=None):
    return rails.Box(layer or shape.getTechLayer().getName(), shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax())


def master_of(master):
    pins = {}
    for term in master.getMTerms():
        pins[term.getName()] = [box_of(shape) for pin in term.getMPins() for shape in pin.getGeometry()
                                if shape.getTechLayer()]
    obstructions = tuple(box_of(shape) for shape in master.getObstructions() if shape.getTechLayer())
    return rails.Master(master.getName(), master.getWidth(), master.getHeight(), pins, obstructions)


def instance_of(instance, masters):
    name = instance.getMaster().getName()
    if name not in masters:
        masters[name] = master_of(instance.getMaster())
    box = instance.getBBox()
    nets = {term.getMTerm().getName(): term.getNet().getName() for term in instance.getITerms() if term.getNet()}
    return rails.Instance(instance.getName(), masters[name], box.xMin(), box.yMin(), instance.getOrient(), nets)


def power_shapes(block):
    """Every box of the power grid, vias opened into their layers, with its net."""
    shapes = []
    for name in ("VCC", "VEE"):
        net = block.findNet(name)
        if net is None:
            raise rails.RailError(f"the block has no {name} net")
        for wire in net.getSWires():
            for shape in wire.getWires():
                if shape.isVia():
                    via = shape.getTechVia() or shape.getBlockVia()
                    x, y = shape.getViaXY()
                    for part in via.getBoxes():
                        if part.getTechLayer():
                            moved = box_of(part)
                            shapes.append((rails.Box(moved.layer, moved.x1 + x, moved.y1 + y, moved.x2 + x, moved.y2 + y), name))
                else:
                    shapes.append((box_of(shape), name))
    if not any(box.layer == "Metal4" for box, _ in shapes):
        raise rails.RailError("the power grid has no Metal4 straps; run pdngen first")
    return shapes


def add(block, tech, wiring):
    net = block.findNet(wiring.net)
    if net is None:
        raise rails.RailError(f"the block has no net {wiring.net}")
    net.setSpecial()
    wire = odb.dbSWire_create(net, "ROUTED")
    for box in wiring.boxes:
        direction = odb.dbSBox.VERTICAL if box.y2 - box.y1 > box.x2 - box.x1 else odb.dbSBox.HORIZONTAL
        odb.dbSBox_create(wire, tech.findLayer(box.layer), box.x1, box.y1, box.x2, box.y2, "STRIPE", direction)
    for via in wiring.vias:
        odb.dbSBox_create(wire, tech.findVia(via.name), via.x, via.y, "STRIPE")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("placed")
    parser.add_argument("out")
    parser.add_argument("--report", required=True)
    args = parser.parse_args(argv)

    # read the placed block
    db = odb.dbDatabase.create()
    odb.read_db(db, args.placed)
    block = db.getChip().getBlock()
    tech = db.getTech()
    vias = {}
    for name in VIAS:
        via = tech.findVia(name)
        if via is None:
            raise rails.RailError(f"the technology LEF has no via {name}")
        vias[name] = [box_of(box) for box in via.getBoxes()]
    masters = {}
    instances = [instance_of(instance, masters) for instance in block.getInsts()]
    rows = []
    for row in block.getRows():
        box = row.getBBox()
        rows.append(rails.Row(box.xMin(), box.xMax(), box.yMin(), box.yMax() - box.yMin(), row.getOrient()))
    core = block.getCoreArea()
    print(f"bias: {len(instances)} cells of {len(masters)} kinds in {len(rows)} rows")

    # rails, straps and ties
    power = power_shapes(block)
    wiring = []
    columns = rails.strap_columns([box for box, _ in power if box.layer == "Metal4"], core.xMin(), core.xMax(),
                                  GRID, STRAP_WIDTH)
    for number, (pin, net) in enumerate(rails.BIAS_PINS.items()):
        band = rails.rail_band(list(masters.values()), pin)
        strips = rails.strips(rows, band)
        wiring.append(rails.Wiring(net, strips, ()))
        wiring.append(rails.straps(net, [pair[number] for pair in columns], strips, STRAP_WIDTH))
    ties = rails.ties(instances, vias)
    wiring += ties

    # clearance of everything drawn, and of the power grid's via pads
    checked = [item for item in wiring if any(box.layer != "Metal3" for box in item.boxes) or item.vias]
    pads = {}
    for box, net in power:
        if box.layer in ("Metal2", "Metal3"):
            pads.setdefault(net, []).append(box)
    checked += [rails.Wiring(net, tuple(boxes), ()) for net, boxes in pads.items()]
    others = [(box, net) for box, net in power if box.layer not in ("Metal2", "Metal3")]
    problems = rails.clearance(checked, instances, vias, others)
    if problems:
        for problem in problems:
            print(f"bias: {problem}", file=sys.stderr)
        print(f"bias: {len(problems)} spacing problems; nothing written", file=sys.stderr)
        return 1

    # write
    for item in wiring:
        add(block, tech, item)
    odb.write_db(db, args.out)
    with open(args.report, "w") as report:
        report.write("# bias wiring drawn by flow/bias.py (DBU, 1000 per um)\n")
        for item in wiring:
            report.write(f"{item.net} {len(item.boxes)} boxes {len(item.vias)} vias\n")
            for box in item.boxes:
                report.write(f"  {box.layer} {box.x1} {box.y1} {box.x2} {box.y2}\n")
            for via in item.vias:
                report.write(f"  {via.name} {via.x} {via.y}\n")
    print(f"bias: {len(rows)} rows of VBIAS and VCAS rails, {len(columns)} pairs of bias straps, "
          f"{len(ties)} enable ties, no spacing problem; wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except rails.RailError as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
