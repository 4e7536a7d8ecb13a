import argparse
import sys
import time

from oxdroop.extract import ExtractError, extract_cells, flow_cells
from oxdroop.extract.lvs import lvs_cells


def cell_list(value):
    cells = [cell.strip() for cell in value.split(",") if cell.strip()]
    if not cells:
        raise argparse.ArgumentTypeError("no cell named")
    return cells


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m oxdroop.extract")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="extract kit cells with Magic")
    extract.add_argument("--out", required=True)
    extract.add_argument("--cells", type=cell_list)
    extract.add_argument("--parasitics", choices=["rc", "c"], default="rc")

    lvs = commands.add_parser("lvs", help="compare reduced netlists with the kit CDL in netgen")
    lvs.add_argument("--cells", type=cell_list)
    lvs.add_argument("--dir", default="tests/cases/cells")

    options = parser.parse_args(arguments)
    start = time.monotonic()
    try:
        cells = options.cells or flow_cells()
        if options.command == "extract":
            for path in extract_cells(cells, options.out, options.parasitics):
                print(f"wrote {path}")
            print(f"extracted {len(cells)} cells in {time.monotonic() - start:.1f} s")
            return 0
        results = lvs_cells(cells, options.dir)
    except ExtractError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for cell, passed, found in results:
        print(f"{cell}: {'pass' if passed else 'FAIL'}: {found}")
    failed = [cell for cell, passed, _ in results if not passed]
    print(f"lvs of {len(results)} cells in {time.monotonic() - start:.1f} s, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
