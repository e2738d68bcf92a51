"""Summary of the block's post-route timing reports."""

import argparse
import csv
import pathlib
import re
import sys

FIELDS = ("corner", "period_ps", "setup_slack_ps", "setup_from", "setup_to", "hold_slack_ps", "hold_from",
          "hold_to", "flop_period_ps", "untimed")

NUMBER = r"(-?\d+(?:\.\d+)?)"


class TimingError(ValueError):
    pass


def paths(text):
    """Start, end, type and slack of every path in a report_checks listing."""
    found = []
    for block in re.split(r"\n(?=Startpoint: )", text):
        if not block.startswith("Startpoint: "):
            continue
        start = re.match(r"Startpoint: (\S+)", block)
        end = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        slack = re.search(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)", block, re.MULTILINE)
        if not (start and end and kind and slack):
            raise TimingError(f"a path from {start.group(1) if start else 'an unknown start'} has no endpoint, "
                              "path type or slack")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise TimingError(f"the path from {start.group(1)} has slack {value} marked {slack.group(2)}")
        found.append({"from": start.group(1), "to": end.group(1), "type": kind.group(1), "slack": value})
    return found


# Liberty tables

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


def tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise TimingError(f"the Liberty cannot be read at character {position}")
        position = match.end()
        token = match.group()
        if token.strip() and not token.startswith("/*") and token != "\\\n":
            yield token
    if position != len(text):
        raise TimingError(f"the Liberty cannot be read at character {position}")


def liberty(text):
    """The Liberty's groups as (type, arguments, attributes, children), from the library down."""
    stream = list(tokens(text))
    position = 0

    def group():
        nonlocal position
        kind = stream[position]
        if stream[position + 1] != "(":
            raise TimingError(f"the Liberty's {kind} is not followed by '('")
        position += 2
        arguments = []
        while stream[position] != ")":
            if stream[position] != ",":
                arguments.append(stream[position].strip('"'))
            position += 1
        position += 1
        if stream[position] == ";":
            position += 1
            return (kind, arguments, {}, [])
        if stream[position] != "{":
            raise TimingError(f"the Liberty's {kind} ({', '.join(arguments)}) has no body")
        position += 1
        attributes = {}
        children = []
        while stream[position] != "}":
            if stream[position + 1] == ":":
                value = stream[position + 2].strip('"')
                if stream[position + 3] != ";":
                    raise TimingError(f"the Liberty's attribute {stream[position]} does not end with ';'")
                attributes[stream[position]] = value
                position += 4
            else:
                child = group()
                if child[0] in ("values", "index_1", "index_2"):
                    attributes[child[0]] = child[1]
                else:
                    children.append(child)
        position += 1
        return (kind, arguments, attributes, children)

    try:
        library = group()
    except IndexError:
        raise TimingError("the Liberty ends inside a group") from None
    if library[0] != "library":
        raise TimingError("the Liberty does not begin with a library group")
    return library


def numbers(values):
    return [float(value) for entry in values for value in entry.split(",") if value.strip()]


def delay_table(library, cell, pin, related, edge):
    """Slew index, load index and rows of a cell's delay table, from a related pin to an output edge."""
    templates = {child[1][0]: child[2] for child in library[3] if child[0] == "lu_table_template"}
    cells = [child for child in library[3] if child[0] == "cell" and child[1] == [cell]]
    if len(cells) != 1:
        raise TimingError(f"the Liberty has {len(cells)} cells {cell}")
    pins = [child for child in cells[0][3] if child[0] == "pin" and child[1] == [pin]]
    if len(pins) != 1:
        raise TimingError(f"{cell} has {len(pins)} pins {pin}")
    arcs = [child for child in pins[0][3] if child[0] == "timing" and child[2].get("related_pin") == related]
    tables = [table for arc in arcs for table in arc[3] if table[0] == f"cell_{edge}"]
    if len(tables) != 1:
        raise TimingError(f"{cell} has {len(tables)} cell_{edge} tables from {related} to {pin}")
    table = tables[0]
    template = templates.get(table[1][0], {}) if table[1] else {}
    slews = numbers(table[2].get("index_1") or template.get("index_1") or [])
    loads = numbers(table[2].get("index_2") or template.get("index_2") or [])
    values = numbers(table[2].get("values", []))
    if not slews or not loads or len(values) != len(slews) * len(loads):
        raise TimingError(f"{cell}'s cell_{edge} table from {related} to {pin} is not {len(slews)} by {len(loads)}")
    if templates.get(table[1][0], {}).get("variable_1", "input_net_transition") != "input_net_transition":
        raise TimingError(f"{cell}'s cell_{edge} table does not index the input transition first")
    rows = [values[row * len(loads):(row + 1) * len(loads)] for row in range(len(slews))]
    return slews, loads, rows


