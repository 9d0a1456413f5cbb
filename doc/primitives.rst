Primitive library
=================

Every primitive is drawn from its parameters with klayout.db (``tiles/primitives``), and its
SPICE netlist is written from the same parameters by a separate function beside the drawing
code. Layers, rule values and model names come from the kit table (``tiles/kits/sky130.py``),
where each value carries the name of its rule in the kit's decks. ``make all`` writes a GDS and
a netlist for every cell of the sweep into ``build/<kit>/``.

So far the library holds the differential pair and the guard ring on SKY130. The current
mirror, the resistor array and the SG13G2 cells are still on the pending list. Every drawn
vertex and label lies on the kit's grid at every size that the parameter checks accept.

Differential pair
-----------------

Two devices, A (d1, g1) and B (d2, g2), share one source. Their fingers are interdigitated
as ABBA groups in one row, or ABBA over BAAB in two rows. Neighbouring fingers of one device
share a drain and neighbouring fingers of two devices share a source, so every source
terminal between fingers carries one finger of each device. In two rows the second row is
mirrored below shared buses and swaps the devices, which puts both centroids on the cell's
centre in both directions.

- Gates are contacted on two li bars above each row. The near bar belongs to the device at
  the row's ends. Each bar has a met1 rail, and in two rows the rails of one device are
  joined by a met1 column at the side (g1 on the left, g2 on the right).
- Sources and drains go down on met1 straps to met2 buses (d1, d2, s in one row, and
  d1, d2, s, d2, d1 in two rows, with the drain buses joined at the sides).
- A dummy finger at each end of each row has its gate and its outer diffusion on s. Its
  inner diffusion is the row's end drain, so the netlist holds it as an off device from that
  drain to s (XD0 on d1 in an ABBA row, XD1 on d2 in a BAAB row).
- The cell sits inside its own closed guard ring on b (p tap for nmos, n tap in an n-well
  for pmos).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - d1, d2
     - met2
     - drains of A and B
   * - g1, g2
     - met1
     - gates of A and B
   * - s
     - met2
     - shared source
   * - b
     - met1
     - body, on the guard ring

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - limits on SKY130
   * - device
     - nmos or pmos
     - nfet_01v8, pfet_01v8
   * - width
     - finger width (um)
     - at least 0.42, on the 0.005 um grid
   * - length
     - gate length (um)
     - at least 0.15, on the grid
   * - fingers
     - fingers of each device over all rows
     - a multiple of 2 in one row, of 4 in two rows
   * - rows
     - 1 (ABBA) or 2 (ABBA over BAAB)
     -
   * - dummies
     - dummy fingers at each end of each row
     - 0 to 4, default 1
   * - bus_width
     - width of the met2 buses (um)
     - at least 0.32 (a via1 with the m2.5 end enclosure on both sides), default 0.5

A parameter outside these limits is refused with a message that names it, and the build
writes no file (``tests/test_primitives.py``). A cell's name carries the device, width,
length, fingers and rows, and the dummies and bus width where they differ from the defaults
(``diffpair_p_w3p635_l0p155_f2_r1_d3``).

Guard ring
----------

A closed ring of tap around an inner box: p tap under psdm in the substrate, or n tap under
nsdm inside an n-well that reaches 0.18 um past the ring. Contacts, li and met1 run all round,
and the net's label sits on met1. The narrowest ring is 0.41 um, one licon with the licon.7
enclosure on both sides. Its one port is the ring's net (b in the pair).

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
   * - flavour
     - p (p tap in the substrate) or n (n tap in an n-well)
   * - inner_width, inner_height
     - inner box (um), on the grid, each at least 0.27 (difftap.3, the tap facing itself
       across the hole) or 0.28 beside a ring wider than 3 um (m1.3ab), and together at
       least 0.14 um² (m1.7, the hole in the met1 ring)
   * - ring_width
     - at least the kit's narrowest ring (0.41 um on SKY130)

The implant over the ring is cut out of the hole only where the opening is at least the
implant spacing (0.38 um, nsdm.1 and psdm.1). A smaller hole stays covered.

The closed-ring check (``tiles/checks/rings.py``) passes a cell only when one closed tap ring
of the right flavour, on the named net, encloses a given region. It runs in ``make test`` on
every built cell: on a pair it is given the diffusion's box, on a ring the inner box.

Accepted sizes and the grid
---------------------------

Every size on the 5 nm grid that the parameter checks accept is drawn, odd multiples of the
grid included. A feature that is centred on something of an odd number of grid steps (the
gate contact and poly head on a 0.155 um gate, a cut row across a 0.445 um ring, a via on a
0.505 um bus, a pin label) is placed on the grid point at or left of the centre, so it can
sit 2.5 nm off the centre. The checks set no upper limit on a length. The pair refuses a size
whose devices lie more than 15 um from its ring (LU.2, LU.3).

