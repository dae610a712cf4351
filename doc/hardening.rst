Hardening
=========

A particle strike is modelled as a current pulse into one net of the
extracted cell. We strike every net except the supplies, one at a time,
and ask whether the cell still holds the value it should 3 ns later. The
pulse is a double exponential of exact charge Q,

.. code-block:: text

   i(t) = Q / (tf - tr) * (exp(-(t - t0) / tf) - exp(-(t - t0) / tr)),  t >= t0

drawn from a net at logic 1 (an nMOS drain collects) and pushed into a net
at logic 0 (a pMOS drain collects). The level is read from an unstruck run
at the strike time.

The strike bench
----------------

``python -m wardix.seu bench CELL`` runs under ``signoff`` once for each
corner, on the netlist that ``signoff`` extracted and with its model
header. It takes the pulse and the ceiling Qmax from the corner's locked
parameters (``seu_rise_ps``, ``seu_fall_ps``, ``seu_qmax_fc``) and stops
when any of them is missing. Outside ``signoff``, ``python -m wardix.seu
bench CELL --netlist FILE --corner NAME`` strikes any netlist of the cell
(the schematic, before the layout is drawn) with the corner's models and
parameters from ``signoff/wardix.toml``, and writes under
``build/seu-local``.

The deck holds flat copies of the cell. A copy's body is written out with
its nets renamed (``va`` becomes ``va_c12``), so the strike source reaches
an inner net by a plain node name and no top-level node can share a name
with an inner one. Each input is driven by the kit's sg13g2_buf_1 and each
output loads one sg13g2_inv_1, so a strike on ``D`` or ``GATE`` is a
transient on a real line. The storage nodes start from ``.ic``.

Strikes at Qmax run one after another in one copy, a slot each. A slot
is a strike and its read 3 ns later, so every slot is judged exactly as a
run of its own would be. Hold slots of one condition share a copy, and
closing-edge slots of one edge and one offset share a copy with the data
going 1, 0, 1 and so on, so that each slot starts from the value the slot
before it wrote. At each read every storage node must also be within
10 % of the supply of its rail. A slot that upsets the cell or fails that
check ends the copy, and the slots after it run again in a new copy from
``.ic``. On the extracted ``wdx_duplat_1`` at tt this takes 119 CPU s for
the whole bench, against 265 CPU s with a copy for every strike, with the
same figures (``python -m wardix.seu bench wdx_duplat_1 --netlist
build/extracted/wdx_duplat_1.spice --corner tt --ratio 1.2``).

.. list-table:: Strike conditions of a latch
   :header-rows: 1

   * - Condition
     - Set-up
     - Judged
   * - hold
     - ``GATE`` low, stored 0 and 1, each with ``D`` at 0 and 1
     - storage nodes 3 ns after the strike, against the stored value
   * - closing edge
     - ``GATE`` high, ``D`` takes its new value 0.3 ns into the slot and
       the ``GATE`` source falls at 2.3 ns, strike 100 ps or 300 ps
       before the edge reaches mid-rail at the cell's pin
     - storage nodes 3 ns after the edge, against ``D``

A flip-flop is also struck in hold at both clock levels, and before both
of its closing edges. A storage node that ends between 20 % and 80 % of
the supply counts as an upset.

Each net is first struck at Qmax. A net that upsets is then searched on
a log scale from 0.1 fC, halving the bracket at most 12 times and
stopping once the upper end is within a set ratio of the lower. The
critical charge is the least charge seen to upset the cell, so it lies
at most that ratio above the true threshold. CI uses a ratio of 1.2 and
``make report`` one of 1.05.

