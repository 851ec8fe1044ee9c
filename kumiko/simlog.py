"""Lines that `signoff sim` prints, as the page writers of the crossings and
the mode changes read them from their logs."""

import re

NUMBER = r"-?[0-9.]+(?:e[-+]?[0-9]+)?"
# a measure that a bench's may_fail lets fail is printed as none;
# several prints in one run give a range, and mismatch samples add their sigma
FIGURE = re.compile(rf"^(\w+)=({NUMBER}|none)(?:\.\.({NUMBER})(?:\(sigma ({NUMBER})\))?)?$", re.IGNORECASE)
ROW = re.compile(r"^row (?P<name>[^,]+), (?P<status>[^:]+): (?P<rest>.*)$")
EXIT = re.compile(r"^exit status (\d+)$")
GOOD_STATUS = ("met", "measured")


class Garbled(Exception):
    pass


def figure_items(body):
    """(name, least, greatest, sigma) of each figure of one printed line, or
    None where the line is not a list of figures, as when it reports a failure."""
    figures = []
    for item in body.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            return None
        figures.append(match.groups())
    return figures


def missed_rows(run):
    """Names of the rows of a parsed run that were neither met nor measured."""
    return [row["name"] for row in run["rows"] if not row["status"].startswith(GOOD_STATUS)]
