Logarithmic law
===============

The amplifier follows the parallel-summation model of "A DC–4-GHz True Logarithmic Amplifier:
Theory and Implementation" (Holdenried et al., Section III). N paths of rising gain drive N
summing pairs that share one load. Each pair limits at its tail current, so the output rises
by one step I_L each time the input grows by a factor A. ``tiles/logamp/theory.py`` holds the
model as ``Law(a, il, gm, paths)``, and ``tiles/measure.py`` computes the figures that the
amplifier's benches print.

The law
-------

For a dynamic range D over N paths the breakpoints lie a factor A = D^(1/N) apart. Our design
spans 50 dB over four paths, as the reference's does (Section IV).

.. list-table::
   :header-rows: 1
   :widths: 30 30 20

   * - quantity
     - value
     - reference
   * - A
     - 320^(1/4) = 4.2295
     - Section IV
   * - path gains G_pk / g_m
     - 1, A-1, A(A-1), A²(A-1) = 1, 3.229, 13.66, 57.77
     - equation (5)
   * - tail of the lowest-gain pair
     - I_L·A/(A-1) = 1.3096 I_L
     - equation (19)
   * - knee of path k (k ≥ 2)
     - I_L / G_pk
     - equation (8)
   * - bottom of the range
     - V_min = I_L / ((A-1)·g_m·A^(N-1))
     - equation (16)
   * - output
     - I_L·(N + A/(A-1) + log_A(g_m·V_in·(A-1)/(A²·I_L)))
     - equation (13)
   * - intercept
     - A^(2-N-A/(A-1))·I_L / (g_m·(A-1))
     - equation (21)
   * - slope
     - I_L / (20·log10 A) = 0.0798 I_L per dB
     - equation (22)

The N knees and V_min make N+1 breakpoints, V_min·A^j for j = 0 to N. At each of them the
output of hard limiters equals law (13), and between two of them it runs along the chord, so it
sits under the law. The reference's printed values (A = 4.23, gains 1.00, 3.23, 13.7 and 57.8)
and a set written out in closed form for N = 3 and A = 5 are held in ``tests/test_theory.py``. The same
tests check that the state gains are sums of the path gains, that the output steps by exactly
I_L from breakpoint to breakpoint (equation (14)), and that the law's output is zero at the
intercept.

Placing the design range
------------------------

``Law.centred(centre, il)`` places the 50 dB design range geometrically on a chosen centre, and
``python3 -m tiles.logamp.theory --centre 0.05`` prints the design table. The figures below come
from that command and ``--centre 0.07`` at 1a14205, with I_L = 100 µA and R_O = 1.3 kΩ.

.. list-table::
   :header-rows: 1
   :widths: 12 36 26 26

   * - centre
     - breakpoints (mV)
     - margin under 5 mV
     - margin over 500 mV
   * - 50 mV
     - 2.795, 11.82, 50.0, 211.5, 894.4
     - 5.05 dB
     - 5.05 dB
   * - 70 mV
     - 3.913, 16.55, 70.0, 296.1, 1252
     - 2.13 dB
     - 7.97 dB

The designed slope into R_O is 10.38 mV/dB at both centres, because it depends on I_L and A
only. A centre of 70 mV needs 1.4 times less gain in every path, at the cost of the margin
at the low end.

The law against an ngspice sweep
--------------------------------

``tests/cases/logamp_law.sp`` builds the same structure from behavioural elements: four B
sources of gain G_pk·g_m, each clamped at its tail (I_L·A/(A-1) on path 1), summed into one
resistor. It is a test fixture and never part of a block. ``tests/test_law_sweep.py`` writes
the law's parameters for the range centred on 50 mV beside the deck and sweeps the input in DC
from half a step below V_min to half a step above the top knee, in steps of A^(1/20), so that
every breakpoint is a point of the sweep.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - check
     - bar
     - result
   * - law (13) against the sweep, worst of the five breakpoints
     - 0.1 %
     - 1.8·10⁻¹³
   * - best-fit slope of the sweep over law (22), V_min to the top knee
     - 1 %
     - 0.99804
   * - sweep against the hard-limiter model, every point
     - 10⁻⁶
     - passed

