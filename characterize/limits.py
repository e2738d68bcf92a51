# Limits of the specification

import math
import os
import tomllib

LIMITS_FILE = "signoff/slipflop.limits.toml"

# figure kinds whose rows must agree across cells, with the side that bounds them
KINDS = {
    "swing_min": "min",
    "swing_max": "max",
    "tail_min": "min",
    "tail_max": "max",
    "hbt_vce_max": "max",
    "hbt_vbc_max": "max",
    "hbt_ic_max": "max",
    "nmos_vgs_max": "max",
    "nmos_vgd_max": "max",
    "nmos_vds_max": "max",
    "disabled_current": "max",
    "power": "max",
}


class LimitsError(ValueError):
    pass


def read_rows(path=LIMITS_FILE):
    """Binding [[spec]] rows of the limits file, stretch rows left out."""
    if not os.path.isfile(path):
        raise LimitsError(f"{path}: no limits file")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: {error}") from None
    rows = [row for row in data.get("spec", []) if not row.get("stretch")]
    if not rows:
        raise LimitsError(f"{path}: no [[spec]] rows")
    return rows


def bound(kind, path=LIMITS_FILE, rows=None):
    """The one bound that every binding row of a figure kind states, in the rows' unit."""
    if kind not in KINDS:
        raise LimitsError(f"{kind}: not a figure kind of the specification")
    side = KINDS[kind]
    rows = read_rows(path) if rows is None else rows
    values = set()
    for row in rows:
        figure = row.get("figure", "")
        if figure.rpartition(".")[2] != kind:
            continue
        value = row.get(side)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LimitsError(f"{path}: row {row.get('name')!r} has no finite {side} for {kind}")
        values.add(float(value))
    if not values:
        raise LimitsError(f"{path}: no binding row bounds {kind}")
    if len(values) > 1:
        raise LimitsError(f"{path}: rows of {kind} disagree on their {side} ({sorted(values)})")
    return values.pop()


def band(path=LIMITS_FILE):
    """Swing band in volts, least and greatest."""
    rows = read_rows(path)
    low, high = bound("swing_min", path, rows) / 1e3, bound("swing_max", path, rows) / 1e3
    if not low < high:
        raise LimitsError(f"{path}: swing band {low} to {high} V is empty")
    return low, high


def devices(path=LIMITS_FILE):
    """Device limits in V and mA: VCE, forward VBC, collector current, and the NMOS rating."""
    rows = read_rows(path)
    nmos = {bound(kind, path, rows) for kind in ("nmos_vgs_max", "nmos_vgd_max", "nmos_vds_max")}
    if len(nmos) > 1:
        raise LimitsError(f"{path}: the NMOS rows state different ratings ({sorted(nmos)})")
    return {"vce": bound("hbt_vce_max", path, rows), "vbc": bound("hbt_vbc_max", path, rows),
            "ic": bound("hbt_ic_max", path, rows), "nmos": nmos.pop()}
