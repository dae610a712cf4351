Cells
=====

wdx_dicelat_1
-------------

``wdx_dicelat_1`` is a plain DICE latch, transparent while ``GATE`` is high,
in the same role as sg13g2_dlhq_1. ``D`` drives two inverters, one giving
``d_b`` and the other ``d_n``, and a third inverter turns ``d_n`` into
``d_buf``. Four transmission gates write all four storage nodes from
``d_buf`` and ``d_b`` while ``GATE`` is high. ``Q`` is read from ``va_b``
through an inverter. When ``GATE`` falls, the four nodes hold the value in
the DICE ring, where one struck node is restored by the other three.

``d_buf`` is not taken from ``d_b``, because ``d_b`` is held back by the
core while a 0 is written. It pulls ``va_b`` and ``vb_b`` up through two
write gates against their core nMOS, whose gates ``va`` and ``vb`` are
still high, and stalls part way. ``d_buf`` comes from ``d_n``, which no
write gate loads, so it falls at once and pulls ``va`` and ``vb`` down,
which turns those nMOS off and lets ``d_b`` finish the write.

The internal true data net is called ``d_buf`` rather than ``d``, because
SPICE names are not case sensitive and ``d`` would be the ``D`` port.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - data, two inverter gate loads
   * - GATE
     - input
     - enable, high-transparent (four write nMOS gates and the enable inverter)
   * - Q
     - output
     - stored value
   * - VDD, VSS
     - supply
     - rails

.. list-table:: Devices (L = 0.13 um)
   :header-rows: 1

   * - Group
     - nMOS W (um)
     - pMOS W (um)
   * - DICE stages, one per storage node
     - 0.42
     - 0.60
   * - write transmission gates, one per storage node
     - 0.42
     - 0.60
   * - data inverters (``D`` to ``d_b``, ``D`` to ``d_n``, ``d_n`` to ``d_buf``) and enable inverter
     - 0.70
     - 1.00
   * - output inverter
     - 0.74
     - 0.90

The ring is ``va``, ``va_b``, ``vb``, ``vb_b``. The stage that drives a node
has the node before it in the ring on its pMOS gate and the node after it
on its nMOS gate, and logic 1 is ``va`` = ``vb`` = 1.

Floor plan
~~~~~~~~~~

Each storage node has a column of its own, with its stage and its write
gate on one nMOS strip and one pMOS strip (data terminal, write gate, node,
stage gate, supply). The columns are placed in ring order ``vb``, ``vb_b``,
``va``, ``va_b`` at a 2.52 um pitch, so the node diffusions of neighbouring
columns are 2.0 um apart in a row. No strip holds two storage nodes.

The write gates reach their enables through two GatPoly buses, ``GATE``
below the nMOS row and ``gate_b`` above the pMOS row. To make room for
them, the core devices sit in the middle of their gate windows (nMOS Activ
from y = 0.71 to 1.13 um, pMOS from 2.47 to 3.07 um). The channel between
the rows then holds two GatPoly tracks and two Metal1 rows. The nMOS stage
gate of each column runs on the lower poly track to the next column's node,
and the pMOS stage gate on the upper poly track and then Metal1 to the
previous column's node.

Four more nets must run past several columns: the two data lines, each
written into two columns, and the two nets that close the ring from the
last column back to the first. Every column has two Metal1 walls from its
nMOS row to its pMOS row (the node and the data terminal), and GatPoly is
already taken by the buses and the local tracks, so these four nets run on
Metal2 inside the core (Design review, finding 15), and the LEF covers the
Metal2 with OBS. The pins lie outside the Metal2 span. The enable inverter
and the three data inverters stand in that order ahead of the core, with
``GATE`` and ``D`` on the first two, and ``Q`` is at the right end on the
output inverter. The second data inverter's gate reaches ``D`` by a poly
bar in the channel.

.. list-table:: Layout (signoff run of this revision, ``signoff run signoff/wardix.toml``)
   :header-rows: 1

   * - Figure
     - wdx_dicelat_1
     - sg13g2_dlhq_1
   * - Width
     - 15.84 um (33 sites)
     - 8.16 um (17 sites)
   * - Area
     - 59.88 um\ :sup:`2`
     - 30.84 um\ :sup:`2`
   * - Least drawn distance between collecting diffusions of two storage nodes
     - 2.41 um (nMOS to pMOS of ring neighbours), from the generator's coordinates
     - not applicable

