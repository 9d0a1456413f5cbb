Primitive library
=================

Every primitive is drawn from its parameters with klayout.db (``tiles/primitives``), and its
SPICE netlist is written from the same parameters by a separate function beside the drawing
code. Layers, rule values and model names come from the kit table (``tiles/kits/sky130.py``),
where each value carries the name of its rule in the kit's decks. ``make all`` writes a GDS and
a netlist for every cell of the sweep into ``build/<kit>/``.

So far the library holds the differential pair and the guard ring on SKY130. The current
mirror, the resistor array and the SG13G2 cells are still on the pending list.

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
     - default 0.5

A parameter outside these limits is refused with a message that names it, and the build
writes no file (``tests/test_primitives.py``).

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
     - inner box (um), on the grid
   * - ring_width
     - at least the kit's narrowest ring (0.41 um on SKY130)

The closed-ring check (``tiles/checks/rings.py``) passes a cell only when one closed tap ring
of the right flavour, on the named net, encloses a given region. It runs in ``make test`` on
every built cell: on a pair it is given the diffusion's box, on a ring the inner box.

Sweep and results on SKY130
---------------------------

The figures below come from ``signoff run signoff/primitives_sky130.toml`` (signoff 1.6c) on
commit 3f78a29. DRC is the kit's KLayout deck and Magic's full rules. LVS is Magic's
extraction against Netgen. The pairs are extracted with wire resistance (parasitics "rc").

.. list-table:: Sweep
   :header-rows: 1

   * - cell
     - W / L (um)
     - fingers, rows
     - area (um²)
     - DRC
     - LVS
   * - diffpair_n_w0p42_l0p15_f2_r1
     - 0.42 / 0.15
     - 2, 1
     - 35.8
     - clean
     - match
   * - diffpair_n_w2_l0p5_f4_r1
     - 2 / 0.5
     - 4, 1
     - 81.8
     - clean
     - match
   * - diffpair_n_w4_l1_f8_r2
     - 4 / 1
     - 8, 2
     - 265.9
     - clean
     - match
   * - diffpair_p_w0p42_l0p15_f2_r1
     - 0.42 / 0.15
     - 2, 1
     - 37.2
     - clean
     - match
   * - diffpair_p_w2_l0p5_f4_r1
     - 2 / 0.5
     - 4, 1
     - 83.8
     - clean
     - match
   * - diffpair_p_w4_l1_f8_r2
     - 4 / 1
     - 8, 2
     - 269.5
     - clean
     - match
   * - guardring_p_1x1_w0p41, _5x3_w0p41, _20x10_w1
     - inner 1x1, 5x3, 20x10
     -
     - 4.3, 24.7, 272.6
     - clean
     - not judged
   * - guardring_n_1x1_w0p41, _5x3_w0p41, _20x10_w1
     - inner 1x1, 5x3, 20x10
     -
     - 4.8, 25.8, 276.4
     - clean
     - not judged

signoff's LVS fails every cell whose schematic holds no device, and a lone ring has none. The
six ring cells are therefore listed in signoff/pending with a 'tool:' reason, and the
closed-ring check stands in for them. All twelve cells extract.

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

The single-group pairs are the worst. Their end drains serve one finger each and the inner
drain two, so the drain contact drops differ and reach the input through the output
conductance of a 0.15 um device. A second row cancels this. An earlier pattern with two-finger
groups (AABBBBAA) left the end sources lightly loaded instead and gave 406 to 488 uV on the
minimum pairs at tt, which is why every source terminal now carries one finger of each device.

The figure was compared once with a second calculation (``tests/test_pair_offset.py``). A copy
of the bench with a 1 mV source in series with g1 of the minimum nmos pair and with g2 of the
minimum pmos pair, run by ngspice on the schematic netlists at tt, read 1000.04 uV and
1000.3 uV, balanced at -1.000 mV and +1.000 mV. The other pairs read at most 0.04 uV on the
schematic. A 3 mV source, outside the bench's sweep, leaves that pair without a figure and
ngspice reports the failed measurement, which voids the run.