The results are printed by ``python3 -m pytest -q -s tests/test_law_sweep.py`` (run at
1a14205). The best-fit slope is 0.2 % low because the chord's ripple is not symmetric within a
step, so a least-squares line over four whole steps tilts slightly.

Conformity and slope figures
----------------------------

``python3 -m tiles.measure core DATA --designed-slope S`` reads the table that a bench writes
with ``wrdata`` (columns named by ``wr_vecnames``, among them ``vin`` and ``vout``). It fits a
least-squares line of the output against 20·log10 of the input over vin_min to vin_max, and
prints:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - meaning
   * - conformity_db
     - largest distance of a point from the best-fit line, in dB of input (the distance in
       volts over the fitted slope)
   * - slope_ratio
     - fitted slope over the designed slope S = I_L·R_O/(20·log10 A), sign included
   * - slope_mv_db
     - fitted slope
   * - conformity_ok
     - 1 when conformity_db is at most conformity_max_db, else 0
   * - conformity_neg_db
     - the same as conformity_db for negative inputs, when the sweep has them

vin_min, vin_max and conformity_max_db come from the command line or from signoff's corner
parameters (SIGNOFF_VIN_MIN and so on). The command exits with status 1 and prints no figure
when the file is missing, empty or unreadable, when a column or a parameter is missing, when
the sweep does not reach both ends of the range, or when the output does not rise with the
input. ``tests/test_measure.py`` holds cases just inside and just past 2 dB, the worst point
first and last in both row orders, and each of those failures.

Its conformity is compared once with a hand calculation. Between two breakpoints hard limiters
sit under the law by r(x) = log_A(x) - (x-1)/(A-1), with x the input over the lower
breakpoint. Over whole steps the best-fit line lies under the law by the mean of r over log x,
1/2 - 1/ln A + 1/(A-1) = 0.1162 steps, so the breakpoints stand 1.456 dB above the line and
the deepest point of the chord 0.740 dB below it. ``measure`` reads 1.486 dB over V_min to the
top knee (81 points, printed by ``python3 -m pytest -q -s tests/test_measure.py -k hand`` at 1a14205),
above the line and at a breakpoint, 2 % over the hand figure. Over the specified 5 mV to 500 mV,
which is not a whole number of steps, hard limiters read 1.50 dB (201 points, see the model
study).

Model study
-----------

The model study estimates how much of the 2 dB conformity row is used by the
summing pairs' own curvature, by temperature and by the planted faults, before
any circuit exists. It is a numpy model of the four-path structure above
(``tiles/logamp/studies/study.py``). It takes its gains, tails and breakpoints
from ``tiles.logamp.theory`` and its figures from ``tiles.measure``, so it
reports conformity and slope as the core bench will.

Model
~~~~~

Each path k is an ideal linear gain into summing pair k. The pair's tail I_k
is I_L·A/(A−1) on path 1 and I_L on the others (equation (19)). The path gain
is scaled so that the pair's small-signal transconductance times the path gain
equals G_pk of equation (5). The output current is then the sum over the paths
of I_k·f(G_pk·(v + v_os,k)/I_k), where v_os,k is an input offset of path k
(zero unless a case sets it) and f is the pair's normalised curve, with a
slope of 1 at zero and limits of ±1. We use three curves:

- Square law, f(x) = (x/2)·sqrt(4 − x²) below x = √2 and ±1 beyond, with
  x = v/V_ov. The pair takes its whole tail at √2 times its hard-limit knee.
- tanh, the curve of a pair in weak inversion. A MOS pair in moderate
  inversion lies between the square-law and tanh curves.
- Hard limit, clip(u, −1, 1). This reproduces the law's limiters, and a test
  holds it to ``Law.limited_output``.

I_L is 100 µA throughout, and it cancels from every figure. The input is swept
from 5 mV to 500 mV, the specification's range, at 201 log-spaced points and
positive polarity only. Conformity is the largest distance from the best-fit
line in dB of input. The slope ratio is the fitted slope over the designed
slope of equation (22).

