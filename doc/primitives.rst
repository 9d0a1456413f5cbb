Primitive library
=================

Every primitive is drawn from its parameters with klayout.db (``tiles/primitives``), and its
SPICE netlist is written from the same parameters by a separate function beside the drawing
code. Layers, rule values and model names come from the kit tables (``tiles/kits/sky130.py``
and ``tiles/kits/sg13g2.py``), where each value carries the name of its rule in the kit's decks.
The same drawing code serves both kits. ``make all`` writes a GDS and a netlist for every cell
of each kit's sweep into ``build/<kit>/``.

The library holds the differential pair, the current mirror, the resistor array and the guard
ring on SKY130 and SG13G2. Every drawn vertex and label lies on the kit's grid at every size
that the parameter checks accept.

Differential pair
-----------------

Two devices, A (d1, g1) and B (d2, g2), share one source. Their fingers are interdigitated
in ABBA groups. Neighbouring fingers of one device share a drain and neighbouring fingers of
two devices share a source, so every source terminal between fingers carries one finger of
each device. A run of such fingers ends on a drain at both ends, and its end drains serve one
finger each where the inner drains serve two.

- In one row the fingers form two halves side by side, the second the first with A and B
  swapped (ABBA beside BAAB, or AB beside BA for two fingers a device), parted by one dummy on
  each side of an s terminal. Each drain then takes the same end and inner terminals and the same dummies beside it,
  and both centroids lie on the row's centre.
- In two rows the second row is mirrored below shared buses and swaps the devices (ABBA over
  BAAB), which balances the drains across the rows and puts both centroids on the cell's
  centre in both directions.

- Gates are contacted on two bars above each row, on the layer that contacts land on (li on
  SKY130, Metal1 on SG13G2). The near bar belongs to the device at the row's ends. Each bar has a met1 rail, and in two rows the rails of one device are
  joined by a met1 column at the side (g1 on the left, g2 on the right).
- Sources and drains go down on met1 straps to met2 buses (d1, d2, s in one row, and
  d1, d2, s, d2, d1 in two rows, with the drain buses joined at the sides).
- A dummy finger at each end of each row, and in one row one on each side of the parting, has
  its gate and its far diffusion on s. Its near diffusion is a drain, so the netlist holds
  the dummies as off devices from each drain to s (XD1 on d1, XD2 on d2, two fingers each)
  and any further dummies as XDS on s. An end dummy's gate is tied to the row's end terminal
  and a parting dummy's to the s terminal in the parting's middle. The parting lies under
  the gate bars, so in one row the dummies' gate contacts take a level of their own between
  the diffusion and the bars. On SG13G2 they always do, because the tie is Metal1 there and
  would cross the gate rails.
- The cell sits inside its own closed guard ring on b (p tap for nmos, n tap in an n-well
  for pmos).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer (SKY130 / SG13G2)
     - meaning
   * - d1, d2
     - met2 / Metal2
     - drains of A and B
   * - g1, g2
     - met1 / Metal1
     - gates of A and B
   * - s
     - met2 / Metal2
     - shared source
   * - b
     - met1 / Metal1
     - body, on the guard ring

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - limits on SKY130
     - limits on SG13G2
   * - device
     - nmos or pmos
     - nfet_01v8, pfet_01v8
     - sg13_lv_nmos, sg13_lv_pmos
   * - width
     - finger width (um)
     - at least 0.42, on the 0.005 um grid
     - at least 0.30, on the 0.005 um grid
   * - length
     - gate length (um)
     - at least 0.15, on the grid
     - at least 0.13, on the grid
   * - fingers
     - fingers of each device over all rows
     - a multiple of 2 in one row, of 4 in two rows
     - the same
   * - rows
     - 1 (ABBA beside BAAB) or 2 (ABBA over BAAB)
     -
     -
   * - dummies
     - dummy fingers at each end of each row (the parting in one row always has one a side)
     - 0 to 4 (1 to 4 in one row), default 1
     - the same
   * - bus_width
     - width of the met2 buses (um)
     - at least 0.32 (a via1 with the m2.5 end enclosure on both sides), default 0.5
     - at least 0.29 (a Via1 with the V1.c1 enclosure of Metal2 on both sides), default 0.5
   * - neutralisers
     - neutralising fingers of each device (see Neutralised pair)
     - a whole number from 0, default 0
     - the same

SG13G2's Activ may be 0.15 um wide (Act.a), but the pair puts a Cont inside every finger, and
that needs 0.30 um (Cnt.a with Cnt.c on both sides). We draw no widened diffusion at the
contacts, so the finger width starts at 0.30 um.

A parameter outside these limits is refused with a message that names it, and the build
writes no file (``tests/test_primitives.py``). So is a cell too large for its ring to keep
every device within the kit's latch-up tap distance (see Accepted sizes and the grid). A cell's name carries the device, width,
length, fingers and rows, and the dummies and bus width where they differ from the defaults
(``diffpair_p_w3p635_l0p155_f2_r1_d3``). The count of neutralisers comes last
(``diffpair_n_w3p5_l0p5_f6_r1_n3``).

Neutralised pair
~~~~~~~~~~~~~~~~

A neutralised pair carries k extra fingers for each device, drawn at the kit's minimum length
(0.15 um on SKY130, 0.13 um on SG13G2) and at the pair's finger width. A neutraliser of A has
its gate on g1 and both of its diffusions on d2, and a neutraliser of B has its gate on g2 and
both diffusions on d1. They are off devices. Their gate overlap couples each input onto the
opposite drain and cancels the gate-drain (Miller) capacitance of the pair device on the same
input. Each neutraliser finger overlaps the drain on both sides, so k equal to half the
pair's fingers matches the drain-side overlap of one device to first order. The summing pair
of the amplifier (3.5 / 0.5 um, 6 fingers) takes 3. The netlist holds them as two instances:

.. code-block:: none

   XNA d2 g1 d2 b <model> w=W l=<kit minimum> ad=<A> as=0 pd=<P> ps=0 m=k
   XNB d1 g2 d1 b <model> w=W l=<kit minimum> ad=<A> as=0 pd=<P> ps=0 m=k

The neutralisers are placed in the pair's own rows and ring, and need no wiring of their own.
Every run of pair fingers (each half in one row, each row in two rows) ends on a drain at both
ends, and the neutralisers stand beyond these end drains, between terminals of the same drain,
with their gates on the bar of their own gate net. Neighbouring neutralisers share their
terminals. Each run holds half of k at each end, and of an odd k the extra finger goes to the
left end. The dummies stay at the ends of the row and beside the parting, and now stand beside
the outer neutraliser terminals. The summing pair's row is (D a dummy, NA and NB neutralisers):

.. code-block:: none

   s D d1 NB d1 NB d1 A s B d2 B s A d1 A s B d2 NA d2 D s D d2 NA d2 NA d2 B s A d1 A s B d2 B s A d1 NB d1 D s

The second half, or the second row, is the first with A and B swapped, neutralisers included,
so each drain takes the same terminals with the same neighbours as the other. Beside every
terminal of d1 stand as many pair fingers, neutralisers and dummies as beside one of d2. A row
mirrored about its middle could not do this for an odd k, because both ends of a one-row pair
of 2, 6 or 10 fingers are d1. The pair fingers keep their common centroid.

Every terminal of a neutralised row takes the width that the shortest gate needs (the
spacing of the poly heads and of the met1 strips), and the fingers are placed by their
cumulative pitch. On SKY130 a row at L 0.5 um goes from 0.28 um to 0.33 um terminals, and on
SG13G2 the Cont to gate spacing (Cnt.f) keeps 0.38 um at both lengths. Each neutraliser finger
lengthens the cell by its pitch (0.48 um on SKY130, 0.51 um on SG13G2), on SKY130 with the
wider terminals on top, and the height stays as it was. The ring's hole and the latch-up check
are taken from the same rows.

``tests/test_neutralisers.py`` reads the drawn rows back from each cell's GDS by connectivity
from the labels, on 56 neutralised pairs a kit (``tests/cases/neutralised.py``). In every row
the terminal nets, gate nets and gate lengths must be those of the pattern. Every neutraliser
must stand between two terminals of the other device's drain, k on each gate, and the two
drains must see the same neighbours. The second half or row must be the first swapped. The
test also checks the grid, the closed ring, the netlist lines, the name, and the refusal of a
count that is negative or not a whole number.

The sweep holds three neutralised pairs of each device. The figures below come from
``make all`` and ``signoff run signoff/primitives_sky130.toml`` and
``signoff/primitives_sg13g2.toml`` at commit 888d409. DRC was clean in the KLayout deck on
both kits and in Magic's full rules on SKY130, LVS matched the 6 devices and 6 ports of every
one (XA, XB, XD1, XD2, XNA and XNB), and each extracted. The other pairs read as in the
sections on each kit's sweep below, and both runs ended in SIGNOFF OPEN with only the lone
rings open.

