# Temperature table of the logic cells

import argparse
import csv
import math
import os
import sys
import time

from slipflop import cdl

from . import benches, liberty, ngspice
from .cells import CELLS, REFERENCE

POINTS = (-40, 27, 125, 150)
CORNER_VDD = {"tt": 2.5, "ss": 2.375}

# rppd w=1u l=2u at 27 C, typical: sheet 260 ohm over leff/weff = 2/1.006, plus two 35 ohm heads
LOAD_OHM = 260.0 * 2.0 / 1.006 + 2 * 35.0
HAND_TOLERANCE = 0.05
RECORD_TOLERANCE = 0.01
TIMING_PS = 0.5
NO_CLOCK = "no clock"
UNTIMED = "clock timing not characterised: a cell with selects is left out of the clock searches until plan:lib:sf_sdff_1"
CONFIG = "signoff/slipflop.toml"


class TableError(RuntimeError):
    pass


def logic_cells():
    return [cell for cell, roles in CELLS.items() if not roles.get("bias")]


def clocked_cells():
    return [cell for cell in logic_cells() if CELLS[cell].get("clock")]


def timed_cells():
    """Clocked cells whose clock-to-Q, setup and hold the characteriser can take."""
    return [cell for cell in clocked_cells() if not CELLS[cell].get("selects")]


def point_corner(corner, point):
    """A characterisation corner with the process and VCC of CORNER at temperature POINT."""
    return liberty.Corner(f"{corner}_t{liberty.number(point)}", CORNER_VDD[corner], float(point), models=corner)


def larger(pair, label):
    """The larger of a rise and a fall value."""
    values = [pair.get("rise"), pair.get("fall")]
    if any(value is None or not isinstance(value, float) or value != value for value in values):
        raise TableError(f"{label}: rise and fall {values} are not both numbers")
    return max(values)


def clock_timing(points, corners, netlists, work, workers, config=CONFIG):
    """Clock-to-Q, setup and hold of the clocked cells at each corner and point, the larger of rise and fall."""
    _, fixture_of = liberty.read_config(config)
    cells = timed_cells()
    paths = {cell: os.path.abspath(netlists.format(cell=cell)) for cell in cells}
    named = [point_corner(corner, point) for corner in corners for point in points]
    found = liberty.nominal_timing(cells, named, paths, os.path.abspath(netlists.format(cell=REFERENCE)),
                                   fixture_of, os.path.join(work, "clock"), workers,
                                   lambda message: print(f"temperature: {message}"))
    timing = {}
    for corner in corners:
        for point in points:
            for cell in cells:
                entry = found.get((point_corner(corner, point).name, cell))
                if entry is None:
                    raise TableError(f"no clock timing for {cell} at {corner}, {point} C")
                label = f"{cell} at {corner}, {point} C"
                timing[(corner, point, cell)] = {kind: larger(entry[kind], f"{label} {kind}")
                                                 for kind in ("clock_to_q", "setup", "hold")}
    return timing


def decks(points, corners, netlists, schematics="cells/{cell}.cdl"):
    """Swing-bench copies of every logic cell at each corner and point, on the extracted netlists."""
    paths = {}
    for cell in logic_cells() + [REFERENCE]:
        path = os.path.abspath(netlists.format(cell=cell))
        if not os.path.isfile(path):
            raise TableError(f"{path} is missing; run make extract first")
        paths[cell] = path
    result = []
    for corner in corners:
        for point in points:
            header = "\n".join(ngspice.model_lines(corner) + [
                f".temp {point}", f".param vdd={CORNER_VDD[corner]}", ".param vee_offset=0"])
            for cell in logic_cells():
                schematic = cdl.read(schematics.format(cell=cell), cell)
                for deck in benches.decks("swing", cell, schematic, header, [paths[cell], paths[REFERENCE]]):
                    result.append(ngspice.Deck(name=f"temperature/{corner}/{point}/{deck.name}",
                                               circuit=deck.circuit, control=deck.control,
                                               figures=deck.figures))
    return result


def gather(results, points, corners):
    """Combine the copies of each cell at each corner and point."""
    combined = {}
    for corner in corners:
        for point in points:
            for cell in logic_cells():
                prefix = f"temperature/{corner}/{point}/swing_{cell}/"
                copies = [figures for name, figures in results.items() if name.startswith(prefix)]
                if not copies:
                    raise TableError(f"no result for {prefix}")
                combined[(corner, point, cell)] = benches.combine("swing", copies)
    return combined