Every figure below was printed by the command named above its table, run at
1a14205 with Python 3.11.7 and numpy 2.4.6. Each ran as one process with
OPENBLAS_NUM_THREADS=1 and OMP_NUM_THREADS=1 set, so that the fits use one
thread. The printed tables were the same without these settings.

Intrinsic ripple
~~~~~~~~~~~~~~~~

The design range spans 50 dB and is centred geometrically on 50 mV, or on
70 mV if the sizing moves it. The margins are the room in dB between the
design range and the specified 5 mV to 500 mV. These figures are printed by
``python3 -m tiles.logamp.studies.study ripple``.

=========  =======  =======  ==========  ===========  ==========  ==========  ===========
centre mV  V_min    top      margin low  margin high  curve       conformity  slope ratio
           mV       knee mV  dB          dB                       dB
=========  =======  =======  ==========  ===========  ==========  ==========  ===========
50         2.80     894      5.05        5.05         square law  0.74        1.004
50         2.80     894      5.05        5.05         tanh        0.60        0.994
50         2.80     894      5.05        5.05         hard limit  1.50        1.002
70         3.91     1252     2.13        7.97         square law  0.94        1.004
70         3.91     1252     2.13        7.97         tanh        1.42        0.983
70         3.91     1252     2.13        7.97         hard limit  1.53        1.010
=========  =======  =======  ==========  ===========  ==========  ==========  ===========

At a centre of 50 mV the square-law model gives 0.74 dB, which agrees with the
±0.75 dB in the architecture. It leaves 1.26 dB of the 2 dB row for offsets,
gain errors and corners. Tanh pairs give less ripple (0.60 dB), and the law's
own hard limiters give 1.50 dB, so the soft knees of real pairs help.

At 70 mV the model gives 0.94 dB for square-law pairs and 1.42 dB for tanh
pairs, which agrees with the architecture's ±0.9 to ±1.4 dB. The tanh case
leaves only 0.58 dB of the row. Note that the 70 mV centre also moves the
design range off the specification's own geometric centre, so the lower
margin falls from 5.05 dB to 2.13 dB. The summing pairs' drift with constant
g_m (+1.84 dB at 125 °C, below) would leave 0.29 dB of it. The drift itself
was run only at 50 mV.

The slope ratio stays between 0.983 and 1.010 in every case, far inside the
0.85 to 1.15 row.

Temperature drift
~~~~~~~~~~~~~~~~~

With a fixed tail, a square-law device has g_m/I_D proportional to the square
root of mobility. With mobility as T^-1.5 this gives T^-0.75, with T in kelvin
and the ratio anchored at 27 °C (300.15 K). The paths are modelled as follows:

- Every path has two stages.
- Paths 1 and 2 have a source-degenerated first stage with gain
  g_m·R_D/(1 + g_m·R_S) and a plain second stage g_m·R_D. We take
  g_m·R_S = 4 at 27 °C. This is an assumed value, not one from a sizing.
- Paths 3 and 4 have two plain stages.
- The summing pairs' tails are I_L from the bandgap and do not move, so each
  pair's V_lim = I_L/g_m moves as T^0.75.

Two bias cases are compared. With fixed tails the gain-stage g_m follows
T^-0.75 and the resistors are fixed. For a g_m/I_D ratio r, the gain of paths
3 and 4 into their summing pairs then moves as r³ and that of paths 1 and 2 as
r²·5r/(1 + 4r), the summing pair's own r included. With constant g_m the gain
stages' g_m·R stays fixed, as a beta multiplier whose resistor is a unit of
the load's type would hold it, so only the summing pairs' V_lim moves. Resistor
temperature coefficients are ignored in both cases. Each case was also run
with the simulated g_m/I_D of finding R1 in "Design review of the
architecture" (19.1, 16.5 and 13.4 at −40, 27 and 125 °C) in place of T^-0.75.

A breakpoint's shift is its move in dB from 27 °C, positive towards larger
inputs. V_min is equation (16) with the summed path gains, and a knee is the
input at which a path's hard-limit equivalent reaches its tail. These figures
are printed by
``python3 -m tiles.logamp.studies.study drift``.