Timing and power
~~~~~~~~~~~~~~~~

The Liberty files ``lib/wardix_typ_1p20V_25C.lib`` and
``lib/wardix_slow_1p08V_125C.lib`` come from our characteriser
(``python -m wardix.characterise``, run by ``make lib``) on the netlist that
``signoff extract`` writes, with the kit's ``mos_tt`` and ``mos_ss`` models
at 1.20 V, 25 C and 1.08 V, 125 C. The cells are characterised and checked
at these two corners only, tt and ss. The tables use five of the kit's
seven indexes and the kit's thresholds, so every entry can be set beside
the kit's own.

.. list-table:: Liberty contents
   :header-rows: 1

   * - Group
     - Contents
   * - ``D`` to ``Q``
     - combinational, positive unate, 5 by 5 delay, slew and internal energy
   * - ``GATE`` to ``Q``
     - rising edge, 5 by 5 delay, slew and internal energy
   * - ``D`` against falling ``GATE``
     - setup and hold, 2 by 2 (D slew by GATE slew, 0.0186 and 0.6408 ns)
   * - ``D``, ``GATE``
     - capacitance, energy of edges that move no output (``D`` while closed,
       ``GATE`` with ``D`` at the stored value)
   * - cell
     - leakage in each of the six states and their mean

A setup time is the least data-to-edge time at which ``Q`` still takes the
new value and arrives no more than 10 % later than with the data long
before the edge. A hold time is the least edge-to-data time at which ``Q``
keeps the old value and never moves by more than 10 % of VDD. Both are
searched by bisection to 1 ps, and every run of the search takes solver
steps of at most 5 ps from start to end. A write that crawls through a
nearly balanced state finishes sooner under longer steps, so a coarse
step can put a setup time where the cell does not take the data.
Internal energy is the supply energy of the edge less leakage, and less
the load's CV\ :sup:`2` on a rising output.

The constraint bench (``python -m wardix.constraints CELL``, the
``constraints_*`` benches under ``signoff``) searches the setup and hold
of the first grid point (0.0186 ns on both pins) again at a 1 ps step, for
the rising and falling data of every side, and also runs the data exactly
at the Liberty's setup time. The rows ``*_constraints_agree`` and
``*_setup_taken`` in ``signoff/wardix.toml`` allow no constraint more than
5 % or 2 ps from the Liberty's, and no data edge that the cell does not
take at the Liberty's setup.

.. list-table:: Constraint bench, largest difference from the Liberty (``signoff run signoff/wardix.toml`` on this revision)
   :header-rows: 1

   * - Cell
     - tt
     - ss
     - Constraints outside 5 % or 2 ps
     - Data not taken at the Liberty's setup
   * - wdx_dicelat_1
     - 1.0 ps
     - 1.2 ps
     - 0 of 8
     - 0 of 4
   * - wdx_duplat_1
     - 1.0 ps
     - 2.1 ps
     - 0 of 16
     - 0 of 8
   * - wdx_dupdff_1
     - 1.0 ps
     - 0.6 ps
     - 0 of 16
     - 0 of 8

The tables below set the latch beside sg13g2_dlhq_1 at the kit's reference
point. The middle column is the kit cell extracted by ``signoff extract``
and characterised by the same runs as ours, and the last column is read
from the kit's own Liberty. The two kit columns agree to within a few
percent on delay, slew, setup and hold, which checks our characteriser
against a second, independent characterisation.

.. include:: latch_comparison.rst

The tables were made by ``make report`` on this revision. The ``arcs``
check of ``signoff`` simulates our tables again at points of its own choice,
and passes at both corners.

At the reference point and tt, ``D`` reaches ``Q`` in 295 ps rising and
281 ps falling, against 272 and 241 ps for sg13g2_dlhq_1, and the setup
times are 153 and 147 ps against 98 and 37 ps. A new value must pass two
inverters and a write gate and turn all four storage nodes before the
latch may close.

Transparent-write bench
~~~~~~~~~~~~~~~~~~~~~~~

