"""Figures that a bench prints in its log as "name = number" lines."""
import re

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(log, tool):
    """Every figure of a bench's log; an unreadable number stops the calling tool."""
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise SystemExit(f"{tool}: {log}: unreadable figure {line.strip()!r}") from None
    return figures
