Log amplifier
=============

The amplifier is the four-path parallel-amplification parallel-summation circuit of "A
DC–4-GHz True Logarithmic Amplifier: Theory and Implementation" (Holdenried et al.,
Sections III and IV), built from NMOS differential stages. The input pair of pins drives
four gain paths in parallel. Each path passes through exactly two resistively loaded stages
and drives one pair of the summing and limiting stage. The four summing pairs share one pair
of load resistors R_O, whose nodes are the outputs. Each summing pair limits at its tail
current, so the output rises by one step I_L·R_O each time the input grows by A = 4.2295.

This note covers the schematic on SKY130 and on SG13G2. The circuit is described once,
kit-neutrally, in ``tiles/logamp/circuit.py``; ``sizing/sky130.toml`` and ``sizing/sg13g2.toml``
hold each kit's sizes. The sections up to "Misses and weaknesses" describe SKY130, and "On
SG13G2" gives the SG13G2 sizing and figures, and "The schematic as the layout will load it"
the junction areas, column bias cells and tail capacitors that both schematics now hold, with
their figures. The layout comes later, and its rows stand on signoff/pending.

Circuit
-------

Every pair is a differential pair cell, every tail an output of a mirror cell, and every
resistor a unit of one resistor array type (res_high_po, 1.41 µm wide, 10.08 µm long,
2.6 kΩ nominal).

* Paths 3 and 4 start with a plain pair. Paths 1 and 2 start with a source-degenerated
  stage, so that they stay linear up to their knees (second review, case S1). The four first
  stages use one input device size, 8 fingers of 3.5/1 µm, so that the input sees the same
  device on every path.
* The second stages set the gain ratios: a plain pair on path 4, degenerated pairs of
  different resistors on paths 1 to 3. Every second stage uses one input device size
  (4 fingers of 3.5/0.5 µm), and every summing pair is one size, so each node between stages
  drives the same devices.
* A degenerated stage has a tail on each side and a resistor of n units between the two
  sources. The pair cell shares one source between its interdigitated halves, so each side of
  a degenerated stage is a pair cell with its two halves joined, a device of the plain stage's
  size on its own source.
* Every summing pair is neutralised inside its own cell. Beside each summing device the pair
  cell draws three minimum-length fingers whose gate is that device's gate and whose two
  sides lie on the other drain (see "Neutralised summing pairs").
* Pair cells wired as gate capacitors load the lighter nodes between stages, so that every
  path's two poles match path 4's (see "Matching capacitors").
* Each degenerated stage has a tail capacitor, a PMOS pair cell whose gates sit on the stage's
  two tails and whose drains, sources and body sit on vdd. It sets the stage's phase at
  f_phase against the plain stages (see "The schematic as the layout will load it").
* The summing pairs have tails I_L on pairs 2 to 4 and I_L·A/(A-1) on pair 1, mirrored
  from the ``ibias`` pin in units of 4 : 17 : 13 : 13 : 13 (17/13 = 1.3077 against
  1.3096).
* The gain-stage tails come from a constant-g_m core. It is a beta multiplier: a diode of one
  unit of the tail mirror, a device of four units whose source sits on two resistor units,
  and a 1:1 PMOS mirror. Its resistor is the load's unit, so g_m·R_D holds over process and
  temperature. Every gain-stage input device runs at the current density of the core's diode.
* Each path has its own bias cell (``bias1`` to ``bias4``), a mirror cell of outputs only on
  the core's gate net ``nb``, holding exactly the tails of that path's two stages. Only nb
  crosses the block, and every tail wire stays beside its stage. The core's diode is a
  one-unit mirror cell of its own (``cored``).
* The start-up is a pair cell and a weak PMOS. The PMOS holds the node ``st`` high while the
  core's NMOS gate is low, and ``st`` then pulls the PMOS gate down, which starts the core.
  Once the core runs, the other half of the pair holds ``st`` near ground.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 12 50

   * - port
     - direction
     - function
   * - vinp, vinn
     - input
     - differential input, 5 mV to 500 mV, at vicm = 1.2 V (SKY130) or 0.65 V (SG13G2)
   * - voutp, voutn
     - output
     - differential output rising with vinp, about 10.4 mV per dB (SKY130) or 3.6 mV per dB
       (SG13G2)
   * - ibias
     - input
     - reference current into a diode-connected NMOS: V_BG / (8 units) = 30.8 µA (SKY130),
       V_BG / (12 units) = 30.8 µA (SG13G2)
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V (SKY130), 1.08 V to 1.32 V (SG13G2)

The path outputs are the nets ``p1p``/``p1n`` to ``p4p``/``p4n``, the first-stage outputs
``a1p``/``a1n`` to ``a4p``/``a4n``, the summing tails ``tail1`` to ``tail4``, and the gain-stage
tails ``ts1p1a`` (stage 1 of path 1, side a) to ``ts2p4``. The core's
resistor node is ``rb``. Benches probe them as ``v(xdut.p1p)``.

The netlister writes ``build/neutral/logamp.spice``, in which each instance names its cell
kind, the generic device (nmos, pmos, rpoly) and its sizes by their keys in the sizing file,
and ``build/sky130/spice/logamp.spice``, the rendered block with the primitive cells it calls.
``python3 -m tiles.checks.elements`` reads a rendered netlist and fails on any element under
the block that is not a kit device: a source, a controlled or behavioural source, an ideal
resistor, capacitor or inductor, or a call to a subcircuit that is neither defined nor a kit
device. ``tests/test_logamp.py`` runs it on the rendered block and on copies with a planted
ideal element, and ``tests/test_renderings.py`` runs it on the SG13G2 rendering.

Both kits render the same netlist. ``python3 -m tiles.checks.renderings
build/sky130/spice/logamp.spice build/sg13g2/spice/logamp.spice --top logamp`` reads the two
renderings and fails unless they hold the same ports, the same instances, each a cell of the
same primitive family and device flavour (diffpair_n, mirror_p, resarray) with the same ports,
and the same nets on every port. Model names and sizes live inside the cells and in their
names, so they may differ. ``tests/test_renderings.py`` holds the two renderings to it, checks
that both sizing files write one neutral netlist, and plants a moved connection (Xsum3's gate
from p3p to p2p), a dropped instance, a mirror of the other flavour, swapped ports and garbled
renderings in copies, each of which must fail. Every sizing file must therefore give each
matching capacitor at least one pair of fingers and degenerate the same stages (a count of 0
makes a plain stage, which is another cell); only the numbers differ.

Sizing
------

The first sizing follows from the design equations ahead of the sizing study. Values marked
as simulated come from the headroom study (now ``python3 -m tiles.logamp.studies.operating``)
with ``--corner tt --corner ss_cold_low --corner ff_hot_low`` at 4fd7cbd.

Range and output
~~~~~~~~~~~~~~~~

The design range spans A⁴ = 320 and is centred on 50 mV: V_min = 2.795 mV and breakpoints at
11.82, 50.0, 211.5 and 894.4 mV, which leaves 5.05 dB at each end of the 5 mV to 500 mV
range (``python3 -m tiles.logamp.theory``). The summing stage draws 4.31·I_L, and at full
scale one output carries all of it, so headroom sets I_L·R_O ≤ 0.13 V. We take I_L = 100 µA
and R_O = 1.3 kΩ (two units in parallel). The designed slope is

    S = I_L·R_O / (20·log10 A) = 0.13 V / 12.53 dB = 10.38 mV/dB.

I_L is V_BG/R_ref·(13/4) with R_ref = 8 units and V_BG = 0.64 V, so I_L·R_O is
0.64·(13/4)·(1/2)/8 = 0.13 V whatever the resistor's corner, and the slope follows the
reference voltage.

Summing pairs
~~~~~~~~~~~~~

Each summing device is 6 fingers of 3.5/0.5 µm (W/L 42). At 50 µA it runs at g_m/I_D = 16.2
(simulated, tt), so its hard-limit equivalent is V_lim = I_T/g_m = 2/(g_m/I_D) = 0.123 V.
Pair 1 has the same devices at 131 µA, g_m/I_D 15.0 and V_lim = 0.133 V. Path k limits where
its voltage gain a_k brings the input to V_lim, so a_k = V_lim/knee_k.

Gain stages
~~~~~~~~~~~

Each gain stage draws 100 µA, eight units of the core's 12.5 µA, as one tail on a plain stage
or two tails of 50 µA on a degenerated one. The loads are R_D = 5.2 kΩ (two units in
series), so the load drop is V_D = 50 µA·5.2 kΩ = 0.26 V. The input devices run at 1.79 µA
per square, the density of the core's diode, where g_m/I_D is 14.6 (simulated, tt).

* Plain stage: a = (g_m/I_D)·V_D = 14.6·0.26 = 3.80.
* Degenerated stage with R_S between the sources: a = 2·R_D/(R_S + 2/g_m), with
  2/g_m = 2.74 kΩ.

.. list-table:: Gains at zero input (design equation, simulated at tt 1.8 V 27 °C)
   :header-rows: 1
   :widths: 10 16 12 12 14 12 14

   * - path
     - first stage R_S
     - equation
     - simulated
     - second stage R_S
     - equation
     - simulated
   * - 1
     - 9 units, 23.4 kΩ
     - 0.398
     - 0.364
     - 6 units, 15.6 kΩ
     - 0.567
     - 0.509
   * - 2
     - 4 units, 10.4 kΩ
     - 0.791
     - 0.703
     - 2 units, 5.2 kΩ
     - 1.310
     - 1.175
   * - 3
     - plain
     - 3.80
     - 3.659
     - 3 units, 7.8 kΩ
     - 0.987
     - 0.882
   * - 4
     - plain
     - 3.80
     - 3.659
     - plain
     - 3.80
     - 3.663

The degenerated stages come out about a tenth under the equation. Their sources move with the
signal, so the body effect divides their transconductance by roughly 1 + g_mb/g_m. The degenerated
first stages of paths 1 and 2 hold their linear range to I·R_S = 1.17 V and 0.52 V, past
their knees.

.. list-table:: Path gains (simulated, tt) against a_k = V_lim/knee_k
   :header-rows: 1
   :widths: 10 16 16 16

   * - path
     - needed
     - simulated
     - knee from V_lim
   * - 1
     - 0.149
     - 0.185
     - 720 mV
   * - 2
     - 0.583
     - 0.826
     - 149 mV
   * - 3
     - 2.46
     - 3.226
     - 38.1 mV
   * - 4
     - 10.4
     - 13.40
     - 9.2 mV

The steps between neighbouring paths are 4.15, 3.91 and 4.46 against 4.23. Every path has
about 2.3 dB more gain than the range centred on 50 mV needs, so the knees estimated from
V_lim sit 2.3 dB low and the range is centred near 40 mV. That leaves about 7 dB of margin
below 5 mV and 3 dB above 500 mV. The hard-limit estimate is rough for square-law pairs, and
the core bench meets every row with it, so the first sizing keeps this and the sizing study
owns the centring.

Over corners the constant-g_m core holds the gains: path 4 has 13.40 at tt, 12.74 at
ss_cold_low and 12.39 at ff_hot_low, and path 1 has 0.185, 0.182 and 0.187.

Common mode and headroom
~~~~~~~~~~~~~~~~~~~~~~~~

The input common mode is vicm = 1.2 V, under vdd_min − vin_max/2 = 1.37 V. Each stage's
output common mode, VDD − 0.26 V, feeds the next. The table gives the least V_DS − V_DS,sat
of each stage's input devices at zero input and at ±500 mV, and of its tail devices, at 1.62 V
(simulated, same run).

.. list-table:: Headroom at 1.62 V in mV (ss −40 °C res high / ff 125 °C res low)
   :header-rows: 1
   :widths: 10 20 20 20

   * - stage
     - input devices, zero input
     - input devices, any input
     - tail, any input
   * - s1p1
     - 946 / 670
     - 650 / 368
     - 133 / 91
   * - s2p1
     - 783 / 621
     - 663 / 494
     - 410 / 258
   * - s1p2
     - 946 / 670
     - 578 / 288
     - 177 / 117
   * - s2p2
     - 783 / 621
     - 480 / 284
     - 411 / 238
   * - s1p3
     - 946 / 670
     - 538 / 119
     - 315 / 274
   * - s2p3
     - 783 / 621
     - 462 / 71
     - 368 / 143
   * - s1p4
     - 946 / 670
     - 538 / 119
     - 315 / 274
   * - s2p4
     - 783 / 621
     - 422 / −1
     - 474 / 322
   * - sum1
     - 714 / 674
     - 431 / 395
     - 474 / 398
   * - sum2
     - 709 / 670
     - 321 / 270
     - 487 / 416
   * - sum3
     - 709 / 670
     - 328 / 199
     - 487 / 416
   * - sum4
     - 709 / 670
     - 297 / 149
     - 487 / 416

Every tail stays saturated over the whole input range at both corners, and the least is
s1p1's at 91 mV (fast hot), where the low input pin of a degenerated stage pulls its source
down. The one negative entry is path 4's second stage at full scale on the fast hot corner.
That stage is fully switched there, so its conducting device sits at the edge of triode while
it carries the whole tail, and the path is limited either way.

Neutralised summing pairs
~~~~~~~~~~~~~~~~~~~~~~~~~

At zero input the output moves about 18 times the input, and each summing device's
gate-drain capacitance carries that swing back onto its own path's output node. Path 1's node
carries only 0.19 times the input, so the returned signal outweighs its own at 100 MHz. Without
neutralisation its phase read −107° at tt against −37, −25 and −29° on paths 2 to 4 (the AC bench of
f0c935a on the netlist of 1b303ee, which has neither neutralisers nor capacitors).

Each summing device therefore has a neutraliser, an off device whose gate is the summing
device's gate and whose drain and source both sit on the other output. Its two overlaps carry
the opposite output's swing onto the gate and cancel the device's own gate-drain charge. It is
drawn in the pair's own rows and ring, so its wiring follows the pair's.

A summing device has 6 fingers, so 3 neutraliser fingers of the same width, with two overlaps
each, match its overlap. In the operating point at tt the neutraliser's two overlaps add to
5.17 fF against 5.17 fF of summing C_gd (``tests/test_logamp_ac.py``). The neutraliser's
largest V_GS is the path output's DC level over an output, which stays well under threshold.
Its gate-bulk capacitance (2.5 fF at tt) loads the path node like any other device.

Matching capacitors
~~~~~~~~~~~~~~~~~~~

A path's phase at 100 MHz is the sum of its two stage poles, each set by R_D and the node's
capacitance. The nodes differ because the next stage differs. Path 4's first stage drives a
plain second stage with a gain of 3.66, whose Miller capacitance makes a4 the heaviest node,
while the degenerated second stages of paths 1 to 3 bootstrap their gates and have gains of
0.51 to 1.18. Path 1's output node p1 is also the lightest once its summing pair is
neutralised. The lighter nodes get NMOS gate capacitors of 1/1 µm fingers, pair cells with
drains, sources and body on vss, so that they track the gate loads they stand beside.

.. list-table:: Matching capacitors (fingers of 1/1 µm a side)
   :header-rows: 1
   :widths: 10 10 40

   * - node
     - fingers
     - why
   * - a1
     - 6
     - drives path 1's degenerated second stage, gain 0.51
   * - a2
     - 4
     - drives path 2's degenerated second stage, gain 1.18
   * - a3
     - 4
     - drives path 3's degenerated second stage, gain 0.88
   * - p1
     - 6
     - path 1's output, where the neutralised summing gate is the whole load

