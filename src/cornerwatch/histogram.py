# Kit error histograms
import csv
import json
from pathlib import Path

import numpy as np

from . import kit
from .config import FLAVOURS, ROOT
from .errors import CornerwatchError

SIGNOFF = ROOT / "build" / "signoff" / "cornerwatch"
EDGES = (0, 1, 2, 3, 5, 7.5, 10, 15, 20, 25, 35, 50)
BAR = 50


def log(message):
    print(f"[histogram] {message}", flush=True)


def read_entries(path):
    """Relative error in percent of each table entry against the kit, by (cell, table)."""
    path = Path(path)
    if not path.is_file():
        raise CornerwatchError(f"{path}: sign-off reference table not found; run signoff first")
    entries = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"cell", "table", "own_ps", "kit_ps"} - set(reader.fieldnames or ())
        if missing:
            raise CornerwatchError(f"{path}: columns {', '.join(sorted(missing))} missing")
        for number, row in enumerate(reader, 2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise CornerwatchError(f"{path}:{number}: own_ps or kit_ps is not a number") from None
            if kit == 0:
                raise CornerwatchError(f"{path}:{number}: kit value is zero, so its error has no scale")
            entries.append((row["cell"], row["table"], 100.0 * abs(own - kit) / abs(kit)))
    if not entries:
        raise CornerwatchError(f"{path}: no table entries")
    return entries


def counts(errors, edges=EDGES):
    """Entries per bin [edge, next edge); the last bin takes everything past the last edge."""
    bins = [0] * len(edges)
    for error in errors:
        index = sum(1 for edge in edges[1:] if error >= edge)
        bins[index] += 1
    return bins


def labels(edges=EDGES):
    return [f"{low:g} to {high:g} %" for low, high in zip(edges, edges[1:])] + [f"{edges[-1]:g} % and more"]


def flavour_medians(entries):
    """Median error in percent of each flavour's entries, flavours in the order R, L, SL."""
    groups = {}
    for cell, _, error in entries:
        groups.setdefault(kit.flavour_of(cell), []).append(error)
    return {flavour: (len(groups[flavour]), float(np.median(groups[flavour])))
            for flavour in FLAVOURS if flavour in groups}


def render(corner, entries, median, run):
    lines = [f"# Error against the kit's tables at {corner}", "",
             f"Made by `cornerwatch histogram` from the sign-off report of {run}. Each entry is one delay or slew "
             f"table value at the kit's own grid point, as the sign-off interpolated it from the written library. "
             f"The sign-off's median over all {len(entries)} entries is {median:.2f} %.", "",
             "| flavour | entries | median |", "|---|---|---|"]
    for flavour, (count, value) in flavour_medians(entries).items():
        lines.append(f"| {flavour} | {count} | {value:.2f} % |")
    lines.append("")
    groups = {"all": [error for _, _, error in entries]}
    for cell, table, error in entries:
        groups.setdefault(f"{cell} {table}", []).append(error)
    for name, errors in groups.items():
        lines += [f"## {name}", "", "| error | entries | |", "|---|---|---|"]
        bins = counts(errors)
        peak = max(bins) or 1
        for label, count in zip(labels(), bins):
            lines.append(f"| {label} | {count} | {'#' * round(BAR * count / peak)} |")
        lines.append("")
    return "\n".join(lines)


def write_histograms(signoff=SIGNOFF, out=ROOT / "build" / "reports", run="the last make check"):
    report_path = Path(signoff) / "report.json"
    if not report_path.is_file():
        raise CornerwatchError(f"{report_path}: sign-off report not found; run signoff first")
    try:
        figures = json.loads(report_path.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CornerwatchError(f"{report_path}: no figures section ({error})") from None
    tables = sorted(Path(signoff, "models").glob("reference.*.csv"))
    if not tables:
        raise CornerwatchError(f"{signoff}/models: no reference table; the sign-off compared no corner")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for table in tables:
        corner = table.name[len("reference."):-len(".csv")]
        key = f"kit_median_error_{corner}_plain_pct"
        if key not in figures:
            raise CornerwatchError(f"{report_path}: figure {key} missing")
        path = out / f"kit_error_{corner}.md"
        path.write_text(render(corner, read_entries(table), float(figures[key]), run))
        log(f"wrote {path}")
    return 0
