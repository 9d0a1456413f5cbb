import pathlib
import sys

from tiles.logamp import allowance
from tiles.logamp.studies import cells, crossings_study, sensitivity
from tiles.logamp.studies.crossings_doc import table

# The tables of the extracted-cell study in doc/logamp.rst, between the two marker lines, written
# from each kit's results

DOC = pathlib.Path("doc/logamp.rst")
BEGIN = ".. begin: tables of the extracted-cell study"
END = ".. end: tables of the extracted-cell study"
TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}
VIEWS = {"schematic": "schematic", "extracted": "extracted cells", "allowance": "with allowances"}
CLASS_LABELS = {"outputs": "outputs", "inner": "first-stage outputs a1p to a4n",
                "outer": "path outputs p1p to p4n", "tails": "degenerated tails", "nb": "bias gate nb"}
BENCH_LABELS = {"core": "core", "ac": "AC", "tran": "step"}


def missed(value, bounds):
    low, high = bounds
    return (low is not None and value < low) or (high is not None and value > high)


def mark(text, value, bounds):
    return f"**{text}**" if missed(value, bounds) else text


def summary(found):
    rows = [["cells drawn and extracted", *(str(len(results["cells"])) for results in found.values())],
            ["MOS fingers (schematic, copy)",
             *(f"{results['devices']['schematic']['devices']}, {results['devices']['extracted']['devices']}"
               for results in found.values())],
            ["extracted capacitors", *(str(results["devices"]["extracted"]["capacitors"]) for results in found.values())],
            ["largest node difference at tt (µV)",
             *(f"{results['operating_point']['largest_node_uv']:.4f}" for results in found.values())],
            ["supply current difference at tt", *(f"{results['operating_point']['supply_share']:+.1e}"
                                                  for results in found.values())],
            ["run at", *(results["commit"] for results in found.values())]]
    return table("The copies built from the extracted cells", ["", *(TITLES[kit] for kit in found)], rows,
                 (40, *(30 for _ in found)))


def nodes(found):
    classes = {}
    for results in found.values():
        for name, entry in results["classes"].items():
            for node in entry["nodes"]:
                classes.setdefault(node, name)
    rows = []
    for node, name in classes.items():
        row = [f"``{node}``", name]
        for results in found.values():
            entry = results["nodes"].get(node)
            row += [f"{entry['schematic_ff']:.1f}", f"{entry['added_ff']:.1f}"] if entry else ["", ""]
        rows.append(row)
    header = ["node", "class"]
    for kit in found:
        header += [f"{TITLES[kit]} schematic (fF)", f"{TITLES[kit]} added (fF)"]
    return table("Each node's own capacitance at tt and 100 MHz, and what the extracted cells add", header, rows)


def allowances(found):
    rows = []
    for name in allowance.CLASSES:
        row = [CLASS_LABELS[name]]
        for results in found.values():
            entry = results["classes"][name]
            row.append(f"{entry['in_cell_ff']:.1f} (``{entry['node']}``)")
        row.append(f"{allowance.ROUTING_FF[name]:g}")
        row += [f"{results['classes'][name]['allowance_in_cell_ff'] + results['classes'][name]['routing_ff']:.1f}"
                for results in found.values()]
        rows.append(row)
    header = ["class", *(f"{TITLES[kit]} in-cell, largest node (fF)" for kit in found), "routing (fF)",
              *(f"{TITLES[kit]} allowance (fF)" for kit in found)]
    return table("The allowance on every node of a class (sizing/allowance_<kit>.toml)", header, rows)


def core_table(kit, results, limits):
    rows = []
    for corner in results["corners"]:
        row = [f"``{corner}``"]
        for figure, row_name, form in (("conformity_db", "conformity", "{:.3f}"), ("slope_ratio", "slope", "{:.4f}"),
                                       ("idd_ma", "supply_current", "{:.3f}")):
            for view in ("schematic", "extracted"):
                value = results["figures"][view][corner][figure]
                row.append(mark(form.format(value), value, limits[row_name]))
        rows.append(row)
    header = ["corner", "conformity (dB)", "extracted", "slope ratio", "extracted", "current (mA)", "extracted"]
    return table(f"{TITLES[kit]}: the core bench on the schematic and on the extracted cells, "
                 f"run at {results['commit']}", header, rows)


