"""Tabulate the block benches run at the crossings of the specification's ranges, failures too."""

import pathlib
import re
import sys
import tomllib

from runlog import read_log


CELL_LABEL = re.compile(r"\* (\S+?)(?:, extracted by (.+))?")


class TableError(Exception):
    """Input the table can't be made from."""


# INPUT
def read_crossings(config):
    """[(name, conditions)] of the [[corner]] entries that the crossings configuration adds."""
    path = pathlib.Path(config)
    if not path.is_file():
        raise TableError(f"no crossings configuration {path}")
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"garbled {path}: {error}") from None
    if not corners:
        raise TableError(f"{path} adds no corner")
    crossings = []
    for corner in corners:
        try:
            conditions = f"{corner['process']} {corner['vdd']:.2f} V {corner['temp']:g} C"
        except (KeyError, TypeError, ValueError):
            raise TableError(f"garbled corner in {path}: {corner}") from None
        passives = corner.get("res", "typical")
        crossings.append((corner["name"], f"{conditions}, res {passives}, cap {corner.get('cap', 'typical')}"))
    return crossings


def read_run(folder):
    """{figure: value} that one run printed (deck and post), and its failure or ''."""
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        return {}, "no run log"
    found = {}
    for log in logs:
        if not log.is_file():
            continue
        figures, failure = read_log(log)
        if failure:
            return {}, failure
        found.update(figures)
    if not found:
        return {}, "no figure printed"
    return found, ""


def runs(run_folder):
    """{(bench, crossing): folder} of every run under RUN_FOLDER/*/spec."""
    found = {}
    for folder in sorted(pathlib.Path(run_folder).glob("*/spec/*/*")):
        if folder.is_dir():
            found[(folder.parent.name, folder.name)] = folder
    return found


# WORST CROSSINGS FOR THE WHOLE CIRCUIT
def worst(run_folder, crossings):
    """The crossing of least negative resistance, and the other one whose buffer duty is furthest from 50%."""
    names = [name for name, _ in crossings]
    folders = runs(run_folder)
    resistance = figure_at(folders, "rn", "rn_ohm", names)
    duty_error = {name: abs(value - 50) for name, value in figure_at(folders, "bufduty", "duty_pct", names).items()}
    first = min(resistance, key=resistance.get)
    rest = {name: error for name, error in duty_error.items() if name != first}
    if not rest:
        raise TableError("no crossing besides the least negative resistance has a buffer duty")
    return [first, max(rest, key=rest.get)]


def figure_at(folders, bench, name, crossings):
    values = {}
    for crossing in crossings:
        figures, failure = read_run(folders.get((bench, crossing), pathlib.Path("/nonexistent")))
        if failure or name not in figures:
            raise TableError(f"{bench} at {crossing}: {failure or f'no {name}'}")
        values[crossing] = figures[name]
    return values


# TABLE
def table(run_folder, crossings, verdicts):
    run_folder = pathlib.Path(run_folder)
    folders = runs(run_folder)
    if not folders:
        raise TableError(f"no runs under {run_folder}")
    lines = ["# written by measure/crossings_table.py from the runs of `make crossings`",
             f"# netlist: {netlists(run_folder)}", "", "# crossing          conditions"]
    lines += [f"{name:<19} {conditions}" for name, conditions in crossings]
    names = {name for name, _ in crossings}
    try:
        chosen = worst(run_folder, crossings)
        lines += ["", f"# osc at {' and '.join(chosen)}: least rn, then buffer duty furthest from 50%"]
        folders.update({("osc", name): run_folder / "osc" / "missing" for name in chosen
                        if ("osc", name) not in folders})
    except TableError as error:
        lines += ["", f"# osc not run: {error}"]
    lines += ["", "# bench     crossing          status  figures"]
    for (bench, crossing), folder in sorted(folders.items()):
        if crossing not in names:
            raise TableError(f"{bench} ran at {crossing}, which is no crossing")
        figures, failure = read_run(folder)
        status = f"FAILED  {failure}" if failure else "ok      " + " ".join(
            f"{name}={value:.5g}" for name, value in figures.items())
        lines.append(f"{bench:<11} {crossing:<17} {status}")
    lines += ["", "# rows as signoff judged them over the crossings"]
    lines += verdicts or ["(no row verdict was printed)"]
    return "\n".join(lines) + "\n"


def netlists(run_folder):
    """Each cell's netlist as the runs' cells.spice name it: '* CELL, extracted by WHOM' above an extracted
    cell, '* CELL' alone above a schematic; signoff's values.csv names only one kind for a whole run."""
    kinds = {}
    for path in sorted(pathlib.Path(run_folder).glob("*/spec/*/*/cells.spice")):
        lines = path.read_text(errors="replace").splitlines()
        # a comment names a cell only where the same file defines it
        defined = {words[1].lower() for words in (line.split() for line in lines)
                   if len(words) > 1 and words[0].lower() == ".subckt"}
        for line in lines:
            match = CELL_LABEL.fullmatch(line.strip())
            if not match or match.group(1).lower() not in defined:
                continue
            cell, extractor = match.group(1), match.group(2)
            if extractor:
                kinds[cell] = f"extracted by {extractor}"
            else:
                kinds.setdefault(cell, "schematic")
    if not kinds:
        return "not stated (no cells.spice)"
    groups = {}
    for cell, kind in sorted(kinds.items()):
        groups.setdefault(kind, []).append(cell)
    return "; ".join(f"{', '.join(cells)} {kind}" for kind, cells in sorted(groups.items()))


def read_verdicts(logs):
    lines = []
    for log in logs:
        path = pathlib.Path(log)
        if not path.is_file():
            raise TableError(f"no sim log {path}")
        lines += [line for line in path.read_text(errors="replace").splitlines() if line.startswith("row ")]
    return lines


def main(argv):
    usage = ("usage: crossings_table.py worst CONFIG RUN_FOLDER\n"
             "       crossings_table.py table CONFIG RUN_FOLDER [SIM_LOG ...]")
    if len(argv) < 4 or argv[1] not in ("worst", "table"):
        sys.exit(usage)
    try:
        crossings = read_crossings(argv[2])
        if argv[1] == "worst":
            print(",".join(worst(argv[3], crossings)))
        else:
            sys.stdout.write(table(argv[3], crossings, read_verdicts(argv[4:])))
    except TableError as error:
        sys.exit(f"crossings_table.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