============  ========  =====  ========  =====  ======  ======  ======  ======
case          g_m/I_D   temp   g_m/I_D   V_min  knee 1  knee 2  knee 3  knee 4
              from      °C     ratio     dB     dB      dB      dB      dB
============  ========  =====  ========  =====  ======  ======  ======  ======
fixed tails   T^-0.75   −40    1.209     −4.87  −3.60   −3.60   −4.94   −4.94
fixed tails   T^-0.75   0      1.073     −1.82  −1.35   −1.35   −1.84   −1.84
fixed tails   T^-0.75   27     1.000     0.00   0.00    0.00    0.00    0.00
fixed tails   T^-0.75   85     0.876     +3.40  +2.54   +2.54   +3.45   +3.45
fixed tails   T^-0.75   125    0.809     +5.43  +4.08   +4.08   +5.52   +5.52
fixed tails   R1        −40    1.158     −3.76  −2.78   −2.78   −3.81   −3.81
fixed tails   R1        125    0.812     +5.34  +4.01   +4.01   +5.42   +5.42
constant g_m  T^-0.75   −40    1.209     −1.65  −1.65   −1.65   −1.65   −1.65
constant g_m  T^-0.75   0      1.073     −0.61  −0.61   −0.61   −0.61   −0.61
constant g_m  T^-0.75   85     0.876     +1.15  +1.15   +1.15   +1.15   +1.15
constant g_m  T^-0.75   125    0.809     +1.84  +1.84   +1.84   +1.84   +1.84
constant g_m  R1        −40    1.158     −1.27  −1.27   −1.27   −1.27   −1.27
constant g_m  R1        125    0.812     +1.81  +1.81   +1.81   +1.81   +1.81
============  ========  =====  ========  =====  ======  ======  ======  ======

The same command prints the margins left at each end of the moved design
range, and the figures of the square-law model at a centre of 50 mV. At 27 °C
both cases give margins of 5.05 dB, 0.74 dB of conformity and a slope ratio
of 1.004.

============  ========  =====  ==========  ===========  ==========  ===========
case          g_m/I_D   temp   margin low  margin high  conformity  slope ratio
              from      °C     dB          dB           dB
============  ========  =====  ==========  ===========  ==========  ===========
fixed tails   T^-0.75   −40    9.92        1.46         0.81        0.949
fixed tails   T^-0.75   0      6.87        3.70         0.75        0.983
fixed tails   T^-0.75   85     1.65        7.60         1.28        1.031
fixed tails   T^-0.75   125    −0.38       9.13         2.15        1.034
fixed tails   R1        −40    8.81        2.27         0.80        0.961
fixed tails   R1        125    −0.29       9.06         2.10        1.034
constant g_m  T^-0.75   −40    6.70        3.41         0.72        0.999
constant g_m  T^-0.75   0      5.67        4.44         0.74        1.002
constant g_m  T^-0.75   85     3.90        6.20         0.74        1.006
constant g_m  T^-0.75   125    3.21        6.89         0.72        1.006
constant g_m  R1        −40    6.32        3.78         0.72        1.000
constant g_m  R1        125    3.24        6.86         0.72        1.006
============  ========  =====  ==========  ===========  ==========  ===========

The T^-0.75 law gives g_m/I_D ratios of 1.209 at −40 °C and 0.809 at 125 °C,
against 1.158 and 0.812 from the simulation quoted in finding R1. The hot end
agrees to within 0.4 %. At the cold end the law overstates the rise by about
4 %, so its cold shifts with fixed tails are about 1.1 dB larger than with the
simulated values (−4.94 dB against −3.81 dB for path 4). The conclusions at
125 °C do not depend on which of the two is used.

With fixed tails the path-4 knee moves by +5.52 dB at 125 °C, which agrees
with the 5.5 dB in the architecture. V_min passes 5 mV (a margin of −0.38 dB)
and conformity reaches 2.15 dB with no offsets at all, so this case fails the
row on its own. The degenerated paths 1 and 2 move less (+4.08 dB), so the
steps are no longer equal. Finding R1 quotes 2.06 to 3.01 dB of conformity and
slope ratios of 0.88 to 1.12 at 125 °C from its own models. Our figure of
2.15 dB lies at the low end of that range, and our slope ratio of 1.034 moves
much less than R1's. The structure of R1's models is not stated, so we cannot
say where the difference comes from.

