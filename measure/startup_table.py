"""Tabulate the long start-up runs, one row a corner, failures too."""

import pathlib
import sys

from runlog import read_log

FIGURES = ("xg_amp_v", "xg_amp_before_v", "im_run_ma", "idd_ua", "edge20_us")


def read_run(log):
    """{figure: value} from one run's log, and the reason when the run failed."""
    if not log.is_file():
        return {}, "no run log"
    printed, failure = read_log(log)
    if failure:
        return {}, failure
    found = {name: printed[name] for name in FIGURES if name in printed}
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
