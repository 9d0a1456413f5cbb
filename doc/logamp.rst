Log amplifier
=============

The amplifier is the four-path parallel-amplification parallel-summation circuit of "A
DC–4-GHz True Logarithmic Amplifier: Theory and Implementation" (Holdenried et al.,
Sections III and IV), built from NMOS differential stages. The input pair of pins drives
four gain paths in parallel. Each path passes through exactly two resistively loaded stages
and drives one pair of the summing and limiting stage. The four summing pairs share one pair
of load resistors R_O, whose nodes are the outputs. Each summing pair limits at its tail
current, so the output rises by one step I_L·R_O each time the input grows by A = 4.2295.

This note covers the schematic on SKY130. The circuit is described once, kit-neutrally, in
``tiles/logamp/circuit.py``, and ``sizing/sky130.toml`` holds the SKY130 sizes. The layout,
the AC, noise and step benches, and SG13G2 come later, and their rows stand on
signoff/pending.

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
* The summing pairs have tails I_L on pairs 2 to 4 and I_L·A/(A-1) on pair 1, mirrored
  from the ``ibias`` pin in units of 4 : 17 : 13 : 13 : 13 (17/13 = 1.3077 against
  1.3096).
* The gain-stage tails come from a constant-g_m core. It is a beta multiplier: a diode of one
  unit of the tail mirror, a device of four units whose source sits on two resistor units,
  and a 1:1 PMOS mirror. Its resistor is the load's unit, so g_m·R_D holds over process and
  temperature. Every gain-stage input device runs at the current density of the core's diode.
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
     - differential input at vicm = 1.2 V, 5 mV to 500 mV
   * - voutp, voutn
     - output
     - differential output, about 10.4 mV per dB, rising with vinp
   * - ibias
     - input
     - reference current into a diode-connected NMOS, V_BG / (8 units) = 30.8 µA
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V

The path outputs are the nets ``p1p``/``p1n`` to ``p4p``/``p4n``, the first-stage outputs
``a1p``/``a1n`` to ``a4p``/``a4n``, and the summing tails ``tail1`` to ``tail4``. The core's
resistor node is ``rb``. Benches probe them as ``v(xdut.p1p)``.

The netlister writes ``build/neutral/logamp.spice``, in which each instance names its cell
kind, the generic device (nmos, pmos, rpoly) and its sizes by their keys in the sizing file,
and ``build/sky130/spice/logamp.spice``, the rendered block with the primitive cells it calls.
``python3 -m tiles.checks.elements`` reads a rendered netlist and fails on any element under
the block that is not a kit device: a source, a controlled or behavioural source, an ideal
resistor, capacitor or inductor, or a call to a subcircuit that is neither defined nor a kit
device. ``tests/test_logamp.py`` runs it on the rendered block and on copies with a planted
ideal element.

Sizing
------

The first sizing follows from the design equations ahead of the sizing study. Values marked
as simulated come from ``python3 -m tiles.logamp.operating --corner tt --corner ss_cold_low
--corner ff_hot_low`` at 4fd7cbd.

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

Supply current
~~~~~~~~~~~~~~

The designed current is eight stages of 100 µA, the core's two branches of 12.5 µA, the
summing mirror of ibias·(4 + 17 + 39)/4 = 461.5 µA with ibias = 0.64 V/20.8 kΩ = 30.8 µA, and
the stand-in's own branch of 30.8 µA, 1.317 mA in all. ``tests/test_logamp_core.py`` holds the
tt figure within 10 % of this sum.

Core bench
----------

``benches/core.sp`` first ramps the supply from zero in 1 µs and runs 20 µs of transient,
then solves the DC operating point, then sweeps the differential input at vicm over 41
log-spaced points from vin_min to vin_max in each polarity, and zero. Its post step,
``build/venv/bin/python -m tiles.logamp.post core --kit sky130``, computes the figures with
``tiles/measure.py`` against the designed slope from the sizing.

The core must start (second review, case S2). The bench records the voltage on the core's
resistor at the end of the ramp run, its lowest value over the run's second half, and at the
operating point. All gain-stage tails mirror the core's diode, so this voltage stands for
each of them. The post step prints a conformity of 99 dB, and conformity_ok = 0, unless both
ramp values lie within 1 % of the operating point and the operating point carries at least
half the designed core current. ``python3 -m pytest -q -s tests/test_logamp_core.py -k
startup`` deletes the start-up pair from a copy of the netlist and runs the bench at tt. The
core resistor then holds 0.2 µV after the ramp against 66 mV at the operating point, and the
bench prints the failing conformity.

``ibias`` comes from a stand-in for the bandgap, which has no circuit yet. The stand-in is an
ideal source of the designed V_BG across the reference resistor, a series array of the load's
unit rendered into ``build/sky130/spice/logamp_bench.spice``, and two current-controlled
sources that copy its current into ``ibias`` and once more out of vdd for the reference's own
branch. The figures below are all taken with the stand-in.

Figures on the schematic
------------------------

From ``signoff run signoff/logamp_sky130.toml`` at 4fd7cbd, on the schematic, with the
bandgap stand-in.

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

The slope row also runs every corner at −40, 27 and 125 °C. Its fifteen ratios lie between
0.995 (ss, −40 °C) and 1.042 (ff 1.98 V, 125 °C). The 40 mismatch samples of the yield row at
tt and 1.62 V all meet the conformity row, with conformity from 0.24 to 1.67 dB (standard deviation 0.33 dB).

Misses and weaknesses
---------------------

* The rows hold on the schematic only. Every binding row stays on signoff/pending until the
  layout is extracted, and bandwidth and phase mismatch wait for the AC bench.
* The range sits about 2.3 dB under its 50 mV centre (see Sizing), so 3 dB of margin is left
  above 500 mV.
* The mismatch yield row reads 1.0, but its worst sample is at 1.67 dB of the 2 dB limit.
  Forty samples cannot show the true yield of 99 % that the plan aims at, and the sizing study
  must.
* The two sides of a degenerated stage are separate cells, so that pair has no common
  centroid. A pair cell with split sources and a dummy gate between the halves would give
  one.
* Nodes between stages are matched by driving the same devices. No capacitor is added, and the
  Miller load differs between the second stages, whose gains run from 0.51 to 3.66. The phase
  mismatch is unknown until the AC bench.
* The start-up's weak PMOS (0.42/20 µm) lies in a model bin whose CLM parameter is negative at
  ss −40 °C. ngspice's model check stops on it, and the kit's ngspice start-up file, which
  signoff and the operating-point study both load, skips that check.
* The supply figure counts the stand-in as two copies of ibias. The bandgap's own current is
  unknown until it is designed.