With constant g_m every breakpoint moves by the same amount, between −1.65 dB
at −40 °C and +1.84 dB at 125 °C. The smallest margin left is 3.21 dB, at the
low end at 125 °C, so the breakpoints stay within the 5 dB range margin.
Conformity stays at 0.72 to 0.74 dB and the slope ratio at 0.999 to 1.006.

Faults
~~~~~~

The faults are modelled at a centre of 50 mV as follows:

- halved_top_load halves every load of path 4. Both stages lose half their
  gain, so path 4's gain falls by a factor of 4. One halved load (a factor of
  2) is shown for comparison, because it is the definition that finding R3
  replaced.
- reversed_path_sign negates path 3's gain, which negates its contribution
  because every curve is odd.
- skewed_input_width gives the vinp device of path 4's input pair one more
  finger, so ΔW/W = 1/fingers. Its input-referred offset is
  (ΔW/W)/(g_m/I_D) of the input device, and it is positive, as if vinp were
  higher. We use 5 and 4 fingers (ΔW/W of 20 % and 25 %) and g_m/I_D of 10,
  15, 20 and 25.

The mismatch yield uses 40 samples with seeds 1 to 40, each from numpy's
``default_rng(seed)``. Each sample draws independent input offsets for the
four paths with σ of 1.0 mV and of 1.2 mV. The two values of σ scale the same
standard normal draws. Yield is the share of samples with conformity at most
2.0 dB, and the locked mc_yield row needs at least 0.9. A fault is caught when
its yield falls under 0.9, and a clean design must stay at or above it. The
clean design is also run with the vinn device widened by 10 %, for comparison
with finding R3. Its offset is negative, as if vinn were higher.

These figures are printed by
``python3 -m tiles.logamp.studies.study faults``.

======================  ==========  =======  ==============
case                    square law  tanh     conformity row
                        dB          dB
======================  ==========  =======  ==============
clean                   0.74        0.60     passes
halved_top_load         2.92        3.24     fails
one path-4 load halved  1.61        1.63     passes
reversed_path_sign      18.37       18.07    fails
======================  ==========  =======  ==============

The same command prints the conformity of a path-4 offset alone, with no
mismatch and square-law pairs.

=============  ==========  ==============
path-4 offset  conformity  conformity row
mV             dB
=============  ==========  ==============
−10            3.02        fails
−8             2.56        fails
−6             2.06        fails
−5             1.82        passes
−4             1.59        passes
−2             1.11        passes
+2             1.01        passes
+4             1.68        passes
+5             2.16        fails
+6             2.66        fails
+8             3.59        fails
+10            4.30        fails
=============  ==========  ==============

The mismatch yields follow. Best and worst are the lowest and highest
conformity among the 40 samples.

==================  =====  =======  =======  =====  =====  =====  =====  =========
case                ΔW/W   g_m/I_D  path-4   σ      yield  best   worst  yield row
                    %               offset   mV            dB     dB
                                    mV