The bench refuses a run in which the struck net moved by less than
0.1 V at Qmax, because the current then went somewhere else, and a
netlist without the labelled storage nodes. It also refuses an unstruck
copy that does not hold its value. It prints these counts, and writes
one row for every strike (net, condition, strike time, corner, critical
charge or "no upset up to 1000 fC", peak excursion) to
``build/seu/CELL/CORNER.csv``.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``storage_strikes``, ``storage_upsets``
     - hold strikes on the storage nodes, and how many upset at Qmax
   * - ``hold_strikes``, ``hold_upsets``
     - the same for every net
   * - ``edge_strikes``, ``edge_upsets``
     - strikes before the closing edge, and how many upset at Qmax
   * - ``upsets``
     - hold and edge upsets together, and the losses of every placed
       write strike
   * - ``late_strikes``, ``late_losses``
     - duplexed cells: late-data strikes with the closing edge at the
       hardened setup time, one for each net and written value, and how
       many lose the write
   * - ``open_strikes``, ``open_losses``
     - duplexed cells: the same for a write that starts at the opening
       edge, with the closing edge at the hardened open time
   * - ``slave_strikes``, ``slave_losses``
     - duplexed flip-flops: the same for the slave's write
   * - ``unstruck_nets``
     - nets of the netlist that some condition left unstruck, including
       nets of a search's set that an open instant missed or that no
       placed strike confirms for a written value
   * - ``hardened_setup_ps``, ``hardened_open_ps``, ``hardened_high_ps``
     - duplexed cells: the hardened setup and open times, and a
       flip-flop's hardened high time
   * - ``retries``
     - transients run again at half the step after the solver stopped

A net that upsets at Qmax is searched in a copy of its own, and all such
copies with one strike time share a deck, whose transients run every open
search at once.

Breakpoints cover each pulse out to six fall times, at twice the rise time
over the first five rise times, then 0.8 and 1.6 times the fall time.
Without them the solver strides over the tail, and a 5 ps, 50 ps pulse
into a 10 fF capacitor delivers 9 % too much charge. The grid is the
coarsest that keeps the charge into 10 fF between 0.1 % short of Q and 1 %
over it for both pulse shapes, because a little more charge than Q is the
safe side of every hardening figure and less is not. It delivers 0.71 %
over Q with the 20 ps, 200 ps pulse and 0.87 % over with the 5 ps, 50 ps
pulse, at the bench's options and 100 ps step, and a grid a ninth coarser
puts the short pulse 1.1 % over. Against the grid of the previous
revision, which was eight times finer, the hold and edge trains of
``wdx_duplat_1`` at tt take 21,424 time points instead of 44,758.

The bench runs at a largest step of 100 ps, except where it times a write
(below), and keeps only the vectors it reads back, which took a fifth off
the CPU of the hold and edge trains of ``wdx_duplat_1``. Now and then the
solver stops with "timestep too small" on a slow edge taken in 100 ps
steps. The bench then runs that transient again at half the step, twice
at most, and prints the count as ``retries``.

wdx_dicelat_1 in CI
-------------------

The pulse is tr = 20 ps, tf = 200 ps and Qmax = 1000 fC at both corners.
These figures come from ``seu_dicelat`` in ``signoff run
signoff/wardix.toml`` on this revision.

.. list-table:: Strikes at Qmax
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - storage nodes, hold (upsets of strikes)
     - 0 of 16
     - 0 of 16
   * - every net, hold
     - 6 of 44
     - 6 of 44
   * - every net, before the closing edge
     - 28 of 44
     - 26 of 44
   * - nets left unstruck
     - 0
     - 0
   * - runs, CPU s
     - 31, 58
     - 31, 51

No strike on a storage node in hold upsets the latch up to 1000 fC at
either corner, which is what the DICE core is for. The hold upsets are
all on the lines that feed the write gates:

.. list-table:: Hold upsets (critical charge in fC, ratio 1.2)
   :header-rows: 1

   * - Net
     - Condition
     - tt
     - ss
   * - ``GATE``
     - stored and ``D`` differ
     - 100
     - 65
   * - ``gate_b``
     - stored and ``D`` differ
     - 75
     - 56
   * - ``d_buf``
     - stored 1, ``D`` = 1
     - 237
     - 750
   * - ``d_b``
     - stored 0, ``D`` = 0
     - 274
     - 750

A strike on the enable opens the write gates and writes ``D``. A strike
on a data line at the level of the node it feeds drives the line past the
rail, far enough to open a write gate that is off, and writes the wrong
value. Both are the plain latch's own weakness, and the reason for the
write-duplexed cells, whose two halves have their own data and enables.

