# ---------------------------------------------------------------------------
# count_faults.py   violations in the DRC reports of the routed block
# ---------------------------------------------------------------------------
"""Print the number of violations in DRC reports.

    python3 flow/count_faults.py lyrdb FILE...   KLayout report databases
    python3 flow/count_faults.py drt FILE        report of OpenROAD's check_drc
"""
import sys
import xml.etree.ElementTree as tree

DRT_FIELDS = ("violation type:", "srcs:", "bbox =")


class ReportError(Exception):
    pass


def count_lyrdb(paths):
    errors = 0
    for path in paths:
        try:
            root = tree.parse(path).getroot()
        except tree.ParseError as error:
            raise ReportError(f"{path}: {error}") from error
        items = root.find("items")
        if root.tag != "report-database" or items is None:
            raise ReportError(f"{path} is not a KLayout report database")
        errors += len(items.findall("item"))
    return errors


def count_drt(path):
    violations = 0
    boxes = 0
    with open(path) as report:
        for number, line in enumerate(report, 1):
            line = line.strip()
            if not line:
                continue
            if not line.startswith(DRT_FIELDS):
                raise ReportError(f"{path}:{number}: unexpected line '{line}'")
            violations += line.startswith("violation type:")
            boxes += line.startswith("bbox =")

    # every violation ends with its box, so a cut report shows up here
    if boxes != violations:
        raise ReportError(f"{path}: {violations} violations but {boxes} boxes")
    return violations


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("lyrdb", "drt") \
            or (arguments[0] == "drt" and len(arguments) != 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if arguments[0] == "lyrdb":
            print(count_lyrdb(arguments[1:]))
        else:
            print(count_drt(arguments[1]))
    except (OSError, ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