.. list-table:: Neutralised pairs, extracted with wire resistance (area in um², wiring in fF, pair.offset_uv in uV)
   :header-rows: 1

   * - kit
     - cell
     - area
     - wiring
     - tt
     - ss hot
     - ff cold
   * - SKY130
     - diffpair_n_w3p5_l0p5_f6_r1_n3
     - 181.1
     - 30.4
     - 0.00004
     - 0.0001
     - 0.00002
   * - SKY130
     - diffpair_n_w2_l0p5_f8_r2_n2
     - 157.9
     - 32.9
     - 0.028
     - 0.029
     - 0.027
   * - SKY130
     - diffpair_n_w0p42_l0p15_f2_r1_n1
     - 50.8
     - 8.7
     - 0.0005
     - 0.0005
     - 0.0004
   * - SKY130
     - diffpair_p_w3p5_l0p5_f6_r1_n3
     - 184.3
     - 57.9
     - 0.0002
     - 0.0002
     - 0.0003
   * - SKY130
     - diffpair_p_w2_l0p5_f8_r2_n2
     - 160.6
     - 56.5
     - 0.011
     - 0.012
     - 0.011
   * - SKY130
     - diffpair_p_w0p42_l0p15_f2_r1_n1
     - 52.4
     - 17.0
     - 0.0005
     - 0.0004
     - 0.0006
   * - SG13G2
     - diffpair_n_w3p5_l0p5_f6_r1_n3
     - 203.0
     - 27.0
     - 0.077
     - 0.097
     - 0.062
   * - SG13G2
     - diffpair_n_w2_l0p5_f8_r2_n2
     - 190.3
     - 31.2
     - 0.217
     - 0.272
     - 0.176
   * - SG13G2
     - diffpair_n_w0p3_l0p13_f2_r1_n1
     - 57.7
     - 8.0
     - 0.014
     - 0.016
     - 0.013
   * - SG13G2
     - diffpair_p_w3p5_l0p5_f6_r1_n3
     - 206.7
     - 29.1
     - 0.0052
     - 0.0053
     - 0.0052
   * - SG13G2
     - diffpair_p_w2_l0p5_f8_r2_n2
     - 193.6
     - 33.1
     - 0.014
     - 0.014
     - 0.014
   * - SG13G2
     - diffpair_p_w0p3_l0p13_f2_r1_n1
     - 59.6
     - 9.0
     - 0.0057
     - 0.0056
     - 0.0059

The corners are those of the primitives' specifications: tt at the nominal supply and 27 °C,
ss at the low supply and 125 °C, ff at the high supply and -40 °C. The worst figure is 0.27 uV
(the two-row nmos pair on SG13G2 at ss), against the limit of 100 uV. The same pairs drawn
without neutralisers cover 147.1, 139.8 and 44.9 um² (nmos, SKY130) and 173.3, 176.0 and
51.1 um² (nmos, SG13G2). The cancellation itself is not measured by any bench of the library.

Current mirror
--------------

A diode-connected reference (d0) and any number of outputs (d1 to dn) share one gate and one
source. Every device is built from equal units, a unit being two fingers on one drain with a
source on each side, so the row runs source, drain, source, drain and every terminal between
two units is a source. The ratio list gives each device's units, reference first (1, 2, 4
makes a reference with two outputs of two and four times its current). Units are placed so
that every device's centroid is the reference's:

- In one row the units are mirrored about the middle, which holds the one device with an odd
  number of units. A ratio list with two odd entries cannot be centred in one row and is
  refused, with a hint to use two rows or double the ratios.
- In two rows the second row is the first reversed, mirrored below shared buses, so every
  centroid lies on the cell's centre in both directions, whatever the ratios.

Within a row the devices are spread as evenly as their counts allow (1, 2, 4 in one row gives d2
d1 d2 d0 d2 d1 d2). The dummies at each end stand beyond an end source, so a dummy has its gate
and both diffusions on s, and the netlist holds them as one shorted device (XDS). Unlike the
pair's, they hang on no drain. Gate bars, met1 rails, met2 buses and the closed guard ring are
drawn by the same routines as the pair. The buses run d0 to dn and then s, and in two rows d0 to
dn, s, dn to d0 with the drain buses joined at the sides, left and right in turn, and the gate
joined beyond them.