def ac_table(kit, results, limits):
    rows = []
    for corner in results["corners"]:
        row = [f"``{corner}``"]
        for figure, row_name, form in (("bw_mhz", "bandwidth", "{:.1f}"), ("phase_mismatch_deg", "phase_mismatch",
                                                                            "{:.2f}")):
            for view in VIEWS:
                value = results["figures"][view][corner][figure]
                row.append(mark(form.format(value), value, limits[row_name]))
        rows.append(row)
    header = ["corner", "bandwidth (MHz)", "extracted", "allowances", "phase spread (deg)", "extracted", "allowances"]
    return table(f"{TITLES[kit]}: the AC bench on the schematic, on the extracted cells and on the schematic "
                 f"with the allowances, run at {results['commit']}", header, rows)


def misses(kit, results, limits):
    """A sentence a view: the rows that its figures miss, and where the phase spread passes the budget."""
    lines = []
    for view, label in VIEWS.items():
        found = []
        for row_name, bench, figure in crossings_study.ROWS:
            for corner in results["corners"]:
                value = results["figures"][view][corner].get(figure)
                if value is not None and missed(value, limits[row_name]):
                    found.append(f"{row_name} at ``{corner}`` ({value:.4g})")
        over = [corner for corner in results["corners"]
                if results["figures"][view][corner]["phase_mismatch_deg"] > crossings_study.PHASE_BUDGET_DEG]
        text = f"{TITLES[kit]}, {label}: " + ("misses " + ", ".join(found) if found else "no row missed")
        if over:
            text += (f"; the phase spread passes the {crossings_study.PHASE_BUDGET_DEG:g}° budget at "
                     f"{len(over)} of {len(results['corners'])} corners")
        lines += [f"* {text}."]
    return lines + [""]


def tail_table(kit, results):
    rows = []
    header = ["corner", "path", *(f"{added:g} fF" for added in results["tail_ff"]), "own phase at zero input (deg)",
              "own deg/fF"]
    for corner in results["corners"]:
        name = corner["name"]
        for path, points in results["tails"][name].items():
            own = [point["phases_deg"][path] for point in points]
            rows.append([f"``{name}`` ({', '.join(corner['roles'])})" if path == min(results["tails"][name]) else "",
                         path, *(f"{point['phase_mismatch_deg']:.2f}" for point in points),
                         f"{own[0]:.1f} to {own[-1]:.1f}", f"{results['per_ff'][name][path]['own_deg_per_ff']:.3f}"])
    return table(f"{TITLES[kit]}: the phase spread among carrying paths (deg) with capacitance added on every "
                 f"tail node of one degenerated path, run at {results['commit']}", header, rows)


def output_table(kit, results):
    rows = [[f"``{corner['name']}``", *(f"{point['bw_mhz']:.1f}" for point in results["outputs"][corner["name"]])]
            for corner in results["corners"]]
    header = ["corner", *(f"{added:g} fF" for added in results["output_ff"])]
    return table(f"{TITLES[kit]}: bandwidth (MHz) with capacitance added on each output, run at "
                 f"{results['commit']}", header, rows)


def times(found):
    rows = []
    for bench in cells.TIMED:
        row = [BENCH_LABELS[bench]]
        for results in found.values():
            row += [f"{results['times_s'][bench][view]['cpu']:.1f}" for view in ("schematic", "extracted")]
        rows.append(row)
    header = ["bench"]
    for kit in found:
        header += [f"{TITLES[kit]} schematic (s)", f"{TITLES[kit]} extracted cells (s)"]
    return table("Processor time of one run of each bench at tt on one core", header, rows)


def render(found, sensitivities, root="."):
    lines = [BEGIN, "", "Written by ``python3 -m tiles.logamp.studies.cells_doc`` from the results in",
             "doc/studies/cells/; do not edit between the marker lines.", ""]
    lines += summary(found) + nodes(found) + allowances(found)
    for kit, results in found.items():
        limits = crossings_study.row_limits(kit, root)
        lines += core_table(kit, results, limits) + ac_table(kit, results, limits) + misses(kit, results, limits)
    lines += times(found)
    for kit, results in sensitivities.items():
        lines += tail_table(kit, results) + output_table(kit, results)
    return lines + [END]


def write(root="."):
    found = {kit: cells.read_results(kit, root) for kit in cells.KITS}
    sensitivities = {kit: sensitivity.read_results(kit, root) for kit in cells.KITS}
    path = pathlib.Path(root) / DOC
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise cells.CellError(f"{path} needs one line '{BEGIN}' and, after it, one line '{END}'")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    path.write_text(head + "\n".join(render(found, sensitivities, root)) + tail)
    return path


def main():
    try:
        path = write()
    except (cells.CellError, crossings_study.StudyError, sensitivity.SensitivityError) as error:
        print(f"cells note: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
