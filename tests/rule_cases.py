"""Write the rule cases of tests/cases/rules as GDS files, one top cell named core each."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

CASES = Path(__file__).resolve().parent / "cases" / "rules"
TOP = "core"


def read_case(path):
    boxes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        fields = text.split()
        match = re.fullmatch(r"(\d+)/(\d+)", fields[0])
        if match is None or len(fields) != 5:
            raise ValueError(f"{path}:{number}: expected layer/datatype x1 y1 x2 y2")
        try:
            corners = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: a coordinate is not a number") from None
        boxes.append((int(match[1]), int(match[2]), db.DBox(*corners)))
    if not boxes:
        raise ValueError(f"{path}: no shapes")
    return boxes


def write_case(path, gds, orientation=db.DTrans.R0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    turn = db.DTrans(orientation)
    for layer, datatype, box in read_case(path):
        top.shapes(layout.layer(layer, datatype)).insert(turn * box)
    layout.write(str(gds))
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests/rule_cases.py", description=__doc__)
    parser.add_argument("cases", nargs="*", type=Path, help="case files (default: every case)")
    parser.add_argument("--out", type=Path, default=Path("build/rule_cases"))
    args = parser.parse_args(argv)

    cases = args.cases or sorted(CASES.glob("*.txt"))
    args.out.mkdir(parents=True, exist_ok=True)
    status = 0
    for case in cases:
        gds = args.out / f"{case.stem}.gds"
        try:
            write_case(case, gds)
        except (OSError, ValueError) as error:
            print(f"rule_cases: {error}", file=sys.stderr)
            status = 1
            continue
        print(gds)
    return status


if __name__ == "__main__":
    sys.exit(main())