The cell leaves d0 and g apart, as two ports, so that the level above can tie them directly or
through a cascode. The ratio bench ties them at the ports. Because no drain is tied to g inside
the cell, a cell may also hold outputs alone, on a gate that another cell's reference drives,
or a lone unit. The amplifier uses both shapes, one output cell a column for its gain-stage tails
and a one-unit cell for its core's diode, and the sweep holds one of each on both kits
(``mirror_n_w2_l1_x4_4_4_4_r1`` and the kit's smallest one-unit cell).

In ``bash .ci/run`` on a clean clone of d22895b both shapes, in both flavours, were clean in DRC
and matched in LVS on both kits. The four-output cells read at most 0.045 % (SKY130) and
0.037 % (SG13G2) of ratio error over the three corners, and the lone units, which have no
output, print no ratio. Their areas:

.. list-table:: The lone unit and the four-output cell
   :header-rows: 1

   * - cell
     - SKY130 area (um²)
     - SG13G2 area (um²)
   * - lone unit, nmos / pmos
     - 18.9 / 19.8
     - 24.0 / 25.2
   * - mirror_n_w2_l1_x4_4_4_4_r1 / mirror_p_w2_l1_x4_4_4_4_r1
     - 381.7 / 387.6
     - 476.1 / 483.2

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer (SKY130 / SG13G2)
     - meaning
   * - d0
     - met2 / Metal2
     - reference drain, tied to g by the user for a plain mirror
   * - d1 to dn
     - met2 / Metal2
     - output drains
   * - g
     - met1 / Metal1
     - shared gate
   * - s
     - met2 / Metal2
     - shared source
   * - b
     - met1 / Metal1
     - body, on the guard ring

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - device, width, length
     - as for the pair
     - as for the pair
   * - ratios
     - units of d0, d1, ... (each unit two fingers)
     - at least one entry, each a whole number from 1 up. In one row at most one may be odd
   * - rows
     - 1 (mirrored about the middle) or 2 (the second row reversed)
     -
   * - dummies, bus_width
     - as for the pair
     - as for the pair

A device with r units has 2r fingers in one row and 4r in two (``Xd1 d1 g s b ... m=8`` for
two units in two rows). The cell's name carries the ratios after x and the rows
(``mirror_n_w2_l1_x1_2_4_13_r2``).

Resistor array
--------------

Equal poly resistor units stand side by side in one row, with dummies at both ends, inside a
closed p-tap ring on b. The unit is the kit's high-sheet p+ poly resistor: res_high_po on
SKY130, in the kit's fixed widths, and rppd on SG13G2. A connection list makes ratioed
resistors from the units, one entry per resistor: ``1`` for one unit, ``Ns`` for N units in
series and ``Np`` for N in parallel. The units of every resistor are placed as the mirror's
one row is, mirrored about the middle with the one odd count there, so every resistor's
centroid is the row's centre. A series resistor's units are chained from left to right,
turning at the bottom and the top in turn, and its inner nodes are named r<k>_1 to r<k>_<N-1>.

Every net but b has its own met2 track beyond its end of the row, the resistors' ends included,
and every head meets its track through a via array of the same size. A unit therefore carries
the same wiring whether it stands alone, in series or in parallel. The dummies' heads run out
sideways on met1 into the ring. The row is drawn across and then turned upright, so that the
bodies run along x and the units stand one above the other (see Turned upright, below).

Track width
~~~~~~~~~~~

The wiring still differs between resistors in two ways, and both are estimated from the kit's
resistances:

- Along the tracks. A series resistor's current runs the whole of each inner node's track, and
  a parallel one is fed from the label at the middle of its track. With units a distance d apart
  on a track of width w, 2p adds d·R\ :sub:`met2`/(2w) to half a unit, a share of
  d·R\ :sub:`met2`/(w·R\ :sub:`unit`), and 2s adds d·R\ :sub:`met2`/w to two units, half that
  share. Short, wide units suffer most, since the distance grows with the width and the unit's
  resistance falls with it.
- Across the nearer tracks. Each head's met1 runs out across every track that lies between it
  and its own, so a wider track adds to the far heads. This grows with the track width and
  with the number of tracks at an end, and matters on narrow heads.

Each resistor's wiring is summed against its own value, with the unit taken as its body's
squares at the sheet resistance plus both heads, and the check finds the narrowest track on the
grid at which no two resistors of the array differ by more than 0.25 %, half the ratio row.
That is the chosen width (``track_width=None``, the default), and it is never under 0.5 um.
Tracks run to 4 um at most, since past that the crossing takes back most of what a wider
track saves. The resistances come from the kits' own files, as the kit tables cite them:

.. list-table:: Resistances used for the track width
   :header-rows: 1

   * - value
     - SKY130
     - SG13G2
   * - body, a square
     - rsheet times the width, from each res_high_po model card (323.5 ohm at 5.73 um, 389.3 ohm
       at 0.35 um)
     - 260 ohm (rsh_rppd, typical resistor corner)
   * - both heads, times the width
     - rcon times the width, from each model card (389.9 ohm um at 5.73 um, 206.5 ohm um at
       0.35 um)
     - 70 ohm um (twice rzspec of rppd)
   * - met1, a square
     - 0.125 ohm (Magic's technology file, extract section)
     - 0.110 ohm (Magic's extraction rules for the kit)
   * - met2, a square
     - 0.125 ohm (Magic's technology file, extract section)
     - 0.088 ohm (Magic's extraction rules for the kit)

A 5.73 x 0.51 um SKY130 unit comes to 96.8 ohm and chooses 3.615 um tracks in an array of 1,
2s and 2p. A 5 x 0.5 um rppd unit comes to 40 ohm and chooses 3.455 um. The sweep's smallest
and load units choose 0.5 um. A missing, negative or non-numeric resistance in a kit table, or
one missing for a width, stops the check with a kit error rather than a refusal, so a random
draw cannot pass over it.

The estimate was set against the resistor_ratio bench in scratch runs of ``signoff run
--only drc,lvs,pex,spec`` at commit db5f40f, from configurations that are not committed. On each
kit, twelve arrays of three to five resistors on units 5.73 um (SKY130) or 5 um (SG13G2), 2.85
and 1.41 um wide, each at the shortest length the check accepts, and the sweep's large array at
its chosen width (1.08 and 0.995 um), read between 0.238 % and 0.291 % at ff and between
0.219 % and 0.250 % at tt, against an estimate of 0.25 %. All 26 were clean in DRC and matched
in LVS. In the same runs, arrays drawn at fixed widths followed the estimate:

.. list-table:: Arrays of 1, 2s and 2p at the kits' shortest body, worst output at ff (%)
   :header-rows: 1

   * - track (um)
     - 5.73 x 0.51 um, SKY130, estimate
     - measured
     - 5 x 0.5 um, SG13G2, estimate
     - measured
   * - 0.5
     - 3.05
     - 2.77
     - 4.48
     - 4.50
   * - 1
     - 1.49
     - 1.56
     - 2.14
     - 2.19
   * - 2
     - 0.67
     - 0.70
     - 0.89
     - 0.91
   * - 3
     - 0.37
     - 0.39
     - 0.40
     - 0.41
   * - 4
     - 0.19
     - 0.20
     - 0.12
     - 0.08

Earlier scratch runs show the crossing. On the drawing code of commit d28b21e the 5 x 0.5 um
rppd array read 0.08 % at 4 um, 0.50 % at 6 um and 0.87 % at 8 um. The check of commit 7741e08
left the crossing out, and accepted SG13G2 arrays of 1.41 x 0.5 um units with four and five
resistors at 2.37 to 3.95 um that read up to 1.47 %. The estimate with the crossing gives
1.41 % for that array.

Turned upright
~~~~~~~~~~~~~~

Magic's resistance extraction on SKY130 puts a lump of li resistance between each head's label
and its device, and the lump depends on where the head lies in the drawing. In a row drawn
across, every lower head got about 14 ohm um over its width more than the upper one (12.0
against 2.2 ohm on a 1.41 um head), and a mirrored row swapped them. A lone unit carries its
own lower lump, but a series resistor's inner node at the bottom serves two units through one
lump, so series resistors read apart from lone ones whatever their tracks. In scratch runs on
the drawing code of commit d28b21e, arrays of 1, 2s and 2p with 0.5 um tracks read 1.43 % on
0.69 x 0.51 um units and 1.22 % on 1.41 x 0.51 um units at ff, and 0.017 % and 0.16 % with the
cells turned upright. Upright, both heads of a unit get the same lump. At ff the sweep's load
array went from 0.385 % (commit a17dd30) to 0.124 % (commit db5f40f), and its large array from
0.336 % to 0.188 %. SG13G2's extraction
gave the same figures in both orientations.

The layers, the head and the clearances come from the kit tables:

.. list-table:: The unit on each kit
   :header-rows: 1

   * - item
     - SKY130 (res_high_po)
     - SG13G2 (rppd)
   * - body
     - poly under poly.res (66/13), in rpm at least 1.27 um wide (rpm.1a) and 0.20 um past the
       poly (rpm.3)
     - PolyRes and HeatRes, under SalBlock 0.20 um past the poly (Sal.c). EXTBlock is drawn
       because Magic writes rppd without it
   * - head contacts
     - licon slots 0.19 x 2.0 um (licon.1b, licon.1c) at a 0.71 um pitch, li and mcon to met1
     - one Cont bar across the head, 0.20 um from SalBlock (Rppd.c), Metal1 0.05 um round it
       (CntB.h1)
   * - width
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um, the widths with models
     - at least 0.50 um (Rppd.a), on the grid
   * - shortest body
     - 0.51 um, so that 0.35 um of the body (P+ poly.1a) is left between the li that
       reaches 0.08 um into it at each end
     - 0.50 um (Rppd.e)
   * - units apart
     - 0.21 um (poly.2), more where the heads' met1 needs it
     - 0.18 um (Gat.b)
   * - to the ring's tap
     - 0.48 um (poly.9)
     - 0.40 um (Sal.c and Sal.d)
   * - netlist
     - ``sky130_fd_pr__res_high_po_1p41 l=4``
     - ``rppd w=1.41u l=4u``

Each unit is its own instance in the netlist (``XR3 r0a r0b b ...``), and the dummies are
``XD`` instances with both ends on b. Magic extracts l as the body between the heads, as the
netlist gives it.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - meaning
   * - r0a, r0b, r1a, ...
     - met2 / Metal2
     - the two ends of each resistor, in the order of the connection list
   * - b
     - met1 / Metal1
     - the substrate under the bodies, on the guard ring

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
     - limits
   * - width, length
     - unit width and body length (um)
     - the kit's widths and shortest body, above
   * - resistors
     - the connection list
     - at least one entry, each ``1``, ``Ns`` or ``Np`` with N from 1 up. At most one
       resistor may use an odd number of units
   * - dummies
     - dummy units at each end
     - 0 to 4, default 1
   * - track_width
     - met2 tracks (um), or None to choose them
     - None by default. A given width is at least the narrowest bus (0.32 um on SKY130,
       0.29 um on SG13G2), at most 4 um, and one at which the resistors' wiring stays within
       0.25 % of each other

On SG13G2 a track's via array keeps at most three rows. The vias of neighbouring heads on one
track share their rows, and an array of more than three rows and three columns would need the
wider spacing of V1.b1.

A bad parameter of either cell (a ratio of zero, an empty connection list, a width the kit has
no resistor for, among others) is refused with a message that names it, and the build writes no
file (``tests/test_mirror.py``, ``tests/test_resarray.py``). The array's test also solves each
resistor's value from the netlist, with every unit 1 ohm, and compares it with the connection
list.

The array's check refuses three more things, all before anything is drawn:

- A given track narrower than the unit needs, naming the narrowest that serves. On SKY130,
  5.73 x 4 um units with 1, 2s and 2p take 1.82 um and refuse 1.815 um.
- A given track so wide that the crossing sets the resistors apart. 0.5 x 0.5 um rppd units
  with 1, 2s and 2p take 1.56 um and refuse 1.565 um.
- A unit that no track up to 4 um serves, with the advice to lengthen it. With 1, 2s, 2p and
  4s, 5.73 um units need 2.085 um of body on SKY130, and 5 um units 1.07 um on SG13G2.

A cell's name carries the track as ``_tc`` where it was chosen, and as ``_t`` and the width
where it was given and is not 0.5 um, so a given track keeps the name it had when 0.5 um was
the default (``resarray_w5p73_l0p51_c1_2s_2p_tc``, ``resarray_w2p85_l10_c2p_4s_8s_1_2s_d2_t1p5``).
Within one kit's library, a chosen track is fixed by the other parameters.

Guard ring
----------

A closed ring of tap around an inner box: a p tap in the substrate, or an n tap inside an
n-well that reaches past the ring (0.18 um on SKY130, NW.e 0.24 um on SG13G2). On SKY130 the p
tap is under psdm and the n tap under nsdm. SG13G2 marks only p+ (pSD), so its n tap carries no
implant. Contacts and metal run all round (licon, li, mcon and met1 on SKY130, Cont and Metal1
on SG13G2), and the net's label sits on the first metal. The narrowest ring is one contact with
its tap enclosure on both sides: 0.41 um on SKY130 (licon.7) and 0.30 um on SG13G2 (Cnt.c). Its
one port is the ring's net (b in the pair).

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - meaning
   * - flavour
     - p (p tap in the substrate) or n (n tap in an n-well)
   * - inner_width, inner_height
     - inner box (um), on the grid. On SKY130 each is at least 0.27 (difftap.3, the tap
       facing itself across the hole) or 0.28 beside a ring wider than 3 um (m1.3ab), and
       together they make at least 0.14 um² (m1.7, the hole in the met1 ring). On SG13G2 each
       is at least 0.21 (Act.b) or 0.22 beside a ring wider than 0.3 um (M1.e), and together
       they make at least 0.15 um² (Act.e, the hole in the Activ ring)
   * - ring_width
     - at least the kit's narrowest ring (0.41 um on SKY130, 0.30 um on SG13G2)

The implant over the ring is cut out of the hole only where the opening is at least the
implant spacing (0.38 um on SKY130, nsdm.1 and psdm.1, and 0.31 um on SG13G2, pSD.b) and, on
SG13G2, at least 0.25 um² in area (pSD.l). A smaller hole stays covered.

The closed-ring check (``tiles/checks/rings.py``) passes a cell only when one closed tap ring
of the right flavour, on the named net, encloses a given region. It runs in ``make test`` on
every built cell of both kits: on a pair it is given the box over its gates and diffusion,
on a ring the inner box.

One drawing on two kits
-----------------------

The cell code names no kit. Where SG13G2 is built differently from SKY130, its table says so
and the drawing asks it:

.. list-table:: What the kit tables decide
   :header-rows: 1

   * - item
     - SKY130
     - SG13G2
   * - contact stack (``CONTACT_STACK``)
     - licon, li, mcon, met1
     - Cont, Metal1
   * - gate bars and dummy ties
     - li, under the met1 rails
     - Metal1, so the bars are the rails and the dummies take their own contact level
   * - implants (layers the table lists)
     - nsdm and psdm
     - pSD only (n+ is Activ without pSD)
   * - implant past a gate's ends
     - 0.125 um (nsd.5a, psd.5a)
     - 0.30 um (pSD.i)
   * - smallest ring hole area
     - 0.14 um² (m1.7)
     - 0.15 um² (Act.e)
   * - devices tied to a ring up to
     - 15 um (LU.2, LU.3)
     - 20 um (LU.a, LU.b)
   * - netlist sizes
     - w and l in um, ad and as in um², pd and ps in um
     - w and l with the suffix u, because the models take metres; ad and as with p, pd and ps with u
   * - parallel fingers in a netlist (``MISMATCH_MULT``)
     - m=N mult=N, because the models scale mismatch by mult alone
     - m=N
   * - resistor unit
     - res_high_po in five fixed widths
     - rppd at any width from 0.50 um

One parameter set gives netlists of the same topology on both kits: the same ports, instance
names, nodes and m, with only the model names, the size unit and SKY130's mult changed
(``tests/test_topology.py``, over every pair, mirror, array and ring of both sweeps and four
shared pair parameter sets). The junction areas and perimeters follow each kit's terminal width,
so only their units and their zeros must agree. A SKY130 resistor's width is read from its
model's name. The test's comparison reports a swapped drain, a missing device, a changed m, a
mult apart from m, a wrong model, a resistor of another width, a size or junction without its
unit, a junction that is zero on one kit only and a garbled netlist.

Moving the SKY130 rules under kit-neutral names left the SKY130 cells as they were. The 18
cells of the earlier sweep, the 240 random draws of seeds 1 to 3 and the 288 cells of the grid
spread, built at commit 407ad63, are equal by XOR, every layer and label, to the build of
commit f051d9a.

Source and drain junctions
--------------------------

Every MOS line of the pair and the mirror carries ad, as, pd and ps, so that the schematic holds
the junction capacitance that an extraction of the drawn cell holds. SKY130's nfet_01v8 and
pfet_01v8 take 0 for all four when a line gives none, so without them a SKY130 netlist has no
source or drain junction at all. The values come from the cell's own row patterns (the same
``row_pattern`` and ``bus_plan`` that the drawing lays out) and from the terminal width that
``mos_row`` draws, which is the widest that any finger length of the row needs
(``terminal_width`` in ``tiles/primitives/devices.py``). ``row_junctions`` gives each finger's
shares of a row, and both netlisters sum them by the line that stands for each finger.

We share the diffusion as Magic does when it extracts the cell:

- A terminal T wide beside fingers W wide has the area T·W and the full perimeter 2(T + W).
- Its area and perimeter are shared equally among the fingers beside it, two inside a row and
  one at a row's end.
- A finger whose two terminals are on one net (a dummy between s terminals, a neutraliser)
  takes its left terminal's share as ad and pd, and as and ps are 0. Magic's extraction with
  wire resistance (``parasitics = "rc"``, which the junction test runs) gives such a finger
  one terminal and writes 0 for the other, and we follow it.
- A line with m=N stands for N fingers and carries the totals over those fingers divided by N,
  so m times each value is the line's total. Every finger counts: A and B, the dummies (XD1,
  XD2, XDS), the neutralisers (XNA, XNB) and every mirror drain.

.. list-table:: Units of the junction parameters
   :header-rows: 1

   * - kit
     - ad, as
     - pd, ps
   * - SKY130
     - um², no suffix (``ad=0.28``)
     - um, no suffix (``pd=2.28``)
   * - SG13G2
     - suffix p, read as 10⁻¹² m², which is um² (``ad=0.38p``)
     - suffix u (``pd=2.38u``)

For a finger 2 um wide at L = 0.5 um the two kits give:

.. list-table:: Worked example, one finger of W = 2 um, L = 0.5 um
   :header-rows: 1

   * -
     - SKY130
     - SG13G2
   * - terminal width T
     - 0.28 um, licon.1 0.17 plus licon.11 0.055 on each side
     - 0.38 um, Cnt.a 0.16 plus Cnt.f 0.11 on each side
   * - terminal area T·W and perimeter 2(T + W)
     - 0.56 um², 4.56 um
     - 0.76 um², 4.76 um
   * - share of an inner terminal
     - ad=0.28 pd=2.28
     - ad=0.38p pd=2.38u
   * - share of a row's end terminal
     - as=0.56 ps=4.56
     - as=0.76p ps=4.76u

The plain pair ``diffpair_n_w2_l0p5_f4_r1`` on SKY130 thus writes ``ad=0.28 as=0.28 pd=2.28
ps=2.28`` on XA and XB, whose terminals are all inner ones, and ``ad=0.28 as=0.42 pd=2.28
ps=3.42`` on XD1 and XD2, whose two fingers have the row's end on s for one and an inner s
terminal for the other.

Note that SG13G2's sg13_lv_nmos and sg13_lv_pmos compute all four values from w and ng when as
is 0, and apply no finger correction to values given to them. A line of fingers with both
terminals on one net (XDS, XNA, XNB) has as=0, so on SG13G2 the models compute its junctions
themselves. Magic's extraction with wire resistance writes as=0 on the same fingers, so both
views simulate them alike. signoff's default extraction, capacitance only, does not: on one
finger of each such net it writes the net's whole drawn diffusion once more (as=8.085
ps=53.62 on each drain of SKY130's summing pair, on top of every finger's share), so that
extraction carries 1.8 times the drawn junction on those nets. A listed miss in
``tests/test_junctions.py`` holds it for the amplifier's summing pair and bias mirror on both
kits.

The terminal that Magic leaves out is still drawn, so on those nets both netlists hold less
junction than the drawn diffusion. On the amplifier's summing pair on SKY130
(``diffpair_n_w3p5_l0p5_f6_r1_n3``) d1 and d2 carry 6.35 um² of the 8.09 um² drawn (79 %), and
on SG13G2 (``diffpair_n_w3p5_l0p5_f8_r1_n4``) 78 %. On the mirrors of both sweeps and of the
amplifier, s carries from 70 % to 98 % of its drawn area.

Comparison with the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tiles/checks/junctions.py`` compares one cell's rendered subcircuit with signoff's extraction
of it. For every net on a drain or source it totals the junction area and the perimeter, as m
times each line's value on the rendered side and as the sum over the fingers on the extracted
side. A net's name in the extraction is cut at its first ``__`` to give the port. Each total
must lie within 5 % of the extracted one. The check fails on a total outside that, on a net that only one side
holds, on a cell that the extraction lacks, on a MOS line that it cannot read and on a line
without ad, as, pd or ps.

.. code-block:: none

   python3 -m tiles.checks.junctions build/sky130/spice/diffpair_n_w2_l0p5_f4_r1.spice build/extracted

It prints each cell's largest difference and exits with 1 on any failure. The extraction may be
one file or a folder of CELL.spice, as ``signoff extract CONFIG --to DIR`` writes it.

``tests/test_junctions.py`` draws every pair and mirror of the primitive sweep and every
distinct pair and mirror that ``tiles.logamp.circuit.logamp`` instantiates on the kit, writes
a scratch configuration with the kind and kit of the primitives' limits, extracts all of them
with one ``signoff extract`` a kit and compares each cell. The amplifier's cells are read from
the circuit when the tests run. The same file checks the 5 % limit from both sides with short
netlists of its own (``tests/cases/junctions``), the failures listed above, and one cell a kit
against a hand calculation written in the test. When the test was added it passed on every cell:

.. list-table:: Rendered against extracted junctions
   :header-rows: 1

   * - kit
     - cells
     - largest difference
   * - SKY130
     - 42 (30 of the sweep, 12 more of the amplifier)
     - 0.0008 %, diffpair_n_w3p635_l0p155_f2_r1_d3, d1, area
   * - SG13G2
     - 43 (30 of the sweep, 13 of the amplifier)
     - 0.00008 %, mirror_n_w1p005_l0p355_x2_2_r1_d2_b0p6, s, area

The remaining differences come from Magic's rounding of its values to five significant
digits.

Accepted sizes and the grid
---------------------------

Every size on the 5 nm grid that the parameter checks accept is drawn, odd multiples of the
grid included. A feature that is centred on something of an odd number of grid steps (the
gate contact and poly head on a 0.155 um gate, a cut row across a 0.445 um ring, a via on a
0.505 um bus, a pin label) is placed on the grid point at or left of the centre, so it can
sit 2.5 nm off the centre.

The checks set no upper limit on a length, but they do limit the size of a pair or a mirror
as a whole. The cell's only taps are in its ring, so the middle of the ring's hole must lie
within the kit's latch-up tap distance of the ring (15 um on SKY130 by LU.2 and LU.3, 20 um on
SG13G2 by LU.a and LU.b). The check refuses a cell whose hole is twice that distance or more
in both directions, and its message gives the hole's size and the distance. The hole is found
by the drawing's own code. The cell's rows are laid on an outline canvas, which keeps each
layer's extent and no shapes, and the ring's code takes the hole around them. The ring still
refuses such a hole when it is drawn, for its other callers.

In two rows the finger width sets the hole's height, and the count of fingers or units sets
its width. Up to some finger width the height stays under twice the distance and every count
is taken. Beyond it the count is limited, and the limit was the same at every wider finger
searched (up to 20 um), because a wider finger does not widen the row. The table gives both
limits for a gate length of 0.5 um, one dummy at each end and 0.5 um buses. A longer gate,
more dummies or wider buses lower them.

.. list-table:: Largest two-row pair and mirror
   :header-rows: 1

   * - cell
     - widest finger at any count, SKY130 (um)
     - largest count beyond it, SKY130
     - widest finger at any count, SG13G2 (um)
     - largest count beyond it, SG13G2
   * - pair
     - 11.36
     - 32 fingers of each device
     - 15.475
     - 40 fingers of each device
   * - mirror of 3 devices
     - 11.08
     - 16 units in all
     - 14.995
     - 20 units in all
   * - mirror of 5 devices
     - 9.505
     - 16 units in all
     - 13.155
     - 19 units in all
   * - mirror of 7 devices
     - 7.96
     - 15 units in all
     - 11.315
     - 19 units in all

The figures are the output of ``python3 -m tiles.reach --kit sky130`` and ``--kit sg13g2`` at
commit dc6d568. It searches the finger width on the grid at 64 fingers of each device (48
units for the mirror), then the count at finger widths of 4, 8, 12, 16 and 20 um, and takes
the last size that the check accepts before the first that it refuses. The tests of the pair
and the mirror hold such an edge on each kit, set by the height and by the width, with a
size that draws with a closed ring and the next size up, which the check refuses.

A tap strip across the array, between the rows or between groups of fingers, would bring
every device within reach of a tap and lift these limits. It is not built.

``make test`` draws a spread of odd and even sizes of every primitive that the build makes
(``tests/cases/grid_spread.py``, 192 pairs, 192 mirrors and 96 rings on each kit, and 89
resistor arrays on SKY130 and 72 on SG13G2, which has no fixed resistor widths, leaving out
units too short for any track) and finds every vertex and label off the grid
(``tiles/checks/grid.py``). A primitive that the build makes without a spread fails the test.
The check reports a box 1 nm off, a label, a subcell placed off the grid and a hole, and fails
on a missing or empty cell. Run against the drawing code of commit a3ee9ec, before the repair,
the test failed for both primitives: 72 of the 96 rings and at least 96 of the 192 pairs were
off the grid (that code's names left out dummies and bus width, so pairs that differ only in
those shared a name and were counted once).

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
     - the kit's smallest (0.42, 0.15 on SKY130, 0.30, 0.13 on SG13G2)
     - 5, 2
   * - diffpair
     - fingers, dummies
     - one ABBA group a row, 0
     - three groups a row, 4
   * - diffpair
     - bus_width
     - the kit's narrowest (0.32, 0.29)
     - 1
   * - diffpair
     - neutralisers
     - 0, in about half the pairs
     - 3
   * - guardring
     - inner_width, inner_height
     - the kit's narrowest hole for the ring's width
     - 20
   * - guardring
     - ring_width
     - the kit's narrowest (0.41, 0.30)
     - 4
   * - mirror
     - width, length, dummies, bus_width
     - as for the pair
     - as for the pair
   * - mirror
     - ratios, rows
     - two entries of 1 to 8 units, one or two rows
     - five entries of 1 to 8 units
   * - resarray
     - width
     - any of SKY130's five widths, or SG13G2's smallest (0.50)
     - 6 on SG13G2
   * - resarray
     - length, track_width
     - the kit's shortest body (0.51, 0.50), the narrowest track (0.32, 0.29), or the chosen
       track where the check refuses the drawn one
     - 20, 2
   * - resarray
     - resistors, dummies
     - one resistor of 1 unit, 0
     - four resistors of up to 6 units in series or parallel, 4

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

``make draws DRAW_KIT=sg13g2`` with seeds 1, 2 and 3 on a clean clone of commit 407ad63 gave
the table below. 96 of the 120 pairs and 104 of the 120 rings have a size that is an odd
multiple of the grid, and all 120 rings are wider than 0.3 um, so every hole keeps the wide
Metal1 spacing (M1.e).

.. list-table:: Random draws on SG13G2
   :header-rows: 1

   * - check
     - pairs
     - rings
   * - DRC (KLayout deck)
     - 120 of 120 clean
     - 120 of 120 clean
   * - LVS
     - 120 of 120 match
     - not judged (no device)
   * - closed-ring check
     - 120 of 120 pass
     - 120 of 120 pass

The same seeds drawn before the last two mends found two faults on SG13G2, and neither shows on
SKY130, where the cuts are smaller against their spacing:

- In two rows without dummies, the end terminal's drain via sits on the same bus as the via of
  the column that joins the drain buses. Their columns were one met1 strip and space apart,
  which left the vias 0.20 um apart (V1.b asks 0.22). 18 of the 120 pairs failed. The side
  columns now also keep a via pitch, and the sweep gains a two-row pair without dummies.
- A p ring whose implant opening was wider than pSD.b but under 0.25 um² in area broke pSD.l.
  The grid spread found it on four rings of 1 x 0.715 um, when we ran it once through
  ``signoff run --only drc,lvs`` from a scratch configuration that is not committed. Such a
  hole now stays covered, and the sweep gains a ring of that size. After the mend, the same
  spread was clean in DRC on 288 of 288 cells, and LVS matched 192 of 192 pairs.

``make draws`` now draws 40 cells of each of the four primitives a seed. The pairs and rings
come first, from the same random sequence as before, so they are the cells of the tables above.
With seeds 1, 2 and 3 on both kits, on a clean clone of commit a17dd30, the mirrors and arrays
gave the following. Since commit 360c97f an array draw whose track the check refuses takes the
chosen track instead, so the arrays of these seeds are no longer the ones below.

.. list-table:: Random draws of the mirror and the array
   :header-rows: 1

   * - check
     - mirrors, SKY130
     - arrays, SKY130
     - mirrors, SG13G2
     - arrays, SG13G2
   * - DRC
     - 120 of 120 clean
     - 120 of 120 clean
     - 120 of 120 clean
     - 120 of 120 clean
   * - LVS
     - 120 of 120 match
     - 120 of 120 match
     - 120 of 120 match
     - 120 of 120 match
   * - closed-ring check
     - 120 of 120 pass
     - 120 of 120 pass
     - 120 of 120 pass
     - 120 of 120 pass

The pairs and rings of the same runs were again clean in DRC, the pairs matched in LVS, and
every closed-ring check passed. Two faults were found and mended on the way:

- SKY130's shortest resistor body had been taken as 0.5 um, the smallest l of the kit's
  generator. Magic's rules refused it in the sweep's first DRC run (P+ poly.1a, 0.35 um),
  because the li of each head reaches 0.08 um into the body. The shortest body is now 0.51 um,
  and a 0.505 um body is refused.
- On SG13G2 one array of seed 1 (0.71 um units with 1.655 um tracks) broke V1.b1: the via
  arrays of neighbouring heads on one track shared their rows and made one array of more than
  three rows and three columns. A track's vias now keep at most three rows on that kit.

After the one-row pair was parted into halves, the refusals moved into the checks and the
arrays began to choose their tracks, ``make draws DRAW_SEED=1`` on both kits at commit 3de2ba6
drew 160 cells a kit (40 of each primitive). DRC was clean on 160 of 160 on each kit, LVS
matched the 120 cells that hold devices (the 40 lone rings fail it, as the pending list says),
and the closed-ring check passed 160 of 160. Seeds 2 and 3 were not run again.

A pair draw now takes 1 to 3 neutralisers about half the time. The extra draw changes the
random sequence, and the cells after the first pair are not those of the runs above. ``make draws
DRAW_SEED=1`` on both kits at commit 4f8604c drew 23 neutralised pairs of 40 on SKY130 and 21 of
40 on SG13G2. DRC was clean on 160 of 160 cells on each kit, LVS matched the 120 cells that hold
devices (every pair, mirror and array), and the closed-ring check passed 160 of 160. Seed 2 at
commit 7eba5ac gave the same counts on both kits, with 18 neutralised pairs of 40 on each, every one
of them clean and matched. Seed 3 was not run with neutralisers.

The grid spreads of the mirror and the array (192 mirrors on each kit, 90 arrays on SKY130 and
72 on SG13G2) went once through ``signoff run --only drc,lvs`` from scratch configurations that
are not committed, on a clean clone of commit a17dd30: DRC was clean on 192 of 192 mirrors and
on 90 of 90 and 72 of 72 arrays, and LVS matched every one of them.

Sweep and results on SKY130
---------------------------

The ring figures below come from ``signoff run signoff/primitives_sky130.toml`` (signoff 1.6c)
in ``bash .ci/run`` on a clean clone of commit 407ad63, and the rings are drawn as they were
then. The pair figures come from ``python3 -m tiles.build --kit sky130`` and the same ``signoff
run`` at commit 04fa5b6, where DRC was clean on all 38 cells and LVS matched the 28 that hold
devices. DRC is the kit's KLayout deck and Magic's
full rules. LVS is Magic's extraction against Netgen. The pairs are extracted with wire
resistance (parasitics "rc"). The pairs at 3.635 and 2.895 um and the rings of 4.695 x 6.145 um
are odd multiples of the grid. The run on commit fe3dfe9 gave the same figures for the 18 cells
that it held, and the pairs and rings that were in the sweep before the grid repair are drawn
exactly as at commit a3ee9ec (the XOR of their GDS is empty). The two-row pairs without dummies
and the rings of 1 x 0.715 um came with the SG13G2 cells.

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
     - 44.9
     - clean
     - match
   * - diffpair_n_w2_l0p5_f4_r1
     - 2 / 0.5
     - 4, 1, 1, 0.5
     - 99.5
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
     - 87.0
     - clean
     - match
   * - diffpair_n_w2p895_l0p905_f4_r2_b0p505
     - 2.895 / 0.905
     - 4, 2, 1, 0.505
     - 149.8
     - clean
     - match
   * - diffpair_n_w1_l0p5_f4_r2_d0
     - 1 / 0.5
     - 4, 2, 0, 0.5
     - 68.4
     - clean
     - match
   * - diffpair_n_w3p6_l0p15_f2_r1
     - 3.6 / 0.15
     - 2, 1, 1, 0.5
     - 68.2
     - clean
     - match
   * - diffpair_n_w5_l0p15_f2_r1
     - 5 / 0.15
     - 2, 1, 1, 0.5
     - 78.4
     - clean
     - match
   * - diffpair_p_w0p42_l0p15_f2_r1
     - 0.42 / 0.15
     - 2, 1, 1, 0.5
     - 46.4
     - clean
     - match
   * - diffpair_p_w2_l0p5_f4_r1
     - 2 / 0.5
     - 4, 1, 1, 0.5
     - 101.8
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
     - 89.0
     - clean
     - match
   * - diffpair_p_w2p895_l0p905_f4_r2_b0p505
     - 2.895 / 0.905
     - 4, 2, 1, 0.505
     - 152.5
     - clean
     - match
   * - diffpair_p_w1_l0p5_f4_r2_d0
     - 1 / 0.5
     - 4, 2, 0, 0.5
     - 70.3
     - clean
     - match
   * - diffpair_p_w3p6_l0p15_f2_r1
     - 3.6 / 0.15
     - 2, 1, 1, 0.5
     - 70.0
     - clean
     - match
   * - diffpair_p_w5_l0p15_f2_r1
     - 5 / 0.15
     - 2, 1, 1, 0.5
     - 80.4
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
   * - guardring_p_1x0p715_w0p41
     - inner 1 x 0.715, ring 0.41
     -
     - 3.7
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
   * - guardring_n_1x0p715_w0p41
     - inner 1 x 0.715, ring 0.41
     -
     - 4.1
     - clean
     - not judged

signoff's LVS fails every cell whose schematic holds no device, and a lone ring has none. The
ten ring cells are therefore listed in signoff/pending with a 'tool:' reason, and the
closed-ring check stands in for them. All 22 cells extract.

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
     - 0.015
     - 0.016
     - 0.014
   * - diffpair_n_w2_l0p5_f4_r1
     - 0.014
     - 0.015
     - 0.014
   * - diffpair_n_w4_l1_f8_r2
     - 0.02
     - 0.021
     - 0.02
   * - diffpair_n_w3p635_l0p155_f2_r1_d3
     - 0.112
     - 0.101
     - 0.112
   * - diffpair_n_w2p895_l0p905_f4_r2_b0p505
     - 0.02
     - 0.022
     - 0.018
   * - diffpair_n_w1_l0p5_f4_r2_d0
     - 0.014
     - 0.014
     - 0.013
   * - diffpair_n_w3p6_l0p15_f2_r1
     - 0.124
     - 0.116
     - 0.116
   * - diffpair_n_w5_l0p15_f2_r1
     - 0.168
     - 0.142
     - 0.147
   * - diffpair_p_w0p42_l0p15_f2_r1
     - 0.0073
     - 0.0062
     - 0.0095
   * - diffpair_p_w2_l0p5_f4_r1
     - 0.0055
     - 0.0059
     - 0.0057
   * - diffpair_p_w4_l1_f8_r2
     - 0.0021
     - 0.0027
     - 0.0017
   * - diffpair_p_w3p635_l0p155_f2_r1_d3
     - 0.128
     - 0.094
     - 0.182
   * - diffpair_p_w2p895_l0p905_f4_r2_b0p505
     - 0.0026
     - 0.0034
     - 0.0022
   * - diffpair_p_w1_l0p5_f4_r2_d0
     - 0.0036
     - 0.0036
     - 0.0039
   * - diffpair_p_w3p6_l0p15_f2_r1
     - 0.156
     - 0.114
     - 0.225
   * - diffpair_p_w5_l0p15_f2_r1
     - 0.204
     - 0.144
     - 0.308

The worst pair reads 0.31 uV (diffpair_p_w5_l0p15_f2_r1 at ff 1.98 V -40 °C), against the
limit of 100 uV.

Before commit d2900c2 a one-row pair was a single ABBA run. Its end drains, both on d1, served
one finger each and carried both end dummies, while the inner drain d2 served two fingers. The
drain contact drops and the dummies' off current then differed between the sides, and reached
the input through the output conductance of a short device. A scratch copy of commit d28b21e
with one-row pmos pairs of 3.6 and 5 um at 0.15 um in the sweep read 110.3 and 112.0 uV at ff
1.98 V -40 °C, over the row, and 56.4 and 57.7 uV with four fingers a device. The same pairs
now read 0.22 and 0.31 uV at that corner (the last two pmos rows above), because the two
halves give each drain the same terminals and the same dummies. The halves cost area: the
parting adds two dummy fingers, and on SKY130 the dummies' gate contacts move below the bars,
so the minimum nmos pair grows from 35.8 to 44.9 um².

A pattern of two-finger groups (AABBBBAA) starts and ends on s and gives both drains inner
terminals only, but it loads the sources unevenly: the end sources carry one finger of A and
the middle source two of B. It gave 406 to 488 uV on the minimum pairs at tt when it was
tried before, and 384 to 459 uV on one-row pairs of four fingers a device, 3.6 and 5 um wide at
0.15 um, in a scratch run on commit d28b21e. This is why every source terminal between fingers
carries one finger of each device.

The figure was compared once with a second calculation (``tests/test_pair_offset.py``). A copy
of the bench with a 1 mV source in series with g1 of the minimum nmos pair and with g2 of the
minimum pmos pair, run by ngspice on the schematic netlists at tt, read 1000 uV for both,
balanced at -1.000 mV and +1.000 mV. The other pairs read at most 0.00001 uV on the
schematic, so the extracted figures come from the wiring. These figures are from a run of the
same deck at commit 04fa5b6. A 3 mV source, outside the bench's sweep, leaves that pair without a figure and
ngspice reports the failed measurement, which voids the run.

Mirrors and resistor arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirrors below come from ``signoff run signoff/primitives_sky130.toml`` in
``bash .ci/run`` on a clean clone of commit a17dd30, which gave the same ring figures as
above. DRC was clean on all 33 cells of the configuration, and LVS matched the 23 cells that
hold devices. The arrays come from ``python3 -m tiles.build --kit sky130`` and ``signoff run
signoff/primitives_sky130.toml`` at commit db5f40f, where DRC was clean on all 34 cells and LVS
matched the 24 that hold devices. That run gave the same worst mirror figure (0.422 %), and
the run at commit 04fa5b6, after the pair's change, gave the same mirror and array figures.

.. list-table:: Mirrors and arrays in the sweep
   :header-rows: 1

   * - cell
     - unit (um)
     - shape
     - area (um²)
   * - mirror_n_w0p42_l0p15_x1_1_r2
     - 0.42 / 0.15
     - 1:1, two rows, 1 dummy
     - 48.7
   * - mirror_n_w2_l0p5_x1_2_4_r1
     - 2 / 0.5
     - 1:2:4, one row, 1 dummy
     - 112.0
   * - mirror_n_w2_l1_x1_2_4_13_r2
     - 2 / 1
     - 1:2:4:13, two rows, 1 dummy
     - 836.8
   * - mirror_n_w1p005_l0p355_x2_2_r1_d2_b0p6
     - 1.005 / 0.355
     - 2:2, one row, 2 dummies, 0.6 um buses
     - 60.5
   * - mirror_p_w0p42_l0p15_x1_1_r2
     - 0.42 / 0.15
     - 1:1, two rows
     - 50.2
   * - mirror_p_w2_l0p5_x1_2_4_r1
     - 2 / 0.5
     - 1:2:4, one row
     - 114.5
   * - mirror_p_w2_l1_x1_2_4_13_r2
     - 2 / 1
     - 1:2:4:13, two rows
     - 844.7
   * - mirror_p_w1p005_l0p355_x2_2_r1_d2_b0p6
     - 1.005 / 0.355
     - 2:2, one row, 2 dummies, 0.6 um buses
     - 62.2
   * - resarray_w0p35_l0p51_c1_2s_2p_tc
     - 0.35 x 0.51
     - 1, 2s, 2p, 0.5 um tracks chosen
     - 62.6
   * - resarray_w1p41_l4_c1_2s_2p_4s_tc
     - 1.41 x 4
     - 1, 2s, 2p, 4s, 0.5 um tracks chosen
     - 340.5
   * - resarray_w2p85_l10_c2p_4s_8s_1_2s_d2_t1p5
     - 2.85 x 10
     - 2p, 4s, 8s, 1, 2s, 2 dummies, 1.5 um tracks
     - 3308.2
   * - resarray_w5p73_l0p51_c1_2s_2p_tc
     - 5.73 x 0.51
     - 1, 2s, 2p, 3.615 um tracks chosen
     - 1444.2

The mirror_ratio bench (``tiles/benches.py``) ties each mirror's d0 to g, drives it with an
ideal current of 1.0 uA (nmos) or 0.4 uA (pmos) per square of each unit's fingers, holds every
output at d0's voltage through a voltage-controlled source and prints the magnitude of each
output's error against its ratio. The resistor_ratio bench hangs every resistor from vdd, as a
load would hang, with 0.1 V across each unit in series, and prints each resistor's error
against the array's first resistor, scaled by their unit counts. The limits are 1 % and 0.5 %.

.. list-table:: mirror.ratio_error_pct and resistor.ratio_error_pct, worst output of each cell, extracted (%)
   :header-rows: 1

   * - cell
     - tt 1.8 V 27 °C
     - ss 1.62 V 125 °C
     - ff 1.98 V -40 °C
   * - mirror_n_w0p42_l0p15_x1_1_r2
     - 0.00001
     - 0.00001
     - 0.00002
   * - mirror_n_w2_l0p5_x1_2_4_r1
     - 0.071
     - 0.059
     - 0.083
   * - mirror_n_w2_l1_x1_2_4_13_r2
     - 0.363
     - 0.305
     - 0.422
   * - mirror_n_w1p005_l0p355_x2_2_r1_d2_b0p6
     - 0.280
     - 0.233
     - 0.327
   * - mirror_p_w0p42_l0p15_x1_1_r2
     - 0.000004
     - 0.000002
     - 0.000007
   * - mirror_p_w2_l0p5_x1_2_4_r1
     - 0.078
     - 0.065
     - 0.093
   * - mirror_p_w2_l1_x1_2_4_13_r2
     - 0.125
     - 0.104
     - 0.148
   * - mirror_p_w1p005_l0p355_x2_2_r1_d2_b0p6
     - 0.280
     - 0.232
     - 0.335
   * - resarray_w0p35_l0p51_c1_2s_2p_tc
     - 0.027
     - 0.024
     - 0.031
   * - resarray_w1p41_l4_c1_2s_2p_4s_tc
     - 0.105
     - 0.089
     - 0.124
   * - resarray_w2p85_l10_c2p_4s_8s_1_2s_d2_t1p5
     - 0.157
     - 0.132
     - 0.188
   * - resarray_w5p73_l0p51_c1_2s_2p_tc
     - 0.225
     - 0.196
     - 0.261

Every mirror figure comes from the wiring: the schematic netlists read under 0.0000001 % on
every output. The worst mirror is the largest (0.422 % at ff), where the source bus carries 20
units of current. The 1:1 mirrors at minimum size read almost nothing, because in two rows each
device sees the same source path.

The arrays choose their tracks as the Resistor array section sets out, so that no two
resistors' wiring differs by more than 0.25 %. The short, wide array of 5.73 x 0.51 um units
(96.8 ohm) chooses 3.615 um tracks and reads 0.261 % at ff, under the row's 0.5 %. With the
former default of 0.5 um tracks it read 2.37 % drawn across, on the drawing code of commit
d28b21e, and 2.77 % upright, in a scratch run at commit db5f40f. The check now refuses that
width, as it refuses any unit that no track up to 4 um serves.

The large array keeps its given 1.5 um tracks, which the check accepts. The width it would
choose, 1.08 um, read 0.291 % in a scratch run at the same commit. The smallest and load arrays
choose 0.5 um, as before, and since the row stands upright the load array reads 0.124 % where
it read 0.385 %.

Sweep and results on SG13G2
----------------------------

The ring figures below come from ``signoff run signoff/primitives_sg13g2.toml`` (signoff 1.6c)
in ``bash .ci/run`` on a clean clone of commit 407ad63, and the pair figures from
``python3 -m tiles.build --kit sg13g2`` and the same ``signoff run`` at commit 04fa5b6, where
DRC was clean on all 38 cells and LVS matched the 28 that hold devices. The sweep has the same shapes as on
SKY130, with the kit's own smallest pair (0.30 / 0.13 um) and narrowest ring (0.30 um). DRC is
the kit's KLayout deck. signoff runs no Magic rules on SG13G2. LVS is Magic's extraction against
Netgen, and the pairs are extracted with wire resistance.

.. list-table:: Sweep
   :header-rows: 1

   * - cell
     - W / L (um)
     - fingers, rows, dummies, bus (um)
     - area (um²)
     - DRC
     - LVS
   * - diffpair_n_w0p3_l0p13_f2_r1
     - 0.3 / 0.13
     - 2, 1, 1, 0.5
     - 51.1
     - clean
     - match
   * - diffpair_n_w2_l0p5_f4_r1
     - 2 / 0.5
     - 4, 1, 1, 0.5
     - 117.6
     - clean
     - match
   * - diffpair_n_w4_l1_f8_r2
     - 4 / 1
     - 8, 2, 1, 0.5
     - 316.3
     - clean
     - match
   * - diffpair_n_w3p635_l0p155_f2_r1_d3
     - 3.635 / 0.155
     - 2, 1, 3, 0.5
     - 100.3
     - clean
     - match
   * - diffpair_n_w2p895_l0p905_f4_r2_b0p505
     - 2.895 / 0.905
     - 4, 2, 1, 0.505
     - 181.6
     - clean
     - match
   * - diffpair_n_w1_l0p5_f4_r2_d0
     - 1 / 0.5
     - 4, 2, 0, 0.5
     - 81.1
     - clean
     - match
   * - diffpair_n_w3p6_l0p15_f2_r1
     - 3.6 / 0.15
     - 2, 1, 1, 0.5
     - 78.6
     - clean
     - match
   * - diffpair_n_w5_l0p15_f2_r1
     - 5 / 0.15
     - 2, 1, 1, 0.5
     - 89.8
     - clean
     - match
   * - diffpair_p_w0p3_l0p13_f2_r1
     - 0.3 / 0.13
     - 2, 1, 1, 0.5
     - 52.8
     - clean
     - match
   * - diffpair_p_w2_l0p5_f4_r1
     - 2 / 0.5
     - 4, 1, 1, 0.5
     - 120.4
     - clean
     - match
   * - diffpair_p_w4_l1_f8_r2
     - 4 / 1
     - 8, 2, 1, 0.5
     - 320.5
     - clean
     - match
   * - diffpair_p_w3p635_l0p155_f2_r1_d3
     - 3.635 / 0.155
     - 2, 1, 3, 0.5
     - 102.7
     - clean
     - match
   * - diffpair_p_w2p895_l0p905_f4_r2_b0p505
     - 2.895 / 0.905
     - 4, 2, 1, 0.505
     - 184.8
     - clean
     - match
   * - diffpair_p_w1_l0p5_f4_r2_d0
     - 1 / 0.5
     - 4, 2, 0, 0.5
     - 83.3
     - clean
     - match
   * - diffpair_p_w3p6_l0p15_f2_r1
     - 3.6 / 0.15
     - 2, 1, 1, 0.5
     - 80.7
     - clean
     - match
   * - diffpair_p_w5_l0p15_f2_r1
     - 5 / 0.15
     - 2, 1, 1, 0.5
     - 92.1
     - clean
     - match
   * - guardring_p_1x1_w0p3
     - inner 1 x 1, ring 0.30
     -
     - 3.8
     - clean
     - not judged
   * - guardring_p_5x3_w0p3
     - inner 5 x 3, ring 0.30
     -
     - 23.6
     - clean
     - not judged
   * - guardring_p_20x10_w1
     - inner 20 x 10, ring 1
     -
     - 276.4
     - clean
     - not judged
   * - guardring_p_4p695x6p145_w0p445
     - inner 4.695 x 6.145, ring 0.445
     -
     - 44.0
     - clean
     - not judged
   * - guardring_p_1x0p715_w0p3
     - inner 1 x 0.715, ring 0.30
     -
     - 3.3
     - clean
     - not judged
   * - guardring_n_1x1_w0p3
     - inner 1 x 1, ring 0.30
     -
     - 4.3
     - clean
     - not judged
   * - guardring_n_5x3_w0p3
     - inner 5 x 3, ring 0.30
     -
     - 24.8
     - clean
     - not judged
   * - guardring_n_20x10_w1
     - inner 20 x 10, ring 1
     -
     - 280.6
     - clean
     - not judged
   * - guardring_n_4p695x6p145_w0p445
     - inner 4.695 x 6.145, ring 0.445
     -
     - 45.6
     - clean
     - not judged
   * - guardring_n_1x0p715_w0p3
     - inner 1 x 0.715, ring 0.30
     -
     - 3.7
     - clean
     - not judged

As on SKY130, the ten ring cells stand on signoff/pending with a 'tool:' reason, and the
closed-ring check stands in for them. All 22 cells extract.

The pair_offset bench is the same deck as on SKY130 (the same currents per square, load drop
and common-mode shares of the supply), run at the SG13G2 corners of the locked specification.

.. list-table:: pair.offset_uv on the extracted pairs (uV)
   :header-rows: 1

   * - cell
     - tt 1.2 V 27 °C
     - ss 1.08 V 125 °C
     - ff 1.32 V -40 °C
   * - diffpair_n_w0p3_l0p13_f2_r1
     - 0.032
     - 0.036
     - 0.028
   * - diffpair_n_w2_l0p5_f4_r1
     - 0.120
     - 0.154
     - 0.097
   * - diffpair_n_w4_l1_f8_r2
     - 0.160
     - 0.192
     - 0.130
   * - diffpair_n_w3p635_l0p155_f2_r1_d3
     - 0.380
     - 0.455
     - 0.320
   * - diffpair_n_w2p895_l0p905_f4_r2_b0p505
     - 0.121
     - 0.147
     - 0.098
   * - diffpair_n_w1_l0p5_f4_r2_d0
     - 0.782
     - 0.999
     - 0.637
   * - diffpair_n_w3p6_l0p15_f2_r1
     - 0.394
     - 0.468
     - 0.332
   * - diffpair_n_w5_l0p15_f2_r1
     - 0.544
     - 0.647
     - 0.459
   * - diffpair_p_w0p3_l0p13_f2_r1
     - 0.013
     - 0.012
     - 0.013
   * - diffpair_p_w2_l0p5_f4_r1
     - 0.0079
     - 0.0083
     - 0.0079
   * - diffpair_p_w4_l1_f8_r2
     - 0.0075
     - 0.0074
     - 0.0076
   * - diffpair_p_w3p635_l0p155_f2_r1_d3
     - 0.096
     - 0.096
     - 0.097
   * - diffpair_p_w2p895_l0p905_f4_r2_b0p505
     - 0.0059
     - 0.0059
     - 0.0059
   * - diffpair_p_w1_l0p5_f4_r2_d0
     - 0.051
     - 0.053
     - 0.051
   * - diffpair_p_w3p6_l0p15_f2_r1
     - 0.106
     - 0.106
     - 0.107
   * - diffpair_p_w5_l0p15_f2_r1
     - 0.147
     - 0.147
     - 0.149

The worst figure is 1.0 uV (diffpair_n_w1_l0p5_f4_r2_d0 at ss 1.08 V 125 °C), against the
limit of 100 uV. Before the one-row pair was parted into halves (commit d2900c2) the worst was
22.6 uV, on the single-group nmos pair at 0.155 um at the same corner.

The one-row pairs used to rise at the hot corner for another reason as well. Both end dummies
of an ABBA row hung on d1, and at 125 °C their off current is no longer small beside the pair's
current. diffpair_n_w2_l0p5_f4_r1 read 20.2 uV on the schematic at ss 1.08 V 125 °C (21.8 uV
extracted), and under 0.0001 uV with the dummies deleted, in scratch runs on commit 407ad63. With
the halves parted each drain carries two dummy fingers, and the same pair reads 0.154 uV
extracted. The dummies' leakage is now common to both drains, so it no longer sets an offset,
but it still adds to the drain currents at 125 °C.

The second calculation of ``tests/test_pair_offset.py`` runs on SG13G2 as well, with the kit's
.spiceinit beside the deck. With 1 mV in series with g1 of the minimum nmos pair and g2 of the
minimum pmos pair, ngspice read 1000 uV for both on the schematic netlists at tt, balanced at
-1.000 mV and +1.000 mV. The other pairs read at most 0.00002 uV. These figures are from a run
of the same deck at commit 04fa5b6.

Mirrors and resistor arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same sweep shapes, with the kit's own smallest mirror (0.30 / 0.13 um) and array unit
(0.50 x 0.50 um), come from ``signoff run signoff/primitives_sg13g2.toml``. The mirrors are from
the same run on commit a17dd30, where DRC (the KLayout deck) was clean on all 33 cells and LVS
matched the 23 cells that hold devices, and the ring figures did not change. The arrays
are from ``python3 -m tiles.build --kit sg13g2`` and ``signoff run
signoff/primitives_sg13g2.toml`` at commit db5f40f, where DRC was clean on all 34 cells, LVS
matched the 24 that hold devices, and the worst mirror figure was again 0.355 %. The run at
commit 04fa5b6, after the pair's change, gave the same mirror and array figures.

.. list-table:: mirror.ratio_error_pct and resistor.ratio_error_pct, worst output of each cell, extracted (%)
   :header-rows: 1

   * - cell
     - area (um²)
     - tt 1.2 V 27 °C
     - ss 1.08 V 125 °C
     - ff 1.32 V -40 °C
   * - mirror_n_w0p3_l0p13_x1_1_r2
     - 62.4
     - 0.000002
     - 0.000002
     - 0.000001
   * - mirror_n_w2_l0p5_x1_2_4_r1
     - 145.2
     - 0.021
     - 0.016
     - 0.025
   * - mirror_n_w2_l1_x1_2_4_13_r2
     - 1044.0
     - 0.290
     - 0.226
     - 0.355
   * - mirror_n_w1p005_l0p355_x2_2_r1_d2_b0p6
     - 81.0
     - 0.070
     - 0.056
     - 0.083
   * - mirror_p_w0p3_l0p13_x1_1_r2
     - 64.4
     - 0.00001
     - 0.00001
     - 0.00003
   * - mirror_p_w2_l0p5_x1_2_4_r1
     - 148.2
     - 0.008
     - 0.007
     - 0.009
   * - mirror_p_w2_l1_x1_2_4_13_r2
     - 1053.4
     - 0.108
     - 0.088
     - 0.128
   * - mirror_p_w1p005_l0p355_x2_2_r1_d2_b0p6
     - 83.2
     - 0.027
     - 0.022
     - 0.031
   * - resarray_w0p5_l0p5_c1_2s_2p_tc
     - 54.9
     - 0.048
     - 0.046
     - 0.050
   * - resarray_w1p41_l4_c1_2s_2p_4s_tc
     - 297.5
     - 0.119
     - 0.108
     - 0.132
   * - resarray_w2p85_l10_c2p_4s_8s_1_2s_d2_t1p5
     - 3210.6
     - 0.139
     - 0.124
     - 0.155
   * - resarray_w5_l0p5_c1_2s_2p_tc
     - 1099.8
     - 0.225
     - 0.214
     - 0.237

On the schematic netlists at tt the SG13G2 mirrors read up to 0.003 %, which we did not trace,
and the arrays of commit a17dd30 under 0.0002 %.

The short, wide array of 5 x 0.5 um rppd units (40 ohm) chooses 3.455 um tracks and reads
0.237 % at ff, under the row's 0.5 %. With the former default of 0.5 um it read 4.50 % (scratch
run at the same commit), and the check now refuses that width. The large array keeps its given
1.5 um tracks. The width it would choose, 0.995 um, read 0.279 % in a scratch run at the same
commit. The other arrays choose 0.5 um, as before, and read as they did.