``make test`` draws a spread of odd and even sizes of every primitive that the build makes
(``tests/cases/grid_spread.py``, 192 pairs and 96 rings on SKY130) and finds every vertex and
label off the grid (``tiles/checks/grid.py``). A primitive that the build makes without a
spread fails the test. The check reports a box 1 nm off, a label, a subcell placed off the
grid and a hole, and fails on a missing or empty cell. Run against the drawing code of commit
a3ee9ec, before the repair, the test failed for both primitives: 72 of the 96 rings and at
least 96 of the 192 pairs were off the grid (that code's names left out dummies and bus
width, so pairs that differ only in those shared a name and were counted once).

``make draws`` draws random legal sizes with a fixed seed (``tiles/draws.py``), runs the
closed-ring check on each cell, and runs ``signoff run --only drc,lvs`` on them. The result
is a score and gates nothing. Lone rings hold no device, so signoff's LVS fails them and the
run always ends in SIGNOFF FAIL. The drc line and the pairs' LVS items are what it shows.

.. list-table:: Ranges of the random draws (um)
   :header-rows: 1

   * - primitive
     - parameter
     - from
     - to
   * - diffpair
     - width, length
     - 0.42, 0.15
     - 5, 2
   * - diffpair
     - fingers, dummies
     - one ABBA group a row, 0
     - three groups a row, 4
   * - diffpair
     - bus_width
     - 0.32
     - 1
   * - guardring
     - inner_width, inner_height
     - 0.27 (0.28 beside a wide ring)
     - 20
   * - guardring
     - ring_width
     - 0.41
     - 4

Sizes past these ranges were not drawn in the recorded runs.

``make draws DRAW_SEED=1``, ``2`` and ``3`` (40 pairs and 40 rings each) on a clean clone of
commit fe3dfe9 gave the following. 98 of the 120 pairs and 104 of the 120 rings have at least
one size that is an odd multiple of the grid, and 33 rings are wider than 3 um.