==================  =====  =======  =======  =====  =====  =====  =====  =========
clean               0      none     0.00     1.0    1.000  0.68   1.37   passes
clean               0      none     0.00     1.2    1.000  0.68   1.52   passes
skewed_input_width  20     10       +20.00   1.0    0.000  4.52   4.58   fails
skewed_input_width  20     10       +20.00   1.2    0.000  4.52   4.58   fails
skewed_input_width  20     15       +13.33   1.0    0.000  4.43   4.58   fails
skewed_input_width  20     15       +13.33   1.2    0.000  4.29   4.58   fails
skewed_input_width  20     20       +10.00   1.0    0.000  3.22   4.56   fails
skewed_input_width  20     20       +10.00   1.2    0.000  2.96   4.57   fails
skewed_input_width  20     25       +8.00    1.0    0.000  2.27   4.22   fails
skewed_input_width  20     25       +8.00    1.2    0.000  2.00   4.32   fails
skewed_input_width  25     10       +25.00   1.0    0.000  4.52   4.58   fails
skewed_input_width  25     10       +25.00   1.2    0.000  4.52   4.58   fails
skewed_input_width  25     15       +16.67   1.0    0.000  4.52   4.58   fails
skewed_input_width  25     15       +16.67   1.2    0.000  4.52   4.58   fails
skewed_input_width  25     20       +12.50   1.0    0.000  4.21   4.58   fails
skewed_input_width  25     20       +12.50   1.2    0.000  4.03   4.58   fails
skewed_input_width  25     25       +10.00   1.0    0.000  3.22   4.56   fails
skewed_input_width  25     25       +10.00   1.2    0.000  2.96   4.57   fails
vinn widened        10     10       −10.00   1.0    0.000  2.64   3.52   fails
vinn widened        10     10       −10.00   1.2    0.000  2.58   3.61   fails
vinn widened        10     15       −6.67    1.0    0.050  1.89   2.83   fails
vinn widened        10     15       −6.67    1.2    0.100  1.82   2.94   fails
vinn widened        10     20       −5.00    1.0    0.700  1.48   2.50   fails
vinn widened        10     20       −5.00    1.2    0.625  1.42   2.63   fails
vinn widened        10     25       −4.00    1.0    0.900  1.25   2.29   passes
vinn widened        10     25       −4.00    1.2    0.900  1.19   2.42   passes
==================  =====  =======  =======  =====  =====  =====  =====  =========

The clean design keeps every sample within the row at both values of σ (worst
1.37 and 1.52 dB). This agrees with the architecture's statement that offsets
of σ = 1.2 mV kept every sample within 2 dB.

The planted faults are all caught in the model:

- halved_top_load gives 2.92 dB (3.24 dB with tanh pairs), 0.92 dB past the
  row. Finding R3 quotes 2.80 dB for its model, 0.12 dB less than ours.
- reversed_path_sign gives 18.37 dB, in line with the "about 18 dB" of the
  design review.
- skewed_input_width gives a yield of 0.000 at every combination of fingers,
  g_m/I_D and σ. In the mildest case (+8.00 mV, σ = 1.2 mV) the best sample
  lies at 2.00 dB, only just past the line, but the yield is still far under
  0.9. A path-4 offset of +5 mV or more fails the row by itself, and every
  combination in the table gives at least +8 mV.

These cases escape, and neither is a planted fault:

- One halved path-4 load gives 1.61 dB (1.63 dB with tanh pairs) and passes
  the row. This agrees with the architecture's 1.6 dB and R3's 1.59 dB. R3's
  tanh figure of 1.56 dB is slightly lower than ours.
- The vinn device widened by 10 % with an input g_m/I_D of 25 (−4.00 mV)
  gives a yield of 0.900 at both values of σ, exactly at the limit, so the row
  passes.

Finding R3 quotes 3.2 to 5.4 mV of offset for a 10 % skew and says that the
yield row still read at least 0.9 in most draws. Our model agrees only at the
low end of that range. At −4.00 mV the yield is 0.900, but at −5.00 mV it is
0.700 and 0.625, which fails. Both agree that a 10 % skew sits close to the
line, which is why the planted fault adds a whole finger.

Note that the yield row is judged on the positive sweep only, as
conformity_ok is in the core bench, so the sign of a path offset matters. On
that sweep a positive path-4 offset costs more than a negative one of the same
size (2.16 dB at +5 mV against 1.82 dB at −5 mV).

Limits of the study
~~~~~~~~~~~~~~~~~~~

Only the numpy model was run. No circuit, kit model or ngspice run is behind
any figure in this section. The model also leaves out the following:

- The gain stages are ideal and linear, so their own compression near full
  scale is not modelled.
- Offsets are applied only at the path inputs. Second-stage and summing-pair
  offsets, and gain mismatch between paths, are not drawn.
- Temperature enters only through mobility. Threshold drift and resistor
  temperature coefficients are ignored, the constant-g_m core is taken as
  ideal and g_m·R_S = 4 is assumed.
- Process corners and supply were not run.
- Drift and the faults were run only at a centre of 50 mV, with square-law
  pairs (the deterministic faults also with tanh pairs), and only on the
  positive sweep.
