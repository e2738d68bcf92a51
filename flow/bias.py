"""Power strap offset, then bias rails, bias straps and enable ties of the placed block (openroad -python)."""

import argparse
import os
import sys

import odb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rails  # noqa: E402

# power straps at most 21 um apart on each net (template guide, Strap pitch), each crossing
# with two rows of cuts a level, whose Metal2 and Metal3 pads are 0.77 um high
RAIL_WIDTH = 1200
PAD_HEIGHT = 770
POWER_WIDTH = 2400
POWER_PITCH = 20160
POWER_SPACING = 1200

BIAS_WIDTH = 480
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


def read(path):
    db = odb.dbDatabase.create()
    odb.read_db(db, path)
    block = db.getChip().getBlock()
    masters = {}
    instances = [instance_of(instance, masters) for instance in block.getInsts()]
    rows = []
    for row in block.getRows():
        box = row.getBBox()
        rows.append(rails.Row(box.xMin(), box.xMax(), box.yMin(), box.yMax() - box.yMin(), row.getOrient()))
    print(f"bias: {path}: {len(instances)} cells of {len(masters)} kinds in {len(rows)} rows")
    return db, block, masters, instances, rows


def tech_vias(tech):
    vias = {}
    for name in VIAS:
        via = tech.findVia(name)
        if via is None:
            raise rails.RailError(f"the technology LEF has no via {name}")
        vias[name] = [box_of(box) for box in via.getBoxes()]
    return vias


def offset(args):
    """Write the power grid's strap settings with offsets whose via stacks clear the cells."""
    _, _, _, instances, rows = read(args.placed)
    vee, vcc = rails.strap_offsets(instances, rows, POWER_PITCH, POWER_WIDTH, POWER_SPACING, GRID, PAD_HEIGHT)
    with open(args.out, "w") as out:
        out.write("# Written by flow/bias.py offset; do not edit by hand.\n")
        for name, value in (("rail_width", RAIL_WIDTH), ("strap_width", POWER_WIDTH), ("strap_pitch", POWER_PITCH),
                            ("vee_offset", vee), ("vcc_offset", vcc)):
            out.write(f"set {name} {value / 1000:.3f}\n")
    print(f"bias: first VEE strap {vee / 1000:.3f} um and first VCC strap {vcc / 1000:.3f} um from the core's "
          f"left edge; wrote {args.out}")
    return 0


def draw(args):
    """Draw the bias rails, bias straps and enable ties after checking their clearance."""
    db, block, masters, instances, rows = read(args.placed)
    tech = db.getTech()
    vias = tech_vias(tech)
    core = block.getCoreArea()

    # rails, straps and ties
    power = power_shapes(block)
    wiring = []
    strips = {net: rails.strips(rows, rails.rail_band(list(masters.values()), pin))
              for pin, net in rails.BIAS_PINS.items()}
    near = {net: [box for instance in instances for box, other in rails.cell_shapes(instance)
                  if box.layer == "Metal3" and other != net] for net in strips}

    def clear(net, x):
        return rails.via_clear(x, strips[net], vias, near[net])

    columns = rails.strap_columns([box for box, _ in power if box.layer == "Metal4"], core.xMin(), core.xMax(),
                                  GRID, BIAS_WIDTH, clear)
    for number, net in enumerate(strips):
        wiring.append(rails.Wiring(net, strips[net], ()))
        wiring.append(rails.straps(net, [pair[number] for pair in columns], strips[net], BIAS_WIDTH))
    drawn = rails.ties(instances, vias)
    ties = rails.merge_ties(drawn, power, vias)
    joined = sum(len(before.vias) - len(after.vias) for before, after in zip(drawn, ties))
    wiring += ties

    # clearance of the straps, ties and the power grid's via pads
    checked = [item for item in wiring if item.vias]
    pads = {}
    for box, net in power:
        if box.layer in ("Metal2", "Metal3"):
            pads.setdefault(net, []).append(box)
    checked += [rails.Wiring(net, tuple(boxes), ()) for net, boxes in pads.items()]
    others = [(box, net) for box, net in power if box.layer not in ("Metal2", "Metal3")]
    containers = [(box, net) for net, boxes in strips.items() for box in boxes]
    problems = rails.clearance(checked, instances, vias, others, containers)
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
        report.write("# Bias wiring written by flow/bias.py draw (DBU, 1000 per um)\n")
        for item in wiring:
            report.write(f"{item.net} {len(item.boxes)} boxes {len(item.vias)} vias\n")
            for box in item.boxes:
                report.write(f"  {box.layer} {box.x1} {box.y1} {box.x2} {box.y2}\n")
            for via in item.vias:
                report.write(f"  {via.name} {via.x} {via.y}\n")
    print(f"bias: {len(rows)} rows of VBIAS and VCAS rails, {len(columns)} pairs of bias straps, "
          f"{len(ties)} enable ties ({joined} joined through a strap's via stack), no spacing problem; "
          f"wrote {args.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("offset", help=offset.__doc__)
    command.add_argument("placed")
    command.add_argument("out")
    command.set_defaults(run=offset)
    command = commands.add_parser("draw", help=draw.__doc__)
    command.add_argument("placed")
    command.add_argument("out")
    command.add_argument("--report", required=True)
    command.set_defaults(run=draw)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except rails.RailError as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
