"""One typical figure of the storage cell's CACE datasheet against the same figure from signoff, on the schematic.

    python -m elmpac.checks.cace_signoff KIT [--row transfer] [--corner tt]

CACE runs the datasheet's parameter of the row at the one corner, from a copy of the datasheet cut to it, and
`signoff sim pipeline_KIT ROW --schematic --corner CORNER` runs the sign-off bench. The two figures must agree
within 5 % of signoff's.
"""

import argparse
import csv
import io
import os
import subprocess
import sys

import yaml

from .. import cace, datasheets, tech

TOLERANCE = 0.05


class CheckError(Exception):
    """An input that the comparison cannot judge."""


def agree(cace_value, signoff_value, tolerance=TOLERANCE):
    """(within tolerance, relative difference) of a CACE figure against signoff's."""
    if signoff_value == 0:
        raise CheckError("signoff's figure is zero, so no relative difference can be taken")
    difference = (cace_value - signoff_value) / abs(signoff_value)
    return abs(difference) <= tolerance, difference


def cut(sheet, row, corner, root):
    """The datasheet cut to the parameter that holds ROW, at CORNER only, with its root at ROOT; the
    parameter and its result name."""
    found = [(name, parameter) for name, parameter in sheet.get("parameters", {}).items()
             if any(spec.get("display") == row for spec in parameter.get("spec", {}).values())]
    if len(found) != 1:
        raise CheckError(f"the datasheet has {len(found)} parameters with row {row}")
    name, parameter = found[0]
    result = next(key for key, spec in parameter["spec"].items() if spec.get("display") == row)
    corners = parameter.get("conditions", {}).get("corner", {}).get("enumerate", [])
    if corner not in corners:
        raise CheckError(f"the datasheet's {name} parameter does not run at {corner} (it runs at "
                         f"{', '.join(map(str, corners)) or 'no corner'})")
    copy = {**sheet, "paths": {**sheet["paths"], "root": str(root)}, "parameters": {name: {
        **parameter, "conditions": {**parameter["conditions"], "corner": {"enumerate": [corner]}}}}}
    copy["parameters"][name].pop("plot", None)
    return copy, name, result


def cace_figure(summary, parameter, result, unit):
    """The figure of one result in CACE's summary, in UNIT; a row that CACE did not judge fails."""
    rows = [item for item in datasheets.summary_rows(summary)
            if item["parameter"] == parameter and item["result"] == result]
    if len(rows) != 1:
        raise CheckError(f"the CACE summary has {len(rows)} rows of {parameter} {result}")
    if rows[0]["status"] not in ("Pass", "Fail"):
        raise CheckError(f"CACE did not judge {parameter} {result}: {rows[0]['status']}")
    try:
        return datasheets.quantity(rows[0]["value"], unit)
    except datasheets.DatasheetError as error:
        raise CheckError(str(error)) from None


def signoff_figure(values, row, corner):
    """(figure, unit) of ROW at CORNER in signoff's spec/values.csv, which must come from the schematic."""
    try:
        found = [item for item in csv.DictReader(io.StringIO(values))
                 if item.get("row") == row and item.get("where") == corner]
    except csv.Error as error:
        raise CheckError(f"signoff's values can't be read: {error}") from None
    if len(found) != 1:
        raise CheckError(f"signoff's values have {len(found)} entries of {row} at {corner}")
    if found[0].get("netlist") != "schematic":
        raise CheckError(f"signoff's {row} at {corner} comes from the {found[0].get('netlist')} netlist, "
                         "not the schematic")
    try:
        return float(found[0]["value"]), found[0]["unit"]
    except (TypeError, ValueError):
        raise CheckError(f"signoff's {row} at {corner} is no number: {found[0].get('value')!r}") from None


def run_signoff(kit, row, corner):
    config = f"signoff/pipeline_{kit}.toml"
    run = subprocess.run(["signoff", "sim", config, row, "--schematic", "--corner", corner],
                         cwd=cace.PROJECT, capture_output=True, text=True)
    values = cace.PROJECT / "build" / "signoff" / f"pipeline_{kit}.sim.{row}" / "spec" / "values.csv"
    if run.returncode != 0 or not values.is_file():
        raise CheckError(f"signoff sim {config} {row} failed (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    return values.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kit")
    parser.add_argument("--row", default="transfer")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        tech.load(args.kit)
        source = cace.FOLDER / args.kit / f"{cace.CELL}.yaml"
        try:
            sheet = yaml.safe_load(source.read_text())
        except (OSError, yaml.YAMLError) as error:
            raise CheckError(f"{source}: {error}") from None
        folder = cace.PROJECT / "build" / "cace" / args.kit / "compare"
        folder.mkdir(parents=True, exist_ok=True)
        copy, parameter, result = cut(sheet, args.row, args.corner, os.path.relpath(cace.PROJECT, folder))
        (folder / f"{cace.CELL}.yaml").write_text(cace.dump(copy) + "\n")
        summary = datasheets.run_cace(folder / f"{cace.CELL}.yaml", "schematic", folder / "runs", 1, [parameter])
        signoff_value, unit = signoff_figure(run_signoff(args.kit, args.row, args.corner), args.row, args.corner)
        cace_value = cace_figure(summary, parameter, result, unit)
        ok, difference = agree(cace_value, signoff_value)
    except (CheckError, datasheets.DatasheetError, tech.KitError) as error:
        print(f"cace_signoff: {args.kit}: cannot judge: {error}", file=sys.stderr)
        return 2
    print(f"cace_signoff: {args.kit} {args.row} at {args.corner} on the schematic: CACE {cace_value:g} {unit}, "
          f"signoff {signoff_value:g} {unit} ({100 * difference:+.2f} %, at most {100 * TOLERANCE:g} %) "
          f"{'pass' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
