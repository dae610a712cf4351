Demonstration block
===================

``wardix_block`` places every Wardix row cell in a routed block of kit
cells, so that the cells are shown to route, pass DRC and LVS beside the
kit's own, and give the independence bench a real netlist to trace. Four
``wdx_dupdff_1`` hold a 4-bit LFSR that takes ``din`` on every rising clock
edge. Side A computes the next state from the ``QA`` outputs and ``din_a``
into the ``DA`` pins, clocked by ``clk_a``, and side B does the same from
``QB``, ``din_b`` and ``clk_b``, so the two cones have different inputs and
synthesis cannot merge them. Two ``wdx_duplat_1`` hold the parity of each
half of the state while ``en_a`` and ``en_b`` are high. Four
``wdx_dicelat_1`` hold a configuration word written by ``cfg_we``, which is
used only to mask the outputs and never reaches a duplexed cell's inputs.

The sources are ``block/wardix_block.v``, ``block/constraint.sdc`` and the
flow configuration ``block/config.mk`` with its ``make_tracks.tcl`` and
``pins.tcl``. ``make block``, the last step of ``make all``, runs them
through OpenROAD-flow-scripts into ``build/block``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_a``, ``clk_b``
     - input
     - clock of side A and side B of the flip-flops, one SDC clock ``clk``
   * - ``din_a[3:0]``, ``din_b[3:0]``
     - input
     - data mixed into the next state of each side
   * - ``en_a``, ``en_b``
     - input
     - latch enables of each side, one SDC clock ``en``, high in the second
       half of the cycle
   * - ``cfg[3:0]``
     - input
     - configuration word
   * - ``cfg_we``
     - input
     - write enable of the configuration latches, SDC clock ``cfg``
   * - ``dout_a[3:0]``, ``dout_b[3:0]``
     - output
     - state of each side, masked by the configuration word
   * - ``parity_a[1:0]``, ``parity_b[1:0]``
     - output
     - latched parity of each side, masked by the low half of the word

Constraints
-----------

The clock period is 5 ns, with 1 ns of input and output delay. The
figures for the duplexed cells sit at the top of the SDC as plain ``set``
lines. ``python -m wardix.conditions`` (in ``make test``) and its unit
test read them back against the table of conditions of use in Cells, so a
stale SDC fails.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Source
   * - setup uncertainty of ``clk`` and ``en``
     - 100 ps
     - 50 ps launch and 50 ps capture skew between the A and B pins,
       Conditions of use in a block, in Cells
   * - hold uncertainty of ``clk`` and ``en``
     - 50 ps
     - the same section
   * - setup uncertainty on ``CLKA``, ``CLKB``, ``GATEA``, ``GATEB``
     - 1750 ps
     - the hardened setup time of ``wdx_dupdff_1`` at ss, 1650 ps, from
       ``seu_dupdff`` in ``signoff run signoff/wardix.toml``, plus the
       100 ps above; it covers ``wdx_duplat_1`` (1475 ps from
       ``seu_duplat``)
   * - minimum high pulse of ``clk``
     - 1900 ps
     - the hardened high time of ``wdx_dupdff_1`` at ss, from
       ``seu_dupdff``
   * - minimum low pulse of ``clk``
     - 1700 ps
     - the hardened open time of ``wdx_dupdff_1`` at ss, from
       ``seu_dupdff``
   * - minimum high pulse of ``en``
     - 1425 ps
     - the hardened open time of ``wdx_duplat_1`` at ss, from
       ``seu_duplat``

OpenSTA lets a pin's uncertainty replace its clock's, so the pins carry
1750 ps, and the path reports show it: the path from ``din_a[0]`` to
``state[0].flop/DA`` lists ``-1.75 clock uncertainty``. For the ``DA``
pin of the latches OpenSTA times the paths as a latch and measures time
borrowing from the opening edge less the 1750 ps. The largest borrow still
keeps the data 1750 ps plus the Liberty setup time before ``GATEA`` falls,
which is the same bound as the setup check that ``DB`` gets against the
falling ``GATEB``.

