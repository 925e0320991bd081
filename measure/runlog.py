"""Figures and failures in the logs of ngspice runs and their posts."""

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$")
# The operating point's gmin and source stepping warnings are not failures when a later step completes.
FAILURE = re.compile(r"(?m)^.*(?:[Tt]imestep too small|[Ee]rror|aborted|[Tt]raceback).*$")


def read_log(path):
    """{figure: value} printed as 'name = number', and the first failure line or ''.

    The measures of an aborted run read a truncated record, so a failed log gives no figures.
    """
    text = path.read_text(errors="replace")
    failure = FAILURE.search(text)
    if failure:
        return {}, failure[0].strip()[:100]
    return {name: float(value) for name, value in FIGURE.findall(text)}, ""