``python -m wardix.transparent wdx_dicelat_1`` runs under ``signoff`` as the
``transparent_dicelat`` bench. It holds ``GATE`` high, drives ``D``
through an sg13g2_buf_1 from 0 to 1 at 1 ns and back to 0 at 21 ns, and
loads ``Q`` with an sg13g2_inv_1. A write has completed once ``Q`` and the
four storage nodes are within 10 % of VDD of the written levels and stay
there, and a write that has not completed 20 ns after ``D`` moved is
counted in ``stuck_writes``. The row ``dicelat_transparent_stuck`` in
``signoff/wardix.toml`` binds that count to 0 over 40 samples of the kit's
local mismatch at each corner (``mos_tt_mismatch`` and
``mos_ss_mismatch``), one sample a run.

.. list-table:: Transparent-write bench (``signoff run signoff/wardix.toml`` on this revision, 40 samples a corner)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Bound
   * - writes not completed after 20 ns
     - 0 of 80
     - 0 of 80
     - 0
   * - slowest write of a sample, from ``D`` at mid-rail
     - 0.23 to 0.25 ns
     - 0.37 to 0.41 ns
     -

wdx_duplat_1
------------

``wdx_duplat_1`` is the pipeline latch of *Enhanced Fault-Tolerant Data
Latches for Deep Submicron CMOS* (section 4.1) as a row cell. Its A and B
halves have their own data, enable and output, so a transient on one side
cannot write the cell. ``DA`` is inverted to ``da_b`` and written into
``va_b`` through a transmission gate while ``GATEA`` is high, and ``DB``
likewise into ``vb_b`` while ``GATEB`` is high. Writing ``va_b`` and
``vb_b`` together flips the DICE core, while one of them alone is
restored by the other three nodes. ``QA`` and ``QB`` are buffered from
``va`` and ``vb``, which no write path forces, so a one-sided write moves
neither output.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - DA, DB
     - input
     - data of side A and side B, two inverter fingers each
   * - GATEA, GATEB
     - input
     - enables, high-transparent, each for its own side
   * - QA, QB
     - output
     - stored value, read from ``va`` and ``vb``
   * - VDD, VSS
     - supply
     - rails

The cell takes a new value only while both enables are high and both data
agree. In use the A and B pins of a pair switch together, and ``signoff``
checks the cell with that as its ``legal`` input set. The Verilog model
holds the state and both outputs when one enable alone is high, and gives
X when both are high and the data disagree.

.. list-table:: Devices (L = 0.13 um)
   :header-rows: 1

   * - Group
     - nMOS W (um)
     - pMOS W (um)
   * - DICE stages, one per storage node
     - 0.42
     - 0.60
   * - data inverters and write transmission gates, each side
     - 2 x 0.42
     - 2 x 1.00
   * - enable inverters
     - 0.70
     - 1.00
   * - read inverters, then output inverters
     - 0.42, 0.74
     - 0.60, 1.12

The write path has a window of strength. It must complete the paired write
at ss, and a one-sided write must leave the unforced read node within
25 % of VDD of its rail. With one finger of 1.00 um pMOS and 0.42 um
nMOS the paired write fails for both values at both corners. With one
finger of 1.24 um pMOS (the widest the gate window takes) and 0.84 um
nMOS, writing 0 over a stored 1 fails at tt and takes 1.3 ns at ss. Two
fingers of 1.00 um and 0.42 um write both values in 0.18 ns at tt and
0.27 ns at ss, with the unforced read node 11 % from its rail. These
sizing runs were made on the schematic with the enables held open for
2 ns, by a script that is not kept in the project. The write-path bench
below holds the chosen sizes to both bounds on the extracted netlist.

Floor plan
~~~~~~~~~~

The B half is the A half mirrored, so no device carries nets of both
sides. From each cell edge inwards there are the enable inverter, one
write strip (``VSS``, ``DA``, ``da_b``, ``GATEA``, ``va_b``, ``GATEA``,
``da_b``, ``DA``, ``VSS``) whose fingers share the ``da_b`` diffusions, the
``InterlockedPair`` of ``va_b`` and ``va``, the read inverter and half of
the output stack. ``GATEA`` runs as a GatPoly bus below the nMOS row and
``gatea_b`` above the pMOS row.

