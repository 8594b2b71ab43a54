#----------------------------------------------------------------------
# results.py  results tables from sign-off and crossing runs
#----------------------------------------------------------------------
"""Write doc/results.md, doc/results.rst and README's table from finished runs.

Usage: python3 doc/results.py RUN [CROSSINGS]

RUN is the output folder of `signoff run signoff/majvtx.toml` (its
spec/table.md), and CROSSINGS the folder of `make crossings`, whose
logs give the second table. Both files say which runs made them.
"""

import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ("majvtx.limits.toml", "majvtx.toml")
DRAWN = ("mvx_array", "mvx_pair", "mvx_phit")

# Rows judged on something other than the transistors alone
SOURCES = {"model": "extracted core and model", "model_vdda": "extracted core and model",
           "sequencer": "model and RTL", "reset": "model and RTL",
           "flow_setup": "routed sequencer", "flow_hold": "routed sequencer",
           "flow_clean": "routed sequencer",
           "monitor_rise": "monitor's schematic", "monitor_fall": "monitor's schematic",
           "monitor_rise_mismatch": "monitor's schematic",
           "monitor_fall_mismatch": "monitor's schematic"}
ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) (\S*) ?\((.*)\) at (\w+)")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.*)$")


def rows_by_about():
    """Row names by their about text, and the drawn cells the benches extract."""
    names, drawn = {}, set()
    for name in CONFIGS:
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            names[spec["about"].strip()] = (spec["name"], spec.get("stretch", False))
        drawn |= {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    return names, drawn


def cells(line):
    """Cells of a Markdown table line, where an escaped bar belongs to the text."""
    parts = re.split(r"(?<!\\)\|", line.strip())[1:-1]
    return [part.strip().replace("\\|", "|") for part in parts]


def main_table(run):
    path = os.path.join(run, "spec", "table.md")
    if not os.path.isfile(path):
        sys.exit(f"results.py: missing {path}")
    names, drawn = rows_by_about()
    netlist = "extracted core" if drawn >= set(DRAWN) else "schematic"
    with open(path) as handle:
        lines = [line for line in handle if line.startswith("|")]
    heading = cells(lines[0])
    table = []
    for line in lines[2:]:
        entry = dict(zip(heading, cells(line)))
        about = entry["Row"]
        if about not in names:
            sys.exit(f"results.py: no row has the description '{about}'")
        name, _ = names[about]
        state = entry["Status"].replace(" on the schematic", "")
        measured = state != "not measured"
        table.append([name, entry["Limit"], entry["Worst"], entry["Unit"], entry["Where"], state,
                      SOURCES.get(name, netlist) if measured else ""])
    if not table:
        sys.exit(f"results.py: no row in {path}")
    return sorted(table), ["Row", "Limit", "Worst", "Unit", "Corner", "State", "Netlist"]


def crossing_table(folder):
    table = []
    logs = sorted(glob.glob(os.path.join(folder, "*.log")))
    if not logs:
        sys.exit(f"results.py: no log in {folder}")
    for path in logs:
        bench = os.path.basename(path)[:-4]
        with open(path) as handle:
            text = handle.read()
        found = False
        for line in text.splitlines():
            match = ROW.match(line)
            if match:
                name, state, value, unit, limit, corner = match.groups()
                table.append([bench, name, limit, f"{float(value):.4g}", unit, corner, state])
                found = True
                continue
            match = UNMEASURED.match(line)
            if match:
                table.append([bench, match.group(1), "", "", "", "", "not measured"])
                found = True
        if not found:
            sys.exit(f"results.py: no row in {path}")
    return table, ["Bench", "Row", "Limit", "Worst", "Unit", "Crossing", "State"]


def markdown(table, heading):
    out = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    out += ["| " + " | ".join(line) + " |" for line in table]
    return "\n".join(out)


def rst(table, heading):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [heading] + table:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out)