Before the closing edge, every storage node upsets the latch at 133 to
205 fC and both data lines at 154 to 205 fC (tt), and ``D`` itself does
at 87 to 562 fC. The write gates are still on and each data line joins
two storage nodes, so a struck node can reach its partner through the
line before the edge closes. We have not traced which path sets the value
in each case. The enable nets, ``d_n`` and ``Q`` never upset the latch.
These results are listed as they are, and no specification row binds them
for the plain DICE cells (Design review, finding 8).

Late data on the duplexed latch
-------------------------------

wdx_duplat_1 writes ``va_b`` from ``DA`` through a transmission gate that
``GATEA`` opens, and ``vb_b`` from ``DB`` through one that ``GATEB``
opens. It takes a new value only when both enables are high and both data
agree, so the A and B pins of a pair switch together in use, and the
bench drives ``DA`` with ``DB`` and ``GATEA`` with ``GATEB``, each pin
through its own sg13g2_buf_1. ``QA`` and ``QB`` each load one
sg13g2_inv_1. The hold and closing-edge strikes are those of the plain
latch, with ``DA`` = ``DB`` at 0 and 1 in hold.

A strike while a new value is written can hold the write back past the
closing edge. The bench finds the hardened setup time in five steps at
each corner:

#. Control. With both enables held high and the old value stored, the
   ``DA`` and ``DB`` sources switch at 0.5 ns. The data arrive where
   ``DA`` crosses mid-rail at its pin (``DB`` must cross within 1 ps of
   it), and a write is complete once all four storage nodes stay past
   90 % of the swing towards the new value. The strike instants are the
   arrival and every 50 ps after it up to the unstruck write's
   completion, for each written value.
#. Strikes with the enables open. Every net but the other side's write
   path (``DB``, ``db_b``, ``GATEB`` and ``gateb_b``, which the cell's
   description names) is struck at Qmax at every instant, for each
   written value, in slots of 3 ns with the written value going 1, 0, 1
   and so on. Each struck write's time is counted the same way from the
   arrival, leaving out the struck node when it is a storage node. Every
   instant whose write took within 15 ps of the longest write of its net
   and value is then run again at a 20 ps step, and that time replaces
   the first. At the usual 100 ps step the worst struck write at ss ended
   7 ps early against a run at 1 ps and reltol 1e-4, and at 20 ps 2 ps
   early. The control is timed at 20 ps too.
#. The hardened setup time is the longest of these writes rounded up to
   the next 25 ps: a write of 1000.0 ps gives 1000 ps and one of
   1000.1 ps gives 1025 ps. No margin is added for the enable's own fall.
   The closing edge is where the enable crosses mid-rail at its pin, and
   its source is placed from the driver's delay in the closing-edge
   control run.