.. list-table:: Random draws on SKY130
   :header-rows: 1

   * - check
     - pairs
     - rings
   * - DRC (KLayout deck and Magic's full rules)
     - 120 of 120 clean
     - 120 of 120 clean
   * - LVS
     - 120 of 120 match
     - not judged (no device)
   * - closed-ring check
     - 120 of 120 pass
     - 120 of 120 pass

Before these runs, a first draw of 20 pairs and 20 rings and a few cells drawn at the edges of
the parameter checks found five faults besides the grid, all in DRC:

- a met1 gate rail came within 0.13 um of the strips under it (m1.2) on a 3.05 um finger, so
  the gate bars now also clear the strips' tops
- a ring hole between 0.27 and 0.63 um left a slot in the implant under 0.38 um (psdm.1,
  nsdm.1), so such a hole is now covered
- a bus under 0.32 um misses m2.5
- a ring hole under 0.27 um breaks difftap.3, and one under 0.14 um² breaks m1.7
- a hole of 0.275 um beside a ring wider than 3 um breaks m1.3ab.

The parameter checks now refuse the last three, and the generators draw the first two clean.

Sweep and results on SKY130
---------------------------

The figures below come from ``signoff run signoff/primitives_sky130.toml`` (signoff 1.6c) in
``bash .ci/run`` on a clean clone of commit fe3dfe9. DRC is the kit's KLayout deck and Magic's
full rules. LVS is Magic's extraction against Netgen. The pairs are extracted with wire
resistance (parasitics "rc"). The last two pairs and the last ring of each flavour are odd
multiples of the grid. The first twelve cells are drawn exactly as before the grid repair (an
XOR of their GDS against the build of commit a3ee9ec is empty), and their figures are
unchanged.

.. list-table:: Sweep
   :header-rows: 1

   * - cell
     - W / L (um)
     - fingers, rows, dummies, bus (um)
     - area (um²)
     - DRC
     - LVS
   * - diffpair_n_w0p42_l0p15_f2_r1
     - 0.42 / 0.15
     - 2, 1, 1, 0.5
     - 35.8
     - clean
     - match
   * - diffpair_n_w2_l0p5_f4_r1
     - 2 / 0.5
     - 4, 1, 1, 0.5
     - 81.8
     - clean
     - match
   * - diffpair_n_w4_l1_f8_r2
     - 4 / 1
     - 8, 2, 1, 0.5
     - 265.9
     - clean
     - match
   * - diffpair_n_w3p635_l0p155_f2_r1_d3
     - 3.635 / 0.155
     - 2, 1, 3, 0.5
     - 73.7
     - clean
     - match
   * - diffpair_n_w2p895_l0p905_f4_r2_b0p505
     - 2.895 / 0.905
     - 4, 2, 1, 0.505
     - 149.8
     - clean
     - match
   * - diffpair_p_w0p42_l0p15_f2_r1
     - 0.42 / 0.15
     - 2, 1, 1, 0.5
     - 37.2
     - clean
     - match
   * - diffpair_p_w2_l0p5_f4_r1
     - 2 / 0.5
     - 4, 1, 1, 0.5
     - 83.8
     - clean
     - match
   * - diffpair_p_w4_l1_f8_r2
     - 4 / 1
     - 8, 2, 1, 0.5
     - 269.5
     - clean
     - match
   * - diffpair_p_w3p635_l0p155_f2_r1_d3
     - 3.635 / 0.155
     - 2, 1, 3, 0.5
     - 75.6
     - clean
     - match
   * - diffpair_p_w2p895_l0p905_f4_r2_b0p505
     - 2.895 / 0.905
     - 4, 2, 1, 0.505
     - 152.5
     - clean
     - match
   * - guardring_p_1x1_w0p41
     - inner 1 x 1, ring 0.41
     -
     - 4.3
     - clean
     - not judged
   * - guardring_p_5x3_w0p41
     - inner 5 x 3, ring 0.41
     -
     - 24.7
     - clean
     - not judged
   * - guardring_p_20x10_w1
     - inner 20 x 10, ring 1
     -
     - 272.6
     - clean
     - not judged
   * - guardring_p_4p695x6p145_w0p445
     - inner 4.695 x 6.145, ring 0.445
     -
     - 42.5
     - clean
     - not judged
   * - guardring_n_1x1_w0p41
     - inner 1 x 1, ring 0.41
     -
     - 4.8
     - clean
     - not judged
   * - guardring_n_5x3_w0p41
     - inner 5 x 3, ring 0.41
     -
     - 25.8
     - clean
     - not judged
   * - guardring_n_20x10_w1
     - inner 20 x 10, ring 1
     -
     - 276.4
     - clean
     - not judged
   * - guardring_n_4p695x6p145_w0p445
     - inner 4.695 x 6.145, ring 0.445
     -
     - 44.0
     - clean
     - not judged

signoff's LVS fails every cell whose schematic holds no device, and a lone ring has none. The
eight ring cells are therefore listed in signoff/pending with a 'tool:' reason, and the
closed-ring check stands in for them. All eighteen cells extract.

Systematic offset
~~~~~~~~~~~~~~~~~

The pair_offset bench (``tiles/benches.py``, written into ``build/sky130/benches``) drives
every pair with ideal equal loads and an ideal tail, at 1.0 uA (nmos) or 0.4 uA (pmos) per
square of W/L and a 0.3 V load drop, and finds the differential input that balances the
drains. The limit is 100 uV.

.. list-table:: pair.offset_uv on the extracted pairs (uV)
   :header-rows: 1

   * - cell
     - tt 1.8 V 27 °C
     - ss 1.62 V 125 °C
     - ff 1.98 V -40 °C
   * - diffpair_n_w0p42_l0p15_f2_r1
     - 22.6
     - 24.6
     - 21.1
   * - diffpair_n_w2_l0p5_f4_r1
     - 0.52
     - 0.67
     - 0.52
   * - diffpair_n_w4_l1_f8_r2
     - 0.020
     - 0.021
     - 0.020
   * - diffpair_n_w3p635_l0p155_f2_r1_d3
     - 22.4
     - 20.2
     - 22.1
   * - diffpair_n_w2p895_l0p905_f4_r2_b0p505
     - 0.020
     - 0.022
     - 0.018
   * - diffpair_p_w0p42_l0p15_f2_r1
     - 32.5
     - 40.3
     - 41.9
   * - diffpair_p_w2_l0p5_f4_r1
     - 0.56
     - 0.66
     - 0.58
   * - diffpair_p_w4_l1_f8_r2
     - 0.002
     - 0.003
     - 0.002
   * - diffpair_p_w3p635_l0p155_f2_r1_d3
     - 64.0
     - 54.7
     - 90.7
   * - diffpair_p_w2p895_l0p905_f4_r2_b0p505
     - 0.003
     - 0.003
     - 0.002

The single-group pairs are the worst. Their end drains serve one finger each and the inner
drain two, so the drain contact drops differ and reach the input through the output
conductance of a short device. A second row cancels this. The single-group pmos pair at
0.155 um is the closest to the limit (90.7 uV at ff 1.98 V -40 °C). Its drop and its current
both scale with the width, so a wider pair of this pattern does not do better, and a pair
that must hold the limit with margin at minimum length wants a second group or a second row. An earlier pattern with two-finger
groups (AABBBBAA) left the end sources lightly loaded instead and gave 406 to 488 uV on the
minimum pairs at tt, which is why every source terminal now carries one finger of each device.

The figure was compared once with a second calculation (``tests/test_pair_offset.py``). A copy
of the bench with a 1 mV source in series with g1 of the minimum nmos pair and with g2 of the
minimum pmos pair, run by ngspice on the schematic netlists at tt, read 1000.04 uV and
1000.3 uV, balanced at -1.000 mV and +1.000 mV. The other pairs read at most 0.12 uV on the
schematic (diffpair_p_w3p635_l0p155_f2_r1_d3, 0.114 uV, against 64.0 uV extracted), so the
extracted figures come from the wiring. A 3 mV source, outside the bench's sweep, leaves that pair without a figure and
ngspice reports the failed measurement, which voids the run.