Flow
----

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - platform
     - ``ihp-sg13g2`` at its typical corner
   * - our views
     - ``lef/*.lef``; ``lib/wardix_typ_1p20V_25C.lib`` as ``ADDITIONAL_LIBS``
       and ``ADDITIONAL_TYP_LIBS``, because the platform builds its Liberty
       list from the typical corner alone; ``build/gds/*.gds``
   * - ``DONT_USE_CELLS``
     - the three Wardix cells, taken from the names in ``lef/``
   * - floor plan
     - die 92.16 by 94.50 um, core from (17.28, 18.90) to (74.88, 75.60),
       15 rows; fewer rows leave the platform's PDN no room for its
       TopMetal2 straps
   * - tracks
     - ``block/make_tracks.tcl``: Metal1 to Metal5 at 0.48 um in x and
       0.42 um in y, offset to the first row's origin (here 0 in both,
       because the row origin is 36 sites and 45 horizontal pitches from
       the die's); the platform's TopMetal1 and TopMetal2 tracks
   * - pins
     - ``en_a``, ``clk_a``, ``clk_b``, ``en_b`` side by side in the middle
       of the south edge, 0.96 um apart on Metal2; the rest on the north
       and south edges only, because the power ring's via stacks line the
       west and east edges
   * - clock trees
     - the flow's defaults (sink clustering, ``sg13g2_buf_2``)
   * - fill
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``, no decap
   * - seeds and threads
     - ``OR_SEED = 1``; ``NUM_CORES`` from ``nproc``
   * - sign-off
     - ``[routed]`` in ``signoff/wardix.toml`` names the final database and
       GDS

The routed block is the same at every thread count: the final DEF and
every stage's database hash match between a run on all eight cores and one
under ``taskset -c 0,1``.

Results
-------

The table comes from ``make block`` on this revision. The skew is the
independence bench's (``signoff sim signoff/wardix.toml independence``):
the largest difference over the duplexed cells between the arrivals at
their A and B clock or enable pins, early and late, in OpenSTA on
``6_final.odb`` with ``6_final.sdc`` and ``6_final.spef`` (OpenRCX with
the platform's rules, one extraction for both corners) and the kit's and
our Liberty of each corner. The latency and slack figures come from
OpenSTA sessions that are not kept in the repository, on the block as it
was before ``wdx_dicelat_1`` grew to 33 sites and the constraint tables
were characterised again, and they were not taken again on this revision.
Of those, the hold slacks were taken after the hardened high time rose to
1900 ps and the three pulse slacks after the hardened open times were
added to the SDC (``report_check_types -min_pulse_width``, each
constraint reported alone by setting the others to zero), and the setup
slacks and latencies before both.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ (1.20 V, 25 C)
     - slow (1.08 V, 125 C)
   * - cells
     - 73: 10 Wardix (4 ``wdx_dupdff_1``, 2 ``wdx_duplat_1``, 4
       ``wdx_dicelat_1``), 24 ``sg13g2_xor2_1``, 24 port buffers, 15 clock
       buffers; 532 fill cells
     -
   * - cell area, utilisation
     - 1403 um\ :sup:`2` (744 um\ :sup:`2` Wardix), 43 % of the core
     -
   * - largest A to B skew of a duplexed cell (``CLKA`` to ``CLKB``,
       ``state[0].flop`` typ, ``state[1].flop`` slow)
     - 3.4 ps
     - 5.4 ps
   * - A and B fan-in cones that share a net or a cell
     - 0 of 6 duplexed cells
     - 0 of 6
   * - clock latency at the flip-flops
     - 135 ps
     - 213 ps
   * - worst setup slack, flip-flop group
     - 0.83 ns
     - 0.49 ns
   * - worst setup slack, latch ``DA``
     - 0.16 ns, no borrowing
     - 0 ns, 0.24 ns borrowed of 2.12 ns
   * - worst hold slack
     - 0.56 ns
     - 0.91 ns
   * - ``clk`` high pulse slack (1900 ps required)
     - 0.60 ns
     - 0.61 ns
   * - ``clk`` low pulse slack (1700 ps required)
     - 0.79 ns
     - 0.79 ns
   * - ``en`` high pulse slack (1425 ps required)
     - 1.08 ns
     - 1.08 ns
   * - detailed route
     - 0 violations, 0 antenna violations
     -
   * - ``signoff run signoff/wardix.toml --only routed``
     - PASS: every row cell used as now drawn, LVS 828 devices match,
       KLayout DRC clean
     -

The two trees match because each duplexed cell has its A pins at its left
end and its B pins at its right, the placer stacked the flip-flops in one
column, and the A and B ports sit side by side. Clock tree synthesis then
builds the same two-level tree for each port, and nothing more was needed.

Pin access
----------

The detailed router's log, ``build/block/logs/ihp-sg13g2/wardix_block/base/5_2_route.log``,
reports no pin without an access point (``#stdCellPinNoAp = 0`` of 198
pins) and no warning on any cell; its only warnings are DRT-0349 on the
kit's cut layers. Every Wardix pin has one access point, on a Metal2 track,
except ``CLKA`` and ``CLKB`` of ``wdx_dupdff_1``. Those two pins are one
site wide but centred 0.11 um off the site edge (x = 5.39 and 21.01 um in
the cell) and only 0.19 um tall, between two Metal1 tracks, so the router
reaches them with a via at the pin's centre and a jog to the track. The
route is clean, and centring the pins on the site edges in the layout would
put them on the track.

Run time
--------

``make block`` with ``/usr/bin/time`` on this machine (eight cores, shared
with other jobs):

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time (user + system)
   * - all eight cores
     - 44 to 47 s
     - 63 to 68 s
   * - ``taskset -c 0,1``
     - 44 to 59 s
     - 52 to 72 s

One earlier run on all cores, with the machine loaded by other jobs, took
137 s and 690 CPU s although its stage logs add up to the usual 18 s; we
have not found where the rest went. The flow's own stages take 14 to 18 s
of the usual figures. Most of the rest is the
ORFS makefile read again by each sub-make. ``block/config.mk`` reads the
clock period and the core count once, which took the reading from 3.3 s
to 0.6 s.
