"""Error count of a KLayout DRC report (lyrdb): python -m meas.drc_report REPORT.lyrdb"""

import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

from meas.table import MeasError, run_script


def errors(path):
    """{rule: count} of the items in a report; a clean run gives an empty Counter."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no DRC report (missing file)")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasError(f"{path}: unreadable DRC report ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise MeasError(f"{path}: not a DRC report (no categories or items)")

    rules = {category.findtext("name") for category in root.iter("category")}
    if not rules:
        raise MeasError(f"{path}: DRC report lists no rules")
    found = Counter()
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise MeasError(f"{path}: item of unknown rule {rule!r}")
        found[rule] += 1
    return found


def main(argv):
    if len(argv) != 2:
        raise MeasError("usage: python -m meas.drc_report REPORT.lyrdb")
    found = errors(argv[1])
    for rule, count in sorted(found.items()):
        print(f"{rule} = {count}")
    print(f"drc_errors = {sum(found.values())}")
    return 1 if found else 0


if __name__ == "__main__":
    run_script(lambda: main(sys.argv), "drc_report")