Ratio figures against a second calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_ratio_benches.py`` runs a copy of each ratio bench on the schematic netlists at tt,
in which the d1 output of both 1:2:4 mirrors and the 2s resistor of every array that starts with
1, 2s are judged as three units instead of two. A 1:2 ratio judged as 1:3 must read the
magnitude of 2/3 - 1, 33.3 %. On both kits every planted figure read 33.333 % (33.3336 % at
most, on the SG13G2 pmos mirror), and the other figures stayed under 0.003 %. A pmos output
counted with the wrong sign would read about 200 %. A copy with the first output's measuring
source removed leaves that figure empty, and ngspice reports the failed vector, which voids a
signoff run. The test passed again on the code of commit db5f40f, where the short, wide arrays
are planted too.

Matching over mismatch samples
------------------------------

``make characterise`` (``tiles/characterise.py``) runs two matching benches outside signoff's
checks, on the schematic netlists at tt 27 °C, once for each of 40 fixed seeds (1 to 40), one
ngspice run in its own folder per seed. The mirror bench is the ratio bench's circuit on a 1:1
mirror in two rows at L 0.5 um and two widths, at the same current per square, and prints the
signed error of d1 in %. The resistor bench drives a pair of equal resistors of two units in
series each and prints the signed error of the second against the first. The second calculation
is the area law: the sigma of the small size over the sigma of the large one must come within
30 % of the square root of their area ratio. The command fails when a law is missed, and when a
run fails or a figure is missing or unreadable (``tests/test_characterise.py``).

