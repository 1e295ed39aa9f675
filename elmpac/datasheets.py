"""CACE runs of the storage cell's datasheets, judged by CACE's own summary.

    python -m elmpac.datasheets [KIT ...] [--source schematic pex] [-j N]
    python -m elmpac.datasheets --figures [KIT ...]     copies a few of the last run's plots into docs/datasheets

Each run writes its report (the summary and the plots) into build/cace/KIT/report. The extracted source is the
netlist that `signoff extract` writes, the one that the sign-off runs simulate, placed where CACE looks for its
pex netlist, so that CACE does not extract the layout again itself.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import tech
from .cace import CELL, FOLDER, PROJECT

SOURCES = ("schematic", "pex")
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "µ": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}
# the plots of the extracted run that the datasheet documents show, shrunk to this fraction
DOC_PLOTS = ("transfer_curve", "settling_waveform", "droop_high", "noise_spectrum")
DOC_SCALE = 0.6
# CACE skips a layout measurement on the schematic, by design
SKIPPED_ON_SCHEMATIC = {"magic_area"}


class DatasheetError(RuntimeError):
    pass


def summary_rows(text):
    """[{parameter, tool, result, limit, value, status}] of a CACE summary (summary.md); a table that is missing
    or a row that can't be read stops it."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or "Parameter" not in lines[0] or "Status" not in lines[0]:
        raise DatasheetError("the CACE summary has no parameter table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    wanted = ("Parameter", "Tool", "Result", "Max Limit", "Max Value", "Status")
    if any(name not in header for name in wanted):
        raise DatasheetError(f"the CACE summary's table lacks a column of {', '.join(wanted)}")
    found = []
    for line in lines[2:]:
        cells = [cell.strip().replace("\u200b", "") for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"a row of the CACE summary can't be read: {line.strip()}")
        row = dict(zip(header, cells))
        status = row["Status"].split()[0] if row["Status"] else ""
        if status not in ("Pass", "Fail", "Error", "Skip", "Unknown", "Canceled"):
            raise DatasheetError(f"a row of the CACE summary has no known status: {line.strip()}")
        found.append({"parameter": row["Parameter"], "tool": row["Tool"], "result": row["Result"],
                      "limit": row["Max Limit"], "value": row["Max Value"], "status": status})
    if not found:
        raise DatasheetError("the CACE summary's table has no rows")
    return found


def quantity(text, unit):
    """A summary value such as '1.417 mV' in UNIT (a prefix and the same base, mV or uV)."""
    found = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*(\S*)", text.strip())
    if not found:
        raise DatasheetError(f"the CACE summary value {text!r} is no number")
    number, given = float(found.group(1)), found.group(2)
    if given == unit:
        return number
    base = unit[1:] if unit[:1] in UNITS and len(unit) > 1 else unit
    if not given.endswith(base) or given[:-len(base)] not in UNITS or unit[:-len(base)] not in UNITS:
        raise DatasheetError(f"the CACE summary value {text!r} is not in a unit of {unit}")
    return number * UNITS[given[:-len(base)]] / UNITS[unit[:-len(base)]]


def failures(rows, source):
    """The rows of a summary that did not pass, as text."""
    bad = []
    for row in rows:
        if row["status"] == "Pass":
            continue
        if row["status"] == "Skip" and source == "schematic" and row["tool"] in SKIPPED_ON_SCHEMATIC:
            continue
        bad.append(f"{row['parameter']} {row['result']}: {row['status']} ({row['value'] or 'no value'}, "
                   f"limit {row['limit']})")
    return bad


def extracted(kit):
    """signoff's extracted netlist of the cell, where CACE finds its pex netlist; written after the layout, so
    that CACE takes it as current."""
    run = subprocess.run(["signoff", "extract", f"signoff/pipeline_{kit}.toml", CELL], cwd=PROJECT,
                         capture_output=True, text=True)
    source = PROJECT / "build" / "extracted" / f"{CELL}.spice"
    if run.returncode != 0 or not source.is_file():
        raise DatasheetError(f"signoff extract of {kit} {CELL} failed:\n{run.stdout}{run.stderr}")
    target = PROJECT / "build" / "cace" / kit / "netlist" / "pex" / f"{CELL}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, target)
    return target


def run_cace(datasheet, source, run_path, jobs, parameters=()):
    """Runs CACE on one datasheet and returns its summary's text. CACE exits 0 with --nofail, and also when it
    can't read the datasheet, so the summary it leaves is what counts."""
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set; CACE finds the kit's xschemrc and spiceinit under it")
    run_path = Path(run_path)
    shutil.rmtree(run_path, ignore_errors=True)
    command = [sys.executable, "-m", "cace", str(datasheet), "--source", source, "--nofail", "--no-progress-bar",
               "-j", str(jobs), "--run-path", str(run_path.resolve())]
    if parameters:
        command += ["-p", *parameters]
    run = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True)
    (run_path.parent / f"{run_path.name}.log").write_text(run.stdout + run.stderr)
    summaries = sorted(run_path.glob("RUN_*/summary.md"))
    if run.returncode != 0 or len(summaries) != 1:
        raise DatasheetError(f"CACE on {datasheet} ({source}) left no summary (exit {run.returncode}); see "
                             f"{run_path.parent / (run_path.name + '.log')}")
    return summaries[0].read_text()


def figures(kit, folder=None):
    """The documents' copies of the last extracted run's plots, docs/datasheets/KIT_PLOT.png, shrunk to a
    palette image."""
    from PIL import Image

    folder = PROJECT / "docs" / "datasheets" if folder is None else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in DOC_PLOTS:
        source = PROJECT / "build" / "cace" / kit / "report" / CELL / "pex" / f"{name}.png"
        if not source.is_file():
            raise DatasheetError(f"{source}: no plot; run make datasheets first")
        with Image.open(source) as image:
            size = (round(image.width * DOC_SCALE), round(image.height * DOC_SCALE))
            small = image.convert("RGB").resize(size, Image.LANCZOS).quantize(colors=64)
            target = folder / f"{kit}_{name}.png"
            small.save(target, optimize=True)
            written.append(target)
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("kits", nargs="*")
    ap.add_argument("--source", nargs="+", choices=SOURCES, default=list(SOURCES))
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--figures", action="store_true", help="copy the last run's plots into docs/datasheets")
    args = ap.parse_args(argv)
    bad = []
    try:
        if args.figures:
            for kit in args.kits or tech.kits():
                for path in figures(kit):
                    print(f"datasheets: wrote {path.relative_to(PROJECT)}")
            return 0
        for kit in args.kits or tech.kits():
            tech.load(kit)
            for source in args.source:
                shutil.rmtree(PROJECT / "build" / "cace" / kit / "report" / CELL / source, ignore_errors=True)
                if source == "pex":
                    extracted(kit)
                text = run_cace(FOLDER / kit / f"{CELL}.yaml", source, PROJECT / "build" / "cace" / kit / "runs" /
                                source, args.jobs)
                rows = summary_rows(text)
                report = PROJECT / "build" / "cace" / kit / "report" / f"summary_{source}.md"
                report.parent.mkdir(parents=True, exist_ok=True)
                report.write_text(text)
                missed = failures(rows, source)
                bad += [f"{kit} {source}: {line}" for line in missed]
                print(f"datasheets: {kit} {source}: {len(rows) - len(missed)} of {len(rows)} rows pass; "
                      f"report in build/cace/{kit}/report")
    except (DatasheetError, tech.KitError, OSError) as error:
        print(f"datasheets: {error}", file=sys.stderr)
        return 2
    for line in bad:
        print(f"datasheets: not met: {line}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
