Design review
=============

The amplifier is a four-path parallel-amplification parallel-summation log
amplifier with a constant-g_m core for its gain-stage tails and a current-mode
bandgap for its summing tails. Its plan ("Log amplifier on two open PDKs:
architecture") was reviewed once before any design work, and the findings of
that review ("Design review of the architecture") were fixed in the plan. A
second reading later raised four more cases, and a third reading of the
layout and bandgap sections and of the phase of the paths raised eight. Two
readings on the crossings of the specification's ranges and on the CI budget
raised eight more.

This note keeps these lists with the bench or run that must show each fix. The
primitive library is built on both kits, and the reference's law is in code
with a numpy model study. The amplifier and its constant-g_m core exist as one
schematic rendered on SKY130 and on SG13G2, each run through its core, AC,
noise and step benches at every locked corner of its kit ("Log amplifier").
Its layout, the bandgap and the sizing study do not exist yet, so most rows
are open and name the part whose benches will close them. A last reading of
the layout steps against the landed schematics raised four cases on the
tail capacitance and the cells' parasitics.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 26 24 18 12

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R1
     - Path gains drift with temperature
     - high
     - g_m/I_D of a 62/1.6 µm nfet_01v8 at 50 µA is 19.1, 16.5 and 13.4 at
       -40, 27 and 125 °C. The path-4 breakpoint moves as (g_m/I_D)⁻³, about
       5.5 dB at 125 °C, which is more than the 5 dB range margin. The models
       gave 2.06 to 3.01 dB of conformity at 125 °C with no offsets.
     - Gain-stage tails come from a constant-g_m core whose resistor is a
       load-type unit. Summing tails stay at I_L = V_BG/R. Sizing runs at tt
       -40, 27 and 125 °C and at the slow cold and fast hot corners.
     - Core bench on the schematic at ff_bcs_hot_low, ss_wcs_cold_low and tt
       at three temperatures on both kits, then the slope and conformity rows
       in CI. The model study in "Logarithmic law" (Temperature drift)
       gives 2.15 dB at 125 °C with fixed tails, and 0.72 to 0.74 dB
       with every breakpoint moving together by -1.65 to +1.84 dB with
       constant g_m.
     - closed on both schematics. On SKY130, ``signoff run
       signoff/logamp_sky130.toml`` at 4fd7cbd gives slope ratios of 0.995
       to 1.042 over the five corners at -40, 27 and 125 °C, and conformity
       of at most 0.60 dB. On SG13G2, ``signoff run
       signoff/logamp_sg13g2.toml`` at 4d50f81 gives slope ratios of 0.954
       to 1.040 over the 17 corners at the three temperatures, and
       conformity of at most 1.40 dB; path 4's gain still falls 24 % from
       tt to ss 125 °C there.
   * - R2
     - Large input devices spoil phase matching
     - high
     - A 50 to 200 µm² path-4 input pair alone lags 6 to 16° at 100 MHz. A
       rough SKY130 build had path 4's inner pole at 278 MHz against 969 MHz
       on path 1, a spread of 15.2° at tt and 18.2° at ss 125 °C.
     - The first stage is the same in all four paths (or shared). Gain ratios
       are set in the second stages, and all inner nodes are loaded to the
       same capacitance, Miller load included. Phase mismatch is a sizing
       constraint with a 10° budget.
     - AC bench at zero input printing each path's phase and each inner
       node's pole, on the schematic at ss_hot_low and extracted at every
       corner.
     - open until extraction. On the SKY130 schematic the AC bench gives a
       worst spread among carrying paths of 2.81° (ss_hot_low) at bdb2093,
       with neutralised summing pairs and matching capacitors on a1, a2, a3
       and p1. The rows T6 to T8 below carry the detail.
   * - R3
     - Two planted faults sit on the 2 dB line
     - high
     - Halving one path-4 load gave 1.59 dB and passed. Widening the vinn
       device by 10 % (3.2 to 5.4 mV offset) left the 40-seed yield at 0.9
       or more in most draws.
     - halved_top_load halves every path-4 load (2.80 dB in the model).
       skewed_input_width adds one finger to the vinp device, at least 20 %
       wider. The design is not weakened for either.
     - Faults check of ``signoff run``, and the sizing report's 40-sample
       yield with each mismatch fault planted. The model study in
       "Logarithmic law" (Faults) gives 2.92 dB for halved_top_load and a
       yield of 0 for skewed_input_width at every input g_m/I_D from 10 to
       25, and shows one halved load (1.61 dB) escaping. ``tests/test_faults.py``
       compares each conformity fault's bench figure at tt with the model.
     - open: at c021ca7 signoff catches all three schematic faults on both kits
       ("Log amplifier", Faults). halved_top_load fails conformity at 3 of 5
       SKY130 corners (up to 3.09 dB) and 5 of 17 SG13G2 corners (up to
       3.85 dB), but reads 1.88 dB and escapes at SG13G2's tt. The bench and
       the model disagree by more than 0.5 dB or 25 % for both conformity
       faults on both kits (listed misses). The skew's layout view comes with
       the layout.
   * - R4
     - A configuration of stretch rows only cannot run
     - high
     - signoff stops with "no binding row is measured by a bench", which the
       separate bandgap configurations would have hit from the bandgap step
       on.
     - The bandgap is the second cell of each logamp configuration with a
       binding start-up row. A schematic that misses a row is listed as
       ROW/schematic under the row.
     - ``signoff run`` of logamp_sky130 and logamp_sg13g2 in CI.
     - open: logamp_sky130 and logamp_sg13g2 run in CI with the core, AC,
       noise and step benches, and the bandgap's rows stand on the pending
       list until it is built.
   * - R5
     - Load mismatch missing from the offset budget
     - medium
     - 40 tt_mm seeds on path 4's first stage at 1.62 V gave an output σ of
       1.61 mV with ideal loads and 7.27 mV with 0.35 µm res_high_po loads.
       That is 2.2 mV at the input against a 1 mV target, and the model
       yield fell to 96.7 %.
     - Load units are at least 1.41 µm wide on SKY130 and of similar area on
       SG13G2. The budget has one line per contributor and sizing aims at a
       true yield of 99 %.
     - Operating-point Monte Carlo of each stage with the input-referred
       offset per contributor, in the sizing report. ``tests/test_offset.py``
       holds the core bench's σ of vos_mv over the mc_yield row's 40 samples
       within 1.5 times the path-4 budget of
       ``tiles/logamp/studies/offset.py``.
     - open: at c021ca7 the budget has one line per contributor, and the
       measured σ is 1.216 mV on SKY130 (budget 1.232 mV) and 0.593 mV on
       SG13G2 (budget 0.762 mV) ("Log amplifier", Offset budget). SKY130
       misses the 1 mV target, and the sizing study is still to come.
   * - R6
     - Input common mode too low at full scale
     - medium
     - At vicm = 1.0 V on SKY130 (ss, 1.62 V) path 1's tail node fell to 59
       to 105 mV and path 1 compressed by 2.5 % at -40 °C and 6.3 % at
       125 °C.
     - vicm is set from vin_max/2 + V_GS + V_DS,sat at ss cold, 1.2 V on
       SKY130 and 0.9 V on SG13G2. I_L·R_O keeps a 15 % headroom margin.
     - Core bench at ss_cold_low with symmetric drive, printing each tail
       node at full scale.
     - closed on SKY130, where vicm is 1.2 V and the headroom study (now
       ``python3 -m tiles.logamp.studies.operating``) at 4fd7cbd keeps
       every tail saturated at ±500 mV at 1.62 V (least 133 mV at
       ss -40 °C and 91 mV at ff 125 °C, both on path 1's first stage).
       The core bench's conformity at ss_cold_low is 0.58 dB. Open on
       SG13G2: at vicm 0.65 V the study at 4d50f81 leaves path 1's
       first-stage tails 3 and 6 mV inside triode at full scale at
       ss 1.08 V, and no vicm keeps that stage saturated at both ss and
       ff 125 °C; conformity is met at every corner (at most 1.40 dB).
   * - R7
     - Sizing too slow, yield objective flat
     - medium
     - Loading all of sky130.lib.spice took 5.5 s a run against 0.4 to 1.1 s
       for the corner's sections, 55 s per evaluation. At a true yield of
       90 % all 8 seeds pass 43 % of the time.
     - Sizing writes out only the corner's sections. The mismatch objective
       is the 90th-percentile conformity over 8 fixed seeds, and the 40-sample
       yield runs on the chosen point.
     - Timed smoke evaluation in the sizing tests, and evaluation count and
       cost in the sizing report.
     - open: comes with the sizing
   * - R8
     - Start-up bench blind to a dead bandgap
     - medium
     - settled_us was taken against the circuit's own final value and vref_v
       had only a maximum, so a reference at zero current passed both.
     - Start-up is judged against the designed V_BG/R with the binding row
       startup.reached and a minimum output voltage. It runs with a 1 µs ramp
       at every corner and a 1 ms ramp at ss cold.
     - The fault removed_startup must fail spec:bandgap_startup.
     - open: comes with the bandgap
   * - R9
     - First release cannot be tagged
     - low
     - With no SG13G2 layout the logamp_sg13g2 and bandgap rows stay pending,
       and ``--release`` allows nothing open.
     - The first release is a milestone of work. A tag needs an empty pending
       list, which needs the next release's layouts.
     - ``signoff run signoff/logamp_sg13g2.toml --release`` fails, and the
       pending list gives the reason.
     - holds: at 4d50f81 ``--release`` ends in SIGNOFF FAIL, with drc, lvs,
       pex and lef unable to run on a block with no layout and the spec rows
       that signoff/pending holds open. Open until the next release's
       layouts.
   * - R10
     - A primitive configuration without a binding row cannot run
     - high
     - An analog configuration with no [[spec]] row ends in SIGNOFF FAIL.
       Kind cells would need LEF, Verilog and logic benches that analog
       primitives do not have.
     - Each primitive configuration carries three binding symmetry rows on
       the extracted cells (pair offset, mirror ratio, resistor ratio) with
       wire resistance extracted.
     - pair_offset bench in ``signoff run signoff/primitives_sky130.toml``.
       The SG13G2 rows come with the SG13G2 primitives.
     - covered by the pair_offset row on SKY130; mirror and resistor rows
       open

Cases from the second review
----------------------------

Nothing was simulated when these cases were raised. Where the part exists in
a form that a short deck can stand for, the shortest simulation that shows
the case was run (ngspice 45, batch mode, one thread). The decks are in
``doc/studies/review2`` and each figure below comes from the command in its
row, run from the repository root. The decks name no folder. Each runs in a
folder of its own under ``build/studies/review2``, whose ``.spiceinit`` puts
the kit's models under ``$PDK_ROOT`` on ngspice's source path. The figures
are printed only, and ``tests/test_studies.py`` holds the tt and SG13G2
figures to the values below.

The rules that these cases give for parts not built yet stand in the
descriptions of those parts' rows in signoff/pending, so that each part is
built with them.

.. list-table::
   :header-rows: 1
   :widths: 4 16 18 34 8 20

   * - id
     - case
     - run
     - figure
     - verdict
     - status
   * - S1
     - The identical plain first stages saturate near 0.24 V, so the output
       is flat from there to 500 mV.
     - ``case1_pair_tt.sp`` and ``case1_pair_ss.sp`` by
       ``make -C doc/studies/review2 case1_pair_tt case1_pair_ss``
     - Plain pair at tt 1.8 V 27 °C: g_m/I_D 13.1, gain 2.56, output at 90 %
       of its 0.4 V limit at 191 mV and at 99 % at 295 mV. At ss 1.62 V
       -40 °C: g_m/I_D 15.1, gain 2.94, 90 % at 167 mV and 99 % at
       255 mV. Degenerated pair (10 kΩ per side): gain 0.30, within 1 %
       of linear up to 773 mV (787 mV at ss cold) and 1.5 % off at 900 mV.
       With 20 kΩ per side it is 0.3 % off at 900 mV.
     - holds
     - closed on the SKY130 schematic. Paths 1 and 2 have their own
       degenerated first stages (23.4 kΩ and 10.4 kΩ between the sources,
       linear range I·R_S of 1.17 V and 0.52 V), and
       ``tests/test_logamp.py`` refuses a sizing with a plain first stage
       on either. The core bench's conformity is at most 0.60 dB at every
       corner.
   * - S2
     - No bench shows that the amplifier's constant-g_m core starts.
     - ``benches/core.sp`` at every corner, and ``python3 -m pytest -q -s
       tests/test_logamp_core.py -k startup`` with the start-up pair deleted
       from a copy of the netlist (tt, 1.8 V)
     - With start-up, the core resistor's voltage after the ramp equals the
       operating point at every corner. Without it the core stays at 0.2 µV
       after the ramp while the operating point holds 66 mV, and the bench
       prints a conformity of 99 dB.
     - holds, and the core without start-up is caught
     - closed on the SKY130 schematic
   * - S3
     - Amplifier offset can hold the bandgap in its diodes-off state.
     - Nothing. The bandgap is not built.
     - none
     - holds for the plan
     - open: the rule goes into the bandgap's start-up bench
   * - S4
     - On SG13G2 a full-scale input must go above the supply.
     - Arithmetic, and ``case4_headroom_sg13g2.sp`` by
       ``make -C doc/studies/review2 case4_headroom_sg13g2``
     - At ss -40 °C with the low gate at 0.58 V and a 10/1 µm mirror tail
       set to 50 µA, a 10/0.5 µm input device puts its tail node at 0.145 V
       against a tail V_DS,sat of 0.150 V. The tail then delivers 42.3 µA
       at V_GS 0.435 V (sum 0.585 V). A 50/1 µm input device has V_GS
       0.325 V and its tail node at 0.255 V (sum 0.475 V) with 45.6 µA.
     - holds, feasible with offset-sized input devices
     - closed: vicm on SG13G2 is 0.65 V, under 0.83 V, with 24-finger
       3.5/1 µm input devices (84 µm²); "Log amplifier" (On SG13G2) gives
       the headroom of every stage at 1.08 V at four corners.

S1
~~

All four paths start with the same plain NMOS pair. Above its switching
point no first-stage output moves, and neither does the sum. The deck uses a
10/0.5 µm nfet_01v8 pair with a 100 µA ideal tail, 4 kΩ ideal loads and a
1.2 V input common mode, and sweeps the differential input from 1 to 900 mV.
The degenerated pairs in the same deck have split 50 µA tails joined by one
resistor of 20 kΩ or 40 kΩ. This behaves like 10 kΩ or 20 kΩ from each source
to a shared tail, but keeps the sources above ground at 1.2 V common mode.

The square-law estimate of 0.24 V is close. The simulated output is at 96 % of
its limit at 240 mV and at 99 % by 295 mV (255 mV at ss cold). Above that the
amplifier output is flat up to 500 mV, which is 4.6 dB of input (5.8 dB at ss
cold). If the slope were held at its design value the line would miss by half
that span, 2.3 dB. A best-fit line with a free slope can do better on a curve
that is otherwise ideal, but not below L·w/(2(L + w)) for a flat end of w dB
in a range of L + w = 40 dB. That is 2.0 dB at tt and 2.5 dB at ss cold before
ripple, offsets or the compression below the 99 % point. The case's 3.2 dB
assumes a fixed slope and a flat start at 240 mV, so it is high, but the
conclusion stands. These conformity figures are arithmetic on the simulated
switching points. No amplifier was simulated.

The degenerated stage with 10 kΩ per side keeps path 1 within 1.5 % of linear
up to its 894 mV knee. Its gain of 0.30 is about a ninth of the plain stage's,
so path 1's second stage or its summing pair has to make that up. Because
paths 1 and 2 no longer share the first stage, the delay matching of R2 must
be shown again with their node loads.

S2
~~

A beta multiplier has a stable state at zero current, and a DC operating point
that solves into the wanted state hides it. The rule for the core bench is:

* ramp the supply from zero in a transient at every corner before the DC sweep
* print a failing conformity unless each gain-stage tail reaches its
  operating-point current and holds it to the end of the ramp transient.

S3
~~

An input offset in the bandgap amplifier can leave both bipolar branches off,
and a start-up circuit that only kicks at power-on may not move it out of that
state. The rule for the start-up bench is:

* run it also with the bandgap amplifier's input offset at +3σ and at -3σ
* require the output current to stay above 90 % of V_BG/R from 10 µs to the
  end of the run.

S4
~~

The arithmetic holds. At vdd_min 1.08 V and vicm 0.9 V a 500 mV input puts one
pin at 0.9 + 0.25 = 1.15 V, which is 70 mV above the supply. Staying inside
the rails needs vicm ≤ vdd_min − vin_max/2 = 0.83 V, while the plan's headroom
sum asks for about 0.9 V at slow cold.

The bound matters for the degenerated stages that S1 brings in, whose
low-side device still conducts at full scale. In a plain pair the low device
is off and the tail node follows the high gate instead.

The deck puts one half of an input stage at the worst point, with the gate at
0.83 − 0.25 = 0.58 V and 50 µA per side at ss and -40 °C. The tail is a 10/1
µm sg13_lv_nmos mirrored from a diode of the same size, which is the current
density of a 20/1 µm tail at 100 µA. V_DS,sat is the model's saturation
voltage (vdss) of the tail device at the operating point.

* The 10/0.5 µm input device needs V_GS + V_DS,sat = 0.585 V, just over the
  0.58 V bound. Its tail node sits 5 mV under V_DS,sat and the tail has lost
  15 % of its current.
* A 50/1 µm device (50 µm², the low end of the offset budget's area) needs
  0.475 V and leaves about 0.1 V of room.

So vicm = 0.83 V looks feasible on SG13G2 with input devices of the size that
the offset budget already asks for. The plan's 0.9 V headroom sum is
pessimistic for such devices, since the same sum gives 0.25 + 0.475 = 0.73 V.
The 10/1 µm tail still delivers only 91 % of its reference at 0.255 V, because
its drain sits far below the diode's 0.447 V. The tail's length or a matched
reference V_DS is left to the sizing.

Cases from the third review
---------------------------

The third reading worked each case with short ngspice decks on the installed
kits. The plan carries each fix. T1 to T5 name parts that are not built yet,
so their rows stay open and name the part that closes them. T6 to T8 came from
a second AC simulation of the SKY130 schematic, and the AC bench
(``benches/ac.sp``, "Log amplifier", AC, noise and step benches) now covers
them on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 26 16

   * - id
     - finding
     - severity
     - fix
     - run that covers it
     - status
   * - T1
     - The bandgap's start-up lets go while the diodes are still off.
     - high
     - The start-up stays on until the single diode's current shows that
       the diodes conduct.
     - The start-up bench at +3σ offset with the 1 ms ramp at slow cold and
       the 1 µs ramp at every corner, and the fault removed_startup.
     - open: comes with the bandgap on SKY130
   * - T2
     - The offset through the R2 taps and the resistor corner pull the
       settled current under 90 %.
     - medium
     - The start-up row compares with V_BG over a resistor of the
       reference's connection at the same corner, taps at about 0.6 of V_BE.
     - The start-up and line benches at the resistor corners on SG13G2.
     - open: comes with the bandgap on SG13G2
   * - T3
     - The tail capacitance of a degenerated stage sets the phase of paths 1
       and 2.
     - high
     - One bias mirror cell a column on nb, and a designed tail capacitance
       on each degenerated stage, matched by the extracted tail.
     - The AC bench's phase of every path on the schematic and after
       extraction, and the extracted tail capacitance against the design.
     - open: comes with the SKY130 layout. The schematic has no tail
       capacitor yet.
   * - T4
     - The kit's ``.lib ss`` and ``.lib ff`` load typical passives, so an
       own deck that loads only them never runs the resistor extremes.
     - low
     - The sizing and every own deck compose the MOS corner with the res and
       cap corner's files.
     - A sizing test that reads the corner files an evaluation loads. The
       AC matching counts were chosen with the operating study's corner
       header, which composes them.
     - open: comes with the sizing
   * - T5
     - Two area budgets, and two input devices counted where eight are
       drawn.
     - low
     - One budget from the floorplan, about 30,000 µm², measured on the top
       cell's bounding box.
     - The area stretch row on the extracted layout.
     - open: comes with the SKY130 layout
   * - T6
     - The output swing returns through the summing devices' gate-drain
       capacitance onto the path nodes, and path 1's node read −107° against
       −37, −25 and −29° at tt.
     - high
     - A neutraliser beside each summing device, drawn in the pair's cell,
       and NMOS gate capacitors on the lighter inner nodes.
     - ``signoff run signoff/logamp_sky130.toml`` at bdb2093 (ac bench,
       every locked corner, schematic): path 1 reads −26.6° at zero input at
       tt against −28.4 to −29.5° on the others, worst bandwidth 132.9 MHz
       (ss_hot_low), conformity unchanged at 0.60 dB.
     - closed on the SKY130 schematic, open after extraction
   * - T7
     - A zero-input phase misses the hand-over range, and limited paths read
       phases that mean nothing.
     - high
     - The row is the largest spread among paths that carry at least 10 %
       of the summing current, over zero, vin_min, every breakpoint, the
       midpoints between them and vin_max.
     - The same run: 1.10 to 2.81° over the five corners.
       ``tests/test_logamp_ac.py`` compares the share rule with a netlist
       copy with zero-volt sources in the summing drains at tt (largest
       difference 0.037), and ``tests/test_measure.py`` and
       ``tests/test_post.py`` hold the share, spread and worst-of code.
     - closed on the SKY130 schematic, open after extraction
   * - T8
     - The neutralisation is tuned to about 1 fF.
     - high
     - The neutraliser is drawn inside the summing pair's cell, and its
       size is set from the extracted cell.
     - ``tests/test_logamp_ac.py``: the neutraliser's overlaps are 5.17 fF
       against 5.17 fF of summing C_gd at tt. The neutraliser's width 20 %
       under and over the design read spreads of 1.31 to 3.74° and a worst
       bandwidth of 131.7 MHz over the five corners ("Log amplifier",
       Neutraliser size). ``make -C doc/studies/neutraliser`` on the
       extracted summing pair cell leaves 0.36 fF of 5.98 fF uncancelled,
       and 1 fF from every path node to the far output still reads at most
       2.93°.
     - open: the size must be set again from the extracted cell

Cases on the crossings and the CI budget
----------------------------------------

Two later readings ran the landed schematic amplifier at crossings of the
specification's ranges that the locked corners leave out, timed CI on two
cores, and then worked the changed plan with the project's decks. The plan
carries each fix. The sizing and the layout do not exist yet, so some rows
name the part that closes them.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 26 16

   * - id
     - finding
     - severity
     - fix
     - run that covers it
     - status
   * - U1
     - A bench stops at a legal corner: the core bench's supply ramp ends
       with a time step too small at an SG13G2 crossing.
     - high
     - Every bench runs at every crossing, mended in the deck without
       changing what it measures.
     - The crossings study on both kits, every run giving every figure.
     - closed on both schematics. The crossings study (note "Crossings of
       the specification's ranges", run at 2648e8d) ran the core and AC
       benches at all 60 crossings of each kit, and every run gave every
       figure. The trapezoidal deck before df89bf2 stopped at ss/typ
       1.32 V −40 °C on SG13G2, and second-order Gear stopped at a cold
       crossing of each of two SG13G2 sizings one step from today's, so
       the ramp runs under first-order Gear since d4fbb52 ("Log
       amplifier", Transfer staircase). The other benches have no supply
       ramp.
   * - U2
     - The phase spread is over the 10° budget on SG13G2 before extraction.
     - high
     - The sizing's phase constraint is the 10° budget at the locked corners
       and the worst crossings.
     - The crossings study's phase column and the sizing report's table.
     - open: comes with the sizing. The study names three SG13G2
       crossings over 10°, ff at 1.08 V and 125 °C with each passive
       corner (14.7, 12.4 and 17.0°), where path 2 lags path 1 at 325 mV;
       four small changes left the worst at 16.4 to 17.0° ("Log
       amplifier", Corners in CI).
   * - U3
     - CI took 45 minutes on two cores with the schematic benches alone.
     - medium
     - A 45-minute target and a ceiling on two cores, each issue that adds
       simulations giving its two-core time, and cheaper simulations before
       any cut. The ceiling was 90 minutes and is the specification's 60
       since W4.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone in each such issue.
     - open, as a rule for every issue that adds simulations. With the core
       bench's transfer as a staircase, ``taskset -c 0,1 bash .ci/run`` on a
       clean clone of be2b626 with an empty HOME took 20 min 6 s, of
       ea76264, with the extracted stand-in's tests, 20 min 9 s, and of
       847b20c, with the eight corners that the crossings study adds,
       25 min 33 s (logamp_sg13g2 about 12 min, logamp_sky130 about 4 min).
       Of 24fb43d, with junction areas, the column bias cells, the tail
       capacitors and the junction test's extractions, it took 33 min 43 s
       (make test 9 min 6 s, logamp_sg13g2 about 17 min, logamp_sky130
       about 5 min 20 s), under the 45-minute target.
   * - V1
     - Separate crossings configurations can neither pass nor stand open.
     - high
     - The binding crossings are extra corners in the project's own
       logamp_<kit>.toml.
     - The crossings issue's CI run.
     - closed: each kit's worst crossing for each binding row is a corner
       of signoff/logamp_<kit>.toml where no locked corner is already that
       crossing, five on SKY130 and three on SG13G2 ("Log amplifier",
       Corners in CI).
   * - V2
     - Extraction alone would take CI past 120 minutes: under SKY130's
       compatibility mode the dc sweep solves every point from scratch.
     - high
     - Each transfer point starts from the last solution by another route,
       at most 50 iterations a point, and 40 s a run on one core for the
       extracted core bench, measured on a per-finger copy first.
     - ``tests/test_staircase.py``: iterations a level on both kits at tt on
       the schematic and on a per-finger copy, and the levels against a dc
       sweep of the same netlist. ``make -C doc/studies/cells``: the
       operating point of the amplifier built from its extracted cells and
       each bench's run time on one core.
     - closed on the schematic and the per-finger copy, open after
       extraction. The transfer now runs as a staircase in the supply-ramp
       transient: 20.5 iterations a level on SKY130 at tt against 254 a
       point in the dc sweep, and the core bench takes 14.3 s a run on
       one core on the per-finger copy of 710 MOS devices ("Log amplifier",
       Transfer staircase and Per-finger copy). The counts of 30.7 and
       33.7 a level given at d07abca took in the supply ramp's transient
       too.
   * - V3
     - The sizing's conformity objective missed SG13G2's worst corner.
     - high
     - The objective takes every locked corner at minimum supply and the
       worst conformity crossing.
     - The sizing report's table at every locked corner.
     - open: comes with the sizing
   * - V4
     - A 1 ms start-up ramp cannot meet a window counted from time zero.
     - medium
     - Every start-up window is counted from the end of the ramp.
     - The start-up bench with the 1 ms ramp at the slow cold corner, and
       removed_startup failing there.
     - open: comes with the bandgap
   * - V5
     - A staleness test on the sizing file alone misses deck mends, code
       changes and extraction.
     - medium
     - The crossings study hashes every input that sets its figures and runs
       on the extracted netlist once it exists.
     - The staleness test with a planted change to each input.
     - closed on the schematic, open for extraction:
       ``tests/test_crossings_study.py`` fails when the sizing file, a
       rendered netlist, the core or AC deck, the measurement or post code
       or the locked limits differ from the hashes in the study's results,
       with a planted change to each. The study stops while the SKY130
       configuration names a layout, until the extracted netlist is among
       its inputs.

Cases on the tail capacitance and the layout
--------------------------------------------

The layout step was read again against the landed schematics. Each kit's AC
bench ran through signoff on netlist copies with capacitors added on the tail
nodes of one degenerated path, and one reader drew each distinct SKY130 cell
of the amplifier, extracted it with signoff's own extraction and ran the
project's benches on the amplifier built from the extracted cells. The
schematic now carries junction areas, one bias cell a column and designed
tail capacitors ("Log amplifier", The schematic as the layout will load it).
The rows below name the work that closes the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 14 6 24 22 18 12

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - W1
     - Path 1's phase hangs on its tail nodes.
     - high
     - On SKY130, 25 fF on each of path 1's four tail nodes took the phase
       spread from 3.56 to 17.6°, and 50 fF to 30.5°. On SG13G2 at ff,
       1.08 V, 125 °C with wcs passives, 25 fF on path 1 took it from 17.0
       to 26.6°, and 50 fF on each of path 2's tails brought it to 11.1°.
       A bias wire across the block is 26 to 70 fF.
     - One bias cell a column with every tail device beside its stage, so
       that only nb crosses the block. A designed tail capacitor on each
       degenerated stage. The sizing holds the 10° budget with 10 fF added
       on every degenerated tail node, and the extracted tail capacitance
       of each stage is printed against its design.
     - ``tests/test_logamp.py`` (the column cells on nb with the units of
       the former mirror, a tail capacitor on both tails of every
       degenerated stage, bad counts refused); the AC bench at every
       corner in ``signoff run``; ``make -C doc/studies/cells``: the
       tail-capacitance sensitivities on both kits and the allowance file
       ("Log amplifier", The amplifier built from its extracted cells).
       The sizing that holds the allowance comes with the pymoo sizing,
       the extracted tails with the SKY130 layout.
     - open: the circuit part is in both netlists and the allowance is
       measured (the cells alone add 28 to 37 fF on each SKY130 tail);
       the sizing that holds it and the extracted tails are not
   * - W2
     - The SKY130 schematic holds no junction capacitance.
     - high
     - The rendered devices carried no ad, as, pd or ps, and nfet_01v8
       takes zero for each. With Magic's junction areas alone, ss_hot_low
       went from 132.9 MHz and 2.81° to 127.4 MHz and 8.17°.
     - The netlister writes each finger's junction areas and perimeters
       from the primitive's own geometry on both kits, and the layout
       allowance covers the top-level wiring only.
     - ``tests/test_junctions.py``: every pair and mirror cell of both
       sweeps and every distinct pair and mirror cell of the amplifier on
       both kits against ``signoff extract`` within 5 %, with cases just
       inside and past the tolerance and a missing cell;
       ``signoff run`` of both amplifier configurations.
     - closed on both schematics (figures in "Log amplifier")
   * - W3
     - Bandwidth misses its row once the cells' own parasitics are in.
     - high
     - The SKY130 amplifier built from its extracted cells read 102.4 MHz
       at fs_high_hot_low and 104.0 MHz at ss_hot_low, and 96.5 and
       98.4 MHz with 20 fF more on each output and 10 fF on each inner and
       tail node.
     - The sizing judges bandwidth and phase with junction areas and the
       measured in-cell and routing allowances at every corner, counts at
       least 0.15 pF of output parasitic, and buys bandwidth with current.
     - ``make -C doc/studies/cells``: the amplifier built from its
       extracted cells on both kits at every locked corner and binding
       crossing, and the schematic with the measured allowances. The pymoo
       sizing's chosen point judged on them.
     - open: on SKY130 the extracted cells read 102.8 MHz at
       fs_high_hot_low, and with the allowances on bandwidth misses at
       three corners (94.6 MHz at the least) and the phase row at three
       (23.9° at the most); the sizing must buy both back
   * - W4
     - Extraction with wire resistance takes the core bench far past its
       budget.
     - high
     - On the amplifier built from its extracted cells the core bench took
       22.2 s on one core with capacitance only and 297.6 s with wire
       resistance, for 0.016 dB of conformity and 1.3 % of slope.
     - Capacitance only in CI, one run with wire resistance at the
       bandwidth-worst and phase-worst corners outside CI, the 40 s budget
       timed on the extracted-cell netlist, and CI within the
       specification's 60 minutes on two cores.
     - The extracted-cell study's timing, the resistance comparison with
       the extracted SKY130 amplifier, and the two-core CI time of every
       issue that adds simulations.
     - open: the core bench on the extracted cells takes 11 s of
       processor time on SKY130 and, with KLU, about 31 s on SG13G2
       ("Log amplifier", The amplifier built from its extracted cells);
       the resistance comparison comes with the extracted SKY130
       amplifier