#. Confirmation. Each net's worst instant for each written value runs
   again, the enables reopening at the start of each slot and closing the
   hardened setup time after the arrival. Each strike must leave the new
   value written 3 ns after the edge. These are ``late_strikes``, and a
   loss counts in ``late_losses`` and ``upsets``. A net of the set with no
   such strike for a value counts in ``unstruck_nets``. The other instants
   are not run with the edge placed, because a write that has completed
   before the edge with the enables open is then held by the core. The
   bench refuses a slot whose enable did not close, or one struck on a
   storage node whose edge lands more than 5 ps from its place (the struck
   node reaches the enable through the write gate's overlap capacitance).
#. A step early. The strike with the longest write runs again with the
   edge 25 ps earlier, beside unstruck copies at both setup times, whose
   edges must land within 5 ps of their place and which must keep the
   write. The bench prints whether that strike loses the write. If it
   does not, it says so and the figure stands.

Each late strike has a row in ``build/seu/CELL/CORNER-late.csv``: the
net, the written value, the instant, the strike time, the write's time
with the enables open (and at the search's step, where it was timed
again), whether the write was kept where it was placed at the setup time,
and the peak excursion and level of the struck net.

The figures below come from ``seu_duplat`` in ``signoff run
signoff/wardix.toml`` on the extracted netlist of this revision.

.. list-table:: wdx_duplat_1, strikes at Qmax (tr = 20 ps, tf = 200 ps)
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - storage nodes, hold (upsets of strikes)
     - 0 of 16
     - 0 of 16
   * - every net, hold
     - 0 of 64
     - 0 of 64
   * - every net, before the closing edge
     - 0 of 64
     - 0 of 64
   * - late strikes with the enables open
     - 120
     - 204
   * - late strikes placed at the hardened setup time (losses of strikes)
     - 0 of 24
     - 0 of 24
   * - longest struck write
     - ``DA``, writing 1, 150 ps after the arrival: 1086 ps
     - ``DA``, writing 1, 300 ps after the arrival: 1457 ps
   * - hardened setup time
     - 1100 ps
     - 1475 ps (bound 2000 ps)
   * - that strike with the edge 25 ps earlier
     - write kept
     - write kept
   * - runs, CPU s
     - 19, 195
     - 19, 256

No strike on any net upsets the duplexed latch up to 1000 fC in hold or
100 ps and 300 ps before the closing edge, at either corner, including the
enables and data lines that upset the plain latch. A late strike can only
delay the write, and the data must arrive 1.475 ns before the closing edge
at ss for every such write to finish. The figure at ss is 25 ps above the
previous revision's, because the longest write, timed again at 20 ps,
ends 8 ps later than at 100 ps and crosses a step of the rounding.

A struck storage node is left out of its own write's end. Once the other
three nodes hold the new value it returns by itself, as from any single
upset of the core, and the confirmation run checks that it does. Counted
in, ``va`` struck at the last instant set the figure at 1275 ps (tt) and
1650 ps (ss), most of it the node's return after the strike.

The 90 % rule still gives a bound. Once enough nodes are past their
switching points the core finishes the flip by itself, so a write can be
kept with the edge before all four nodes reach 90 %. At both corners the
strike with the longest write, on ``DA``, still leaves the new value
written with the edge 25 ps earlier, so the figure is not shown to be the
least setup time. The case is listed in ``signoff/pending``.

The duplexed flip-flop
----------------------

wdx_dupdff_1 is struck like the latch, with ``DA`` driven with ``DB`` and
``CLKA`` with ``CLKB``. In hold it is struck at both clock levels, both
stored values and both data values, and before the closing edge it is
struck ahead of the rising edge, where the master closes, and ahead of
the falling edge, where the slave closes. An edge slot of the rising edge
starts with the clock falling, so the slave holds the old value while the
master takes the new one, and the rising edge writes it into the slave.

Late data is searched at the master's edge as for the latch, with the
clock held low. The slave stays closed through such a slot, so after each
read the clock pulses high for 0.7 ns and the slave takes the value too,
and the next slot starts with both cores at its stored value. The struck
nets are all but ``DB``, ``db_b``, ``CLKB``, ``clkb_b`` and ``clkb_bb``.

The slave's write is searched the same way from the rising edge. A slot
lets the master take the new value with the clock low, raises the clock
1.2 ns after the data, and strikes every net but the B side's slave write
path (``CLKB``, ``clkb_b``, ``clkb_bb`` and the master's read inverter
``mb_b``) at every 50 ps from the rising edge at the pins until the
unstruck write of the slave is complete. The master's storage nodes are
in the set, because a struck master node flips the read inverter that
writes the slave. With the clock held high each struck write's time
gives the hardened high time, the longest rounded up to 25 ps, and each
net's worst instant for each value runs again with the falling edge that
long after the rising edge. These are ``slave_strikes``, and a lost write
counts in ``upsets``. Each slave strike has a row in
``build/seu/CELL/CORNER-slave.csv``.

The figures below come from ``seu_dupdff`` in ``signoff run
signoff/wardix.toml`` on the extracted netlist of this revision.

.. list-table:: wdx_dupdff_1, strikes at Qmax (tr = 20 ps, tf = 200 ps)
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - storage nodes, hold (upsets of strikes)
     - 0 of 64
     - 0 of 64
   * - every net, hold
     - 0 of 192
     - 0 of 192
   * - every net, before a closing edge
     - 0 of 192
     - 0 of 192
   * - late strikes with the clock open
     - 266
     - 437
   * - late strikes placed at the hardened setup time (losses of strikes)
     - 0 of 38
     - 0 of 38
   * - longest struck write of the master
     - ``m_vb_b``, writing 1, 200 ps after the arrival: 1195 ps
     - ``m_vb_b``, writing 1, 400 ps after the arrival: 1640 ps
   * - hardened setup time
     - 1200 ps
     - 1650 ps (bound 2000 ps)
   * - slave strikes with the clock open
     - 300
     - 480
   * - slave strikes placed at the hardened high time (losses of strikes)
     - 0 of 40
     - 0 of 40
   * - longest struck write of the slave
     - ``m_vb``, writing 1, at the rising edge: 1429 ps
     - ``m_vb``, writing 1, at the rising edge: 1879 ps
   * - hardened high time
     - 1450 ps
     - 1900 ps (bound 2000 ps)
   * - both worst strikes with the edge 25 ps earlier
     - both writes kept
     - both writes kept
   * - runs, CPU s
     - 31, 1125
     - 31, 1593

No strike on any net upsets the flip-flop up to 1000 fC in hold at
either clock level, or 100 ps and 300 ps before either closing edge, at
either corner. The master's search ends on a struck storage node that is
left out of its own write's end, ``m_vb_b``, so the write of the other
three nodes sets its figure. The slave's ends on the master node ``m_vb``
struck as the clock rises. ``m_vb`` drives ``mb_b``, the read inverter
that writes the slave's B side, so the strike delays that side of the
write, and the slave's write ends 1.9 ns after the edge at ss. That is
250 ps later than the longest write among the slave's own nets, which set
the previous revision's figure of 1650 ps. As for the latch, both worst strikes still
leave the new value written with the edge 25 ps earlier, so the figures
are upper bounds and not shown to be the least. The runs and CPU times of
both cells include the opening-edge search below, and were taken in a
clean clone of this revision with the other benches of the run sharing
the machine's eight cores.

Both searches are checked at one point by a second simulation in the unit
tests, outside the bench. For ``wdx_duplat_1`` a deck written by hand
places the worst late strike of the schematic at tt (``DA``, 100 ps after
the arrival) with the enables held open and with the closing edge at the
hardened setup time and a step earlier. For ``wdx_dupdff_1`` a deck of the
same kind places the worst slave-write strike of the schematic at tt
(the master node ``m_va`` at the rising edge, writing 1, 1325 ps), on a
copy of the schematic with ``m_va`` brought out as a port so that the
source reaches it. In each, the struck write with the clock held open
must take between the figure less 25 ps and the figure, and the value
must be kept with the edge at the figure.

Writes from the opening edge
----------------------------

A latch whose data settle before its enables rise has only the enables'
high time to write, and a flip-flop's master only the clock's low time.
Neither the hardened setup time nor the hardened high time bounds such a
write, so both duplexed cells have a third search, from the opening edge,
at each corner:

#. Control. A slot starts with the written stage closed and the old value
   stored. ``DA`` and ``DB`` move to the new value at 0.3 ns, and the
   stage opens at 1.5 ns: the latch's enables rise, the flip-flop's clocks
   fall. The opening edge is where the first clock pin crosses mid-rail
   (the second must cross within 1 ps of it), and the unstruck write is
   timed from it with the stage held open.
#. Strikes with the stage open, on the set of the late-data search (every
   net but ``DB``, ``db_b`` and the B clock or enable nets), at Qmax at
   the opening edge and every 50 ps after it until the unstruck write has
   completed, for each written value. The instants within 15 ps of the
   longest write are timed again at 20 ps.
