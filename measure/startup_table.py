"""Tabulate the long start-up runs, one row a corner, failures too."""

import pathlib
import re
import sys

FIGURES = ("xg_amp_v", "xg_amp_before_v", "im_run_ma", "idd_ua", "edge20_us")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_run(log):
    """{figure: value} from one run's log, and the reason when the run failed.

    The measures of an aborted run read a truncated record, so a failed run gives no figures.
    """
    if not log.is_file():
        return {}, "no run log"
    text = log.read_text(errors="replace")
    # The operating point's gmin warnings are not failures when a later homotopy step completes.
    error = re.search(r"(?m)^.*(?:Timestep too small|[Ee]rror|aborted).*$", text)
    if error:
        return {}, error[0].strip()[:80]
    found = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)
        if match:
            found[name] = float(match[1])
    missing = [name for name in FIGURES if name not in found]
    return found, f"missing {', '.join(missing)}" if missing else ""


def table(folder, corners):
    lines = ["# corner  " + "  ".join(FIGURES) + "  status"]
    for corner in corners:
        found, problem = read_run(folder / corner / "run.log")
        cells = [f"{found[name]:.4g}" if name in found else "-" for name in FIGURES]
        lines.append("  ".join([corner, *cells, f"FAILED: {problem}" if problem else "ok"]))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: startup_table.py RUN_FOLDER CORNER [CORNER ...]")
    folder = pathlib.Path(argv[1])
    if not folder.is_dir():
        sys.exit(f"no run folder {folder}")
    sys.stdout.write(table(folder, argv[2:]))


if __name__ == "__main__":
    main(sys.argv)
