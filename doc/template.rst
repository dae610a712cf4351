Cell template
=============

Every Wardix cell sits in an sg13g2_stdcell row and abuts the kit's cells
on either side, in either flip. So the cell takes the kit's site, rails,
taps and well edges as they are, and draws its transistors only inside
two gate windows that keep every kit rule against the taps, the well and
the neighbouring cell. The numbers are fixed here, ahead of the cells.
The ``RailTap`` PCell draws the rails, taps, wells and boundary, and
``MosStack`` refuses a gate width outside its window.

Each cell ties NWell to VDD and the substrate to VSS through its own taps,
as the kit's cells do. No tap cell is needed, and every cell meets the
latch-up distances on its own.

All coordinates are in um from the lower left corner of the cell, and W
is the cell width.

.. list-table::
   :header-rows: 1
   :widths: 14 34 26 26

   * - Item
     - Value
     - Rule it follows
     - Where the kit shows it
   * - Site
     - CoreSite, 0.48 wide and 3.78 high, symmetry Y
     -
     - SG13G2 standard cell LEF, SITE CoreSite
   * - Cell width
     - a whole number of sites, with the boundary on prBoundary from
       (0, 0) to (W, 3.78)
     -
     - SG13G2 standard cell LEF, MACRO sg13g2_dlhq_1 (SIZE 8.16 BY 3.78,
       17 sites). Layer map, prBoundary 189/4
   * - Rails
     - Metal1, 0.44 wide, centred on y = 0 (VSS) and y = 3.78 (VDD), over
       the full cell width
     - M1.a 0.16, M1.b 0.18
     - SG13G2 standard cell LEF, MACRO sg13g2_dlhq_1, pins VSS
       (0 -0.22 8.16 0.22) and VDD (0 3.56 8.16 4). Layer map, Metal1 8/0
   * - Substrate tap
     - Activ 0.30 high, centred on y = 0, over the full width, inside pSD
       from x = -0.07 to W + 0.07 and y = -0.18 to 0.18
     - Act.a 0.15, LU.b 20 um
     - SG13G2 standard cell GDS, sg13g2_dlhq_1. Layer map, Activ 1/0
       and pSD 14/0
   * - Well tap
     - Activ 0.30 high, centred on y = 3.78, over the full width, inside
       NWell and outside pSD (n+ by default)
     - NW.e 0.24, pSD.d1 0.03, LU.a 20 um
     - SG13G2 standard cell GDS, sg13g2_dlhq_1. SG13G2 KLayout DRC rule
       deck
   * - Tap contacts
     - Cont 0.16 square, one per site, left edge at x = 0.16 + 0.48 k,
       centred on the rail
     - Cnt.a 0.16, Cnt.b 0.18, Cnt.c 0.07, M1.c1 0.05
     - SG13G2 standard cell GDS, sg13g2_dlhq_1. Layer map, Cont 6/0
   * - NWell
     - x = -0.24 to W + 0.24, y = 1.75 to 4.17
     - NW.c 0.31, NW.d 0.31
     - SG13G2 KLayout DRC rule deck. Layer map, NWell 31/0
   * - pSD over the pMOS
     - x = -0.07 to W + 0.07, y = 1.76 to 3.60
     - pSD.i 0.30, pSD.j 0.30
     - SG13G2 KLayout DRC rule deck. Layer map, pSD 14/0
   * - Devices
     - sg13_lv_nmos and sg13_lv_pmos (1.2 V), L = 0.13, rectangular gates
     - Gat.a 0.13, Gat.b 0.18, Act.a 0.15, Act.b 0.21, Cnt.f 0.11
     - SG13G2 KLayout DRC rule deck. Layer map, GatPoly 5/0
   * - nMOS gate window
     - y = 0.48 to 1.44, so W is at most 0.96 a finger
     - pSD.j 0.30 from the substrate tap's pSD, NW.d 0.31 from NWell
     - SG13G2 KLayout DRC rule deck
   * - pMOS gate window
     - y = 2.06 to 3.30, so W is at most 1.24 a finger
     - NW.c 0.31 inside NWell, pSD.i 0.30 inside pSD
     - SG13G2 KLayout DRC rule deck
   * - Gate end caps
     - 0.18 past Activ, and at least 0.07 from any tap Activ
     - Gat.c 0.18, Gat.d 0.07
     - SG13G2 KLayout DRC rule deck
   * - Gate channel
     - y = 1.44 to 2.06, one row of poly contacts
     - Cnt.e 0.14, Cnt.d 0.07
     - SG13G2 KLayout DRC rule deck
   * - Pins
     - Metal1, labelled on Metal1 text in the top cell, each label over a
       Metal1 pin shape, at least 0.48 wide in x
     - M1.a 0.16, M1.b 0.18
     - SG13G2 standard cell LEF, MACRO sg13g2_dlhq_1 (pins on Metal1).
       Layer map, Metal1 pin 8/2 and Metal1 text 8/25
   * - Storage-node labels
     - Metal1 text on each storage net (``va``, ``va_b``, ``vb``,
       ``vb_b``, with ``m_`` and ``s_`` in a flip-flop) in the top cell,
       with no pin shape
     -
     - Layer map, Metal1 text 8/25
   * - Routing
     - Metal1, GatPoly and Activ. Metal2 only where a cell cannot close
       on those (see below), and then covered by OBS
     - M1.a 0.16, M1.b 0.18, M1.c1 0.05
     - SG13G2 standard cell LEF, MACROs sg13g2_dlhq_1 and sg13g2_dfrbp_1
       (pins and OBS on Metal1 only)

Pins are at least one site wide because the routed block lays its
vertical tracks on the 0.48 um site grid, so every pin is crossed by a
track. The storage-node labels carry no pin shape, so they stay off the
port list, but the QA deck and the SEU bench can still find the storage
nodes by name.

Routing inside the cell
-----------------------

The band between the two gate windows, from y = 1.44 to 2.06 um, is the
gate channel. The pMOS gates come down into it from above and the nMOS
gates come up from below, and a poly contact must stay 0.14 um from Activ,
so a full-window cell has room for one row of contacts there. A plain
inverter needs only one, on its joined gate.

A DICE stage or a transmission gate has split gates, because each half is
driven by a different net. For example the stage that drives ``va`` has
``vb_b`` on its pMOS gate and ``va_b`` on its nMOS gate. With one row of
contacts the two halves are contacted in two columns side by side, at a
0.48 um pitch (0.30 um pads, 0.18 um apart). Where a cell has the height
to spare, it narrows its devices instead and keeps them away from the
channel, which then holds two rows. ``wdx_dicelat_1`` does this. Its core
nMOS Activ runs from y = 0.71 to 1.13 um and its pMOS Activ from 2.47 to
3.07 um, which leaves a GatPoly bus below and above the rows for the write
enables, and a channel of 1.34 um with two poly tracks and two Metal1 rows.

Metal1 runs vertically from each nMOS diffusion to its pMOS diffusion, so
every such wall cuts the channel. Nets that run along the cell cross the
walls on GatPoly. When more nets must pass a wall than there are poly
lanes, the cell uses Metal2, and the LEF covers that Metal2 with OBS. The
pins stay outside the Metal2 span, so the router reaches them from Metal2.
The DICE latch needs four such tracks (Design review, finding 15), and the
flip-flops are expected to need them too. Where a pin has to sit inside the
Metal2 span, as in ``wdx_dupdff_1``, every track over it runs on one side
of it, so that the router still reaches it on a site grid line from the
top or the bottom of the row.