#. The hardened open time is the longest of these writes rounded up to
   the next 25 ps.
#. Confirmation. Each net's worst instant for each written value runs
   again with the closing edge the hardened open time after the opening
   edge. These are ``open_strikes``; a loss counts in ``open_losses`` and
   ``upsets``, and a net of the set that an instant missed, or that has no
   such strike for a value, counts in ``unstruck_nets``.
#. A step early, as for late data.

In the flip-flop each slot starts with the clock rising, so the slave
takes what the slot before it wrote into the master and both cores hold
the slot's stored value before the data move. Each strike has a row in
``build/seu/CELL/CORNER-open.csv``.

The write searches need only the closing edges that the hold and edge
strikes timed, so after those the bench runs them side by side, one
process each, on as many of the cores it may use (three searches of the
flip-flop, two of the latch), each in run folders of its own. The figures
are the same as with the searches one after another.

The figures below come from the strike bench on the extracted netlists of
this revision (``python -m wardix.seu bench CELL --ratio 1.2 --netlist
build/extracted/CELL.spice --corner C``, the command that ``seu_duplat``
and ``seu_dupdff`` run under ``signoff``).

.. list-table:: Writes from the opening edge, strikes at Qmax (tr = 20 ps, tf = 200 ps)
   :header-rows: 1

   * - Figure
     - ``wdx_duplat_1``, tt
     - ``wdx_duplat_1``, ss
     - ``wdx_dupdff_1``, tt
     - ``wdx_dupdff_1``, ss
   * - strikes with the stage open
     - 120
     - 192
     - 304
     - 494
   * - strikes placed at the hardened open time (losses of strikes)
     - 0 of 24
     - 0 of 24
     - 0 of 38
     - 0 of 38
   * - longest struck write
     - ``DA``, writing 1, 100 ps after the enables rise: 1060 ps
     - ``DA``, writing 1, 250 ps after the enables rise: 1421 ps
     - ``m_vb``, writing 1, 350 ps after the clocks fall: 1234 ps
     - ``m_vb_b``, writing 1, 450 ps after the clocks fall: 1678 ps
   * - hardened open time
     - 1075 ps
     - 1425 ps (bound 2000 ps)
     - 1250 ps
     - 1700 ps (bound 2000 ps)
   * - that strike with the edge 25 ps earlier
     - write kept
     - write kept
     - write kept
     - write kept

