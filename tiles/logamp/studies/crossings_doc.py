import pathlib
import sys

from tiles.logamp.studies import crossings_study as study

# doc/crossings.rst, written from each kit's results of the crossings study

DOC = pathlib.Path("doc/crossings.rst")
TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}
# row: (label, unit, format), in the study's order of rows
LABELS = {"conformity": ("conformity", "dB", "{:.3f}"),
          "slope": ("slope ratio", "", "{:.4f}"),
          "bandwidth": ("bandwidth", "MHz", "{:.1f}"),
          "phase_mismatch": ("phase spread among carrying paths", "deg", "{:.2f}"),
          "supply_current": ("supply current", "mA", "{:.3f}")}
ROWS = {row: LABELS[row] for row, _, _ in study.ROWS}
FIGURES = {row: figure for row, _, figure in study.ROWS}
BUDGET = f"{study.PHASE_BUDGET_DEG:g}°"


def table(caption, header, rows, widths=None):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def limit_text(bounds, unit):
    low, high = bounds
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def crossing_text(crossing):
    return f"{crossing['process']}, {crossing['passive']} passives, {crossing['vdd']:g} V, {crossing['temp']:g} °C"


def section(kit, results):
    title = TITLES[kit]
    lines = [title, "-" * len(title), ""]
    if results is None:
        return lines + ["No results: the study has not run on this kit.", ""]
    by_name = {crossing["name"]: crossing for crossing in results["crossings"]}
    lines += [f"Run at {results['commit']}: {len(results['crossings'])} crossings, each with the core and AC "
              "benches on the schematic.", ""]

    # worst of each row
    rows = []
    for row, (label, unit, form) in ROWS.items():
        worst = results["worst"][row]
        values = [crossing["figures"][FIGURES[row]] for crossing in results["crossings"]]
        rows.append([label, limit_text(results["limits"][row], unit), form.format(worst["value"]),
                     f"{form.format(min(values))} to {form.format(max(values))}",
                     f"{form.format(worst['margin'])} ({worst['share']:.0%})",
                     f"``{worst['crossing']}``"])
    lines += table(f"{title}: the worst crossing of each binding row",
                   ["row", "limit", "worst", "range over the crossings", "margin (share of the limit)", "at"],
                   rows, (22, 14, 10, 18, 16, 20))

    # phase over the budget
    over = results["phase_over_budget"]
    if not over:
        lines += [f"No crossing spreads the carrying paths' phases over the {BUDGET} budget.", ""]
    else:
        rows = []
        for entry in over:
            paths = ", ".join(f"path {path['path']} {path['phase_deg']:.1f}° ({path['share']:.2f})"
                              for path in entry["paths"])
            rows.append([f"``{entry['crossing']}``", f"{entry['spread_deg']:.2f}", f"{entry['level_mv']:.1f}", paths])
        lines += table(f"{title}: crossings over the {BUDGET} phase budget, at the level of largest spread",
                       ["crossing", "spread (deg)", "level (mV)", "carrying paths: phase (share)"], rows,
                       (22, 12, 12, 54))

    # common mode, with each crossing's own figures between its two shifts
    shifted = {(entry["crossing"], entry["shift_mv"]): entry for entry in results["common_mode"]}
    rows = []
    for name in results["least_margin"]:
        for shift in sorted({entry["shift_mv"] for entry in results["common_mode"]} | {0.0}):
            entry = shifted.get((name, shift))
            figures = entry["figures"] if entry else by_name[name]["figures"]
            vicm = entry["vicm_v"] if entry else results["common_mode"][0]["vicm_v"] - results["common_mode"][0]["shift_mv"] / 1e3
            rows.append([f"``{name}``", f"{shift:+.0f}" if shift else "0", f"{vicm:.3f}",
                         *(ROWS[row][2].format(figures[FIGURES[row]]) for row in ROWS)])
    lines += table(f"{title}: input common mode moved at the three crossings of least margin",
                   ["crossing", "shift (mV)", "vicm (V)", "conformity (dB)", "slope ratio", "bandwidth (MHz)",
                    "phase (deg)", "current (mA)"], rows)

    # yield
    entry = results["yield"]
    lines += [f"Mismatch yield at ``{entry['crossing']}`` ({crossing_text(by_name[entry['crossing']])}), the "
              f"crossing where conformity is worst at minimum supply: {entry['met']} of {entry['samples']} "
              f"fixed-seed samples meet the conformity row, the worst at {entry['worst_conformity_db']:.3f} dB.", ""]

    # every crossing
    rows = [[f"``{crossing['name']}``", *(ROWS[row][2].format(crossing["figures"][FIGURES[row]]) for row in ROWS),
             results["commit"]] for crossing in results["crossings"]]
    lines += table(f"{title}: every crossing", ["crossing", "conformity (dB)", "slope ratio", "bandwidth (MHz)",
                                                "phase (deg)", "current (mA)", "commit"], rows)

    # inputs
    rows = [[f"``{path}``", f"``{digest}``"] for path, digest in results["inputs"].items()]
    lines += table(f"{title}: the inputs that set the figures", ["input", "sha256"], rows, (40, 60))
    return lines


def render(root="."):
    found = {}
    for kit in study.KITS:
        present = (pathlib.Path(root) / study.RESULTS / f"{kit}.json").is_file()
        found[kit] = study.read_results(kit, root) if present else None
    lines = [
        "Crossings of the specification's ranges",
        "=======================================",
        "",
        "Written by ``python3 -m tiles.logamp.studies.crossings_doc`` from the results in",
        "``doc/studies/crossings/<kit>.json`` that ``python3 -m tiles.logamp.studies.crossings_study``",
        "writes (both through ``make -C doc/studies/crossings KIT=<kit>``); do not edit.",
        "",
        "The locked corners sample part of the space over which the specification binds. The study",
        "runs the amplifier's core and AC benches at every crossing of it: the five process sections",
        "against both supply extremes, −40 and 125 °C, and every passive corner that the kit composes",
        "(SKY130 typical, low and high; SG13G2 typ, bcs and wcs), 60 crossings a kit. The runs are",
        "signoff's own (``signoff sim``) on a scratch configuration that includes nothing locked: the",
        "project's library, bench values and benches, the crossings as its only corners, the locked",
        "tt corner's bench parameters. A crossing's name is process, passives, temperature (cold,",
        "hot) and supply (low, high).",
        "",
        "At the three crossings where the least margin over the binding rows, as a share of each",
        "limit, is smallest, both benches run again with the input common mode 50 mV above and below",
        "the design's. At the crossing where conformity is worst at minimum supply, the core bench",
        "runs the 40 fixed-seed mismatch samples of the yield row. Each kit's worst crossing for each",
        "binding row is a corner of its project configuration in CI, unless a locked corner is that",
        "crossing already.",
        "",
        "The results record the sha256 of every input that sets the figures; a test in ``make test``",
        "fails when one no longer matches, so a new sizing, a deck or measurement change re-runs the",
        "study. The grid itself (tiles/logamp/studies/crossings.py) is not among the hashed inputs.",
        "On SKY130 the study moves to the extracted netlist when the layout lands: the study stops",
        "while the configuration names a layout and the extracted netlist is not among its inputs.",
        "",
    ]
    for kit in study.KITS:
        lines += section(kit, found[kit])
    return "\n".join(lines).rstrip("\n") + "\n"


def main():
    try:
        text = render()
    except study.StudyError as error:
        print(f"crossings note: {error}", file=sys.stderr)
        return 1
    DOC.write_text(text)
    print(f"wrote {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
