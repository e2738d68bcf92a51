# ngspice runner

import concurrent.futures
import math
import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

CORNERS = {
    "tt": (("cornerMOSlv.lib", "mos_tt"), ("cornerHBT.lib", "hbt_typ"),
           ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")),
    "ss": (("cornerMOSlv.lib", "mos_ss"), ("cornerHBT.lib", "hbt_wcs"),
           ("cornerRES.lib", "res_wcs"), ("cornerCAP.lib", "cap_wcs")),
    "ff": (("cornerMOSlv.lib", "mos_ff"), ("cornerHBT.lib", "hbt_bcs"),
           ("cornerRES.lib", "res_bcs"), ("cornerCAP.lib", "cap_bcs")),
}

# The cells use no kit capacitor, so a kit without cornerCAP.lib still runs.
OPTIONAL_LIBRARIES = {"cornerCAP.lib"}

ERROR_LINE = re.compile(r"^\s*error\b|:\s*error\b", re.IGNORECASE)
FATAL_LINE = re.compile(r"\bfatal\b", re.IGNORECASE)
FAILED_LINE = re.compile(r"\bfailed\b", re.IGNORECASE)
ABORTED_LINE = re.compile(r"\baborted\b|timestep too small", re.IGNORECASE)
INTERRUPTED_LINE = re.compile(r"simulation interrupted|pause requested", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)\s*$")
RUN_PART = re.compile(r"^[A-Za-z0-9_.+-]+$")


class NgspiceError(RuntimeError):
    """A run that gave no trustworthy figures."""

    def __init__(self, message, kind="error", run=None):
        super().__init__(message, kind, run)
        self.message = message
        self.kind = kind
        self.run = run

    def __str__(self):
        prefix = f"{self.run}: " if self.run else ""
        return f"{prefix}{self.message}"


# Every analysis is cut off after this many time points (or sweep points) by a breakpoint,
# and ngspice bounds the iterations of each point by its own counts (itl1, itl2, itl4,
# gminsteps, srcsteps), which a deck may raise but not remove.
POINTS = 100000

# Wall-clock guard for a process that hangs outside every count, for example in a model's
# own code or on a read. Counts cannot bound that, so it stays at half the 60-minute CI budget,
# which no run that the counts allow comes near, and a hung run is still reported in CI.
HUNG_SECONDS = 1800


@dataclass(frozen=True)
class Deck:
    name: str
    circuit: str
    control: str
    figures: tuple
    points: int = POINTS
    timeout: int = HUNG_SECONDS


def kit_path(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set", kind="kit")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise NgspiceError(f"no {KIT} kit in {root}", kind="kit")
    return kit


def model_folder(pdk_root=None):
    return kit_path(pdk_root) / "libs.tech" / "ngspice" / "models"


def library_sections(path):
    text = Path(path).read_text(errors="replace")
    return {match.lower() for match in re.findall(r"^\s*\.lib\s+(\S+)\s*$", text,
                                                   re.IGNORECASE | re.MULTILINE)}


def model_lines(corner, pdk_root=None):
    if corner not in CORNERS:
        raise NgspiceError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}",
                           kind="kit")
    folder = model_folder(pdk_root)
    lines = []
    for library, section in CORNERS[corner]:
        path = folder / library
        if not path.is_file():
            if library in OPTIONAL_LIBRARIES:
                continue
            raise NgspiceError(f"{path} is missing", kind="kit")
        if section.lower() not in library_sections(path):
            raise NgspiceError(f"{path} has no .LIB {section}", kind="kit")
        if re.search(r"\s", str(path)):
            raise NgspiceError(f"model path {path} contains white space", kind="kit")
        lines.append(f".lib {path} {section}")
    return lines


def deck_text(deck):
    for line in deck.circuit.splitlines():
        word = line.strip().lower()
        if word.startswith((".control", ".endc")) or word == ".end":
            raise NgspiceError(f"circuit part holds {line.strip()!r}; the runner adds it",
                               kind="deck", run=deck.name)
    return "\n".join([
        f"* {deck.name}",
        deck.circuit.rstrip(),
        "",
        ".control",
        "set num_threads=1",
        f"stop after {deck.points}",
        deck.control.rstrip(),
        ".endc",
        "",
        ".end",
        "",
    ])


def run_folder(work, name):
    parts = name.split("/")
    for part in parts:
        if not RUN_PART.match(part) or part in (".", ".."):
            raise NgspiceError(f"run name part {part!r} is not a plain folder name",
                               kind="deck", run=name)
    return Path(work).joinpath(*parts)