def commit(name):
    """The commit that a make target ran on, from build/NAME.commit."""
    path = os.path.join(ROOT, "build", name + ".commit")
    if not os.path.isfile(path):
        sys.exit(f"results.py: missing {path}, which make {name} writes")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        sys.exit(f"results.py: {path} is empty")
    return lines[0] + (" with uncommitted changes to its sources" if lines[1:] else "")


INTRO = """# majvtx results

The first table gives each row of the specification and of the project's own configuration with
its worst figure over the five corners, from `signoff run signoff/majvtx.toml` on commit
{commit}. Every bench simulated the drawn core cells (mvx_array,
mvx_pair, mvx_phit) from the netlist extracted from their layout, and the other cells from their
schematics with estimated wire loads. The error_sigma row is the sigma of 50 fixed-seed mismatch
samples at tt. The sign-off tool words each of these rows as met "on the schematic", because
mvx_ref, mvx_ls, mvx_vddok, mvx_sw and mvx_aok have no layout.

"""

CROSSINGS = """
## Crossings

Each block's shortest bench ran once outside CI at five crossings of the specification's ranges,
by `make crossings` (benches/crossings.toml) on commit {commit}: ss_cold_high (ss, -20 C, VDDA 3.6 V, VDD 1.32 V,
wcs passives), ff_hot_low (ff, 85 C, VDDA 3.0 V, VDD 1.08 V, bcs), ss_bcs (ss transistors with bcs
passives, -20 C, 3.0 V, 1.08 V), ff_wcs (ff transistors with wcs passives, 85 C, 3.6 V,
1.32 V) and sf_hot_mixed (sf, 85 C, VDDA 3.0 V, VDD 1.32 V, review case RV9). The table gives
each row's worst figure over the five. Rows missed or not measured at a
crossing: {misses}.

"""


def project_path(path):
    """A run folder as a path from the root of the clone that holds it."""
    full = os.path.abspath(path)
    inside = os.path.relpath(full, ROOT)
    if inside != os.pardir and not inside.startswith(os.pardir + os.sep):
        return inside
    folder = os.path.dirname(full)
    while folder != os.path.dirname(folder):
        if os.path.isfile(os.path.join(folder, "signoff", "majvtx.toml")):
            return os.path.relpath(full, folder)
        folder = os.path.dirname(folder)
    sys.exit(f"results.py: {path} lies in no clone of the project")


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit("usage: results.py RUN [CROSSINGS]")
    main_rows = main_table(arguments[0])
    note = f"generated by doc/results.py from {project_path(arguments[0])}/spec/table.md"
    with open(os.path.join(ROOT, "doc", "results.rst"), "w") as handle:
        handle.write(f".. {note}\n\n{rst(*main_rows)}\n")
    text = f"<!-- {note} -->\n" + INTRO.format(commit=commit("results")) + markdown(*main_rows) + "\n"
    if len(arguments) == 2:
        rows, heading = crossing_table(arguments[1])
        misses = [f"{row[1]} ({row[0]})" for row in rows if row[6] != "met"]
        text += CROSSINGS.format(misses=", ".join(misses) or "none", commit=commit("crossings"))
        text += markdown(rows, heading) + "\n"
    with open(os.path.join(ROOT, "doc", "results.md"), "w") as handle:
        handle.write(text)

    # README: the main table between its markers
    path = os.path.join(ROOT, "README.md")
    with open(path) as handle:
        readme = handle.read()
    begin, end = "<!-- results begin -->", "<!-- results end -->"
    if readme.count(begin) != 1 or readme.count(end) != 1:
        sys.exit("results.py: README.md needs one pair of results markers")
    head, rest = readme.split(begin)
    _, tail = rest.split(end)
    block = (f"{begin}\n<!-- {note}, commit {commit('results')} -->\n"
             f"{markdown(*main_rows)}\n{end}")
    with open(path, "w") as handle:
        handle.write(head + block + tail)


if __name__ == "__main__":
    main(sys.argv[1:])