The counts were chosen from AC bench runs at the five corners. Without capacitors the
neutralised design read spreads of 9.6 to 15.3° over the corners, with these counts 1.1 to
2.8°. With 4 fingers on p1 in place of 6 the worst corner read 5.7°.

Supply current
~~~~~~~~~~~~~~

The designed current is eight stages of 100 µA, the core's two branches of 12.5 µA, the
summing mirror of ibias·(4 + 17 + 39)/4 = 461.5 µA with ibias = 0.64 V/20.8 kΩ = 30.8 µA, and
the stand-in's own branch of 30.8 µA, 1.317 mA in all. ``tests/test_logamp_core.py`` holds the
tt figure within 10 % of this sum.

Core bench
----------

``benches/core.sp`` runs one transient. It ramps the supply from zero in 1 µs and holds it
to 20 µs, takes the differential input at vicm to −vin_max over the next 0.5 µs and holds it
for 0.5 µs, then climbs a staircase of 83 levels of 80 ns each: 41 log-spaced levels from
−vin_max to −vin_min, zero, and 41 from vin_min to vin_max. It then solves the DC operating
point and searches for the offset at zero input. Its post step,
``build/venv/bin/python -m tiles.logamp.post core --kit sky130``, reads the transfer and the
supply current at the end of each level and computes the figures with ``tiles/measure.py``
against the designed slope from the sizing. idd_ma is the largest supply current at a level's
end, so the charging currents on the edges are left out.

The core must start (second review, case S2). The bench records the voltage on the core's
resistor at the end of the ramp run, its lowest value over the run's second half, and at the
operating point. All gain-stage tails mirror the core's diode, so this voltage stands for
each of them. The post step prints a conformity of 99 dB, and conformity_ok = 0, unless both
ramp values lie within 1 % of the operating point and the operating point carries at least
half the designed core current. ``python3 -m pytest -q -s tests/test_logamp_core.py -k
startup`` deletes the start-up pair from a copy of the netlist and runs the bench at tt. The
core resistor then holds 0.2 µV after the ramp against 66 mV at the operating point, and the
bench prints the failing conformity.

Last, the bench looks for the input at which the output crosses zero. From zero input it
takes Newton steps: an operating point, the small-signal gain from ``tf``, and a step of the
output over the gain, until a step is under 0.1 µV, or 20 steps. The post step prints vos_mv,
the output offset at zero input referred to the input: minus the last step's input less its
output over its gain. It is positive when the output at zero input is positive, as if vinp
were higher. The post step fails if the last gain is not positive or the last step is over
0.1 µV. A core that did not start prints no vos_mv. A clean sample takes three steps, and the
skewed_input_width fault (below, about 11 mV) five. Each step costs two solutions, where a
sweep across ±50 mV at the same accuracy took about 40. The first step takes the operating
point that the start-up check has just read, so it costs the ``tf`` alone.

``ibias`` comes from a stand-in for the bandgap, which has no circuit yet. The stand-in is an
ideal source of the designed V_BG across the reference resistor, a series array of the load's
unit rendered into ``build/sky130/spice/logamp_bench.spice``, and two current-controlled
sources that copy its current into ``ibias`` and once more out of vdd for the reference's own
branch. The figures below are all taken with the stand-in.

Transfer staircase
~~~~~~~~~~~~~~~~~~

Under SKY130's compatibility mode (``ngbehavior=hsa``, which the kit's ngspice start-up file and
signoff's runs both set) a dc sweep solves every point from scratch with gmin stepping. At tt
the bench's earlier 83-point dc sweep took 21,092 Newton iterations, 7.3 s of a 9.0 s run
(``rusage`` in signoff's run deck of 15f2dce), and on a copy with every finger a device of its own the bench took 165 s (design review,
case V2). A transient starts each time point from the last one's solution, so the transfer is
now read from a staircase in the supply-ramp transient.

* Each level starts with a 5 ns edge and is read at its last time point. A B source sets no
  time points, so a repeating PWL source (Vmark) puts a corner at the start and the middle of
  every level.
* A level is 80 ns. The input disturbs the bias: in a scratch SKY130 run at tt the shared
  tail-mirror gate ``nb`` rose 0.28 mV while the input fell to −vin_max and took about a
  microsecond to return, so a level read too early lags the DC transfer. In scratch runs on
  SG13G2 at tt, levels of 40, 60 and 80 ns read the transfer up to 147, 78 and 45 µV from a dc
  sweep. The longer level costs few iterations, because the time step grows once a level has
  settled.
* The post step fails the bench when a level's output moved by more than 0.05 dB at the
  designed slope over its second half (0.52 mV on SKY130, 0.18 mV on SG13G2). For a settling
  of one exponential that is more than half done at the level's middle, the error left at its
  end is smaller than that move.
* The transient uses first-order Gear integration (backward Euler, ``maxord=1``) and a largest
  step of 100 ns. With the trapezoidal rule the supply ramp stops with a time step too small on
  node ``a1n`` at SG13G2's ss/typ 1.32 V −40 °C crossing (design review, case U1), and the same
  crossing at 125 °C rang a level past the settling bound. Second-order Gear ran every crossing
  of today's sizings, but on two SG13G2 sizings one step away (path 2's inner matching
  capacitor removed; five neutraliser fingers in place of four) it collapsed its step to
  1.25e-19 s on ``a1n`` at about 0.5 V of supply in the ramp, at sf/wcs 1.08 V −40 °C and
  tt/bcs 1.32 V −40 °C, in the crossings study's runs. The first-order rule ran all 60
  crossings of both sizings and of today's on both kits, and moved no figure of today's grid
  by more than 0.0016 dB (conformity, other polarity, SG13G2 ss/wcs 1.32 V 125 °C), 0.0001 in
  slope ratio or 0.0005 mA; the AC bench has no transient. Every figure is read where the
  circuit has settled.
* idd_ma is taken at the level ends, where the supply current is the DC current.

The table gives ngspice's ``rusage`` count after each analysis of the bench at tt, under the
kit's start-up file as signoff runs it, for the deck of 15f2dce (trapezoidal ramp run to
20 µs, then a dc sweep) and for df89bf2's. The staircase's own count is the whole transient's
less a transient run to the staircase's start, which takes the same time points (compared
point by point at tt on both kits). The run times are five pairs of runs, the two decks taken
in turn on one core, and the new deck was faster in every pair. The first Newton solve of an operating point fails on both kits, on SKY130 under the
compatibility mode and on SG13G2 because the ``rppd`` units' internal nodes leave the first
matrix singular. ngspice then steps gmin by default, which took 1,409 iterations an operating
point on SG13G2's per-finger copy, so the bench steps the sources instead (158 iterations
there). On SKY130's schematic that costs 335 iterations against 251, in less time.