def between(index, value):
    """The two index points around a value, the outer two beyond the ends."""
    for number in range(len(index) - 1):
        if value <= index[number + 1] or number == len(index) - 2:
            return number, (value - index[number]) / (index[number + 1] - index[number])
    raise TimingError("a table index has fewer than two points")


def lookup(table, slew, load):
    """Bilinear interpolation in a delay table, straight on beyond its ends as the timer does."""
    slews, loads, rows = table
    row, across = between(slews, slew)
    column, down = between(loads, load)
    low = rows[row][column] + (rows[row][column + 1] - rows[row][column]) * down
    high = rows[row + 1][column] + (rows[row + 1][column + 1] - rows[row + 1][column]) * down
    return low + (high - low) * across


# path stages

STAGE = re.compile(rf"^\s*(?:{NUMBER}\s+)?{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+([\^v])\s+(\S+)/(\S+)\s+\((\S+)\)\s*$")


def stages(block):
    """Cell stages of a reported path: cell, input pin, output pin, input slew, load, output edge and delay."""
    lines = [STAGE.match(line) for line in block.splitlines()]
    lines = [line for line in lines if line]
    found = []
    for before, after in zip(lines, lines[1:]):
        if before.group(6) != after.group(6) or after.group(1) is None or before.group(1) is not None:
            continue
        found.append({"instance": after.group(6), "cell": after.group(8), "input": before.group(7),
                      "output": after.group(7), "slew": float(before.group(2)), "load": float(after.group(1)),
                      "edge": "rise" if after.group(5) == "^" else "fall", "delay": float(after.group(3))})
    return found


def check_stages(text, library, kind="max", tolerance=0.10, floor=0.5):
    """Each cell delay of the worst path of one type, against the Liberty table looked up by hand.

    The timer drives an effective capacitance below the total load, which made its delays 1 to 6 %
    shorter than the table in the first runs, so 10 % is allowed; a factor of two is far outside."""
    blocks = [block for block in re.split(r"\n(?=Startpoint: )", text)
              if block.startswith("Startpoint: ") and re.search(rf"^Path Type: {kind}\s*$", block, re.MULTILINE)]
    if not blocks:
        raise TimingError(f"the report lists no {kind} path")
    slack = [float(re.search(rf"^\s*{NUMBER}\s+slack", block, re.MULTILINE).group(1)) for block in blocks]
    worst = blocks[slack.index(min(slack))]
    found = stages(worst)
    if not found:
        raise TimingError(f"the worst {kind} path has no cell stage to check")
    checked = []
    for stage in found:
        table = delay_table(library, stage["cell"], stage["output"], stage["input"], stage["edge"])
        expected = lookup(table, stage["slew"], stage["load"])
        if abs(stage["delay"] - expected) > max(floor, tolerance * abs(expected)):
            raise TimingError(f"{stage['instance']} {stage['input']} to {stage['output']} ({stage['edge']}) is "
                              f"{stage['delay']} ps in the timer and {expected:.2f} ps from the Liberty table")
        checked.append((stage, expected))
    return checked