def rows(combined, points, corners, timing):
    table = []
    for corner in corners:
        for point in points:
            for cell in logic_cells():
                figures = combined.get((corner, point, cell))
                if figures is None:
                    raise TableError(f"no result for {cell} at {corner}, {point} C")
                clocked = timing.get((corner, point, cell)) if cell in timed_cells() else {}
                if clocked is None:
                    raise TableError(f"no clock timing for {cell} at {corner}, {point} C")
                note = "" if clocked else UNTIMED if cell in clocked_cells() else NO_CLOCK
                table.append({
                    "cell": cell, "corner": corner, "temp": point,
                    "swing_min_mv": figures["swing_min"],
                    "swing_max_mv": figures["swing_max"],
                    "tail_min_ua": figures["tail_min"],
                    "tail_max_ua": figures["tail_max"],
                    "clock_to_q_ps": clocked.get("clock_to_q", ""),
                    "setup_ps": clocked.get("setup", ""),
                    "hold_ps": clocked.get("hold", ""),
                    "note": note,
                })
    return table


def hand_check(row, load_ohm=LOAD_OHM, tolerance=HAND_TOLERANCE):
    """Compare swing with tail current times load; return the relative error or raise."""
    where = f"{row['cell']} {row['corner']} {row['temp']} C"
    measured, tail = row["swing_min_mv"], row["tail_min_ua"]
    for name, value in (("swing", measured), ("current", tail), ("load", load_ohm)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{where}: {name} {value!r} is not a finite number")
    expected = tail * 1e-6 * load_ohm * 1e3
    if expected <= 0 or measured <= 0:
        raise TableError(f"{where}: swing {measured} mV or current {tail} uA is not positive")
    error = abs(measured - expected) / expected
    if not error <= tolerance:
        raise TableError(f"{where}: swing {measured:.1f} mV is {error:.1%} from {tail:.1f} uA x "
                         f"{load_ohm:.1f} ohm = {expected:.1f} mV (limit {tolerance:.0%})")
    return error


def compare_record(table, record_path, tolerance=RECORD_TOLERANCE, timing_ps=TIMING_PS):
    """Check every fresh row against the committed table at the same point; return rows compared.

    Swing and current agree within TOLERANCE; clock-to-Q, setup and hold within TOLERANCE or
    TIMING_PS, whichever is larger, because the setup and hold searches stop at 0.5 ps."""
    if not os.path.isfile(record_path):
        raise TableError(f"{record_path}: no committed table to compare with")

    # read the record, refusing a point that appears twice
    recorded = {}
    with open(record_path, newline="") as handle:
        for line, entry in enumerate(csv.DictReader(handle), start=2):
            key = (entry.get("cell"), entry.get("corner"), entry.get("temp"))
            if key in recorded:
                raise TableError(f"{record_path}, line {line}: {key} appears twice")
            recorded[key] = entry

    compared = 0
    for row in table:
        key = (row["cell"], row["corner"], str(row["temp"]))
        if key not in recorded:
            raise TableError(f"{record_path}: no row for {key}")
        columns = [(column, 0.0) for column in ("swing_min_mv", "swing_max_mv", "tail_min_ua", "tail_max_ua")]
        if row["clock_to_q_ps"] != "":
            columns += [(column, timing_ps) for column in ("clock_to_q_ps", "setup_ps", "hold_ps")]
        elif any(recorded[key].get(column) for column in ("clock_to_q_ps", "setup_ps", "hold_ps")):
            raise TableError(f"{record_path}: {key} has clock timing, this run has none")
        for column, floor in columns:
            try:
                old = float(recorded[key][column])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{record_path}: {column} of {key} is missing or not a number") from None
            new = row[column]
            if not math.isfinite(old):
                raise TableError(f"{record_path}: {column} of {key} is {old}, not a finite number")
            if isinstance(new, bool) or not isinstance(new, (int, float)) or not math.isfinite(new):
                raise TableError(f"{key} {column}: this run gave {new!r}, not a finite number")
            if not abs(new - old) <= max(tolerance * abs(old), floor):
                raise TableError(f"{key} {column}: {new:.2f} now, {old:.2f} committed "
                                 f"(more than {tolerance:.0%} and {floor:g} apart); rerun make temperature-commit")
        compared += 1
    return compared


COLUMNS = ["cell", "corner", "temp", "swing_min_mv", "swing_max_mv", "tail_min_ua", "tail_max_ua",
           "clock_to_q_ps", "setup_ps", "hold_ps", "note"]


def write_csv(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in table:
            writer.writerow({key: (f"{value:.2f}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def write_rst(table, path, check, run):
    lines = [".. Generated by characterize/temperature.py from the extracted netlists; do not edit by hand.",
             "", "Temperature table", "=================", "",
             f"The figures below were made by {run}.", "",
             "Each row comes from the generated swing bench on the extracted netlists, with sf_bias as the "
             "reference, at the corner's own VCC (tt 2.5 V, ss 2.375 V). A copy of the cell runs in every input "
             "state and stored bit, a DC operating point for the buffer and a short transient from the held "
             "bits for the latch and flip-flop, and the row gives the least and greatest over the copies. "
             "Swing is the single-ended drop of the low output below VCC.", "",
             "Clock-to-Q, setup and hold come from the Liberty characteriser's own runs at each point, at 10 ps "
             "input slew and 10 fF on each output, and each is the larger of its rise and fall values. Setup and "
             "hold are taken to the rising clock edge of sf_dff_1 and to the falling clock edge of sf_lat_1, "
             "where the latch closes. Cells without a clock have no such columns, and neither has sf_sdff_1, because "
             "the characteriser does not drive its selects yet. Its rows give the least and greatest over every state "
             "of D, SI, SE and CLK and both stored bits, and its tree current counts both halves of the master's "
             "split tree.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - cell", "     - corner", "     - temperature", "     - swing (mV)",
             "     - tree current (uA)", "     - clock-to-Q, setup, hold"]
    for row in table:
        swing = f"{row['swing_min_mv']:.1f} to {row['swing_max_mv']:.1f}"
        tail = f"{row['tail_min_ua']:.1f} to {row['tail_max_ua']:.1f}"
        timing = row["note"] or f"{row['clock_to_q_ps']:.1f}, {row['setup_ps']:.1f}, {row['hold_ps']:.1f} ps"
        lines += [f"   * - {row['cell']}", f"     - {row['corner']}", f"     - {row['temp']} C",
                  f"     - {swing}", f"     - {tail}", f"     - {timing}"]
    lines += ["", check, ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="temperature table of the logic cells")
    parser.add_argument("--points", default=os.environ.get("POINTS", " ".join(map(str, POINTS))))
    parser.add_argument("--corners", default="tt ss")
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice")
    parser.add_argument("--work", default="build/temperature")
    parser.add_argument("--record", default="doc/temperature.csv")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)

    try:
        points = [int(point) for point in args.points.split()]
    except ValueError:
        print(f"temperature: points {args.points!r} are not whole degrees", file=sys.stderr)
        return 1
    corners = args.corners.split()
    unknown = [corner for corner in corners if corner not in CORNER_VDD]
    if not points or unknown:
        print(f"temperature: no points, or unknown corners {unknown}", file=sys.stderr)
        return 1

    try:
        runs = decks(points, corners, args.netlists)
        print(f"temperature: {len(runs)} runs at {points} C, corners {corners}")
        results = ngspice.run_many(runs, args.work, workers=args.workers, report=None)
        timing = clock_timing(points, corners, args.netlists, args.work, args.workers or 6)
        table = rows(gather(results, points, corners), points, corners, timing)

        # hand calculation at one point: tail current times the load's resistance
        anchor = next((row for row in table if row["corner"] == "tt" and row["temp"] == 27
                       and row["cell"] == "sf_buf_1"), None)
        if anchor is None:
            raise TableError("the hand check needs the tt, 27 C point")
        error = hand_check(anchor)
        check = (f"At tt and 27 C, sf_buf_1's tree current of {anchor['tail_min_ua']:.1f} uA times the load's "
                 f"{LOAD_OHM:.1f} ohm (rppd w = 1 um, l = 2 um, 260 ohm per square and two 35 ohm heads) "
                 f"gives {anchor['tail_min_ua'] * LOAD_OHM * 1e-3:.1f} mV against the simulated "
                 f"{anchor['swing_min_mv']:.1f} mV ({error:.1%} apart).")
        print(f"temperature: {check}")

        os.makedirs(args.work, exist_ok=True)
        write_csv(table, os.path.join(args.work, "temperature.csv"))
        run = f"``make temperature-commit`` on {time.strftime('%Y-%m-%d')}, points {' '.join(map(str, points))} C"
        write_rst(table, os.path.join(args.work, "temperature.rst"), check, run)
        print(f"temperature: wrote {args.work}/temperature.csv and temperature.rst")
        if args.record != "none":
            compared = compare_record(table, args.record)
            print(f"temperature: {compared} rows agree with {args.record} within {RECORD_TOLERANCE:.0%}")
    except (TableError, ngspice.NgspiceError, cdl.CdlError, benches.BenchError,
            liberty.CharacterisationError) as error:
        print(f"temperature: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
