import numpy as np

LEVEL = 80e-9
EDGE = 5e-9
START = 21e-6
HEADER = "time level vin vout idd"


def rows(vin, vout, idd, moves=None, spikes=None):
    """Rows of a staircase transient as the core bench writes them: level 0 through the supply
    ramp, a fall to the first level, then for each level the start of its edge, the end of the
    edge and its middle, and the last level's end. A level's middle lies `moves` under its end,
    and the end of its edge carries `spikes` on top of idd."""
    count = len(vin)
    top = count // 2
    moves = np.zeros(count) if moves is None else np.asarray(moves, dtype=float)
    spikes = np.zeros(count) if spikes is None else np.asarray(spikes, dtype=float)
    table = [(0.0, 0, 0.0, 0.0, 0.0), (10e-6, 0, 0.0, 0.0, idd[top]), (20e-6, 0, 0.0, 0.0, idd[top]),
             (20.25e-6, -top / 2, vin[0] / 2, vout[0] / 2, idd[0])]
    previous = (-top, vin[0], vout[0], idd[0])
    for index in range(count):
        start = START + index * LEVEL
        level = index - top
        table.append((start, *previous))
        table.append((start + EDGE, level, vin[index], vout[index] - moves[index], idd[index] + spikes[index]))
        table.append((start + LEVEL / 2, level, vin[index], vout[index] - moves[index], idd[index]))
        previous = (level, vin[index], vout[index], idd[index])
    table.append((START + count * LEVEL, *previous))
    return table


def write(path, table, header=HEADER):
    text = "".join(" " + " ".join(f"{value:.12e}" for value in row) + "\n" for row in table)
    path.write_text(f" {header}\n{text}")
    return path


def transfer(vin, vout, idd=None):
    """Both polarities of a transfer given for positive inputs, and zero input, as level order."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    both_in = np.concatenate([-vin[::-1], [0.0], vin])
    both_out = np.concatenate([-vout[::-1], [0.0], vout])
    idd = np.full(len(both_in), 1.3) if idd is None else np.asarray(idd, dtype=float)
    return both_in, both_out, idd