The stage nMOS sit at the bottom of their gate window and the pMOS at the
top, 1.80 um apart, so ``va`` and ``va_b`` (which always hold opposite
values and collect n+ against p+) need only 0.90 um between their columns
to be 2.012 um apart. Same-value pairs sit in different halves, with the
read inverters and the output stack between them. The four ring links
between the halves run on Metal2 at y = 1.20, 1.61, 2.02 and 2.43 um,
covered by OBS in the LEF. The A pins are at the left end and the B pins
at the right, each one site wide, and ``QA`` and ``QB`` lie above the
Metal2 tracks near the middle.

.. list-table:: Layout and spacing (``signoff run`` and ``python -m wardix.qa wdx_duplat_1`` on this revision)
   :header-rows: 1

   * - Figure
     - wdx_duplat_1
     - sg13g2_dlhq_1
   * - Width
     - 13.92 um (29 sites)
     - 8.16 um (17 sites)
   * - Area
     - 52.62 um\ :sup:`2`
     - 30.84 um\ :sup:`2`
   * - ``va`` to ``va_b`` and ``vb`` to ``vb_b``, n+ to p+
     - 2.012 um
     - not applicable
   * - ``va`` to ``vb`` (same kind)
     - 4.080 um
     -
   * - ``va`` to ``vb_b`` and ``va_b`` to ``vb``
     - 5.616 um
     -
   * - ``va_b`` to ``vb_b`` (same kind)
     - 6.560 um
     -

Timing and power
~~~~~~~~~~~~~~~~

The Liberty gives each side its own arcs: ``DA`` and ``GATEA`` to ``QA``,
setup and hold of ``DA`` against falling ``GATEA``, and the same for B.
The latch group's enable is ``GATEA & GATEB``. Each arc was characterised
with the other side's pins switching with its own. One delay run measures
``QA`` and ``QB`` together with the table's load on both, and one set of
constraint and pin runs, with 1 fF on both outputs, serves both sides. The
comparison with sg13g2_dlhq_1 is in the tables of ``wdx_dicelat_1`` above
(the A side). At the reference point the duplexed latch is 0.35 ns from
data to output at tt in both senses, against 0.27 and 0.24 ns for the kit
cell, and its setup time is 0.16 ns.

Write-path bench
~~~~~~~~~~~~~~~~

``python -m wardix.write wdx_duplat_1`` runs under ``signoff`` as the
``write_duplat`` bench at tt and ss. A one-sided write holds one enable
high for 2.1 ns with that side's data opposite to the state, for both
stored values and both sides, with the other side's data either at the
stored value or opposite too. It counts the cases that change the state or
move an output by more than 10 % of VDD, and reports the largest excursion
of ``va`` and ``vb`` from their rails. The skew search drives each side's
data its own Liberty setup time plus 50 ps before its own closing edge,
moves ``GATEB`` later and earlier than ``GATEA`` by 0 to 200 ps for both
written values, and bisects to 5 ps after the first failing step.

.. list-table:: Write-path bench (``signoff sim signoff/wardix.toml write_duplat`` on this revision)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Bound
   * - one-sided writes that change the state or an output
     - 0 of 8
     - 0 of 8
     - 0
   * - read droop
     - 10.8 %
     - 10.9 %
     - 25 % at most
   * - enable skew at which the write still completes
     - 95 ps
     - 125 ps
     - 50 ps at least
   * - setup time used (Liberty)
     - 167 ps
     - 313 ps
     -

Conditions of use
~~~~~~~~~~~~~~~~~

The Liberty setup time knows nothing of strikes. A strike on the A write
path, or on a storage node, while a new value is written holds the write
back, and side B alone cannot finish it. The data must therefore arrive
at ``DA`` and ``DB`` together at least the hardened setup time before the
enables close, which is 1100 ps at tt and 1475 ps at ss
(``signoff sim signoff/wardix.toml seu_duplat`` on this revision). A block
adds it to the setup uncertainty of every path that ends at the cell. The
figure is an upper bound, because a write counts as finished only when
every node is past 90 % of its swing (see the hardening document).