def one(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise TimingError(f"the report has {len(matches)} lines of {what}, not one")
    return matches[0]


def summary(text, period):
    """The figures of one corner's report; a report that lacks any of them is refused."""
    if not re.search(r"^timing: done$", text, re.MULTILINE):
        raise TimingError("the report is not complete (no 'timing: done')")
    errors = re.findall(r"^Error:.*$", text, re.MULTILINE)
    if errors:
        raise TimingError(f"the timer reported {errors[0]}")
    corner = one(r"^corner: (\S+)$", text, "corner")
    setup = float(one(rf"^worst slack max {NUMBER}$", text, "worst setup slack"))
    hold = float(one(rf"^worst slack min {NUMBER}$", text, "worst hold slack"))
    flop = float(one(rf"^clk period_min = {NUMBER} fmax", text, "the flops' least period"))
    found = paths(text)
    worst = {}
    for kind, slack in (("max", setup), ("min", hold)):
        listed = [path for path in found if path["type"] == kind]
        if len(listed) == 0:
            raise TimingError(f"the report lists no {kind} path")
        least = min(listed, key=lambda path: path["slack"])
        if abs(least["slack"] - slack) > 0.005:
            raise TimingError(f"the worst {kind} path listed has slack {least['slack']}, the worst slack is {slack}")
        worst[kind] = least
    untimed = sorted(re.findall(r"^untimed: (\S+) (\S+)$", text, re.MULTILINE))
    return {
        "corner": corner,
        "period_ps": f"{period:g}",
        "setup_slack_ps": f"{setup:.2f}",
        "setup_from": worst["max"]["from"],
        "setup_to": worst["max"]["to"],
        "hold_slack_ps": f"{hold:.2f}",
        "hold_from": worst["min"]["from"],
        "hold_to": worst["min"]["to"],
        "flop_period_ps": f"{flop:.2f}",
        "untimed": " ".join(f"{name} ({cell})" for name, cell in untimed),
    }


def sdc_period(text):
    period = float(one(rf"^set period {NUMBER}\s*$", text, "the clock period in the SDC"))
    if period <= 0:
        raise TimingError(f"the SDC's period is {period} ps")
    return period


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sdc", required=True, type=pathlib.Path)
    parser.add_argument("--lib", required=True, action="append", metavar="CORNER=PATH",
                        help="the Liberty of a corner, for the check of the worst paths' cell delays")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("reports", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)

    # one row a corner
    rows = []
    try:
        period = sdc_period(args.sdc.read_text())
        libraries = dict(item.split("=", 1) for item in args.lib if "=" in item)
        if len(libraries) != len(args.lib):
            raise TimingError("give each Liberty as CORNER=PATH")
        for report in args.reports:
            text = report.read_text()
            row = summary(text, period)
            if row["corner"] not in libraries:
                raise TimingError(f"no Liberty was given for the corner {row['corner']}")
            library = liberty(pathlib.Path(libraries[row["corner"]]).read_text())
            for kind in ("max", "min"):
                for stage, expected in check_stages(text, library, kind):
                    print(f"timing: {row['corner']} {kind} path, {stage['instance']} {stage['input']} to "
                          f"{stage['output']} ({stage['edge']}): {stage['delay']:.2f} ps, table {expected:.2f} ps")
            rows.append(row)
            print(f"timing: {row['corner']} at {row['period_ps']} ps: setup slack {row['setup_slack_ps']} ps "
                  f"({row['setup_from']} to {row['setup_to']}), hold slack {row['hold_slack_ps']} ps "
                  f"({row['hold_from']} to {row['hold_to']})")
            if row["untimed"]:
                print(f"timing: {row['corner']}: not timed for want of a Liberty cell: {row['untimed']}")
    except (OSError, TimingError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    corners = [row["corner"] for row in rows]
    if len(set(corners)) != len(corners):
        print(f"timing: a corner is reported twice ({', '.join(corners)})", file=sys.stderr)
        return 1

    # write
    with open(args.out, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"timing: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
