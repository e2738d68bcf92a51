# Speed bench of sf_dff_1

import argparse
import math
import os
import resource
import sys
import threading
import time
from dataclasses import dataclass, replace

from . import benches, liberty, limits, ngspice, toggle

CELL = "sf_dff_1"
CONFIG = "signoff/slipflop.toml"
VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
FIGURES = ("clock_to_q_ps", "divide_ghz", "full_swing_toggle_ghz")

# Both searches run on the toggle table's logic range, so they share the runs at its two ends
# and at its first midpoint. They halve the range fewer times than the table's eight, which
# keeps the bench to about twelve divider runs and three and a half minutes of one core. Each
# figure is the highest frequency that passed, below the true rate by less than one bracket.
LOW_HZ = toggle.LOW_HZ
HIGH_HZ = toggle.LOGIC_HIGH_HZ
DIVIDE_STEPS = 6
FULL_SWING_STEPS = 5


class GoalError(RuntimeError):
    pass


@dataclass(frozen=True)
class Signoff:
    """The corner, files and run folder that signoff gives one run of the bench."""
    corner: str
    vdd: float
    temp: float
    header: str
    netlist: str
    folder: str


def signoff_run(environment):
    missing = [name for name in VARIABLES if not environment.get(name)]
    if missing:
        raise GoalError(f"{', '.join(missing)} not set; signoff runs this bench")
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise GoalError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} or SIGNOFF_TEMP "
                        f"{environment['SIGNOFF_TEMP']!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(temp)):
        raise GoalError(f"VCC {vdd} V at {temp} C is not a supply and temperature to simulate")
    netlist = environment["SIGNOFF_NETLIST"]
    if not os.path.isfile(netlist):
        raise GoalError(f"{netlist}: signoff's netlist of {CELL} is missing")
    with open(environment["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    return Signoff(environment["SIGNOFF_CORNER"], vdd, temp, header, netlist, environment["SIGNOFF_DIR"])


# clock-to-Q

def slower(delays, label):
    """The larger of the rise and fall delays in ps, and which it is."""
    for direction in ("rise", "fall"):
        value = delays.get(direction)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise GoalError(f"{label}: {direction} delay {value!r} ps is not a positive number")
    direction = "rise" if delays["rise"] >= delays["fall"] else "fall"
    return delays[direction], direction


def clock_to_q(run, bias, config, report):
    """Clock-to-Q of the characteriser at its nominal slew and load, the larger of rise and fall."""
    _, fixture_of = liberty.read_config(config)
    corner = liberty.Corner(run.corner, run.vdd, run.temp, header=run.header)
    found = liberty.nominal_timing([CELL], [corner], {CELL: run.netlist}, os.path.abspath(bias), fixture_of,
                                   os.path.join(run.folder, "clock"), 1, report, constraints=False)
    delays = found[(corner.name, CELL)]["clock_to_q"]
    report(f"speed: clock-to-Q rise {delays['rise']:.2f} ps, fall {delays['fall']:.2f} ps at "
           f"{liberty.NOMINAL_SLEW_PS} ps and {liberty.NOMINAL_LOAD_FF} fF")
    return slower(delays, f"{CELL} clock-to-Q")[0]


# divider searches

def judged(point, threshold):
    """The same run judged against another pass mark."""
    times, q, q_n = point.wave
    cycles = tuple(toggle.judge_run(point.run, times, toggle.difference_mv(q, q_n), list(point.edges), threshold))
    if len(cycles) != toggle.CYCLES:
        raise GoalError(f"{point.run}: judged {len(cycles)} cycles, expected {toggle.CYCLES}")
    return replace(point, cycles=cycles)


class Divider:
    """Divide-by-two runs by clock frequency, each simulated once and judged against any pass mark."""

    def __init__(self, simulate, report=print):
        self.simulate = simulate
        self.report = report
        self.points = {}

    def point(self, frequency):
        if frequency not in self.points:
            self.points[frequency] = self.simulate(frequency, f"run{len(self.points) + 1}")
        return self.points[frequency]

    def judge(self, threshold, search):
        def passes(frequency, step):
            point = judged(self.point(frequency), threshold)
            self.report(f"speed: {search} {frequency / 1e9:7.3f} GHz ({step}, {point.run}) {point.summary()}")
            return point.passes
        return passes


def search(divider, swing_min_mv, divide_steps=DIVIDE_STEPS, full_swing_steps=FULL_SWING_STEPS):
    """Brackets in Hz of the divide-by-two rate with any clean toggle and with a full swing."""
    divide = toggle.bisect(divider.judge(toggle.HYSTERESIS_MV, "divide"), LOW_HZ, HIGH_HZ, divide_steps)
    toggle.check_rising_edge(divider.point(LOW_HZ))
    full_swing = toggle.bisect(divider.judge(swing_min_mv, "full swing"), LOW_HZ, HIGH_HZ, full_swing_steps)
    return divide, full_swing


def divider_runs(run, bias, swing_min_mv, report):
    """A divider on signoff's netlist and header, one ngspice run at a time."""
    setting = toggle.Setting(run.corner, run.vdd, tuple(run.header.splitlines()), run.temp)
    bench = toggle.Bench(run.netlist, bias, run.folder, threading.BoundedSemaphore(1), swing_min_mv, report=report)

    # judge each run as a clean toggle first, the mark that passes most
    def simulate(frequency, name):
        return toggle.measure_point(bench, f"{run.corner}/divider/{name}", setting, frequency,
                                    toggle.HYSTERESIS_MV)
    return Divider(simulate, report)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"clock-to-Q and divide-by-two rates of {CELL}, "
                                                 "as a signoff command")
    parser.add_argument("cell", choices=[CELL])
    parser.add_argument("--bias", default=benches.BIAS_NETLIST)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default=limits.LIMITS_FILE)
    parser.add_argument("--divide-steps", type=int, default=DIVIDE_STEPS)
    parser.add_argument("--full-swing-steps", type=int, default=FULL_SWING_STEPS)
    args = parser.parse_args(argv)

    started = time.monotonic()

    # report with the time so far
    def report(message):
        print(f"{message} ({time.monotonic() - started:.0f} s)", flush=True)

    try:
        if args.divide_steps < 1 or args.full_swing_steps < 1:
            raise GoalError(f"{args.divide_steps} and {args.full_swing_steps} halvings; each search needs one or more")
        run = signoff_run(os.environ)
        if not os.path.isfile(args.bias):
            raise GoalError(f"{args.bias} is missing; run make extract first")
        swing_min_mv = limits.band(args.limits)[0] * 1e3
        report(f"speed: {CELL} from {run.netlist} at {run.corner}, {run.vdd:g} V, {run.temp:g} C; searches "
               f"from {LOW_HZ / 1e9:g} to {HIGH_HZ / 1e9:g} GHz in {args.divide_steps} and "
               f"{args.full_swing_steps} halvings, full swing from {swing_min_mv:g} mV")

        delay = clock_to_q(run, args.bias, args.config, report)
        divider = divider_runs(run, args.bias, swing_min_mv, report)
        divide, full_swing = search(divider, swing_min_mv, args.divide_steps, args.full_swing_steps)
        for label, (low, high) in (("divides", divide), ("full swing", full_swing)):
            print(f"# {label} up to {low / 1e9:.3f} GHz ({divider.point(low).run}), "
                  f"fails at {high / 1e9:.3f} GHz ({divider.point(high).run})")
    except (GoalError, toggle.ToggleError, liberty.CharacterisationError, limits.LimitsError,
            ngspice.NgspiceError, OSError) as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {len(divider.points)} divider runs, {time.monotonic() - started:.0f} s, "
          f"ngspice processor time {used.ru_utime + used.ru_stime:.0f} s")
    for name, value in zip(FIGURES, (delay, divide[0] / 1e9, full_swing[0] / 1e9)):
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
