"""Case folders for the AC bench's post step, written beside this file by
build/venv/bin/python tests/cases/ac/generate.py."""
import pathlib
import shutil

import numpy as np

HERE = pathlib.Path(__file__).parent
FREQUENCY = np.r_[1e3 * 10 ** (np.arange(64) / 10), 2e9]     # ac dec 10 1k 2G
OUTPUT_GAIN = 18.0
FOLLOWERS = (0.848, 0.849, 0.850, 0.851)
COMMON_MODE = 6.9e-4

# One level: the DC input, the output's pole and each path's gain, pole and whether its pair
# is switched. At 100 MHz the worse level carries paths 3 and 4 only, and paths 1 and 2 hold
# under 5 % with poles low enough to widen the spread if they were counted. The better level
# switches pair 1, which would carry a quarter of the current if it were balanced.
WORSE = {"level": 0.0, "output": 120e6,
         "paths": [(0.2, 20e6, False), (0.8, 30e6, False), (3.2, 300e6, False), (13.4, 900e6, False)]}
BETTER = {"level": 5e-3, "output": 250e6,
          "paths": [(2.0, 15e6, True), (1.5, 400e6, False), (2.9, 500e6, False), (3.7, 600e6, False)]}
FLAT = dict(BETTER, output=1e12)

CASES = {
    "worse_first": [WORSE, BETTER],
    "worse_last": [BETTER, WORSE],
    "split": [dict(BETTER, output=WORSE["output"]), dict(WORSE, output=BETTER["output"])],
    "flat": [WORSE, FLAT],
    # pair 1 with no signal at all
    "silent_path": [dict(BETTER, paths=[(0.0, 15e6, False)] + BETTER["paths"][1:])],
}
# damaged copies of worse_first
DAMAGED = ["missing_level", "garbled_row", "missing_column", "no_cm", "count_text", "count_zero"]


def one_pole(gain, corner):
    return gain / (1 + 1j * FREQUENCY / corner)


def table(names, rows):
    header = " " + " ".join(f"{name:<15}" for name in names)
    lines = [" ".join(f"{value: .8e}" for value in row) for row in rows]
    return "\n".join([header] + lines) + "\n"


def level_table(level):
    names = ["frequency", "level", "out_re", "out_im"]
    output = one_pole(OUTPUT_GAIN, level["output"])
    columns = [FREQUENCY, np.full(len(FREQUENCY), level["level"]), output.real, output.imag]
    for path, ((gain, corner, switched), follower) in enumerate(zip(level["paths"], FOLLOWERS), start=1):
        names += [f"p{path}_re", f"p{path}_im", f"c{path}_re", f"t{path}_re"]
        response = one_pole(gain, corner)
        differential = response.real[0]

        # a switched pair has its whole signal on one gate, and the tail follows that gate
        common, tail = (differential / 2, follower * differential) if switched else (0.0, 0.0)
        columns += [response.real, response.imag, np.full(len(FREQUENCY), common),
                    np.full(len(FREQUENCY), tail)]
    return table(names, np.array(columns).T)


def common_mode_table():
    names, row = ["frequency"], [1e3]
    for path, follower in enumerate(FOLLOWERS, start=1):
        names += [f"c{path}", f"t{path}"]
        row += [COMMON_MODE, follower * COMMON_MODE]
    return table(names, [row])


def write(folder, levels):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    (folder / "ac_levels.dat").write_text(f"{len(levels)}\n")
    (folder / "cm.dat").write_text(common_mode_table())
    for index, level in enumerate(levels):
        (folder / f"ac_{index}.dat").write_text(level_table(level))


def damage(folder, name):
    if name == "missing_level":
        (folder / "ac_1.dat").unlink()
    elif name == "garbled_row":
        lines = (folder / "ac_1.dat").read_text().splitlines()
        fields = lines[20].split()
        fields[5] = "0.8x"
        lines[20] = " ".join(fields)
        (folder / "ac_1.dat").write_text("\n".join(lines) + "\n")
    elif name == "missing_column":
        lines = [line.split() for line in (folder / "ac_0.dat").read_text().splitlines()]
        (folder / "ac_0.dat").write_text("\n".join(" " + " ".join(fields[:-1]) for fields in lines) + "\n")
    elif name == "no_cm":
        (folder / "cm.dat").unlink()
    elif name == "count_text":
        (folder / "ac_levels.dat").write_text("two\n")
    elif name == "count_zero":
        (folder / "ac_levels.dat").write_text("0\n")


def main():
    for name, levels in CASES.items():
        write(HERE / name, levels)
    for name in DAMAGED:
        write(HERE / name, CASES["worse_first"])
        damage(HERE / name, name)


if __name__ == "__main__":
    main()
