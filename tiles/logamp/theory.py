import math
from dataclasses import dataclass

import numpy as np

# Design range of the four-path amplifier, 50 dB
SPAN = 320.0
PATHS = 4


def step_ratio(span=SPAN, paths=PATHS):
    """Input ratio A between neighbouring breakpoints, A = D^(1/N)."""
    if span <= 1 or paths < 2:
        raise ValueError(f"a span of {span} over {paths} paths has no breakpoints")
    return span ** (1 / paths)


@dataclass(frozen=True)
class Law:
    """Parallel-summation model of Holdenried et al., Section III. gm is the transconductance of
    the lowest-gain path, il the tail of every summing pair but the first (amperes, siemens)."""
    a: float
    il: float
    gm: float
    paths: int = PATHS

    def __post_init__(self):
        if self.a <= 1 or self.il <= 0 or self.gm <= 0 or self.paths < 2:
            raise ValueError(f"no law for A={self.a}, I_L={self.il}, g_m={self.gm}, N={self.paths}")

    @classmethod
    def centred(cls, centre, il, span=SPAN, paths=PATHS):
        """The law whose design range V_min..V_min*A^N is centred geometrically on centre."""
        a = step_ratio(span, paths)
        v_min = centre / a ** (paths / 2)
        return cls(a=a, il=il, gm=il / ((a - 1) * a ** (paths - 1) * v_min), paths=paths)

    # PATHS AND TAILS
    def path_gains(self):
        """G_p1..G_pN, equation (5)."""
        return [self.gm] + [self.gm * self.a ** (k - 2) * (self.a - 1) for k in range(2, self.paths + 1)]

    def state_gains(self):
        """G_1..G_N, the sum of the paths still linear, equation (4)."""
        return [self.gm * self.a ** (k - 1) for k in range(1, self.paths + 1)]

    def tails(self):
        """Summing-pair tails, I_L*A/(A-1) on the lowest-gain path, equation (19)."""
        return [self.il * self.a / (self.a - 1)] + [self.il] * (self.paths - 1)

    # BREAKPOINTS
    def v_min(self):
        """Bottom of the design range, equation (16)."""
        return self.il / ((self.a - 1) * self.gm * self.a ** (self.paths - 1))

    def knees(self):
        """Input at which path k limits, I_Lk/G_pk; equation (8) for k >= 2."""
        return [tail / gain for tail, gain in zip(self.tails(), self.path_gains())]

    def breakpoints(self):
        """Cusps of the approximation in rising order: V_min, then the knees of paths N..1."""
        return [self.v_min()] + sorted(self.knees())

    def design_range(self):
        points = self.breakpoints()
        return points[0], points[-1]

    def margins_db(self, low, high):
        """Room in dB between the design range and a specified input range, below and above."""
        bottom, top = self.design_range()
        return 20 * math.log10(low / bottom), 20 * math.log10(top / high)

    # OUTPUT
    def output(self, vin):
        """Output current on the law, equation (13)."""
        vin = np.asarray(vin, dtype=float)
        ratio = self.gm * vin * (self.a - 1) / (self.a ** 2 * self.il)
        return self.il * (self.paths + self.a / (self.a - 1) + np.log(ratio) / math.log(self.a))

    def limited_output(self, vin):
        """Output current of hard limiters, the sum of min(G_pk*V_in, I_Lk) of Fig. 6."""
        vin = np.asarray(vin, dtype=float)
        return sum(np.clip(gain * vin, -tail, tail) for gain, tail in zip(self.path_gains(), self.tails()))

    def intercept(self):
        """Input at which the law's output is zero, equation (21)."""
        return self.a ** (2 - self.paths - self.a / (self.a - 1)) * self.il / (self.gm * (self.a - 1))

    def slope(self):
        """Output current per dB of input, equation (22)."""
        return self.il / (20 * math.log10(self.a))


# COMMAND LINE
def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m tiles.logamp.theory")
    parser.add_argument("--centre", type=float, default=50e-3, help="volts")
    parser.add_argument("--il", type=float, default=100e-6, help="amperes")
    parser.add_argument("--ro", type=float, default=1300.0, help="summing load, ohms")
    parser.add_argument("--span", type=float, default=SPAN)
    parser.add_argument("--paths", type=int, default=PATHS)
    parser.add_argument("--range", type=float, nargs=2, default=(5e-3, 0.5), metavar=("LOW", "HIGH"))
    args = parser.parse_args(argv)

    law = Law.centred(args.centre, args.il, args.span, args.paths)
    low, high = law.margins_db(*args.range)
    print(f"A = {law.a:.5g}")
    print(f"g_m of path 1 = {law.gm * 1e3:.5g} mS")
    print("path gains G_pk/g_m = " + " ".join(f"{gain / law.gm:.4g}" for gain in law.path_gains()))
    print("summing tails = " + " ".join(f"{tail * 1e6:.4g}" for tail in law.tails()) + " uA")
    print("breakpoints = " + " ".join(f"{point * 1e3:.4g}" for point in law.breakpoints()) + " mV")
    print(f"margins = {low:.3f} dB below, {high:.3f} dB above")
    print(f"intercept = {law.intercept() * 1e3:.4g} mV")
    print(f"slope = {law.slope() * 1e6:.5g} uA/dB, {law.slope() * args.ro * 1e3:.5g} mV/dB into R_O")


if __name__ == "__main__":
    main()