.. list-table:: Newton iterations of the core bench at tt, before and after the staircase
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - analysis
     - SKY130, 15f2dce
     - SKY130, df89bf2
     - SG13G2, 15f2dce
     - SG13G2, df89bf2
   * - supply ramp (transient to the staircase's start)
     - 2,289
     - 875
     - 2,111
     - 623
   * - transfer, 83 points (dc sweep, then staircase)
     - 21,092
     - 1,704
     - 629
     - 2,177
   * - operating point and offset search at tt
     - 753
     - 669
     - 720
     - 343
   * - whole bench
     - 24,134
     - 3,248
     - 3,460
     - 3,143
   * - transfer, iterations a point
     - 254
     - 20.5
     - 7.6
     - 26.2
   * - run time on one core (five runs)
     - 7.9 to 9.8 s
     - 1.5 to 2.1 s
     - 4.5 to 6.0 s
     - 4.2 to 5.4 s

On SG13G2, which has no compatibility mode, the staircase costs more iterations than the dc
sweep did, because each level restarts the time step twice at Vmark's corners. A scratch run
without the middle corner took 18.5 a level, but an output interpolated at the middle from the
time points around it then read a level 529 µV from settled on SKY130, over the 519 µV bound,
so the corner stays. The ramp's cheaper Gear run, source stepping and the offset search's
first step, which no longer solves its operating point again, leave the whole SG13G2 bench
317 iterations under the old one.

.. list-table:: The staircase at tt (``python3 -m pytest -q -s tests/test_staircase.py`` at df89bf2)
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - SKY130
     - SG13G2
   * - Newton iterations a level, schematic
     - 20.5
     - 26.2
   * - MOS devices, schematic and per-finger copy
     - 126 and 710
     - 126 and 946
   * - iterations a level, per-finger copy
     - 20.5
     - 21.0
   * - largest level difference from a dc sweep of the same netlist
     - 13.0 µV (0.001 dB)
     - 48.7 µV (0.014 dB)
   * - conformity, staircase against dc sweep (dB)
     - 0.5589 against 0.5591
     - 0.8239 against 0.8273
   * - other polarity (dB)
     - 0.5581 against 0.5591
     - 0.8305 against 0.8277
   * - slope ratio
     - 1.01744 against 1.01741
     - 1.01968 against 1.01940
   * - supply current (mA)
     - 1.3361 against 1.3358
     - 1.5235 against 1.5215

Under first-order Gear, the same test on the deck of d4fbb52 printed 21.2 and 31.9 iterations
a level on the SKY130 and SG13G2 schematics, 21.2 and 20.4 on the per-finger copies (9.8 and
18.3 s a run on four shared cores), levels at most 13.9 and 57.7 µV from the dc sweep, and
conformity of 0.5588 and 0.8234 dB against the sweep's 0.5591 and 0.8273 dB.

``tests/test_staircase.py`` holds the iterations to at most 50 a level on both copies, and the
staircase to the dc sweep within 0.15 mV at every level, 0.01 dB of conformity in each
polarity, 0.002 of slope ratio and 0.2 % of supply current. The per-finger copy must give the
schematic's figures within 0.001 dB, 0.001 and 0.1 %. The counting code in
``tiles/measure.py`` fails on a count past its limit and on a garbled ``rusage`` line.

Per-finger copy
~~~~~~~~~~~~~~~

The extracted netlist holds every finger as its own device. ``tests/test_staircase.py`` counts
the staircase's Newton iterations on a copy of each kit's rendered amplifier with every device
of m fingers split into m devices of one finger on the same nets
(``tiles/logamp/studies/fingers.py``), whose operating point at tt and zero input equals the
schematic's within 1 µV on every net between cells. The cost of each bench is now taken on the
amplifier built from its extracted cells, which holds the same fingers with the cells' own
wiring (see "The amplifier built from its extracted cells"), and the per-finger study that
timed the copy is gone. Its last figures, at 65ce49d, were 14.3 s a core-bench run on SKY130's
copy and 26.2 s on SG13G2's. Source stepping (Transfer staircase) had cut each of the SG13G2
copy's two operating points from 1,409 Newton iterations and 14.2 s to 158 and 1.9 s in a
scratch run on one core. The AC bench still solves an operating point at each of its ten
levels with ngspice's gmin stepping.

Over every locked corner at the three temperatures, ``signoff run`` of both configurations at
df89bf2 moved the figures by at most these amounts from the dc sweep of the previous deck, which
was run from 15f2dce through ``signoff sim`` on a scratch configuration. The worst corner of
every row is the same, so the rows' figures on signoff/pending stand.

.. list-table:: The staircase against the dc sweep over the corners
   :header-rows: 1
   :widths: 28 36 36

   * - figure
     - SKY130, 5 corners, 20 runs
     - SG13G2, 17 corners, 68 runs
   * - conformity
     - −0.0005 dB (ss_cold_low)
     - −0.0077 dB (ss/wcs 1.08 V at 27 °C)
   * - other polarity
     - −0.0013 dB (ss_cold_low)
     - −0.0104 dB (the same)
   * - slope ratio
     - +0.00004
     - +0.00036
   * - supply current
     - +0.04 %
     - +0.20 %

Every crossing runs. At df89bf2 the crossings module (now ``tiles.logamp.studies.crossings``)
wrote the project's configuration with the 60 crossings of its kit as added corners: the five
process sections against both supply extremes, −40 and 125 °C and the passives' three corners.
``signoff sim`` of it (core bench, schematic, no samples) ran the core bench at every corner and
at the slope row's three temperatures, 260 runs on SKY130 and 300 on SG13G2, where two crossings
are locked corners of the same name. Every run gave every figure. The crossings study now runs
the core and AC benches at every crossing on a scratch configuration that includes nothing
locked, and its results are in the note "Crossings of the specification's ranges".

.. list-table:: The core bench over every crossing and locked corner (the same run)
   :header-rows: 1
   :widths: 28 36 36

   * - figure
     - SKY130
     - SG13G2
   * - conformity (dB)
     - 0.40 to 0.745 (ss, low passives, 1.62 V, 125 °C)
     - 0.50 to 1.396 (ss/bcs, 1.08 V, 125 °C, locked)
   * - slope ratio
     - 0.990 to 1.046
     - 0.954 to 1.051
   * - supply current (mA)
     - 1.01 to 1.844 (ss, low passives, 1.98 V, 125 °C)
     - 1.11 to 2.403 (ff/bcs, 1.32 V, 125 °C)
   * - largest move of a level over its second half
     - 0.246 mV, 0.024 dB (level 0, ff, high passives, 1.98 V, −40 °C)
     - 0.089 mV, 0.025 dB (level 41, fs/wcs, 1.08 V, −40 °C)

SKY130's worst conformity lies at a crossing, 0.15 dB over the worst locked corner. Each
kit's worst crossing for each binding row is now a corner of its configuration in CI
("Corners in CI" below).

Corners in CI
~~~~~~~~~~~~~

The crossings study (``make -C doc/studies/crossings``, note "Crossings of the specification's
ranges", run at 2648e8d) finds each kit's worst crossing for each binding row. Where no locked
corner is already that crossing, it is a ``[[corner]]`` of the project's configuration,
printed from the study's results by ``python3 -m tiles.logamp.studies.crossings_study --kit
<kit> --corners``, so every row and schematic fault is judged there on every landing. The locked
limits files are unchanged. ``tests/test_crossings_study.py`` fails when the added corners
and the study's worst crossings differ. With them, ``taskset -c 0,1 bash .ci/run`` on a clean
clone of 847b20c with an empty HOME took 25 min 33 s, against 20 min 9 s at ea76264.

.. list-table:: Each binding row's worst crossing (study at 2648e8d)
   :header-rows: 1
   :widths: 10 18 26 20 26

   * - kit
     - row
     - crossing
     - figure there
     - in CI as
   * - SKY130
     - conformity
     - ss, low passives, 1.62 V, 125 °C
     - 0.745 dB
     - added, ``ss_low_hot_low``
   * - SKY130
     - slope
     - sf, low passives, 1.98 V, 125 °C
     - 1.0463
     - added, ``sf_low_hot_high``
   * - SKY130
     - bandwidth
     - fs, high passives, 1.62 V, 125 °C
     - 131.1 MHz
     - added, ``fs_high_hot_low``
   * - SKY130
     - phase_mismatch
     - sf, high passives, 1.62 V, 125 °C
     - 3.56°
     - added, ``sf_high_hot_low``
   * - SKY130
     - supply_current
     - ss, low passives, 1.98 V, 125 °C
     - 1.844 mA
     - added, ``ss_low_hot_high``
   * - SG13G2
     - conformity
     - ss/bcs, 1.08 V, 125 °C
     - 1.396 dB
     - the locked ``ss_bcs``
   * - SG13G2
     - slope
     - ss/wcs, 1.32 V, 125 °C
     - 1.0511
     - added, ``ss_wcs_hot_high``
   * - SG13G2
     - bandwidth
     - ff/wcs, 1.32 V, −40 °C
     - 111.2 MHz
     - the locked ``ff_wcs``
   * - SG13G2
     - phase_mismatch
     - ff/wcs, 1.08 V, 125 °C
     - 16.97°
     - added, ``ff_wcs_hot_low``
   * - SG13G2
     - supply_current
     - ff/bcs, 1.32 V, 125 °C
     - 2.403 mA
     - added, ``ff_bcs_hot_high``

Phase over the budget on SG13G2. Three crossings spread the carrying paths by more than the
10° that extraction needs, all ff at 1.08 V and 125 °C: typ 14.7°, bcs 12.4° (the locked
``ff_bcs_hot_low``) and wcs 17.0°. In each the spread is at 325 mV, between path 1, which
carries 72 to 75 % of the summing current, and path 2, which carries 15 to 18 % and lags it
(−67.8° against −84.8° at wcs). At that level path 2's stages are compressed. Four small
changes, each run on the whole SG13G2 grid with ``signoff sim`` on the deck of d4fbb52, left
the worst spread where it was, so the sizing stays and the sizing issue holds the 10° budget
at these crossings and every locked corner.

.. list-table:: Small changes against the SG13G2 phase spread (60 crossings each)
   :header-rows: 1
   :widths: 40 16 16 28

   * - change
     - worst spread
     - crossings over 10°
     - largest move of another row's worst (share of its margin)
   * - none
     - 16.97°
     - 3
     - none
   * - path 2's inner matching capacitor removed (2 fingers to none)
     - 16.45°
     - 3
     - bandwidth +0.06 MHz (0.5 %)
   * - neutralisers of five fingers in place of four
     - 17.04°
     - 3
     - bandwidth +1.32 MHz (11.8 %)
   * - an outer matching capacitor of 4 fingers on path 3
     - 16.97°
     - 3
     - bandwidth −0.48 MHz (4.3 %)
   * - outer matching capacitors of 4 fingers on paths 3 and 4
     - 16.97°
     - 3
     - bandwidth −2.10 MHz (18.8 %)

The capacitors on paths 3 and 4 do not move the 325 mV level at all, where those paths carry
about 5 % each; removing path 2's inner capacitor takes 0.5° off its lag.

AC, noise and step benches
--------------------------

Every bench drives the input as a differential source at vicm with ``cload`` on each output,
and feeds ``ibias`` from the bandgap stand-in.

``benches/ac.sp`` solves the operating point at each DC level and runs AC from 1 kHz to
2 GHz at 10 points a decade. The levels are zero, vin_min, every breakpoint of the design
inside the range, vin_max and the geometric midpoints between neighbours, ten levels at the
50 mV centre. The breakpoints come from the sizing (``logamp_break0`` to ``logamp_break4``
in ``build/sky130/spice/logamp_bench.spice``). One more AC run at 1 kHz drives only the
input's common mode at zero input. The post step,
``build/venv/bin/python -m tiles.logamp.post ac --kit sky130``, prints two figures.

* bw_mhz is the lowest −3 dB frequency of the differential output over the levels, each
  against its own value at 1 kHz. A level whose output does not fall 3 dB by 2 GHz fails the
  bench.
* phase_mismatch_deg is the largest spread, at f_phase, among the paths that carry at least
  10 % of the summing pairs' small-signal current at 1 kHz, over the levels. A path's phase is
  taken from the input to its output nets (p1p/p1n to p4p/p4n), against its own phase at
  1 kHz.

A limited path reads a phase that means nothing, and a path that carries under 1 % cannot
spoil the sum, so only carrying paths are compared. The share is read from nets that stay
labelled after extraction. The tail of a summing pair follows its gates' common mode by
the follower gain g_m/(g_m + g_mb), which the common-mode run gives for each pair, and it
follows their difference by half of that times the pair's imbalance (g_1 − g_2)/(g_1 + g_2).
The pair's differential transconductance falls as 1 minus the imbalance squared, so each
pair's current is taken as its tail current times (1 − imbalance²) times its differential
input, and the shares are these over their sum. The path's common mode is taken out first,
because a path whose own stage is switched moves one pin only.

``benches/noise.sp`` prints vn_nv_rthz, the input-referred noise density at 10 MHz at zero
input. ``benches/tran.sp`` steps the input from vin_min to vin_max at 20 ns and back at 60 ns
with 50 ps edges, and prints rise_ns and fall_ns, each 10 to 90 % of the step's own swing
between the settled values before and after it. The input's DC value is vin_min, the level
from which the transient starts. Its steps are limited to 50 ps, the input edges' length; the
ngspice default of 10 ps, the print step, took four times as long. Signoff runs of both
configurations at 00aef6b and on a tree that differed from it in this limit (and in a limit on
the core bench's ramp run, since dropped: at 0.4 µs, and at 0.1 µs, the ramp run stopped with
a time step too small at ff/wcs on SG13G2) moved the extremes over the corners by at most
0.3 %. Points every 40 ns in the ramp run, which also bound its step, ran clean at five SG13G2
corners tried alone but stopped the same way at ss/bcs −40 °C in a CI run of 7bb339f, so the
ramp run kept its 20 ns under the trapezoidal rule. It now runs under Gear integration with a
largest step of 100 ns ("Transfer staircase"). On SG13G2 rise went from 0.770–1.084 to 0.767–1.082 ns and fall from 3.164–4.032 to
3.162–4.030 ns; on SKY130 rise from 1.176–1.595 to 1.175–1.594 ns and fall from 2.071–2.954 to
2.068–2.952 ns. The figure tables in this note come from runs before the change.

Second calculations
~~~~~~~~~~~~~~~~~~~

``python3 -m pytest -q -s tests/test_logamp_ac.py`` at 8530e7d runs the AC and step benches
at tt and an operating point, and compares each figure once.

.. list-table::
   :header-rows: 1
   :widths: 30 30 14 14 12

   * - figure
     - second calculation
     - bench
     - second
     - bound
   * - bandwidth at vin_max
     - output pole R_O with cload and the summing drains, with path 1's two stage poles
       (217, 497 and 257 MHz)
     - 194.0 MHz
     - 157.3 MHz
     - 25 %
   * - path 4's phase at zero input
     - −atan(f/f_a4) − atan(f/f_p4) from R_D and the node capacitance in the operating point
       (66.0 and 75.3 fF)
     - −29.5°
     - −26.0°
     - 25 %
   * - rise time
     - 0.35/bandwidth at vin_max
     - 1.38 ns
     - 1.80 ns
     - 0.67 to 1.5 times
   * - fall time
     - 0.35/bandwidth at vin_min
     - 2.47 ns
     - 2.19 ns
     - 0.67 to 1.5 times
   * - neutraliser
     - its overlaps (cgso + cgdo) against the summing device's cgdo
     - 5.17 fF
     - 5.17 fF
     - 30 %
   * - shares at every level
     - zero-volt sources in the summing drains of a netlist copy
     - see below
     - see below
     - 0.05

The share rule was held against the drain currents at every level at tt. The largest
difference was 0.037 (path 2 at 325 mV), and the phase spread taken with the drain currents'
shares equals the bench's within 1°. At 11.8 mV the rule reads path 2 at 0.097 where the drain
currents give 0.101, so path 2 is left out there, and its phase lies within 0.1° of path 3's.

Phases and shares at tt
~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/logamp_sky130.toml`` at bdb2093 (the post step's table in the
run's ``post.log``). Phases are at 100 MHz against 1 kHz, and shares at 1 kHz.

.. list-table::
   :header-rows: 1
   :widths: 12 10 9 9 9 9 8 8 8 8 9

   * - level (mV)
     - bw (MHz)
     - path 1
     - path 2
     - path 3
     - path 4
     - share 1
     - share 2
     - share 3
     - share 4
     - spread
   * - 0
     - 159.0
     - −26.6
     - −28.4
     - −28.6
     - −29.5
     - 0.014
     - 0.047
     - 0.182
     - 0.757
     - 0.87
   * - 5.00
     - 159.8
     - −26.7
     - −28.5
     - −28.6
     - −29.3
     - 0.016
     - 0.053
     - 0.205
     - 0.726
     - 0.63
   * - 7.69
     - 161.2
     - −26.9
     - −28.5
     - −28.6
     - −28.9
     - 0.019
     - 0.064
     - 0.245
     - 0.673
     - 0.30
   * - 11.8
     - 165.0
     - −27.2
     - −28.6
     - −28.6
     - −28.2
     - 0.029
     - 0.097
     - 0.361
     - 0.513
     - 0.45
   * - 24.3
     - 174.5
     - −27.4
     - −28.7
     - −28.4
     - −25.0
     - 0.064
     - 0.216
     - 0.672
     - 0.048
     - 0.23
   * - 50.0
     - 180.3
     - −27.6
     - −28.7
     - −27.6
     - −19.3
     - 0.117
     - 0.380
     - 0.495
     - 0.008
     - 1.10
   * - 103
     - 181.1
     - −27.6
     - −28.5
     - −25.3
     - 17.5
     - 0.252
     - 0.668
     - 0.057
     - 0.023
     - 0.85
   * - 211
     - 178.9
     - −27.7
     - −27.8
     - −17.1
     - 0.6
     - 0.500
     - 0.462
     - 0.019
     - 0.018
     - 0.02
   * - 325
     - 184.6
     - −27.8
     - −26.8
     - 12.2
     - −25.1
     - 0.841
     - 0.136
     - 0.023
     - 0.000
     - 0.94
   * - 500
     - 194.0
     - −27.8
     - −26.8
     - 20.8
     - −54.5
     - 0.953
     - 0.024
     - 0.023
     - 0.000
     - 0.00

Paths 3 and 4 read phases far from the others once they limit, from 50 mV up on path 4 and
from 211 mV up on path 3. Their shares there are under 6 %, so the rule leaves them out.

Neutraliser size
~~~~~~~~~~~~~~~~

The neutraliser is tuned to an overlap, and the kit's mismatch moves only V_T, so no mismatch
sample shows an overlap error. Two sensitivity cases were run with the AC bench, each on a
scratch copy of the rendered netlist or sizing at ee7b7a3.

.. list-table:: Neutraliser width 20 % under and over the design (2.8 and 4.2 µm fingers)
   :header-rows: 1
   :widths: 22 20 20 20 20

   * - corner
     - bandwidth −20 % (MHz)
     - spread −20 % (°)
     - bandwidth +20 % (MHz)
     - spread +20 % (°)
   * - tt
     - 156.5
     - 1.31
     - 160.9
     - 2.08
   * - ss_hot_low
     - 131.7
     - 2.96
     - 134.1
     - 3.74
   * - ff_cold_high
     - 183.7
     - 2.60
     - 191.0
     - 1.45
   * - ss_cold_low
     - 139.5
     - 1.90
     - 144.1
     - 3.39
   * - ff_hot_low
     - 172.9
     - 2.93
     - 176.3
     - 2.33

.. list-table:: Two and four neutraliser fingers in place of three
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - neutraliser fingers
     - bandwidth tt (MHz)
     - spread tt (°)
     - bandwidth ss_hot_low (MHz)
     - spread ss_hot_low (°)
   * - 2
     - 154.9
     - 2.12
     - 131.0
     - 3.37
   * - 3 (design)
     - 159.0
     - 1.10
     - 132.9
     - 2.81
   * - 4
     - 162.2
     - 2.71
     - 134.9
     - 4.30

Every case stays inside the 10° budget. The neutraliser moves the spread by about 1° for each
20 % of overlap, so the extracted wiring between a path node and an output, not the device,
is the larger risk.

``make -C doc/studies/neutraliser`` holds the summing pair cell at its zero-input point (gates
at 1.36 V, drains at 1.34 V, 100 µA tail) and reads the charge that each drain puts on g1 at
100 MHz, on the schematic and on the cell's layout as ``signoff extract`` gives it. Run at
ceac78b:

.. list-table:: Coupling onto g1 of the summing pair (fF)
   :header-rows: 1
   :widths: 30 20 20 20

   * - view
     - from d1 (own drain)
     - from d2 (neutraliser)
     - difference
   * - schematic
     - 5.08
     - 5.19
     - −0.11
   * - extracted cell
     - 5.98
     - 5.62
     - 0.36

The cell's wiring adds 0.90 fF to the own drain and 0.43 fF to the far one, so the extracted
neutraliser leaves 0.36 fF of the 5.98 fF uncancelled. A scratch copy of the netlist rendered
at ceac78b with that much, and with 1 fF, added from every path node to the far output read a worst
spread of 2.55 and 2.93° and a worst bandwidth of 131.7 and 129.7 MHz over the five corners.
Path 1's own phase at zero input moves from −26.6° to −30.3° and −38.3° at tt, but path 1
carries 1.4 % there. ``tests/test_studies.py`` runs the schematic view and a pair without
neutralisers, whose far drain gives no coupling.

Figures on the schematic
------------------------

From ``signoff run signoff/logamp_sky130.toml`` at bdb2093, on the schematic, with the
bandgap stand-in, before the junction areas, the column bias cells and the tail capacitors;
"The schematic as the layout will load it" gives each row's worst figure since. The conformity, slope and supply figures are the same as at 4fd7cbd to the
printed digits, because the neutralisers and the matching capacitors carry no DC current.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 14

   * - corner
     - conformity (dB)
     - other polarity (dB)
     - slope ratio
     - slope (mV/dB)
     - supply (mA)
   * - tt 1.8 V 27 °C
     - 0.559
     - 0.559
     - 1.017
     - 10.56
     - 1.336
   * - ss 1.62 V 125 °C
     - 0.445
     - 0.445
     - 1.013
     - 10.52
     - 1.249
   * - ff 1.98 V −40 °C
     - 0.492
     - 0.492
     - 1.020
     - 10.58
     - 1.491
   * - ss 1.62 V −40 °C
     - 0.577
     - 0.577
     - 0.995
     - 10.33
     - 1.021
   * - ff 1.62 V 125 °C
     - 0.601
     - 0.601
     - 1.028
     - 10.67
     - 1.721

.. list-table:: AC, noise and step figures (noise, rise and fall are stretch rows)
   :header-rows: 1
   :widths: 18 14 14 14 14 14

   * - corner
     - bandwidth (MHz)
     - phase spread (°)
     - noise (nV/√Hz)
     - rise (ns)
     - fall (ns)
   * - tt 1.8 V 27 °C
     - 159.0
     - 1.10
     - 10.7
     - 1.38
     - 2.47
   * - ss 1.62 V 125 °C
     - 132.9
     - 2.81
     - 13.4
     - 1.59
     - 2.95
   * - ff 1.98 V −40 °C
     - 187.3
     - 1.40
     - 8.77
     - 1.18
     - 2.07
   * - ss 1.62 V −40 °C
     - 141.8
     - 2.57
     - 9.78
     - 1.57
     - 2.72
   * - ff 1.62 V 125 °C
     - 174.6
     - 2.45
     - 12.3
     - 1.23
     - 2.26

The worst bandwidth is at zero input on every corner, and 132.9 MHz at ss_hot_low leaves
1.33 times the row. The phase spread stays under the 10° budget at every corner, and under
3° everywhere. The noise stretch row of 9 nV/√Hz is met only at ff_cold_high.

The slope row also runs every corner at −40, 27 and 125 °C. Its fifteen ratios lie between
0.995 (ss, −40 °C) and 1.042 (ff 1.98 V, 125 °C). The 40 mismatch samples of the yield row at
tt and 1.62 V all meet the conformity row; "Offset, mismatch yield and faults" gives their
figures from a later run.

On SG13G2
---------

The same neutral netlist is rendered with sg13_lv_nmos, sg13_lv_pmos and rppd from
``sizing/sg13g2.toml`` into ``build/sg13g2/spice/logamp.spice``, and
``signoff/logamp_sg13g2.toml`` runs the same four benches on it at every one of the 17 locked
corners: the five cornerMOSlv sections against the three cornerRES sections, and ss/wcs at
1.08 V −40 °C and ff/bcs at 1.08 V 125 °C. The benches are unchanged; what differs per kit is
the sizing, the rendered bench values (``build/sg13g2/spice/logamp_bench.spice``) and the post
step's ``--kit sg13g2``. SG13G2 has no layout in the first release, so every figure below is
on the schematic.

Sizing on SG13G2
~~~~~~~~~~~~~~~~

Values marked as simulated come from the headroom study (now ``python3 -m
tiles.logamp.studies.operating``) with ``--kit sg13g2 --corner tt --corner ss_hot_low --corner
ss_cold_low --corner ff_cold_low --corner ff_hot_low`` at 4d50f81, or from an operating point of
the same netlist at tt.

.. list-table:: SG13G2 sizing against SKY130's
   :header-rows: 1
   :widths: 24 26 26 24

   * - quantity
     - SG13G2
     - SKY130
     - why it differs
   * - resistor unit
     - rppd 1.5 × 10.1 µm, 1797 Ω
     - res_high_po 1.41 × 10.08 µm, 2.6 kΩ
     - similar area (15.2 against 14.2 µm²)
   * - R_O, I_L·R_O, slope
     - 4 units in parallel, 449 Ω, 44.9 mV, 3.59 mV/dB
     - 2 in parallel, 1.3 kΩ, 130 mV, 10.38 mV/dB
     - summing devices stay saturated at full scale
   * - input common mode
     - 0.65 V
     - 1.2 V
     - headroom at 1.08 V, below
   * - first-stage devices
     - 24 fingers of 3.5/1 µm
     - 8 fingers of 3.5/1 µm
     - weak inversion for g_m/I_D of 20
   * - second-stage devices
     - 12 fingers of 3.5/0.5 µm
     - 4 fingers of 3.5/0.5 µm
     - likewise
   * - summing devices
     - 8 fingers of 3.5/0.5 µm, 4 neutraliser fingers
     - 6 and 3
     - lower V_lim, so less gain ahead
   * - degeneration, units (paths 1 to 3)
     - first 12, 4; second 7, 2, 3
     - first 9, 4; second 6, 2, 3
     - path ratios
   * - summing tails
     - 4 : 16 : 12 : 12 : 12 of 2/4 µm
     - 4 : 17 : 13 : 13 : 13 of 2.15/1 µm
     - the outputs' rise over the diode
   * - bias and core
     - 7/1 µm units, core on 3 units
     - 3.5/1 µm units, core on 2 units
     - 12.5 µA in the core
   * - matching capacitors
     - fingers of 0.5/0.5 µm: a1 12, a2 2, a3 12, p1 12
     - fingers of 1/1 µm: 6, 4, 4, 6
     - node loads differ

**Range and output.** The range is the same law centred on 50 mV, with breakpoints at 11.82,
50.0, 211.5 and 894.4 mV. The unit is 6.733 squares of 260 Ω with two heads of 35 Ω·µm over
1.5 µm, 1797 Ω at res_typ and 27 °C. R_O is four units in parallel, 449 Ω, so I_L·R_O =
44.9 mV and the designed slope is 44.9 mV/12.53 dB = 3.59 mV/dB, half of the plan's starting
value of 0.09 V. At 0.09 V (two units in parallel) the output falls 0.39 V at full scale, and a
summing device whose path has switched, with its gate near vdd, then has V_GD above its V_T of
about 0.3 V and enters triode. Its drain conductance lets the output move its tail, and a
scratch probe of that sizing at tt read path 2's share at 500 mV as 0.27 where zero-volt
drain sources gave 0.025. At 44.9 mV the least margin of any summing device over the input
range is 1 mV (sum4 at ff 1.08 V 125 °C) and 81 mV or more at the other three corners.

**Summing tails.** ibias is V_BG/R_ref = 0.664 V/(12 × 1797 Ω) = 30.8 µA. The tails sit near
0.59 V at tt and ibias's diode at 0.36 V, and the 2/4 µm device's drain-induced barrier
lowering raises each output 5.3 % over its diode (a simulation of two kit devices in
``tests/test_logamp_sg13g2.py``). The ratios are therefore 12/4 and 16/4 in place of 13/4 and
17/4: I_L = 30.8 µA × 3 × 1.053 = 97.3 µA and pair 1 gets 129.7 µA against I_L·A/(A−1) =
131 µA. With 13 : 17 : 4 a probe read I_L = 106 µA at tt and slope ratios up to 1.12.

**Gain stages.** The core's resistor is three units, 5.39 kΩ, and its diode a unit of two 7/1 µm
fingers; the core carries 12.67 µA at tt (simulated, 68.3 mV on rb) against 12.5 µA designed.
Each stage is 8 units. The mirror's outputs sit above its diode (0.28 V): the first-stage tails
at about 0.35 V deliver 1.055 times the diode's current, the second-stage tails at about 0.62 V
1.23 times (the same two-device simulation), so the first stages draw about 106 µA and the
second about 123 µA (110.6 and 130 µA simulated, with the core's 12.67 µA). The load drop is then V_D = 55.3 µA × 3.594 kΩ = 0.199 V on a first stage
(0.197 V simulated) and 0.234 V on a second (0.232 V), against the plan's 0.2 V.

* First-stage devices: 55.3 µA over 84 squares, g_m/I_D = 20.4 (simulated), so the plain
  stage's equation gives a = 20.4 × 0.197 = 4.0 against 3.57 simulated.
* Second-stage devices: 65.0 µA over 84 squares, g_m/I_D = 18.7, a = 4.34 against 3.45.
  The gap on both is the devices' own output conductance in parallel with R_D.
* Summing devices: 49.4 µA each at g_m/I_D = 17.96, so V_lim = 0.111 V and path k needs
  a_k = V_lim/knee_k: 9.39, 2.22, 0.525 and 0.124.

.. list-table:: Path gains at zero input (simulated) and the knees they give
   :header-rows: 1
   :widths: 8 16 12 16 12 10 10 10 10 10 10

   * - path
     - first stage R_S
     - gain
     - second stage R_S
     - gain
     - tt
     - ss 125 °C
     - ss −40 °C
     - ff −40 °C
     - ff 125 °C
     - knee at tt
   * - 1
     - 12 units, 21.6 kΩ
     - 0.372
     - 7 units, 12.6 kΩ
     - 0.507
     - 0.188
     - 0.182
     - 0.187
     - 0.184
     - 0.190
     - 590 mV
   * - 2
     - 4 units, 7.19 kΩ
     - 0.782
     - 2 units, 3.59 kΩ
     - 1.194
     - 0.934
     - 0.846
     - 0.942
     - 0.947
     - 0.898
     - 119 mV
   * - 3
     - plain
     - 3.574
     - 3 units, 5.39 kΩ
     - 0.919
     - 3.283
     - 2.752
     - 3.295
     - 3.439
     - 3.152
     - 33.8 mV
   * - 4
     - plain
     - 3.574
     - plain
     - 3.447
     - 12.32
     - 9.40
     - 12.44
     - 13.10
     - 11.41
     - 9.0 mV

The stage columns are at tt 1.2 V 27 °C, and the corner columns at 1.08 V with the resistor
corner of the locked table (wcs with ss, bcs with ff). The steps between neighbouring paths are
3.75, 3.51 and 4.97 against 4.23. The constant-g_m core holds path 1 within 4 %, but path 4
falls 24 % from tt to the slow hot corner, because the core's devices and the input devices
run at different inversion levels and their g_m/I_D part with temperature. The range then sits
higher at 125 °C, and the low end sets the worst conformity there (below).

Common mode and headroom at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vicm is 0.65 V, under vdd_min − vin_max/2 = 0.83 V (second review, case S4). Two bounds set
it. At the slow cold corner the low pin of a degenerated first stage falls 0.25 V at full
scale while that side still conducts, so its tail needs vicm − 0.25 V − V_GS ≥ V_DS,sat with
V_GS near 0.35 V. At the fast hot corner V_GS is near 0.17 V and the load drop grows with
absolute temperature, so path 1's high-side input device needs vdd − V_D − (its drop) − vicm −
0.25 V + V_GS ≥ V_DS,sat. Both cannot hold at 1.08 V with these devices: a probe of an earlier sizing at 0.75 V
left path 1's first-stage input device 184 mV inside triode at ff 125 °C, and at 0.65 V its
tail sits at the edge at ss.

.. list-table:: Least V_DS − V_DS,sat at 1.08 V in mV: input devices at zero input / input devices over ±500 mV / tail over ±500 mV
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - stage
     - ss 125 °C wcs
     - ss −40 °C wcs
     - ff −40 °C bcs
     - ff 125 °C bcs
   * - s1p1
     - 320 / 27 / −6
     - 569 / 271 / −3
     - 477 / 178 / 56
     - 190 / −98 / 26
   * - s2p1
     - 182 / 63 / 236
     - 317 / 199 / 341
     - 237 / 118 / 394
     - 110 / −10 / 220
   * - s1p2
     - 320 / −50 / 34
     - 569 / 218 / 123
     - 477 / 111 / 153
     - 190 / −156 / 53
   * - s2p2
     - 182 / −119 / 213
     - 317 / 65 / 349
     - 237 / −47 / 395
     - 110 / −162 / 191
   * - s1p3
     - 320 / −132 / 180
     - 569 / 191 / 186
     - 477 / 81 / 250
     - 190 / −264 / 216
   * - s2p3
     - 182 / −172 / 135
     - 317 / 80 / 306
     - 237 / −33 / 348
     - 110 / −275 / 79
   * - s1p4
     - 320 / −132 / 180
     - 569 / 191 / 186
     - 477 / 81 / 250
     - 190 / −264 / 216
   * - s2p4
     - 182 / −229 / 298
     - 317 / 41 / 407
     - 237 / −70 / 460
     - 110 / −365 / 232
   * - sum1
     - 374 / 272 / 230
     - 428 / 315 / 321
     - 357 / 242 / 375
     - 348 / 245 / 238
   * - sum2
     - 362 / 153 / 247
     - 421 / 218 / 332
     - 350 / 131 / 388
     - 336 / 139 / 257
   * - sum3
     - 362 / 137 / 247
     - 421 / 229 / 332
     - 350 / 142 / 388
     - 336 / 101 / 257
   * - sum4
     - 362 / 81 / 247
     - 421 / 208 / 332
     - 350 / 120 / 388
     - 336 / 1 / 257

Every input device has margin at zero input. The tails of path 1's first stage sit 6 and 3 mV
inside triode at full scale at the slow corners, where the low pin of that degenerated stage
pulls its source down. At ff 125 °C path 1's first-stage input device is 98 mV inside triode at
full scale; its gain is set mostly by its 21.6 kΩ degeneration, so the path compresses only a
little. The other negative entries belong to stages that are switched at full scale and to
paths that are limited there.

Matching capacitors on SG13G2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the smallest capacitors (2 fingers of 0.3/0.13 µm on every node) a scratch probe of an
earlier sizing read path phases at zero input of −49, −52, −42 and −48° at tt, paths 1 and 3
ahead of paths 2 and 4. The
SG13G2 fingers are 0.5/0.5 µm: 12 on a1, a3 and p1 and the 2 that each instance needs on a2,
chosen from AC bench runs at all 17 corners. Path 2 was the slowest path without them, so it
takes only the two fingers.

Supply current on SG13G2
~~~~~~~~~~~~~~~~~~~~~~~~

The designed current counts each mirror output with its rise over its diode: 32 first-stage
tail units and 32 second-stage units of 12.5 µA at 1.055 and 1.23 times, the core's two branches,
the summing mirror of 30.8 µA × (16 + 3 × 12)/4 × 1.053 and the stand-in's own branch of
30.8 µA, 1.391 mA in all. ``tests/test_logamp_sg13g2.py`` holds the core bench's largest
supply current at tt, 1.522 mA, within 10 % of it (9.4 % over), and the measured slope at tt,
3.656 mV/dB, within 5 % of the designed 3.587 mV/dB with the same sign (run at 4d50f81).

Figures of SG13G2 on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/logamp_sg13g2.toml`` at 4d50f81, on the schematic, with the
bandgap stand-in. The slope column is at the corner's own temperature; the slope row also runs
every corner at −40, 27 and 125 °C, and its 51 ratios lie between 0.954 (sf/wcs, −40 °C) and
1.040.

.. list-table:: SG13G2 core and AC figures (binding rows)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - corner
     - conformity (dB)
     - slope ratio
     - supply (mA)
     - bandwidth (MHz)
     - phase spread (°)
     - other polarity (dB)
   * - tt 1.2 V 27 °C
     - 0.827
     - 1.019
     - 1.522
     - 133.7
     - 6.64
     - 0.828
   * - tt bcs
     - 0.907
     - 1.020
     - 1.686
     - 147.2
     - 6.49
     - 0.907
   * - tt wcs
     - 0.748
     - 1.019
     - 1.388
     - 122.9
     - 6.71
     - 0.749
   * - ss 1.08 V 125 °C typ
     - 1.192
     - 1.039
     - 1.666
     - 139.8
     - 8.02
     - 1.191
   * - ss bcs
     - 1.396
     - 1.038
     - 1.847
     - 154.5
     - 7.66
     - 1.395
   * - ss wcs
     - 1.018
     - 1.039
     - 1.518
     - 128.9
     - 8.32
     - 1.018
   * - ff 1.32 V −40 °C typ
     - 0.587
     - 0.985
     - 1.595
     - 123.1
     - 6.03
     - 0.587
   * - ff bcs
     - 0.644
     - 0.992
     - 1.680
     - 136.3
     - 6.06
     - 0.644
   * - ff wcs
     - 0.506
     - 0.980
     - 1.531
     - 111.2
     - 6.05
     - 0.505
   * - sf 1.2 V 27 °C typ
     - 0.844
     - 1.016
     - 1.498
     - 134.5
     - 6.28
     - 0.845
   * - sf bcs
     - 0.919
     - 1.017
     - 1.660
     - 148.1
     - 6.17
     - 0.920
   * - sf wcs
     - 0.768
     - 1.015
     - 1.365
     - 123.7
     - 6.32
     - 0.769
   * - fs 1.2 V 27 °C typ
     - 0.808
     - 1.022
     - 1.542
     - 132.8
     - 7.01
     - 0.808
   * - fs bcs
     - 0.891
     - 1.023
     - 1.708
     - 145.9
     - 6.84
     - 0.891
   * - fs wcs
     - 0.730
     - 1.022
     - 1.407
     - 121.8
     - 7.10
     - 0.731
   * - ss wcs 1.08 V −40 °C
     - 0.710
     - 0.965
     - 1.108
     - 121.6
     - 5.69
     - 0.711
   * - ff bcs 1.08 V 125 °C
     - 1.066
     - 1.022
     - 2.161
     - 148.8
     - 12.41
     - 1.066

.. list-table:: SG13G2 stretch figures (noise, rise, fall)
   :header-rows: 1
   :widths: 22 16 16 16

   * - corner
     - noise (nV/√Hz)
     - rise (ns)
     - fall (ns)
   * - tt
     - 5.16
     - 0.87
     - 3.59
   * - tt bcs / wcs
     - 5.02 / 5.30
     - 0.78 / 0.95
     - 3.24 / 3.93
   * - ss typ / bcs / wcs
     - 6.80 / 6.62 / 6.97
     - 0.93 / 0.85 / 1.00
     - 3.53 / 3.19 / 3.87
   * - ff typ / bcs / wcs
     - 3.79 / 3.81 / 3.77
     - 0.87 / 0.81 / 0.92
     - 3.51 / 3.19 / 3.85
   * - sf typ / bcs / wcs
     - 5.24 / 5.09 / 5.38
     - 0.85 / 0.77 / 0.93
     - 3.50 / 3.16 / 3.84
   * - fs typ / bcs / wcs
     - 5.08 / 4.94 / 5.22
     - 0.89 / 0.80 / 0.97
     - 3.68 / 3.33 / 4.03
   * - ss wcs 1.08 V −40 °C
     - 4.72
     - 0.97
     - 3.29
   * - ff bcs 1.08 V 125 °C
     - 5.76
     - 1.08
     - 3.42

Every binding row is met on the schematic at every corner. The 40 mismatch samples of the
yield row at tt and 1.08 V all meet the conformity row, with conformity from 0.57 to 1.45 dB
(standard deviation 0.20 dB); the yield and its faults are the next issue's. Beside SKY130's
five corners: the worst conformity is 1.40 dB against 0.60 dB, the least bandwidth 111.2 MHz
against 132.9 MHz, the worst phase spread 12.4° against 2.8°, and the largest supply current
2.16 mA against 1.72 mA. Noise is 3.8 to 7.0 nV/√Hz, inside the 9 nV/√Hz stretch row, which
SKY130 misses; SG13G2's first stages run at g_m/I_D of 20.4 against 14.6. The fall time misses
its 3.5 ns stretch row at 10 of 17 corners (3.16 to 4.03 ns).

What limits the design at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Input common mode. No vicm keeps every device of path 1's first stage saturated at full
  scale at both the slow cold and the fast hot corner; 0.65 V leaves the tail at the edge at
  ss and the input device in triode at ff 125 °C.
* Path gain at 125 °C. Path 4 falls to 9.4 at ss 125 °C from 12.3 at tt, the range moves up
  by about 2.3 dB, and the low end sets the worst conformity, 1.40 dB at ss/bcs 1.08 V 125 °C
  (a residual of +1.4 dB at 5 mV).
* Output swing. I_L·R_O is held to 44.9 mV so that the summing devices stay saturated, which
  costs slope (3.59 mV/dB) and raises the output-referred share of later noise.
* Bandwidth at ff −40 °C with wcs resistors, 111.2 MHz: the higher resistors and the larger
  first and second stages that the gain at 1.08 V asks for.
* Phase at ff/bcs 1.08 V 125 °C: 12.4°, at 325 mV, where path 2 is close to limiting and its
  second stage runs in triode, over the 10° budget and inside the 20° row.

The share rule against drain currents on SG13G2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m pytest -q -s tests/test_logamp_ac_sg13g2.py`` at 4d50f81 runs the AC bench at tt on
a copy with zero-volt sources in the summing drains. At every level the rule and the drain
currents pick the same carrying paths, and the spread that the drain currents' shares give
equals the bench's, 6.64°. The shares themselves miss the 0.05 bound that SKY130 holds: the
rule reads path 1 at 0.891 at 500 mV where the drains give 0.976, and switched pairs 0.04 to
0.05 high, because the conducting device's drain conductance lets the output move its tail.
The test stays in as a listed miss.

Offset, mismatch yield and faults
---------------------------------

This section covers both kits. The figures come from ``signoff run`` of
``signoff/logamp_sky130.toml`` and ``signoff/logamp_sg13g2.toml`` on the tree of commit
c021ca7, on the schematic, with the bandgap stand-in. The budget tables come from the offset
budget (now ``python3 -m tiles.logamp.studies.offset``) with ``--kit sky130`` and ``--kit
sg13g2`` on the same tree.

Yield and offset at minimum supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mc_yield row runs the core bench at tt and minimum supply, 1.62 V on SKY130 and 1.08 V
on SG13G2, with the kit's mismatch draws on and seeds 1 to 40. Each configuration also holds
a stretch row, offset_sigma, over the same 40 runs: the standard deviation of vos_mv, at most
1 mV. The 1 mV is the architecture's target for path 4 (Offsets and mismatch yield), not a
row of the specification, so the row gates nothing.

.. list-table:: The mc_yield row's 40 samples
   :header-rows: 1
   :widths: 16 14 18 14 14 14

   * - kit
     - samples within 2 dB
     - conformity (dB)
     - σ of conformity (dB)
     - mean vos_mv (mV)
     - σ of vos_mv (mV)
   * - SKY130, 1.62 V
     - 40 of 40
     - 0.40 to 1.67
     - 0.30
     - −0.25
     - 1.216 (stretch row missed)
   * - SG13G2, 1.08 V
     - 40 of 40
     - 0.57 to 1.45
     - 0.20
     - −0.02
     - 0.593

The offsets range from −2.14 to +2.78 mV on SKY130 and from −1.02 to +1.49 mV on SG13G2.
With no mismatch, vos_mv reads under 1 pV at every corner and temperature of both kits, because
the circuit is symmetrical.

The mismatch is on in these runs. ``tests/test_offset.py`` runs the core bench with its offset
search alone, without the supply ramp and the transfer sweep, at seeds 1 to 40 with the kit's
mismatch sections and start-up file, as signoff composes its samples. The cut sections draw no
random number: seed 1 through the whole bench gives the same vos_mv as the short deck. The
test's standard deviations were 1.216 mV and 0.593 mV, those of the signoff runs. The test
fails when two samples give the same offset.

A second calculation holds vos_mv itself. With no mismatch and vinp raised by 2 mV, the bench
must read 2 mV more than without, within 0.02 mV. A sign error or a factor of 2 would show.
The Newton search agrees with the sweeps that earlier runs of this issue used, which
interpolated between points spaced as 0.05·x + 0.95·x³ over ±50 mV. With 81 and 41 points, σ
on SKY130 read 1.215961 and 1.215967 mV, against 1.215983 mV from the search. In the
skewed_input_width fault's first SKY130 sample the search read 11.7039 mV, and the 41-point
sweep, 2.5 mV a step there, 11.7001 mV.

Offset budget
~~~~~~~~~~~~~

``tiles/logamp/studies/offset.py`` adds the contributors of path 4's offset, each referred to
the amplifier's input. It reads the mismatch coefficients from the kit's model files, and the
stage gains and each input device's g_m/I_D from the headroom study's deck at tt and minimum
supply. A pair adds √2 times one device's V_GS spread, which is its threshold draw
A_VT/√(W·L·m), and on SG13G2 also its current-factor draw times I_D/g_m. A stage's two loads
add their ratio spread times I_D/g_m. The second stage is divided by the first stage's gain,
and the summing pair by both stages' gain.

.. list-table:: Coefficients read from the kits
   :header-rows: 1
   :widths: 20 40 40

   * - term
     - SKY130
     - SG13G2
   * - threshold
     - A_VT = 3.356 mV·µm (sw_mm_vth0 of nfet_01v8), times the model's shape factor in w
       and l, 1.109 at 3.5/1 µm and 1.195 at 3.5/0.5 µm
     - A_VT = 3.9 mV·µm (sg13g2_lv_nmos_delvto_mm)
   * - current factor
     - none drawn
     - factuo 0.5 %·µm over √(W·L·m), and the absolute width and length draws of 4 and 2 nm,
       which do not scale with m
   * - load unit
     - sheet 2.06 %·µm (res_high_po) over √(W·L)
     - sheet 1.5 %·µm (smm_rsh of rppd) over √(W·L)

.. list-table:: Path-4 offset budget at tt and minimum supply, σ in mV
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - line
     - SKY130 own
     - ÷
     - SKY130 at input
     - SG13G2 own
     - ÷
     - SG13G2 at input
   * - first-stage pair
     - 0.995
     - 1
     - 0.995
     - 0.623
     - 1
     - 0.623
   * - first-stage loads
     - 0.371
     - 1
     - 0.371
     - 0.186
     - 1
     - 0.186
   * - second-stage pair
     - 2.144
     - 3.57
     - 0.600
     - 1.244
     - 3.39
     - 0.367
   * - second-stage loads
     - 0.378
     - 3.57
     - 0.106
     - 0.200
     - 3.39
     - 0.059
   * - summing pair
     - 1.750
     - 12.64
     - 0.139
     - 1.513
     - 11.05
     - 0.137
   * - budget, root sum of squares
     -
     -
     - 1.232
     -
     -
     - 0.762
   * - measured, 40 samples
     -
     -
     - 1.216
     -
     -
     - 0.593
   * - measured over budget
     -
     -
     - 0.99
     -
     -
     - 0.78

The input devices' g_m/I_D at that point are 14.7 (first stage), 14.5 (second) and 16.2
(summing pair 4) on SKY130, and 20.7, 19.3 and 18.1 on SG13G2. ``tests/test_offset.py`` holds
the measured σ within a factor of 1.5 of the budget on both kits.

The budget counts path 4 alone. At zero input the paths reach the output through their
gains, 0.18, 0.81, 3.11 and 12.64 on SKY130 (0.18, 0.90, 3.06 and 11.05 on SG13G2), so path 4
carries 0.755 (0.727) of the offset it sees. Paths 1 to 3 carry the rest of their own offsets.
If every path had path 4's σ, the amplifier's σ would be 0.78 (0.76) of the budget: 0.96 mV
on SKY130 and 0.58 mV on SG13G2. SG13G2's measured 0.593 mV agrees with that. SKY130's
1.216 mV lies 27 % above it, which is 2.4 times the sampling error of a σ from 40 samples
(11 %). The budget leaves out SKY130's resistor heads, and ``make characterise`` read a
1.41 × 10 µm pair of two-unit resistors at a σ of 0.63 %, where the sheet term alone gives
0.55 %.

SKY130 misses the 1 mV target. Its first-stage pair alone gives 0.995 mV, because each
device is 8 fingers of 3.5/1 µm, 28 µm², under the 50 to 100 µm² that the architecture asks
for. The second stage, 7 µm² a device behind a gain of 3.57, adds 0.60 mV. The yield row still
holds every sample, with the worst at 1.67 dB. The sizing study will trade these areas against
the input capacitance and the phase match.

Faults
~~~~~~

Each configuration plants three faults from ``tests/faults/``. Each patch says in its first
lines that it is a deliberate test bug. signoff applies it to a copy of the project, rebuilds
the netlists with ``tiles.build``, and runs the one row that must fail.

.. list-table:: The faults on the schematic
   :header-rows: 1
   :widths: 18 26 18 38

   * - fault
     - change
     - row
     - how it is planted
   * - halved_top_load
     - both loads of both path-4 stages halved, two units in series to one
     - conformity
     - in both sizings. A resistor array takes at most one resistor of an odd count of
       units, so the patch also draws each one-unit load in an array of its own
   * - reversed_path_sign
     - path 3's outputs swapped into the gates of summing pair 3
     - conformity
     - in the circuit code
   * - skewed_input_width
     - the vinp device of path 4's input pair widened by the fewest whole fingers that make
       it at least 20 % wider: 2 of 8 on SKY130 (25 %), 5 of 24 on SG13G2 (20.8 %)
     - mc_yield
     - in the pair cell's netlist and the circuit code. The amplifier has no layout yet, so
       the skew's layout view is still open on the pending list

The architecture's plan adds one finger. That is 20 % only for a device of at most five
fingers, and the input devices have 8 and 24, so the patch adds as many as 20 % needs.

.. list-table:: Faults caught by signoff
   :header-rows: 1
   :widths: 16 20 34 30

   * - kit
     - fault
     - figure over the corners
     - margin past the limit
   * - SKY130
     - halved_top_load
     - conformity 1.75 to 3.09 dB, 3 of 5 corners over 2 dB (tt 2.00 dB)
     - 1.09 dB at ff_hot_low
   * - SKY130
     - reversed_path_sign
     - conformity 12.05 to 14.36 dB, 5 of 5 corners over
     - 10.05 dB at the least, ss_cold_low
   * - SKY130
     - skewed_input_width
     - mc_yield 0 of 40 (conformity 3.19 to 4.04 dB)
     - 0.9 of yield; the best sample is 1.19 dB past the conformity row
   * - SG13G2
     - halved_top_load
     - conformity 1.85 to 3.85 dB, 5 of 17 corners over 2 dB (tt 1.88 dB)
     - 1.85 dB at ss_bcs
   * - SG13G2
     - reversed_path_sign
     - conformity 9.57 to 11.32 dB, 17 of 17 corners over
     - 7.57 dB at the least, ss_wcs_cold_low
   * - SG13G2
     - skewed_input_width
     - mc_yield 0 of 40 (conformity 2.59 to 3.20 dB)
     - 0.9 of yield; the best sample is 0.59 dB past the conformity row

All six are caught. halved_top_load fails mostly at 125 °C, where path 4's gain is already
low: on SKY130 at ss and ff 1.62 V 125 °C and at tt (2.00 dB, just over), on SG13G2 at the
three ss corners and ff/bcs at 1.08 V 125 °C, and at ff/bcs 1.32 V −40 °C (2.03 dB). At tt it
escapes on SG13G2 with 1.88 dB. The fault sits close to the line at most corners, as finding
R3 feared for the one-load version.

The skewed input's offset has a closed form. A device that is wider by ΔW/W takes the
same current as its partner at a V_GS lower by ln(1 + ΔW/W)/(g_m/I_D), and path 4 carries
0.755 (SKY130) or 0.727 (SG13G2) of it to the output. That gives ln(1.25)/14.72 × 0.755 =
11.4 mV on SKY130 and ln(1.208)/20.67 × 0.727 = 6.7 mV on SG13G2. The fault's 40 samples read
a mean vos_mv of 10.93 and 6.46 mV.

Second calculation of the conformity faults
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_faults.py`` runs the core bench at tt on each kit with each conformity fault
patched in, and the numpy model of the law ("Logarithmic law", Faults) with the same fault:
path 4's gain scaled by 1/4, or path 3's by −1, square-law pairs. They must agree within
0.5 dB or 25 % of the model, whichever is larger. None of the four cases does, so all four
are listed misses:

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - fault
     - model (dB)
     - SKY130 bench (dB)
     - SG13G2 bench (dB)
     - allowed difference
   * - halved_top_load
     - 2.92
     - 2.01
     - 1.88
     - 0.73 dB; off by 0.91 and 1.04 dB
   * - reversed_path_sign
     - 18.37
     - 13.44
     - 10.76
     - 4.59 dB; off by 4.92 and 7.60 dB

The model reads higher in every case, while the clean circuit at tt reads 0.56 dB (SKY130)
and 0.83 dB (SG13G2) against the model's 0.74 dB. The model's stages are ideal linear gains at
the law's ratios, and its pairs follow the square law over the whole of their tail; in the
circuit the gain stages compress as well, and the path gains are the sizing's, not the law's.
No cause was run down in this issue. The model still ranks the faults as the circuit does:
reversed_path_sign far past the row, and halved_top_load near it.

The schematic as the layout will load it
----------------------------------------

The layout adds capacitance that the first schematics did not hold, and the sizing must see the
circuit that the layout will draw. Three changes bring the schematic there on both kits, with
no change to the DC design.

* Every MOS finger carries its drain and source junction areas and perimeters (ad, as, pd, ps)
  from the primitive's own terminals, as signoff's extraction gives them (see "Junction areas"
  in the primitive library's note). SKY130's nfet_01v8 and pfet_01v8 take zero for each value
  that a device line leaves out, so until now the SKY130 schematic held no junction
  capacitance. A 3.5/1 µm finger between two shared terminals carries 0.49 µm² and 3.78 µm on
  each side.
* The fourteen-output bias mirror is now one bias cell a column. ``bias1`` to ``bias4`` hold
  exactly the tails of their path's two stages, on the core's gate net ``nb``, with the same
  3.5/1 µm unit (7/1 µm on SG13G2) and unit counts: 4, 4, 4 and 4 units on paths 1 and 2, 8, 4
  and 4 on path 3, and 8 and 8 on path 4. The core's one-unit diode is a cell of its own
  (``cored``). Only nb crosses the block, and every tail can sit beside its stage.
* Each degenerated stage has a tail capacitor. It is a pair cell of 0.5/0.5 µm PMOS fingers
  with its gates on the stage's two tails and its drains, sources and body on vdd. The tails sit
  at 0.29 to 0.69 V over the headroom study's corners on both kits, where an NMOS gate
  capacitor to vss would sit near its threshold and change with the corner. The PMOS sees
  0.4 V or more of V_SG at 1.08 V and stays inverted.

The tail capacitance of a degenerated stage adds a zero at 1/(2π·R_S/2·C_tail) to that path,
so it leads against the plain stages, and the matching capacitors on a path's inner nodes make
it lag. The counts were chosen ahead of the optimiser, from trial sizings rendered with
junction areas and run through ``signoff sim`` of the AC bench at every corner of the
project's configuration (the locked corners with the binding crossings). The scratch script that wrote those trials is not
part of the repository. Each row gives the worst phase spread among carrying paths.

.. list-table:: Hand trials on SKY130 (10 corners), matching counts as inner/outer on path 1
   :header-rows: 1
   :widths: 30 22 16 16

   * - tail capacitor fingers, first / second stages
     - matching on path 1
     - phase spread (°)
     - at
   * - none
     - 6 / 6
     - 9.83
     - fs_high_hot_low
   * - 2, 2 / 2, 2, 2
     - 6 / 6
     - 11.58
     - fs_high_hot_low
   * - 0, 4 / 0, 4, 4
     - 6 / 6
     - 8.95
     - fs_high_hot_low
   * - 0, 2 / 0, 2, 2
     - 8 / 8
     - 4.90
     - sf_low_hot_high
   * - 2, 2 / 2, 2, 2
     - 8 / 8
     - 5.75
     - fs_high_hot_low
   * - 2, 2 / 2, 2, 2 (chosen)
     - 8 / 10
     - 5.35
     - sf_low_hot_high
   * - 2, 2 / 2, 2, 2
     - 10 / 10
     - 7.82
     - sf_low_hot_high

On SKY130 the junction areas alone took path 1 ahead of paths 2 and 3 by about 10° at 50 mV,
because each degenerated side's source junctions and its tail's drain junctions land on the
tail node. Two more matching fingers on a1 and four on p1 bring it back, and the smallest tail
capacitor (two fingers, about 5 fF a side) then stands on every degenerated stage.

.. list-table:: Hand trials on SG13G2 (20 corners), all at ff_wcs_hot_low
   :header-rows: 1
   :widths: 30 22 16 32

   * - tail capacitor fingers, first / second stages
     - matching inner, paths 1 to 3
     - phase spread (°)
     - carrying paths apart
   * - none
     - 12, 2, 12
     - 16.20
     - path 1 behind path 3 at 50 mV
   * - 2, 2 / 2, 2, 2
     - 12, 2, 12
     - 14.16
     - path 1 behind path 3 at 50 mV
   * - 6, 6 / 6, 6, 2
     - 12, 2, 12
     - 17.88
     - path 2 behind path 1 at 325 mV
   * - 6, 20 / 2, 20, 2
     - 12, 2, 20
     - 10.33
     - path 2 behind path 1 at 325 mV
   * - 4, 28 / 2, 28, 2
     - 12, 2, 20
     - 13.44
     - path 1 behind path 2 at 50 mV
   * - 6, 24 / 4, 24, 2 (chosen)
     - 12, 2, 20
     - 9.85
     - path 2 behind path 1 at 325 mV, 8.95° at 50 mV

On SG13G2 two levels pull against each other at ff, 1.08 V and 125 °C. At 50 mV path 1 lags
path 3, and at 325 mV path 2, which is compressing there, lags path 1 by about 18° more than it
does at 50 mV. Path 2's tail capacitors lead it at both levels, path 1's lead it too, and eight
more matching fingers on a3 hold path 3 back, so the best balance found sits just under the 10°
budget. The sizing owns this trade.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

"Before" is the schematic at 74bed52 (signoff runs and the crossings study at 2648e8d). "After"
is ``signoff run`` of both configurations at f8fb7e4, whose corners hold the locked ones and the
binding crossings, and the crossings study over all 60 crossings of each kit, at f8fb7e4 on
SKY130 and at ad3a372 on SG13G2 (which changes only the SKY130 results). The phase figure is
the larger of the two runs.

.. list-table:: Worst figure of each binding row on the schematic
   :header-rows: 1
   :widths: 16 14 17 17 17 17

   * - row
     - limit
     - SKY130 before
     - SKY130 after
     - SG13G2 before
     - SG13G2 after
   * - conformity
     - at most 2 dB
     - 0.745, ss_low_hot_low
     - 0.745, ss_low_hot_low
     - 1.396, ss_bcs
     - 1.396, ss_bcs
   * - slope ratio
     - 0.85 to 1.15
     - 0.990 to 1.046
     - 0.990 to 1.046
     - 0.954 to 1.051
     - 0.954 to 1.051
   * - bandwidth
     - at least 100 MHz
     - 131.1, fs_high_hot_low
     - 125.6, fs_high_hot_low
     - 111.2, ff_wcs
     - 113.9, ff_wcs
   * - phase spread
     - at most 20°
     - 3.56, sf_high_hot_low
     - 5.70, sf_high_hot_high
     - 16.97, ff_wcs_hot_low
     - 9.85, ff_wcs_hot_low
   * - supply current
     - at most 4 mA
     - 1.844, ss_low_hot_high
     - 1.844, ss_low_hot_high
     - 2.403, ff_bcs_hot_high
     - 2.403, ff_bcs_hot_high
   * - mc_yield
     - at least 0.9
     - 40 of 40, worst 1.67 dB
     - 40 of 40, worst 1.48 dB
     - 40 of 40, worst 1.45 dB
     - 40 of 40, worst 1.41 dB

Every row is met on both schematics. The DC rows do not move: junctions, tail capacitors and
the split of the bias mirror carry no DC current that matters, and the bias cells hold the
same units. Bandwidth falls 4 % on SKY130, where the junctions add capacitance on every node, and rises
2.4 % on SG13G2, whose model had estimated its junctions from w and ng before. How the
junctions, the tail capacitors and the new matching counts share that rise was not run down. The phase
spread stays under the 10° budget on both kits, SG13G2 by 0.15°, so the 10 fF layout allowance
of the coming sizing will take it over, and the sizing must hold it there (design review U2 and
W1). The offset_sigma stretch row reads 1.264 mV on SKY130 (1.216 before, still missed) and
0.625 mV on SG13G2 (0.593 before). The draws differ from before because the cells and their
devices are new, so no sample can be compared with its earlier self.

.. list-table:: Faults at f8fb7e4 against "Faults" above
   :header-rows: 1
   :widths: 14 20 36 30

   * - kit
     - fault
     - figure over the corners
     - margin past the limit (before)
   * - SKY130
     - halved_top_load
     - conformity 1.75 to 3.34 dB, 8 of 10 corners over 2 dB
     - 1.34 dB at ss_low_hot_low (1.09 dB)
   * - SKY130
     - reversed_path_sign
     - conformity 12.05 to 14.79 dB, 10 of 10 over
     - 10.05 dB at the least (10.05 dB)
   * - SKY130
     - skewed_input_width
     - mc_yield 0 of 40 (conformity 3.34 to 4.04 dB)
     - best sample 1.34 dB past the row (1.19 dB)
   * - SG13G2
     - halved_top_load
     - conformity 1.84 to 3.85 dB, 8 of 20 over
     - 1.85 dB at ss_bcs (1.85 dB)
   * - SG13G2
     - reversed_path_sign
     - conformity 9.56 to 12.13 dB, 20 of 20 over
     - 7.56 dB at the least (7.57 dB)
   * - SG13G2
     - skewed_input_width
     - mc_yield 0 of 40 (conformity 2.41 to 3.13 dB)
     - best sample 0.41 dB past the row (0.59 dB)

All six faults are caught. The margins of the earlier run were taken over the locked corners
alone, and these over the locked corners with the binding crossings. The crossings study's
binding crossings moved on SKY130 only: the phase spread's worst crossing is now
sf_high_hot_high, which replaces sf_high_hot_low among the configuration's corners.

The core bench's offset search now solves its operating points at reltol 1e-6. At the default
reltol one SG13G2 mismatch sample (seed 13) swung between two inputs 0.14 µV apart for all of
its 20 Newton steps, because the step it needed was under the operating point's own error, and
signoff then had no value for the yield row. With the tighter tolerance that sample ends in
three steps at 0.8432 mV.

The amplifier built from its extracted cells
-------------------------------------------

Before any layout exists, the sizing must know what the cells' own wiring and the routing will
add to each node. ``make -C doc/studies/cells KIT=<kit>`` draws every distinct primitive cell of
the kit's amplifier with the library's generators (26 cells on SKY130, 29 on SG13G2), extracts
each with signoff's own extraction (``signoff extract``, capacitance only), and writes a copy of
the amplifier's netlist in which each cell's subcircuit is its extraction and the nets between
cells stay ideal. The copy holds every finger as a device of its own, as the schematic's
multipliers count them, and 768 (SKY130) or 1,151 (SG13G2) wiring capacitors. The study fails
when a cell does not extract, when an extraction's ports differ from the schematic's, when the
copy loses or doubles an instance, and when a run gives no figure.

At tt and zero input the copy's operating point equals the schematic's within 1 µV on every net
between cells and 10⁻⁶ of the supply current. The largest differences were 0.0006 µV and
1.4·10⁻⁹ on SKY130, and 0.065 µV and 1.7·10⁻⁷ on SG13G2. The core and AC benches then run through
``signoff sim`` at every locked corner and binding crossing of the project's configuration, on
the schematic, on the copy, and on the schematic with the allowances below.

In-cell capacitance
~~~~~~~~~~~~~~~~~~~

Each node's capacitance is its own admittance at f_phase (100 MHz), the diagonal term of the
admittance matrix, in both netlists with the devices biased at tt and zero input. A unit AC
current goes into the node while every other net of the amplifier is held at AC ground by a
1 µF capacitor (1.6 mΩ at 100 MHz), which leaves the operating point as it is, and the bench's
own input is quiet. The imaginary part over 2πf is the node's capacitance, and the difference
between the two netlists is what the cells add. The schematic already holds every finger's
junction areas, so the figure is wiring, with two exceptions below: a junction that signoff's
capacitance-only extraction counts twice, and on SG13G2 the model's pre-layout overlap, which
the extracted devices drop. A coupling to another net counts in full.

* The outputs carry the most. On SKY130 the extracted cells add 74.4 fF on voutp and 67.5 fF
  on voutn, about 0.12 pF of junction and wiring on each output with the schematic's junctions
  (design review W3). A hand sum of voutp from Magic's extraction figures and the drawn
  summing pair and R_O gives 73.0 fF (``tests/test_incell_by_hand.py``): 35.2 fF of the four
  pairs' drain wiring, 3.9 fF of R_O's head, and 34.0 fF of junction that signoff's
  capacitance-only extraction writes a second time on one neutraliser finger of each pair
  (see Misses and weaknesses). The allowance keeps that second count, because the amplifier
  will be signed off on the same extraction.
* Every degenerated tail carries 28 to 37 fF on SKY130 and 15 to 30 fF on SG13G2, from the pair's
  source bus, the bias cell's drain, the degeneration array's terminal and the tail capacitor's
  gate. This is several times the few fF that the design review (W1) counted for the cells'
  source buses, and it sits on the nodes to which path 1's phase is most sensitive.
* The two sides of a node differ by up to 7 fF on SKY130 (voutp against voutn, p1n against p1p)
  and 16 fF on SG13G2 (voutp against voutn). A pair cell's two drains and a matching
  capacitor's two gates are not drawn alike, and on SG13G2 the junction that the extraction
  counts twice differs too (9.95 µm² on the summing pair's d2 against 8.21 µm² on d1). The
  split between the two causes has not been traced.
* On SG13G2 the schematic's devices take the model's pre-layout option (pre_layout=1), which
  lengthens each gate's overlap as an estimate of the layout, and Magic writes pre_layout=0 on
  every extracted device. On nb, a net of gates, the copy then holds 132 fF less than the
  schematic, and the class gets no in-cell share. In a scratch run outside the repository
  with pre_layout=0 on every device of the schematic, the same measurement read 207 fF on nb
  and 17 to 31 fF more than the table on every other node.

Allowances
~~~~~~~~~~

``sizing/allowance_<kit>.toml``, which the study writes, gives for each node class the
largest node's in-cell figure and a routing share for the wiring between cells: 20 fF on each
output and 10 fF on each path and tail node, and 70 fF on nb, the bias wire that crosses the
block (third review T3). The sizing's evaluation copy adds the sum on every node of the class
(``tiles/logamp/allowance.py``), and the capacitors exist only in that copy.

.. begin: tables of the extracted-cell study

Written by ``python3 -m tiles.logamp.studies.cells_doc`` from the results in
doc/studies/cells/; do not edit between the marker lines.

.. list-table:: The copies built from the extracted cells
   :header-rows: 1
   :widths: 40 30 30

   * - 
     - SKY130
     - SG13G2
   * - cells drawn and extracted
     - 26
     - 29
   * - MOS fingers (schematic, copy)
     - 852, 852
     - 1201, 1201
   * - extracted capacitors
     - 768
     - 1151
   * - largest node difference at tt (µV)
     - 0.0006
     - 0.0650
   * - supply current difference at tt
     - +1.4e-09
     - -1.7e-07
   * - run at
     - 2dffbf5
     - 2dffbf5

.. list-table:: Each node's own capacitance at tt and 100 MHz, and what the extracted cells add
   :header-rows: 1

   * - node
     - class
     - SKY130 schematic (fF)
     - SKY130 added (fF)
     - SG13G2 schematic (fF)
     - SG13G2 added (fF)
   * - ``voutp``
     - outputs
     - 593.3
     - 74.4
     - 710.3
     - 44.7
   * - ``voutn``
     - outputs
     - 593.3
     - 67.5
     - 710.3
     - 28.7
   * - ``a1p``
     - inner
     - 128.0
     - 27.1
     - 248.2
     - 7.8
   * - ``a1n``
     - inner
     - 128.0
     - 29.9
     - 248.2
     - 9.3
   * - ``a2p``
     - inner
     - 95.7
     - 21.6
     - 214.9
     - 1.9
   * - ``a2n``
     - inner
     - 95.7
     - 23.1
     - 214.9
     - 2.2
   * - ``a3p``
     - inner
     - 92.4
     - 22.8
     - 269.8
     - 19.9
   * - ``a3n``
     - inner
     - 92.4
     - 22.5
     - 269.8
     - 15.4
   * - ``a4p``
     - inner
     - 60.0
     - 17.8
     - 203.1
     - 14.3
   * - ``a4n``
     - inner
     - 60.0
     - 17.1
     - 203.1
     - 9.1
   * - ``p1p``
     - outer
     - 165.8
     - 31.0
     - 195.8
     - 9.0
   * - ``p1n``
     - outer
     - 165.8
     - 36.3
     - 195.8
     - 11.3
   * - ``p2p``
     - outer
     - 84.0
     - 17.3
     - 150.1
     - 1.7
   * - ``p2n``
     - outer
     - 84.0
     - 19.3
     - 150.1
     - 2.4
   * - ``p3p``
     - outer
     - 84.0
     - 17.4
     - 150.1
     - 1.8
   * - ``p3n``
     - outer
     - 84.0
     - 19.4
     - 150.1
     - 2.6
   * - ``p4p``
     - outer
     - 80.7
     - 16.4
     - 144.9
     - 4.7
   * - ``p4n``
     - outer
     - 80.7
     - 17.9
     - 144.9
     - 3.0
   * - ``ts1p1a``
     - tails
     - 159.2
     - 33.2
     - 335.9
     - 18.1
   * - ``ts1p1b``
     - tails
     - 159.2
     - 37.4
     - 335.9
     - 25.1
   * - ``ts1p2a``
     - tails
     - 156.2
     - 30.7
     - 385.8
     - 21.7
   * - ``ts1p2b``
     - tails
     - 156.2
     - 34.6
     - 385.8
     - 29.6
   * - ``ts2p1a``
     - tails
     - 69.6
     - 31.1
     - 158.6
     - 17.8
   * - ``ts2p1b``
     - tails
     - 69.6
     - 33.1
     - 158.6
     - 20.1
   * - ``ts2p2a``
     - tails
     - 67.3
     - 27.9
     - 213.2
     - 23.6
   * - ``ts2p2b``
     - tails
     - 67.3
     - 28.7
     - 213.2
     - 26.9
   * - ``ts2p3a``
     - tails
     - 67.9
     - 27.8
     - 150.0
     - 14.6
   * - ``ts2p3b``
     - tails
     - 67.9
     - 28.8
     - 150.0
     - 15.1
   * - ``nb``
     - nb
     - 2761.8
     - 133.4
     - 5587.2
     - -132.4

.. list-table:: The allowance on every node of a class (sizing/allowance_<kit>.toml)
   :header-rows: 1

   * - class
     - SKY130 in-cell, largest node (fF)
     - SG13G2 in-cell, largest node (fF)
     - routing (fF)
     - SKY130 allowance (fF)
     - SG13G2 allowance (fF)
   * - outputs
     - 74.4 (``voutp``)
     - 44.7 (``voutp``)
     - 20
     - 94.4
     - 64.7
   * - first-stage outputs a1p to a4n
     - 29.9 (``a1n``)
     - 19.9 (``a3p``)
     - 10
     - 39.9
     - 29.9
   * - path outputs p1p to p4n
     - 36.3 (``p1n``)
     - 11.3 (``p1n``)
     - 10
     - 46.3
     - 21.3
   * - degenerated tails
     - 37.4 (``ts1p1b``)
     - 29.6 (``ts1p2b``)
     - 10
     - 47.4
     - 39.6
   * - bias gate nb
     - 133.4 (``nb``)
     - -132.4 (``nb``)
     - 70
     - 203.4
     - 70.0

.. list-table:: SKY130: the core bench on the schematic and on the extracted cells, run at 2dffbf5
   :header-rows: 1

   * - corner
     - conformity (dB)
     - extracted
     - slope ratio
     - extracted
     - current (mA)
     - extracted
   * - ``tt``
     - 0.559
     - 0.559
     - 1.0174
     - 1.0175
     - 1.336
     - 1.336
   * - ``ss_hot_low``
     - 0.445
     - 0.445
     - 1.0134
     - 1.0134
     - 1.249
     - 1.249
   * - ``ff_cold_high``
     - 0.491
     - 0.491
     - 1.0197
     - 1.0198
     - 1.491
     - 1.491
   * - ``ss_cold_low``
     - 0.576
     - 0.576
     - 0.9949
     - 0.9949
     - 1.021
     - 1.022
   * - ``ff_hot_low``
     - 0.601
     - 0.601
     - 1.0278
     - 1.0279
     - 1.721
     - 1.721
   * - ``ss_low_hot_low``
     - 0.745
     - 0.745
     - 1.0303
     - 1.0303
     - 1.747
     - 1.748
   * - ``sf_low_hot_high``
     - 0.470
     - 0.470
     - 1.0463
     - 1.0463
     - 1.835
     - 1.835
   * - ``fs_high_hot_low``
     - 0.418
     - 0.418
     - 1.0090
     - 1.0090
     - 1.237
     - 1.237
   * - ``sf_high_hot_high``
     - 0.435
     - 0.435
     - 1.0312
     - 1.0312
     - 1.312
     - 1.312
   * - ``ss_low_hot_high``
     - 0.522
     - 0.522
     - 1.0448
     - 1.0448
     - 1.844
     - 1.844

.. list-table:: SKY130: the AC bench on the schematic, on the extracted cells and on the schematic with the allowances, run at 2dffbf5
   :header-rows: 1

   * - corner
     - bandwidth (MHz)
     - extracted
     - allowances
     - phase spread (deg)
     - extracted
     - allowances
   * - ``tt``
     - 152.3
     - 126.2
     - 114.5
     - 3.60
     - 7.82
     - 18.46
   * - ``ss_hot_low``
     - 127.6
     - 104.5
     - **96.2**
     - 2.79
     - 11.82
     - **23.19**
   * - ``ff_cold_high``
     - 181.4
     - 150.4
     - 136.7
     - 4.19
     - 5.57
     - 14.19
   * - ``ss_cold_low``
     - 136.0
     - 111.7
     - 103.3
     - 2.66
     - 10.32
     - **21.27**
   * - ``ff_hot_low``
     - 169.0
     - 139.6
     - 128.1
     - 4.06
     - 4.75
     - 14.22
   * - ``ss_low_hot_low``
     - 169.0
     - 138.8
     - 128.5
     - 2.09
     - 6.78
     - 16.26
   * - ``sf_low_hot_high``
     - 172.5
     - 142.7
     - 130.1
     - 5.35
     - 4.38
     - 13.26
   * - ``fs_high_hot_low``
     - 125.6
     - 102.8
     - **94.6**
     - 3.16
     - 12.64
     - **23.91**
   * - ``sf_high_hot_high``
     - 130.1
     - 107.1
     - **97.8**
     - 5.70
     - 7.87
     - 19.98
   * - ``ss_low_hot_high``
     - 170.1
     - 139.7
     - 129.0
     - 2.75
     - 6.31
     - 15.88

* SKY130, schematic: no row missed.
* SKY130, extracted cells: no row missed; the phase spread passes the 10° budget at 3 of 10 corners.
* SKY130, with allowances: misses bandwidth at ``ss_hot_low`` (96.17), bandwidth at ``fs_high_hot_low`` (94.56), bandwidth at ``sf_high_hot_high`` (97.75), phase_mismatch at ``ss_hot_low`` (23.19), phase_mismatch at ``ss_cold_low`` (21.27), phase_mismatch at ``fs_high_hot_low`` (23.91); the phase spread passes the 10° budget at 10 of 10 corners.

.. list-table:: SG13G2: the core bench on the schematic and on the extracted cells, run at 2dffbf5
   :header-rows: 1

   * - corner
     - conformity (dB)
     - extracted
     - slope ratio
     - extracted
     - current (mA)
     - extracted
   * - ``tt``
     - 0.823
     - 0.823
     - 1.0197
     - 1.0197
     - 1.524
     - 1.524
   * - ``tt_bcs``
     - 0.903
     - 0.903
     - 1.0204
     - 1.0204
     - 1.688
     - 1.688
   * - ``tt_wcs``
     - 0.744
     - 0.743
     - 1.0195
     - 1.0195
     - 1.390
     - 1.390
   * - ``ss_typ``
     - 1.192
     - 1.192
     - 1.0388
     - 1.0388
     - 1.667
     - 1.667
   * - ``ss_bcs``
     - 1.396
     - 1.396
     - 1.0378
     - 1.0378
     - 1.848
     - 1.848
   * - ``ss_wcs``
     - 1.019
     - 1.019
     - 1.0397
     - 1.0397
     - 1.519
     - 1.518
   * - ``ff_typ``
     - 0.586
     - 0.586
     - 0.9848
     - 0.9848
     - 1.595
     - 1.595
   * - ``ff_bcs``
     - 0.644
     - 0.643
     - 0.9924
     - 0.9924
     - 1.680
     - 1.680
   * - ``ff_wcs``
     - 0.504
     - 0.504
     - 0.9806
     - 0.9806
     - 1.531
     - 1.531
   * - ``sf_typ``
     - 0.840
     - 0.840
     - 1.0160
     - 1.0160
     - 1.500
     - 1.500
   * - ``sf_bcs``
     - 0.916
     - 0.915
     - 1.0168
     - 1.0168
     - 1.663
     - 1.662
   * - ``sf_wcs``
     - 0.763
     - 0.763
     - 1.0155
     - 1.0155
     - 1.367
     - 1.367
   * - ``fs_typ``
     - 0.804
     - 0.804
     - 1.0223
     - 1.0223
     - 1.544
     - 1.544
   * - ``fs_bcs``
     - 0.888
     - 0.887
     - 1.0228
     - 1.0228
     - 1.710
     - 1.710
   * - ``fs_wcs``
     - 0.727
     - 0.727
     - 1.0223
     - 1.0223
     - 1.409
     - 1.409
   * - ``ss_wcs_cold_low``
     - 0.710
     - 0.710
     - 0.9654
     - 0.9654
     - 1.108
     - 1.108
   * - ``ff_bcs_hot_low``
     - 1.067
     - 1.067
     - 1.0218
     - 1.0218
     - 2.161
     - 2.161
   * - ``ss_wcs_hot_high``
     - 0.853
     - 0.852
     - 1.0511
     - 1.0511
     - 1.700
     - 1.700
   * - ``ff_wcs_hot_low``
     - 1.020
     - 1.019
     - 1.0202
     - 1.0202
     - 1.803
     - 1.803
   * - ``ff_bcs_hot_high``
     - 0.810
     - 0.809
     - 1.0321
     - 1.0321
     - 2.403
     - 2.403

.. list-table:: SG13G2: the AC bench on the schematic, on the extracted cells and on the schematic with the allowances, run at 2dffbf5
   :header-rows: 1

   * - corner
     - bandwidth (MHz)
     - extracted
     - allowances
     - phase spread (deg)
     - extracted
     - allowances
   * - ``tt``
     - 137.8
     - 131.8
     - 125.2
     - 7.54
     - 13.52
     - 9.71
   * - ``tt_bcs``
     - 152.3
     - 144.8
     - 137.1
     - 7.11
     - 12.09
     - 8.52
   * - ``tt_wcs``
     - 127.1
     - 120.8
     - 113.9
     - 7.91
     - 14.89
     - 10.92
   * - ``ss_typ``
     - 145.8
     - 137.4
     - 131.3
     - 6.85
     - 10.49
     - 7.88
   * - ``ss_bcs``
     - 161.2
     - 151.5
     - 144.0
     - 6.29
     - 8.86
     - 6.47
   * - ``ss_wcs``
     - 133.9
     - 127.0
     - 120.5
     - 7.34
     - 12.14
     - 9.35
   * - ``ff_typ``
     - 126.4
     - 122.4
     - 114.2
     - 8.51
     - 15.85
     - 10.67
   * - ``ff_bcs``
     - 139.6
     - 135.3
     - 127.7
     - 7.88
     - 14.40
     - 9.69
   * - ``ff_wcs``
     - 113.9
     - 110.9
     - 104.1
     - 9.10
     - 17.16
     - 11.74
   * - ``sf_typ``
     - 138.9
     - 132.4
     - 126.2
     - 7.01
     - 13.82
     - 10.53
   * - ``sf_bcs``
     - 153.6
     - 145.5
     - 138.0
     - 6.61
     - 12.36
     - 9.28
   * - ``sf_wcs``
     - 128.0
     - 121.4
     - 114.7
     - 7.34
     - 15.22
     - 11.79
   * - ``fs_typ``
     - 136.5
     - 131.0
     - 124.0
     - 8.04
     - 13.21
     - 8.90
   * - ``fs_bcs``
     - 150.6
     - 143.8
     - 135.9
     - 7.58
     - 11.82
     - 7.76
   * - ``fs_wcs``
     - 126.0
     - 120.0
     - 112.9
     - 8.44
     - 14.56
     - 10.06
   * - ``ss_wcs_cold_low``
     - 126.4
     - 119.3
     - 112.9
     - 6.86
     - 15.73
     - 13.69
   * - ``ff_bcs_hot_low``
     - 154.2
     - 147.4
     - 138.9
     - 7.92
     - 12.98
     - 14.47
   * - ``ss_wcs_hot_high``
     - 130.4
     - 123.6
     - 117.1
     - 7.04
     - 15.68
     - 13.26
   * - ``ff_wcs_hot_low``
     - 129.0
     - 123.9
     - 116.2
     - 9.85
     - 15.21
     - 19.44
   * - ``ff_bcs_hot_high``
     - 149.2
     - 143.2
     - 135.2
     - 7.33
     - 10.36
     - 4.40

* SG13G2, schematic: no row missed.
* SG13G2, extracted cells: no row missed; the phase spread passes the 10° budget at 19 of 20 corners.
* SG13G2, with allowances: no row missed; the phase spread passes the 10° budget at 10 of 20 corners.

.. list-table:: Processor time of one run of each bench at tt on one core
   :header-rows: 1

   * - bench
     - SKY130 schematic (s)
     - SKY130 extracted cells (s)
     - SG13G2 schematic (s)
     - SG13G2 extracted cells (s)
   * - core
     - 1.9
     - 12.1
     - 5.6
     - 31.0
   * - AC
     - 2.6
     - 12.6
     - 4.7
     - 29.8
   * - step
     - 2.6
     - 16.0
     - 6.2
     - 42.7

.. list-table:: SKY130: the phase spread among carrying paths (deg) with capacitance added on every tail node of one degenerated path, run at 411a235
   :header-rows: 1

   * - corner
     - path
     - 0 fF
     - 5 fF
     - 10 fF
     - 25 fF
     - 50 fF
     - own phase at zero input (deg)
     - own deg/fF
   * - ``tt`` (tt)
     - 1
     - 3.60
     - 2.03
     - 4.12
     - 11.43
     - 22.48
     - -27.8 to -4.9
     - 0.501
   * - 
     - 2
     - 3.60
     - 4.58
     - 5.55
     - 8.43
     - 13.09
     - -26.8 to -17.0
     - 0.200
   * - 
     - 3
     - 3.60
     - 3.60
     - 3.60
     - 4.56
     - 7.04
     - -28.6 to -23.6
     - 0.102
   * - ``fs_high_hot_low`` (bandwidth-worst)
     - 1
     - 3.16
     - 6.00
     - 8.75
     - 16.53
     - 27.86
     - -28.7 to -4.7
     - 0.542
   * - 
     - 2
     - 3.16
     - 3.67
     - 4.83
     - 8.26
     - 13.75
     - -30.5 to -19.3
     - 0.233
   * - 
     - 3
     - 3.16
     - 3.65
     - 4.24
     - 6.00
     - 8.85
     - -33.3 to -27.5
     - 0.119
   * - ``sf_high_hot_high`` (phase-worst)
     - 1
     - 5.70
     - 2.64
     - 3.20
     - 11.71
     - 24.25
     - -33.5 to -7.4
     - 0.581
   * - 
     - 2
     - 5.70
     - 6.88
     - 8.06
     - 11.55
     - 17.15
     - -30.9 to -19.3
     - 0.240
   * - 
     - 3
     - 5.70
     - 5.70
     - 5.70
     - 5.89
     - 8.83
     - -32.8 to -26.7
     - 0.123

.. list-table:: SKY130: bandwidth (MHz) with capacitance added on each output, run at 411a235
   :header-rows: 1

   * - corner
     - 0 fF
     - 25 fF
     - 50 fF
     - 100 fF
   * - ``tt``
     - 152.3
     - 148.3
     - 144.7
     - 138.1
   * - ``fs_high_hot_low``
     - 125.6
     - 122.2
     - 119.0
     - 113.4
   * - ``sf_high_hot_high``
     - 130.1
     - 127.3
     - 124.1
     - 117.7

.. list-table:: SG13G2: the phase spread among carrying paths (deg) with capacitance added on every tail node of one degenerated path, run at 411a235
   :header-rows: 1

   * - corner
     - path
     - 0 fF
     - 5 fF
     - 10 fF
     - 25 fF
     - 50 fF
     - own phase at zero input (deg)
     - own deg/fF
   * - ``tt`` (tt)
     - 1
     - 7.54
     - 5.70
     - 5.26
     - 7.18
     - 15.84
     - -47.2 to -29.3
     - 0.372
   * - 
     - 2
     - 7.54
     - 8.12
     - 8.70
     - 10.42
     - 13.24
     - -42.5 to -36.6
     - 0.120
   * - 
     - 3
     - 7.54
     - 7.54
     - 7.54
     - 7.54
     - 7.54
     - -47.9 to -44.9
     - 0.062
   * - ``ff_wcs`` (bandwidth-worst)
     - 1
     - 9.10
     - 8.25
     - 8.25
     - 8.25
     - 12.52
     - -48.1 to -28.8
     - 0.403
   * - 
     - 2
     - 9.10
     - 9.76
     - 10.41
     - 12.36
     - 15.54
     - -42.1 to -35.4
     - 0.135
   * - 
     - 3
     - 9.10
     - 9.10
     - 9.10
     - 9.10
     - 9.10
     - -50.7 to -47.2
     - 0.070
   * - ``ff_wcs_hot_low`` (phase-worst)
     - 1
     - 9.85
     - 11.79
     - 13.73
     - 19.50
     - 28.81
     - -60.2 to -41.2
     - 0.394
   * - 
     - 2
     - 9.85
     - 10.09
     - 10.74
     - 12.69
     - 15.88
     - -51.3 to -44.8
     - 0.132
   * - 
     - 3
     - 9.85
     - 9.85
     - 9.85
     - 9.85
     - 11.02
     - -52.4 to -49.1
     - 0.067

.. list-table:: SG13G2: bandwidth (MHz) with capacitance added on each output, run at 411a235
   :header-rows: 1

   * - corner
     - 0 fF
     - 25 fF
     - 50 fF
     - 100 fF
   * - ``tt``
     - 137.8
     - 137.3
     - 136.8
     - 135.6
   * - ``ff_wcs``
     - 113.9
     - 113.5
     - 113.1
     - 112.3
   * - ``ff_wcs_hot_low``
     - 129.0
     - 128.5
     - 128.0
     - 126.9

.. end: tables of the extracted-cell study

Today's sizing on the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures here come from the runs that the tables above name. Conformity, slope and supply
current move by at most 0.001 dB, 0.0001 and 0.0004 mA between the schematic and the copy,
because the cells' wiring changes no DC path. Bandwidth and phase are another matter.

* On SKY130 the copy reads 102.8 MHz at fs_high_hot_low against the schematic's 125.6 MHz, and
  its phase spread reaches 12.6°, over the 10° budget but inside the 20° row. With the
  allowances on, bandwidth misses its 100 MHz row at fs_high_hot_low (94.6 MHz), ss_hot_low
  (96.2 MHz) and sf_high_hot_high (97.8 MHz), and the phase spread misses its 20° row at
  fs_high_hot_low (23.9°), ss_hot_low (23.2°) and ss_cold_low (21.3°). The sizing must buy both
  back (design review W3), from the 2.2 mA of the current row that the block does not use and
  from the tail capacitors.
* On SG13G2 every row holds on the copy and with the allowances, the least bandwidth 110.9 and
  104.1 MHz (ff_wcs), but the copy's phase spread passes the budget at 19 of 20 corners and
  reaches 17.2° (ff_wcs). The schematic with the allowances reads less spread than the copy at
  18 of the 20 corners. The copy's devices also drop their model's pre-layout overlap, which no
  capacitor to ground stands for. In a scratch run outside the repository, the schematic
  with pre_layout=0 on every device and the in-cell figures measured against it read 19.7 to
  28.1° at five corners, where the copy reads 13.5 to 17.2°. The sizing must therefore judge
  SG13G2's phase on the copy as well as on its evaluation copy.

Sensitivities
~~~~~~~~~~~~~

The sensitivities are taken on the schematic with junction areas, at tt and at each kit's
bandwidth-worst and phase-worst corner over the locked corners and binding crossings
(fs_high_hot_low and sf_high_hot_high on SKY130, ff_wcs and ff_wcs_hot_low on SG13G2).
``python3 -m tiles.logamp.studies.sensitivity``, which the same make target runs after the
cells study, writes copies with probe capacitors on every tail node of one degenerated path at
a time (0, 5, 10, 25 and 50 fF) or on both outputs (0, 25, 50 and 100 fF), and runs the AC bench
through ``signoff sim``. Each path's own phase is read at zero input, where every path is
small-signal. The level of largest spread jumps as capacitance is added and drops the paths that
carry nothing there.

* Path 1 is the most sensitive at every corner on both kits: 0.50 to 0.58° a fF on SKY130 and
  0.37 to 0.40° a fF on SG13G2, against 0.20 to 0.24 and 0.12 to 0.14 on path 2 and about 0.1
  and 0.07 on path 3. Loading one path moves the others by under 0.001° a fF.
* 50 fF on path 1's tails takes the spread to 22.5 to 27.9° on SKY130 and to 28.8° at SG13G2's
  phase-worst corner, past the 20° row. The tails' allowance is 47.4 fF on SKY130 and 39.6 fF on
  SG13G2. The added capacitance makes path 1 lead, so the sizing must take that lead back,
  with a smaller tail capacitor, more matching capacitance on path 1's inner and outer nodes
  or another degeneration, to hold the budget.
* The spread is not monotonic in path 1's tail capacitance: path 1 lags path 2 at 325 mV, and
  5 fF takes SKY130's sf_high_hot_high from 5.70 to 2.64°.
* 100 fF on each output costs 9 % of SKY130's bandwidth and 1.6 % of SG13G2's, whose bandwidth is
  set inside the paths.

The hand calculation (``test_a_degenerated_stage_by_hand`` in ``tests/test_sensitivity.py``)
takes path 3's second stage on SKY130 at tt, the clean case with one degenerated stage. Its half
circuit has R/2 = 3.86 kΩ from each source to the resistor's midpoint, g_m = 0.728 mS,
g_mb = 0.119 mS and C_gs = 35.3 fF from an operating point, and C = 48.5 fF on the source. The
degeneration zero and pole give a lead of 3.19° at 100 MHz, and 5.79° with 25 fF more, a change
of 2.60° against the study's 2.53°.

Cost
~~~~

Each bench's cost is one run at tt on one core, timed by its processor time. On this shared
machine the wall time of SKY130's core bench on the extracted cells read 43.9 s in one run while
other runs were busy, against 12 to 16 s on a quiet machine. The core bench on the extracted cells takes 12.1 s on SKY130 and 31.0 s on
SG13G2, against the 40 s budget of the extracted core bench. Before the core bench solved its
matrix with KLU, SG13G2's run took 42.1 s in a run of the study on a working tree of 7b76d10,
over the budget, and 40.0 s against 31.2 s with KLU when the two ran side by side. KLU moved no
figure of either kit's schematic past the last digit that signoff prints over the configuration's
corners, and no figure of the crossings study by more than 0.0003. The step bench is the dearest
on both copies. The AC and step benches keep ngspice's own solver, because no budget binds them.


Misses and weaknesses
---------------------

* The rows hold on the schematic only. Every binding row stays on signoff/pending until the
  layout is extracted. The neutraliser is tuned to about 1 fF of overlap, and a wire of 1 fF
  between a path node and an output moves path 1's phase by about 14°, so the phase row must
  be shown again on the extracted layout.
* The input-referred noise at 10 MHz is 8.8 to 13.4 nV/√Hz against the 9 nV/√Hz stretch row.
  Four first stages see the input, each with its own load noise, and the gain ahead of the
  summing stage is set by the range, not by noise.
* The share rule takes each summing pair's transconductance at zero imbalance as its tail
  current times a common g_m/I_D, which holds in weak inversion. The summing pairs run at
  g_m/I_D near 16, and pair 1's larger tail is then weighted up to 1.15 times too much. At tt
  the rule stays within 0.04 of the drain currents.
* The range sits about 2.3 dB under its 50 mV centre (see Sizing), so 3 dB of margin is left
  above 500 mV.
* The mismatch yield row reads 1.0, but its worst sample is at 1.48 dB of the 2 dB limit.
  Forty samples cannot show the true yield of 99 % that the plan aims at, and the sizing study
  must.
* The offset's σ is 1.264 mV at tt and 1.62 V, over the architecture's 1 mV target, so the
  offset_sigma stretch row is missed. The first-stage devices are 28 µm², under the plan's 50
  to 100 µm².
* halved_top_load reads 2.00 dB at tt and is caught at 8 of the 10 corners of the configuration
  (1.75 dB at the least).
* The numpy model reads both conformity faults higher than the bench at tt, by more than the
  second calculation allows (listed misses in ``tests/test_faults.py``).
* skewed_input_width changes the pair's netlist only; its layout view comes with the layout.
* The two sides of a degenerated stage are separate cells, so that pair has no common
  centroid. A pair cell with split sources and a dummy gate between the halves would give
  one.
* The matching and tail capacitors are fixed counts of fingers, chosen from trial sizings on the
  schematic with junction areas at the configuration's corners. The routing between the cells
  adds capacitance that the schematic does not hold, and 10 fF on a degenerated tail moves
  path 1 by several degrees, so the extracted tails will move paths 1 and 2 (design review W1).
* Magic's extraction with wire resistance gives a finger whose two terminals lie on one net (a
  dummy between s terminals, a neutraliser) only its left terminal's share, and the rendered
  netlists follow it. Both views then carry less junction than is drawn: on the summing pairs'
  drains 79 % of it on SKY130 and 78 % on SG13G2, and 70 to 98 % on the mirrors' sources.
  signoff's capacitance-only extraction, which the amplifier will be signed off on, writes
  the whole drawn diffusion once more on one such finger. About 34 fF of the 74.4 fF that the
  extracted cells add on SKY130's voutp is that second count, so the outputs' allowance holds it
  too (see In-cell capacitance).
* On SG13G2 a line whose as is 0 (those same fingers) has its four values computed by the
  model from w and ng, in the rendered netlist and in the extraction alike.
* The start-up's weak PMOS (0.42/20 µm) lies in a model bin whose CLM parameter is negative at
  ss −40 °C. ngspice's model check stops on it, and the kit's ngspice start-up file, which
  signoff and the operating-point study both load, skips that check.
* The core bench reads its transfer from a staircase, which lags the DC transfer through the
  bias: on SG13G2 conformity moved by up to 0.008 dB (0.010 dB in the other polarity) and the
  supply current by up to 0.2 % over the locked corners. The post step holds each level's move
  over its second half to 0.05 dB, and the largest seen over every corner and crossing is
  0.025 dB.
* The AC bench still solves an operating point at each of its ten levels, and under SKY130's
  compatibility mode every one of them goes through gmin stepping ("Per-finger copy").
* The staircase costs SG13G2 26.2 iterations a level against 7.6 a point in its old dc sweep.
  The whole bench is cheaper than before only because the ramp and the offset search are.
* The amplifier built from its extracted cells holds the cells' own wiring but not the routing
  between them, which the allowance stands for until the layout exists, and no wire
  resistance (design review W4).
* The allowance puts each class's largest in-cell figure on every node of the class, so it
  spreads the worst tail's 37 fF over all ten degenerated tails on SKY130. On SG13G2 the
  schematic with the allowances still reads less phase spread than the extracted cells at 18 of
  20 corners, because the extraction drops the model's pre-layout overlap.
* The two sides of a differential node do not carry the same in-cell capacitance: the outputs
  differ by 7 fF on SKY130 and 16 fF on SG13G2, and the path nodes by up to 5 fF (see In-cell
  capacitance).
* The supply figure counts the stand-in as two copies of ibias. The bandgap's own current is
  unknown until it is designed.

On SG13G2:

* The rows hold on the schematic only, and SG13G2 has no layout in the first release, so every
  logamp_sg13g2 row stays on signoff/pending.
* The worst conformity is 1.40 dB at ss/bcs 1.08 V 125 °C, 0.6 dB from the row, set by the
  gain that path 4 loses at 125 °C (9.4 against 12.3 at tt). The constant-g_m core does not
  hold the first and second stages' g_m/I_D, which run at another inversion level than its
  devices.
* At 1.08 V no input common mode keeps path 1's first stage saturated at full scale at both
  ends of temperature (see "Common mode and headroom at 1.08 V"): at 0.65 V its tails sit 3 to
  6 mV inside triode at ss and its input device 98 mV inside at ff 125 °C.
* The phase spread reaches 9.85° at ff/wcs 1.08 V 125 °C, 0.15° inside the 10° budget, where
  path 2 compresses at 325 mV and lags path 1 by 18° more than at 50 mV. The tail capacitors
  hold 24 fingers a side on path 2.
* The share rule reads switched summing pairs up to 0.09 high against the drain currents, so
  ``tests/test_logamp_ac_sg13g2.py`` lists its share bound of 0.05 as a miss. The carrying
  paths and the spread agree at tt.
* The mirrors' outputs sit above their diodes, and drain-induced barrier lowering raises the
  gain-stage tails 5.5 % (first stages) and 23 % (second stages) over the core's current, which
  the designed supply current takes from a two-device calculation. The supply test at tt sits
  at 9.4 % of its 10 % bound.
* Pair 1's tail is 16/12 = 1.333 times the others against A/(A−1) = 1.3096, 1.8 % high.
* I_L·R_O is 44.9 mV, half the plan's starting value, so the slope is 3.59 mV/dB.
* The fall time misses its 3.5 ns stretch row at 10 of 17 corners (up to 4.03 ns at fs/wcs).
* halved_top_load escapes at tt with 1.88 dB and is caught at 8 of the configuration's 20
  corners (1.84 dB at the least).
* The model's second calculation of both conformity faults misses, as on SKY130.
