"""petac_sar: the logic's power figures from OpenSTA's report_power.

Usage: python3 flow/power_report.py REPORT CONVERSIONS HITS

Prints logic_uw and its parts, or nothing and exit status 1 when the report
is missing or garbled, or when the stimulus did not convert every hit.
"""

import math
import re
import sys
from pathlib import Path

ROWS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    """The power report is missing, garbled or inconsistent."""


def parse_power(text):
    """Internal, switching, leakage and total power in W for each group."""
    table = {}
    for row in ROWS:
        match = re.search(
            rf"^{row}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\b",
            text, re.MULTILINE)
        if not match:
            raise ReportError(f"no {row} row")
        values = [float(v) for v in match.groups()]
        if not all(math.isfinite(v) and v >= 0 for v in values):
            raise ReportError(f"{row}: {values}")
        internal, switching, leakage, total = values
        if not math.isclose(internal + switching + leakage, total,
                            rel_tol=2e-3, abs_tol=1e-12):
            raise ReportError(f"{row}: parts do not add up to {total}")
        table[row] = dict(internal=internal, switching=switching,
                          leakage=leakage, total=total)
    groups = sum(table[row]["total"] for row in ROWS[:-1])
    if not math.isclose(groups, table["Total"]["total"], rel_tol=2e-3):
        raise ReportError("groups do not add up to the total")
    if table["Total"]["total"] <= 0:
        raise ReportError("no power")
    return table


def figures(table):
    """Figures in uW, and the clock network's share of the total."""
    total = table["Total"]
    uw = 1e6
    return [
        ("logic_uw", total["total"] * uw),
        ("internal_uw", total["internal"] * uw),
        ("switching_uw", total["switching"] * uw),
        ("leakage_uw", total["leakage"] * uw),
        ("registers_uw", table["Sequential"]["total"] * uw),
        ("gates_uw", table["Combinational"]["total"] * uw),
        ("clock_uw", table["Clock"]["total"] * uw),
        ("clock_share", table["Clock"]["total"] / total["total"]),
    ]


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 1
    try:
        path = Path(argv[1])
        if not path.is_file():
            raise ReportError(f"{path}: missing")
        conversions, hits = int(argv[2]), int(argv[3])
        if hits <= 0 or conversions != hits:
            raise ReportError(f"{conversions} conversions for {hits} hits")
        lines = figures(parse_power(path.read_text()))
    except (ReportError, ValueError) as error:
        print(f"power_report: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