Mismatch is switched on by the kits' own sections (tt_mm on SKY130, mos_tt_mismatch and
res_typ_mismatch on SG13G2) and seeded with ``.option seed``. The same seed draws the same
devices, and the plain sections give no spread at all.

SKY130's MOS models divide a device's mismatch draw by the square root of l·w·mult, and an
instance's m leaves mult at 1. A netlist with m=4 therefore gave four fingers one draw at the
spread of one finger: in a run before commit fe0e166, the nmos 1:1 mirror at W 2 um read a sigma
of 10.16 % as netlisted against 5.82 % with every finger an instance of its own. The SKY130
netlists of the pair and the mirror now set mult beside m (``MISMATCH_MULT`` in the kit table;
netgen's set-up for the kit deletes mult before it compares). SG13G2's models divide by the
square root of m, and its netlists carry m alone. The table repeats each mirror with every
finger split into its own instance, which is how the fingers are extracted, as a check of the
netlist's m and mult.

The table comes from ``make characterise`` on a clean clone of commit a17dd30 (134 s on SKY130,
5 s on SG13G2).

.. list-table:: Sigma of the figure over 40 samples (%), small and large size, against the area law
   :header-rows: 1

   * - kit
     - bench
     - sizes
     - sigma small / large
     - ratio
     - area law
     - off by
   * - SKY130
     - nmos mirror
     - W 2 and 8 um
     - 5.11 / 2.12
     - 2.41
     - 2.00
     - +20.2 %
   * - SKY130
     - nmos mirror, fingers split
     - W 2 and 8 um
     - 5.82 / 2.56
     - 2.27
     - 2.00
     - +13.6 %
   * - SKY130
     - pmos mirror
     - W 2 and 8 um
     - 5.39 / 3.25
     - 1.66
     - 2.00
     - -17.2 %
   * - SKY130
     - pmos mirror, fingers split
     - W 2 and 8 um
     - 5.68 / 3.66
     - 1.55
     - 2.00
     - -22.5 %
   * - SKY130
     - resistor pair, 2s and 2s
     - 0.35 x 10 and 1.41 x 10 um
     - 0.98 / 0.63
     - 1.56
     - 2.01
     - -22.4 %
   * - SG13G2
     - nmos mirror
     - W 2 and 8 um
     - 4.58 / 1.86
     - 2.46
     - 2.00
     - +22.8 %
   * - SG13G2
     - nmos mirror, fingers split
     - W 2 and 8 um
     - 4.50 / 2.22
     - 2.03
     - 2.00
     - +1.4 %
   * - SG13G2
     - pmos mirror
     - W 2 and 8 um
     - 1.90 / 1.19
     - 1.60
     - 2.00
     - -20.0 %
   * - SG13G2
     - pmos mirror, fingers split
     - W 2 and 8 um
     - 2.46 / 1.19
     - 2.07
     - 2.00
     - +3.4 %
   * - SG13G2
     - resistor pair, 2s and 2s
     - 2 x 5 and 8 x 5 um
     - 0.53 / 0.27
     - 1.99
     - 2.00
     - -0.6 %

Every size holds the area law within 30 %, but the margin is thin. At 40 samples a sigma ratio
carries about 16 % of sampling error, so 30 % is about two standard errors. The models also add
terms that do not follow the area: SKY130's nfet scales its threshold draw with a factor that
grows at narrow widths, about 28 % off the law at 1 and 4 um before any sampling. An earlier run
at 1 and 4 um, before commit fe0e166, read +26.6 % with the fingers split and +32.2 % as
netlisted, which misses the 30 %. The mirrors are therefore drawn at 2 and 8 um. rppd draws a
fixed width error of 0.01 um, which makes narrow units scatter more than their area says (in a
scratch run of 300 seeds before commit fe0e166 the ratio read 31 % over the law at 0.5 and
2 um). The resistor sizes were chosen with this in mind. The means of every figure stay within
1.7 % of zero.

Known limits of the mirror and the array
----------------------------------------

- The ratio rows hold the sweep's cells. Random draws go through DRC, LVS and the closed-ring
  check only, never through a ratio bench.
- The array's check rests on an estimate of its wiring, set against the resistor_ratio bench
  on 13 arrays a kit, 12 of them at the shortest unit it accepts, which read up to 0.291 % at
  ff against 0.25 % estimated. Shapes outside those measured (more resistors, more units in
  parallel, the narrowest SKY130 widths at their widest tracks) are held to the same estimate
  but were not measured.
- The upright row rests on how Magic's resistance extraction treats SKY130's heads. A change
  in that extraction could set series and lone units apart again, by up to 1.4 % on short
  units, and only the ratio bench would show it.
- Neither kit deck checks a resistor head's contacts. On SKY130 a head with short slots, or
  none, passes DRC and LVS, because Magic takes the contact from rpm and poly alone. The slots
  of every SKY130 head width (1, 1, 2, 4 and 8 slots of 0.19 x 2.0 um, as the kit's generator
  draws them) and the SG13G2 contact bar are counted in ``tests/test_resarray.py``.
- LVS merges series units, so one l = 20 um unit matches two of 10 um although the model counts
  the heads once, and it does not compare the resistors' bulk net. The netlist writes one
  instance per unit, so the schematic always has the heads that the layout has.
- The mirror's dummies tie gate and both sides to s, so they add no leakage to a drain, unlike
  the pair's. The mirror has no cascode and no option for one. d0 and g are separate ports.