def parse_figures(text, names, run=None):
    seen = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            seen.setdefault(match.group(1).lower(), []).append(match.group(2))
    figures = {}
    for name in names:
        values = seen.get(name.lower())
        if not values:
            raise NgspiceError(f"figure {name} was not printed", kind="absent", run=run)
        if len(set(values)) > 1:
            raise NgspiceError(f"figure {name} was printed with different values {values}",
                               kind="value", run=run)
        try:
            value = float(values[0])
        except ValueError:
            raise NgspiceError(f"figure {name} = {values[0]!r} is not a number",
                               kind="value", run=run) from None
        if not math.isfinite(value):
            raise NgspiceError(f"figure {name} = {values[0]} is not finite",
                               kind="value", run=run)
        figures[name] = value
    return figures


def check_output(text, run=None):
    lines = text.splitlines()
    for line in lines:
        if FAILED_LINE.search(line):
            # Gmin and source stepping may fail on the way to an operating
            # point that is then found; ngspice reports a real loss as an error.
            if re.match(r"\s*(warning|note):.*stepping", line, re.IGNORECASE):
                continue
            raise NgspiceError(f"ngspice reported: {line.strip()}", kind="measure", run=run)
    for line in lines:
        if INTERRUPTED_LINE.search(line):
            raise NgspiceError(f"ngspice reported: {line.strip()}; the analysis needed more "
                               "time points than its limit", kind="limit", run=run)
    for line in lines:
        if FATAL_LINE.search(line):
            raise NgspiceError(f"ngspice reported: {line.strip()}", kind="fatal", run=run)
        if ERROR_LINE.search(line) or ABORTED_LINE.search(line):
            raise NgspiceError(f"ngspice reported: {line.strip()}", kind="error", run=run)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def run(deck, work, ngspice="ngspice", pdk_root=None):
    if not whole(deck.points):
        raise NgspiceError(f"time-point limit {deck.points!r} is not a whole number from 1",
                           kind="deck", run=deck.name)
    if not whole(deck.timeout):
        raise NgspiceError(f"time-out {deck.timeout!r} is not a whole number of seconds",
                           kind="deck", run=deck.name)

    # find the tools and the kit
    kit = kit_path(pdk_root)
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise NgspiceError(f"{spiceinit} is missing", kind="kit", run=deck.name)
    environment = dict(os.environ)
    environment.update(PDK_ROOT=str(kit.parent), PDK=KIT, OMP_NUM_THREADS="1")
    executable = shutil.which(ngspice, path=environment.get("PATH"))
    if executable is None:
        raise NgspiceError(f"{ngspice} is not on PATH", kind="missing", run=deck.name)

    # write the run folder
    folder = run_folder(work, deck.name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text(deck))

    # run ngspice in its own process group, with no input to wait on after a breakpoint
    process = subprocess.Popen([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=deck.timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise NgspiceError(f"no result after {deck.timeout} s, so ngspice hung and was stopped",
                           kind="timeout", run=deck.name) from None
    output = stdout.decode(errors="replace")
    errors = stderr.decode(errors="replace")
    (folder / "ngspice.out").write_text(output)
    (folder / "ngspice.err").write_text(errors)

    # judge the output
    if process.returncode != 0:
        last = (errors.strip() or output.strip()).splitlines()[-3:]
        raise NgspiceError(f"ngspice exited with {process.returncode}: {' | '.join(last)}",
                           kind="exit", run=deck.name)
    check_output(errors + "\n" + output, run=deck.name)
    return parse_figures(output, deck.figures, run=deck.name)


def default_workers():
    return max(1, (os.cpu_count() or 2) - 1)


def _run_timed(deck, work, ngspice, pdk_root):
    start = time.monotonic()
    figures = run(deck, work, ngspice=ngspice, pdk_root=pdk_root)
    return figures, time.monotonic() - start


def run_many(decks, work, workers=None, ngspice="ngspice", pdk_root=None, report=None):
    decks = list(decks)
    names = [deck.name for deck in decks]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NgspiceError(f"run names used twice: {', '.join(repeated)}", kind="deck")
    workers = default_workers() if workers is None else workers
    if not isinstance(workers, int) or workers < 1:
        raise NgspiceError(f"worker count {workers!r} must be a whole number from 1",
                           kind="deck")

    # spread the runs, one ngspice a worker
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(_run_timed, deck, work, ngspice, pdk_root): deck.name
                   for deck in decks}
        try:
            for future in concurrent.futures.as_completed(pending):
                name = pending[future]
                figures, seconds = future.result()
                results[name] = figures
                if report:
                    report(f"ngspice: {name} done in {seconds:.1f} s "
                           f"({len(results)} of {len(decks)})")
        except BaseException:
            for future in pending:
                future.cancel()
            raise
    return {name: results[name] for name in names}