No strike loses a write at the hardened open time. The latch's figures
are 25 ps (tt) and 50 ps (ss) below its hardened setup times, and the
flip-flop's 50 ps above its own, both on master nodes struck late in the
write. A strike probe of an earlier revision lost 31 of 152 latch writes
at ss with a 1.0 ns enable pulse, and 3 of 228 master writes with a
1.4 ns low phase (Design review, finding 26); both are short of the
figures here.

The 90 % rule gives a bound here too. A deck written by hand, outside the
bench, places the worst opening-edge strike of the latch's schematic at
ss (``DA``, writing 1, 200 ps after the enables rise, 1321 ps with them
held open, 1325 ps rounded up) with the enables falling at the hardened
open time, and the latch keeps the value. The same deck with the enables
falling 100 ps earlier keeps it too, and so do 150 and 175 ps earlier;
at 200 ps earlier (1125 ps) the write is lost. The least open time for
that strike is therefore between 1125 and 1150 ps, 175 to 200 ps below
the figure. The unit test that asks for the loss 100 ps short stays in as
a listed miss (``test:open_time_least`` in ``signoff/pending``).

Critical charge beside the kit's cells
--------------------------------------

``make report`` strikes every net of our three cells, sg13g2_dlhq_1 and
sg13g2_dfrbp_1, each extracted by ``signoff extract``, with a shorter pulse
(tr = 5 ps, tf = 50 ps) at tt and ss, and a search ratio of 1.05. The
figures below come from that run on this revision (``python -m wardix.seu
report``, 20 CPU minutes, 12 of them on sg13g2_dfrbp_1's 16 conditions).

.. list-table:: Hold strikes, 5 ps and 50 ps pulse (upsets of strikes up to 1000 fC, least critical charge)
   :header-rows: 1

   * - Cell
     - Storage nodes, tt
     - Storage nodes, ss
     - Every net, tt
     - Every net, ss
   * - wdx_dicelat_1
     - 0 of 16
     - 0 of 16
     - 6 of 44, 32.8 fC (``gate_b``)
     - 4 of 44, 23.7 fC (``gate_b``)
   * - wdx_duplat_1
     - 0 of 16
     - 0 of 16
     - 0 of 64
     - 0 of 64
   * - wdx_dupdff_1
     - 0 of 64
     - 0 of 64
     - 0 of 192
     - 0 of 192
   * - sg13g2_dlhq_1
     - 8 of 8, 9.0 fC (``qint``)
     - 8 of 8, 7.2 fC (``qint``)
     - 23 of 48, 9.0 fC (``qint``)
     - 23 of 48, 7.2 fC (``qint``)
   * - sg13g2_dfrbp_1
     - 22 of 32, 10.7 fC (``net6``)
     - 22 of 32, 8.4 fC (``net2``)
     - 60 of 160, 10.7 fC (``net6``)
     - 58 of 160, 8.4 fC (``net2``)

The kit's latch loses its value to 9 fC on its storage node, and the
kit's flip-flop to 11 fC. No storage node of our plain latch upsets it up
to 1000 fC, and its least critical charge in hold, on the enable, is more
than three times the kit latch's. No net of the duplexed latch or of the
duplexed flip-flop upsets the cell up to 1000 fC, in hold or before a
closing edge, at either corner. For sg13g2_dfrbp_1 the storage nodes are
the master's ``net4`` and ``net6`` and the slave's ``net5`` and ``net2``.

Each cell's table gives the least critical charge of each net over the
hold conditions and over the closing-edge conditions, with the condition
that gives it.

.. include:: hardening_tables.rst

.. figure:: critical_charge.png

   Least critical charge of each net in hold, from the same run. A hatched
   bar marks a net that does not upset the cell up to 1000 fC.

Pair strikes
------------

One struck node pulls at most one neighbour into contention, and the
other two nodes restore both. Two nodes struck together can flip the
core, and each of the six pairs does so for one stored value or both:

.. list-table:: Pairs that flip a DICE core
   :header-rows: 1

   * - Stored
     - Pairs
   * - 1
     - ``va`` with ``vb`` and ``va_b`` with ``vb_b`` (same value), ``va_b``
       with ``vb`` and ``vb_b`` with ``va`` (each turns off the other's
       restoring device)
   * - 0
     - ``va`` with ``vb`` and ``va_b`` with ``vb_b`` (same value), ``va``
       with ``va_b`` and ``vb`` with ``vb_b``

These are the pairs whose collecting diffusions the spacing deck keeps
apart. ``python -m wardix.seu pairs`` (in ``make report``) checks the
table by simulation. It strikes both nodes of every pair at once with the
same charge, in every hold condition of the cell, and searches for the
least charge that flips it. It fails if a pair outside the table flips
the cell, and names any pair in the table that does not. The run below,
on this revision, used the report's 5 ps, 50 ps pulse at tt and ss and
took 488 CPU s, 400 of them on ``wdx_dupdff_1``, whose two cores give four
times the latch's pairs in twice the hold conditions.

.. include:: hardening_pairs.rst

Every pair in the table flips ``wdx_dicelat_1`` at 4.5 to 20.5 fC on
each node, and no other pair flips it up to 1000 fC at either corner. The
same holds for each core of the duplexed cells, at 6.5 to 21.3 fC for
``wdx_duplat_1`` and 7.0 to 25.5 fC for the master and slave cores of
``wdx_dupdff_1``. A
pair strike needs about as little charge as a single strike on the kit
latch's storage node, so the hardening rests on keeping each pair's
collecting diffusions far enough apart that one particle track rarely
reaches both.

Storage spacing
---------------

A pair strike needs one particle track to reach both collecting
diffusions, so every pair of storage nodes is kept 2.0 um apart, edge to
edge, in both stored values. A node at 1 collects at its n+ source and
drain diffusions and a node at 0 at its p+ ones. Same-value pairs are
therefore measured n+ to n+ or p+ to p+, and opposite-value pairs n+ to
p+ across the well edge. The 2.0 um is a library rule with margin, about
four contacted diffusion widths, not a measured collection length.

``qa/storage_spacing.lvs`` is a KLayout LVS deck in Ruby with its macros
in ``qa/spacing.rb``, and ``python -m wardix.qa CELL`` runs it in batch
mode. The deck extracts the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos``
devices from the GDS and compares the netlist with the schematic, so
each storage net is found through the cross-reference by its schematic
name. Every storage label in the top cell must sit on the layout net
that matched its name, because the strike bench finds the nodes by
those labels. The collecting diffusion of a node is its net's shapes on
the n+ or p+ source and drain layer (Activ outside the gates), not the
whole strip. Each of the twelve distances goes into a report database
(``build/qa/CELL/storage_spacing.lyrdb``, one category per pair and
value, with the closest edges) and a short table. Under ``signoff`` the
driver also checks that the extracted netlist it is given holds every
storage net, and prints ``spacing_min_um`` and ``measurements``.

.. list-table:: wdx_dicelat_1, collecting diffusions (``python -m wardix.qa wdx_dicelat_1`` on this revision)
   :header-rows: 1

   * - Pair
     - Stored 1
     - Stored 0
     - um (both)
   * - ``va``, ``va_b``
     - n+ to p+
     - p+ to n+
     - 2.407
   * - ``va``, ``vb``
     - n+ to n+
     - p+ to p+
     - 4.520
   * - ``va``, ``vb_b``
     - n+ to p+
     - p+ to n+
     - 2.407
   * - ``va_b``, ``vb``
     - p+ to n+
     - n+ to p+
     - 7.166
   * - ``va_b``, ``vb_b``
     - p+ to p+
     - n+ to n+
     - 4.520
   * - ``vb``, ``vb_b``
     - n+ to p+
     - p+ to n+
     - 2.407

Neighbouring columns hold opposite values, so their nearest collecting
diffusions are diagonal: 2.0 um across between the columns and 1.34 um
between the nMOS and pMOS rows give 2.407 um. Same-kind diffusions of
neighbouring columns are 2.0 um apart but never collect together.

Planted fault: storage pair too close
-------------------------------------

``tests/faults/storage_pair_close.patch`` mirrors the second
``InterlockedPair`` of ``wdx_dicelat_1``, so the columns run ``vb_b``,
``va``, ``vb``, ``va_b`` and the ``va`` and ``vb`` stages stand side by
side. The two ring links that are no longer neighbours cross the middle
on Metal2, and the output reads ``va_b`` on the lower poly track. The
patched cell is clean in the kit's DRC and in abutment and matches its
schematic in LVS, and ``va`` to ``vb`` falls to 1.150 um (n+ to n+ at 1,
p+ to p+ at 0). The faults check rebuilds the layout with ``make cells``
and runs the ``dicelat_spacing`` row alone, which fails.

Planted fault: interlock cut
----------------------------

``tests/faults/interlock_cut.patch`` takes the pMOS gate of the ``va``
stage off ``vb_b`` and ties it to ``va_b``, in the schematic and in the
generator alike, so that stage becomes a plain inverter of ``va_b``. The
patched cell is DRC clean and matches its patched schematic in LVS, with
the storage labels in place. ``signoff``'s faults check applies the patch
to a copy, rebuilds the layout with ``make cells`` and simulates the
``dicelat_storage_upsets`` row alone. The bench finds 4 storage upsets
at tt and at ss, so the row fails and the fault is caught.

Limits of the bench
-------------------

The critical charge depends on the pulse shape as well as its charge.
The unit test that compares the 5 ps, 50 ps pulse with a 10 ps flat
pulse of the same charge on ``qint`` of sg13g2_dlhq_1 (hold, stored 1,
tt) finds 9.0 fC and 6.3 fC, which is 30 % apart against the 20 % the
test asks for. The longer pulse gives the latch time to restore part of
its charge as it arrives. The case is kept as a listed miss in
``signoff/pending``. With the bench's grid the double exponential
delivers 0.87 % more than its charge into 10 fF and the flat pulse
within 0.01 %, so the difference is the circuit's (both figures were
taken again on this revision, and so were the 9.0 and 6.3 fC).

A node that holds at Qmax is reported as "no upset up to 1000 fC" from
that one run. Upsets that occur only below Qmax would not be seen, and
the bench does not look for them.