A write that starts when the enables rise, with the data settled before
them, has the same weakness. The enables must then stay high for at least
the hardened open time, 1075 ps at tt and 1425 ps at ss (the strike bench
of ``seu_duplat`` on this revision's extracted netlist). A block sets it
as the least high pulse of the enables. It is an upper bound for the same
reason.

``GATEA`` and ``GATEB`` must reach the cell within 50 ps of each other at
both corners. The write-path bench shows the write completing up to 95 ps
of skew at tt and 125 ps at ss with each side's data at its own setup
time plus 50 ps.

wdx_dupdff_1
------------

``wdx_dupdff_1`` is a rising-edge flip-flop made of two write-duplexed DICE
cores. The master (``m_va``, ``m_va_b``, ``m_vb``, ``m_vb_b``) is written
from ``DA`` and ``DB`` while ``CLKA`` and ``CLKB`` are both low, and the
slave (``s_va`` ... ``s_vb_b``) from the master's read inverters
``ma_b`` and ``mb_b`` while both clocks are high. ``QA`` and ``QB`` are
buffered from ``s_va`` and ``s_vb``. Each side has its own data inverter,
clock inverters, master and slave write gates and output, as in
``wdx_duplat_1``.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - DA, DB
     - input
     - data of side A and side B, two inverter fingers each
   * - CLKA, CLKB
     - input
     - clocks, rising edge, each for its own side, one inverter gate each
   * - QA, QB
     - output
     - stored value, read from ``s_va`` and ``s_vb``
   * - VDD, VSS
     - supply
     - rails

The schematic lists the ports as ``DA DB CLKA CLKB QA QB VDD VSS``, and
the LEF lists its pins in name order, so the cell's entry in the
sign-off configuration must state its ``ports``.

.. list-table:: Devices of each side (L = 0.13 um)
   :header-rows: 1

   * - Group
     - nMOS W (um)
     - pMOS W (um)
   * - data inverter, master read inverter (``ma_b``), master and slave
       write gates
     - 2 x 0.42
     - 2 x 1.00
   * - clock inverters (``clka_b``, ``clka_bb``)
     - 0.74
     - 1.12
   * - DICE stages, two of each core
     - 0.42
     - 0.60
   * - output buffer, first and second stage
     - 0.42 and 0.74
     - 0.60 and 1.12

The master's read inverter and the slave's write gates have the two
fingers of the latch's data path, because they must complete the paired
write into the slave at ss against the core, as the data path does into
the master.

Floor plan
~~~~~~~~~~

Each half holds, from its cell edge inwards, the output inverters, the
data strip (data inverter fingers outside, master write gates inside,
sharing the inverted-data diffusions), the two clock inverters, the read
strip (the master read inverter and the slave write gates, drawn the same
way) and one DICE core. Half B is half A mirrored, except for the cores:
the master core sits in half A and the slave core in half B, and the two
meet in the middle. The two write paths stay on their own sides, and only
the cores' storage nets cross the middle.

A core split between the halves, as in ``wdx_duplat_1``, sends four ring
links across the middle, and two such cores would need eight Metal2
tracks there, more than fit under the output pins. With each core whole
in one half, four nets cross: ``m_vb_b`` and ``m_vb`` to the master core,
``s_va_b`` and ``s_va`` to the slave core.

Each core is two stage pairs that share their supply diffusion, in ring
order from left to right, so that every stage's nMOS gate takes the node
to its right and its pMOS gate the node to its left. The nMOS sit at the
bottom of their window and the pMOS at the top, 1.80 um apart. Ring
neighbours hold opposite values and are 0.90 um apart in x, and nodes of
the same value are 2.14 um apart. Six links run on Metal1 and GatPoly
inside the core, and the two that close the ring run on Metal2 at
y = 1.52 and 1.96 um. ``s_va`` and ``s_vb`` leave the slave core on a
track at 0.545 um, climb over the outer part of the read strip, where no
other track runs, and reach the output blocks at the cell edges on a track
at 2.37 um.

The clock inverters feed the write gates' buses through poly pads in the
gaps beside them. ``clk_b`` also drives the read strip's upper bus
straight up from the second clock gate, and ``clk_bb`` reaches the data
strip's upper bus over a short Metal2 jumper. The second clock inverter's
nMOS sits at the top of its window, so that the read strip's lower bus
pad fits under it.

The data and clock pins lie below the 2.37 um track, with no Metal2
under them, so the router reaches them from the bottom of the row. The
output pins sit at the cell edges, clear of Metal2 both ways. The LEF
covers all Metal2 with OBS.

.. list-table:: Layout and spacing (``signoff run`` and ``python -m wardix.qa wdx_dupdff_1`` on this revision)
   :header-rows: 1

   * - Figure
     - wdx_dupdff_1
     - sg13g2_dfrbp_1
   * - Width
     - 26.40 um (55 sites)
     - 13.92 um (29 sites)
   * - Area
     - 99.79 um\ :sup:`2`
     - 52.62 um\ :sup:`2`
   * - ring neighbours in one core, n+ to p+
     - 2.012 um
     - not applicable
   * - same value in one core (``va`` to ``vb``, ``va_b`` to ``vb_b``)
     - 2.140 um
     -
   * - across the ring (``va`` to ``vb_b``)
     - 3.829 um
     -

The figures are the same for the master and the slave core. Pairs with
one node in each core are not bound, and the deck does not measure them.


The Verilog model keeps a master and a slave. The master takes the data
while both clocks are low, or X while ``DA`` and ``DB`` disagree, and the
slave takes the master once both clocks are high. One clock rising alone
therefore holds the state and both outputs, and with skewed clocks the
slave is written at the later rising edge, with the data as it stood when
the first clock rose.

Timing and power
~~~~~~~~~~~~~~~~

As for the duplexed latch, each side has its own arcs: ``CLKA`` to ``QA``
on the rising edge, setup and hold of ``DA`` against rising ``CLKA``, and
the same for B. The ``ff`` group is clocked on ``CLKA & CLKB`` with
``DA`` as the next state. Each arc was characterised with the other
side's pins switching with its own.

A setup time is the least data-to-edge time at which the output takes the
new value and arrives no more than 10 % later after the clock edge than
with the data long before the edge. A hold time is the least edge-to-data
time at which the output, already holding the old value, keeps it and
never moves by more than 10 % of VDD. The data pin has an internal energy
for each clock level, since its edges move no output at either, and the
clock's energy is taken with the data at the stored value. Leakage is
given in all eight states of data, clock and stored value.

The constraint and pin runs load both outputs with 1 fF, and the two sides
switch together, so one set of runs serves both sides. Each side still
searches on its own output, and a time that the other side's search has
simulated is not simulated again. The clock-to-output tables load both
outputs with the table's load and measure ``QA`` and ``QB`` in one run. A
run counts only if both output edges lie in its fine window with no
solver step longer than a twentieth of their own slew.

``python -m wardix.characterise --netlist wdx_dupdff_1=cells/wdx_dupdff_1.spice
--area wdx_dupdff_1=AREA`` characterises the schematic instead, which is
how the cell was timed before its layout existed. On the schematic at tt
the clock to output delay is 339 ps rising and 331 ps falling, and the
extracted layout adds 107 and 117 ps (table below). We have not traced
which nets carry the extra delay.

The table below comes from ``make report`` on this revision. It sets the
A side beside sg13g2_dfrbp_1 characterised the same way, with ``RESET_B``
held high, and beside the kit's own Liberty.

.. include:: flipflop_comparison.rst

The flip-flop is 1.9 times the area of sg13g2_dfrbp_1, its clock to
output delay is 1.75 times as long at tt (446 against 255 ps) and 1.9
times at ss, and it takes twice the clock energy. Each clock edge
switches two inverters on each side and the gates of sixteen write-gate
fingers. Setup is 59 to 88 ps longer at tt, and hold is more negative.

For sg13g2_dfrbp_1 our runs and the kit's Liberty differ more than for the
latch. At tt our clock to ``Q`` delay is 255 ps rising and 244 ps falling,
against 287 and 262 ps in the kit's Liberty, and a run of the extracted
netlist with a 0.2 ps step gives 257 ps rising. Our setup times are 34 to
53 ps longer and our hold times 53 to 85 ps more negative than the kit's.
The kit's figures were taken with a driver, waveform or netlist that we do
not know.

Write-path bench
~~~~~~~~~~~~~~~~

``python -m wardix.write wdx_dupdff_1`` runs under ``signoff`` as the
``write_dupdff`` bench at tt and ss. The one-sided cases offer a new value
through one side alone, for both stored values and both sides: one data
pin changed while both clocks pulse (the master is offered it), both data
changed while one clock pulses and the other stays low (the master takes
it and the slave is offered it through one side), and both data changed
while one clock pulses and the other stays high. Both cores and both
outputs are read 3 ns after the clocks fall. The droop is taken on the
read node of the core being written from one side. The skew search drives
each side's data its own Liberty setup time plus 50 ps before its own
rising edge and moves ``CLKB`` later and earlier than ``CLKA``.

.. list-table:: Write-path bench (``signoff run signoff/wardix.toml`` on this revision)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Bound
   * - one-sided writes that change the state or an output
     - 0 of 12
     - 0 of 12
     - 0
   * - read droop
     - 11.7 %
     - 11.4 %
     - 25 % at most
   * - clock skew at which the write still completes
     - 145 ps
     - 170 ps
     - 50 ps at least
   * - setup time used (Liberty)
     - 240 ps
     - 428 ps
     -

Conditions of use
~~~~~~~~~~~~~~~~~

The Liberty setup time knows nothing of strikes. ``DA`` and ``DB`` must
arrive together at least the hardened setup time before the rising clock
edge, which is 1200 ps at tt and 1650 ps at ss. The slave has the
same weakness while the clock is high, so the clock must stay high for at
least the hardened high time, 1450 ps at tt and 1900 ps at ss. A
master write that starts at the falling edge, with the data settled
before it, has the same weakness, so the clock must stay low for at least
the hardened open time, 1250 ps at tt and 1700 ps at ss. All three come
from ``seu_dupdff`` in ``signoff run signoff/wardix.toml`` on this
revision, and all three are upper bounds, because a write counts as
finished only when every node of the written core is past 90 % of its
swing (see the hardening document). The high time cannot go into Liberty's minimum
pulse width, which ``signoff`` expects to disturb the cell 30 % short of
it, so a block sets it in its SDC as the clocks' minimum high pulse, and
the open time as their minimum low pulse.

``CLKA`` and ``CLKB`` must reach the cell within 50 ps of each other at
both corners. The slave changes only once both clocks are high, so ``QA``
can leave up to that skew later than its arc says, and a path that
starts at the cell loses the skew at launch whatever it ends at. A block
therefore sets 100 ps of setup uncertainty on the whole clock domain of
the duplexed cells (50 ps at launch and 50 ps at capture) and 50 ps of
hold uncertainty, and adds the hardened setup time on every path that ends
at a duplexed cell.

Conditions of use in a block
----------------------------

The figures below are the ones a block's constraints must carry. They come
from ``seu_duplat`` and ``seu_dupdff`` in ``signoff run
signoff/wardix.toml`` on this revision. ``python -m wardix.conditions``
(in ``make test``, after the sign-off) compares them with what the strike
benches of that run wrote, and with the numbers in the routed block's SDC,
so a stale table or a stale SDC fails.

.. list-table:: Conditions of use of the duplexed cells
   :header-rows: 1

   * - Cell
     - Hardened setup, tt (ps)
     - Hardened setup, ss (ps)
     - Hardened open, tt (ps)
     - Hardened open, ss (ps)
     - Hardened high, tt (ps)
     - Hardened high, ss (ps)
     - A and B skew (ps)
   * - wdx_duplat_1
     - 1100
     - 1475
     - 1075
     - 1425
     -
     -
     - 50
   * - wdx_dupdff_1
     - 1200
     - 1650
     - 1250
     - 1700
     - 1450
     - 1900
     - 50

The table holds at tt and ss, the two corners of the characterisation. At
ss and -40 C the writes are slower, the hardened times are longer than
the ss figures and struck writes were lost with them, so it does not
cover a block that runs colder on slow silicon.

A block sets the skew bound twice as setup uncertainty on the whole clock
domain of the duplexed cells (50 ps at launch and 50 ps at capture), and
once as hold uncertainty. It adds the largest hardened setup time at ss
to the setup uncertainty of every clock or enable pin of a duplexed cell.
It sets three minimum pulse widths from the figures at ss: the latches'
largest hardened open time as the enables' high pulse, the flip-flops'
largest hardened open time as the clocks' low pulse, and their largest
hardened high time as the clocks' high pulse.
