Design review
=============

Before any cell was drawn, the plan was reviewed against the requirements
by reviewers who had no part in writing it. They worked concrete cases
through it (storage-node pairs, the template against the kit's rules, step
sizes, clock skew, the CPU budget) and reported only faults they could
show with a failing case. The plan was then fixed, and findings 1 to 10
below are carried in it. A second review of the fixed plan found cases 11
to 14, a third review, after the first cell was drawn, found cases 18
to 22 in the revised plan and the extended specification, and a fourth,
after the three core cells were built, found cases 23 to 27 in the
revised strike program and the CI budget. The plan now carries a fix for
each, and most of them are rows of the locked specification. Where the
bench or the cell that checks a fix is not built yet, the fix stands open
in ``signoff/pending``, under its locked rows or as a ``review:`` row of
its own.

No requirement was eased in any of the four reviews. The storage nodes are
``va``, ``va_b``, ``vb`` and ``vb_b`` in ring order, as in the schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Only the two same-value pairs were treated as sensitive. Storing 1,
       a strike that charges ``va_b`` and discharges ``vb`` turns off each
       node's restoring device and the cell settles at 0. The same holds
       for ``vb_b`` with ``va`` (storing 1) and for ``va`` with ``va_b``
       and ``vb`` with ``vb_b`` (storing 0), so all six pairs flip the cell
       for one stored value. The opposite-value pairs collect at the n+ of
       one node and the p+ of the other, which an n+ to n+ and p+ to p+
       deck never measures, and an ``InterlockedPair`` with a shared source
       put such a pair 0.64 um apart.
     - high
     - Every pair is measured at both stored values between its collecting
       diffusions, n+ to p+ included. No two storage nodes share a
       diffusion, and ``InterlockedPair`` takes a separation. A pair-strike
       bench checks the list of pairs by simulation.
     - The QA deck measures all twelve distances of ``wdx_dicelat_1`` in
       CI (least 2.407 um, n+ to p+), with unit cases at 1.99 and 2.01 um
       and one across the well edge. The pair-strike bench in ``make
       report`` finds that exactly the eight listed pair and value cases
       flip the latch, at tt and ss.
   * - 2
     - The deck was to check the pairs that the pair bench finds, but that
       bench runs outside CI, so in CI the deck had a stale input or none.
     - medium
     - The deck takes the pairs from the schematic net names and the DICE
       core's table of pairs. The pair bench only confirms that table.
     - The QA deck runs in CI as the ``qa_dicelat`` bench and takes the
       storage nets from its own table of the DICE core. It measures every
       pair at both values, so the pair bench cannot narrow it.
   * - 3
     - The CI budget was several times too small. At 0.35 to 0.5 s of
       ngspice start-up and 1 to 2.5 s a run, ten cells need about 14,000
       characterisation runs (66 constraint tables of 16 points at 6 to 8
       steps and 16 arc families of 49 points, at two corners), far beyond
       the 45 CPU minutes planned.
     - high
     - One ngspice process for each table, 5 ps steps for pass or fail
       runs, states set by ``.ic`` and 3 by 3 constraint grids. The core
       three and the block are budgeted at 86 CPU minutes, and the full
       library is planned again from measured times before the other seven
       cells are drawn.
     - CPU time of every stage, printed by every CI run.
   * - 4
     - A 10 ps or 20 ps print step reads the 16.2 ps output slew of
       sg13g2_dlhq_1 (18.6 ps input slew, 1 fF, tt) as 18.8 ps or
       25.3 ps. That is 16 % and 56 % high, well past the 5 % or 2 ps that
       the arcs are held to.
     - high
     - Delay and slew runs take a twentieth of the expected output slew as
       their largest step, and at least 0.5 ps. Coarse steps are kept for
       pass or fail runs.
     - The characteriser's unit test, which runs one grid point of
       ``wdx_dicelat_1`` against a 0.2 ps run within 1 %, and the arcs
       check of ``signoff`` at both corners. The characteriser also checks
       after every run that no solver step across the output edge was
       longer than a twentieth of the slew, and runs the point again if one
       was.
   * - 5
     - With CLKB arriving s later than CLKA and DB at its own setup time,
       the A and B forcing windows overlap only for the setup time less s.
       A small core at ss written with 200 ps of overlap kept its old value
       with 100 ps, 40 ps or none. Static timing with arcs per side shows
       positive slack on both pins, and the skew bench as first planned
       drove both data early, so the lost write went unseen.
     - high
     - The A and B skew is bounded to 50 ps, which the block's SDC adds to
       the setup and hold uncertainty and the routed block checks. The skew
       bench drives each side's data at its own setup time.
     - The write-path benches of ``wdx_duplat_1`` (write completes up to
       95 ps of skew at tt and 125 ps at ss) and ``wdx_dupdff_1`` (145 and
       170 ps). In the routed block the SDC carries the uncertainty, and
       the independence bench finds at most 5.4 ps between the A and B
       clock or enable pins (``block_ab_skew``).
   * - 6
     - QA was read from ``va_b``, the node that the A path forces. With
       GATEA high alone and DA opposite to the state, ``va_b`` sat at
       0.40 V (0.80 V in a second sizing), past the read inverter's
       threshold, so QA followed DA while the model holds. A single finger
       of the kit's widest devices could not finish the paired write at ss
       (``va_b`` stalled near 0.39 V), and a write path with no upper bound
       pulled ``va`` to 0.69 V through one side alone.
     - medium
     - QA and QB are buffered from ``va`` and ``vb``, which no write path
       forces. The write path uses two fingers and has a lower and an upper
       strength bound.
     - The write-path bench of ``wdx_duplat_1``: no one-sided write moves
       the state or an output, and the read droop is 11 % at tt and ss.
       The sizing runs of the two fingers are described in Cells.
   * - 7
     - ``signoff`` probes inner nets under a layout fault only where they
       are labelled in the top cell. With labels on the pins alone, the
       interlock-cut fault run could not reach the storage nodes, its bench
       run would be void, and a crash does not count as a catch.
     - medium
     - Every storage net carries Metal1 text in the top cell with no pin
       shape. The SEU bench refuses a netlist without these labels, and the
       QA deck checks each label against its net.
     - Storage labels drawn in ``wdx_dicelat_1``. ``signoff extract`` keeps
       them off the port list. The SEU bench refuses a netlist without
       them (unit test), and the interlock-cut fault run reaches them and
       fails the storage-upset row at tt and ss.
   * - 8
     - With the clocks static, a 1000 fC, 200 ps strike on the master's
       read node of the plain DICE flip-flop while the slave is open leaves
       the slave wrong for about 0.85 ns. A falling edge in that time
       latches the wrong value, and a read 3 ns later, after the master has
       recovered, reports no upset.
     - medium
     - Sequential cells are also struck 100 ps and 300 ps before each
       closing edge and judged after it. The plain DICE cells are held to
       no upset on their storage nodes in hold, and their closing-edge
       weakness is reported.
     - SEU bench, closing-edge strikes. On ``wdx_dicelat_1`` 26 of 40
       strikes at 1000 fC upset the latch before the edge at tt and at ss,
       as listed in the hardening document. The flip-flop case comes with
       the first flip-flop.
   * - 9
     - The first device windows broke three kit rules. nMOS Activ from
       y = 0.36 um was 0.18 um from the tap's pSD (pSD.j needs 0.30) with
       its end cap 0.03 um from the tap Activ (Gat.d needs 0.07), and pMOS
       Activ up to y = 3.42 um had 0.18 um of pSD enclosure (pSD.i needs
       0.30). The 0.62 um gate channel also holds only one row of poly
       contacts, not the two that a split-gate stage needs in one column.
     - medium
     - Gate windows of 0.48 to 1.44 um (nMOS) and 2.06 to 3.30 um (pMOS),
       enforced by ``MosStack``. Split gates are contacted in two columns,
       and that width is counted.
     - Kit DRC of every cell through ``signoff``. ``MosStack`` unit tests.
       ``wdx_dicelat_1`` narrows its core devices instead, which opens a
       1.34 um channel with a row of contacts for each half of a split gate
       (Cell template, Routing inside the cell).
   * - 10
     - The plan assumed Metal2 tracks at 0.48 um. The platform's stock
       ``make_tracks.tcl`` lays Metal2 at 0.42 um from offset 0, so a pin
       on the 0.48 um grid meets a track only every 3.36 um.
     - low
     - The block sets its own tracks (0.48 um in x and 0.42 um in y, Metal1
       to Metal5), and every signal pin is at least one site wide.
     - ``block/make_tracks.tcl``. The routed check of ``signoff`` passes,
       and the detailed router's log reports no standard-cell pin without an
       access point (Demonstration block, Results).
   * - 11
     - ``wdx_duplat_1`` stores 0 with both enables high, and DA and DB rise
       200 ps before the closing edge, which the Liberty setup allows. A
       1000 fC strike on the output of the A write inverter holds side A at
       the old value past the edge. Side B alone cannot write, so the latch
       closes on 0 and QA and QB are both wrong. A bench that settles the
       data 1 ns before the edge never sees this.
     - high
     - Late-data strikes give every duplexed sequential cell a hardened
       setup time, the least data-to-edge time at which every struck write
       still completes. The nets and instants struck are those of finding
       19. The hardened setup time is bounded at 2000 ps at ss, stated in
       Cells as a condition of use, and added to the setup uncertainty in
       the block's SDC.
     - Locked rows ``*_hardened_setup`` and ``*_late_strikes``, met by
       ``wdx_duplat_1`` (1475 ps at ss, 24 placed late strikes) and
       ``wdx_dupdff_1`` (1650 ps, 38). The block's SDC adds the larger
       figure, and ``python -m wardix.conditions`` checks it.
   * - 12
     - When CLKB is 50 ps after CLKA at a launching flip-flop, its slave
       changes only once both clocks are high, so QA leaves 50 ps later
       than its CLKA arc says. When CLKB is 50 ps before CLKA at the
       capturing cell, side B closes early. With 50 ps of setup
       uncertainty, timing passes while the A and B write windows overlap
       50 ps less than the setup time that the search found. A skew bench
       with each side's data at its own setup time can pass only by adding
       the same 50 ps.
     - high
     - 100 ps of setup uncertainty (50 ps for launch and 50 ps for
       capture) on the whole clock domain of the duplexed cells, as
       widened by finding 21. The skew bench drives each side's data at its
       own setup time plus 50 ps, measured from its own clock.
     - Locked ``*_skew`` rows, which now carry the extra 50 ps, met by
       ``wdx_duplat_1`` and ``wdx_dupdff_1``, the block's SDC, and
       ``block_ab_skew``, met by the routed block.
   * - 13
     - Seven of the ten cells had no spacing, strike or write-path row in
       the locked limits. A reset flip-flop with two storage nodes 0.8 um
       apart, or with one internal reset net that reaches both halves of a
       core, would pass every ``signoff`` check and ship as hardened.
     - high
     - Every cell has its rows in the locked specification before it is
       drawn. A duplexed cell gets spacing, strike, late-data, single-path,
       droop and skew rows, and slave-write rows if it is a flip-flop. The
       plain DICE flip-flop gets spacing and storage-strike rows. One-sided
       resets, enables and scan shifts count as single-path writes.
     - The locked rows of the seven cells (``duplat2_``, ``dupdff2_``,
       ``dupdffr_``, ``dupedff_``, ``dupsdff_``, ``dupsdffr_`` and
       ``dicedffr_``). They stay open in ``signoff/pending`` until each
       cell is drawn with its QA, SEU and write-path benches.
   * - 14
     - The ten-cell library over-runs CI. At the reduced grids the ten
       cells need at least 1.6 times the core's characterisation points,
       and the SEU bench grows with every flip-flop. With the block,
       ``signoff`` and the rest unscaled, the total is about 152 CPU
       minutes against the 120 available.
     - high
     - The budget covers all ten cells and the block from the start, at
       100 CPU minutes, which keeps a fifth of the 120 in hand. Every cell
       has the same limit for its own characterisation and benches at both
       corners, and the core three must meet it first. The limit and the
       measures that hold it are given in finding 18.
     - The characteriser prints its run count and CPU time for each table,
       and CI prints each cell's CPU time beside the per-cell limit of
       6 CPU minutes. The first figure is in row 18.

Changes after the first cell
----------------------------

Drawing ``wdx_dicelat_1`` changed one rule of the plan, which allowed
Metal2 only in flip-flops. The change went through the same kind of review,
by a reviewer who had no part in it and got the requirements, the plan and
the layout. For every order of the four storage columns, with and without
mirroring and with the data buffers in each position, the nets that must
cross each node wall were counted. Nine latches with 18 nets passing over
them were routed in OpenROAD on the kit's technology LEF.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The latch cannot close on Metal1 and GatPoly. Its four storage
       columns are 2.52 um apart, and every column has two Metal1 walls from
       the nMOS row to the pMOS row. The enables use the two GatPoly buses
       and the stage gates use both poly tracks of the channel, while the
       two data lines and the two nets that close the ring must pass up to
       five walls. No column order, mirroring or buffer position brings the
       crossings within the free lanes.
     - high
     - The latch carries the two data lines and the two ring-closing nets
       on four Metal2 tracks inside its core. The LEF covers them with OBS,
       and every pin lies outside their span.
     - ``lef`` and ``drc`` checks of ``signoff``. The routing run of the
       review reached every pin with no violation.
   * - 16
     - The Metal2 closes 24 of the cell's 30 vertical Metal2 tracks. In the
       routing run of the review every net crossing the latches climbed to Metal4
       (246 um of Metal4 against none, 241 vias against 151, with and
       without the Metal2 obstruction).
     - medium
     - None now. Dropping the four nets to Metal1 across a gap between
       columns would need more than the 1.06 um that a gap has, so the cost
       is taken and watched in the block.
     - The routed block, whose routed check passes (Demonstration block). The
       Metal4 use of the latch's nets has not been measured there.
   * - 17
     - The LEF had no antenna figures, so the router's antenna repair saw
       no gate on ``D`` or ``GATE``.
     - low
     - The LEF writer adds ``ANTENNAGATEAREA`` and ``ANTENNADIFFAREA`` for
       every signal pin, from the gates and diffusion that the pin's Metal1
       reaches through one contact.
     - LEF unit test, which gets the kit's own figures for sg13g2_dlhq_1
       from the kit's GDS.

Third review
------------

The revised plan and the extended specification were reviewed a third
time, with the CI budget recomputed from ngspice runs timed on cells of
18, 54 and 144 devices. The costs per run that the plan now prices with
are in Wardix architecture, Build and CI. Numbers 15 to 17 belong to the
Metal2 change above, so this round starts at 18.

The Metal2 change, the edge and storage strike counts, the hold side under
skew and both planted faults were found sound. So was the skew arithmetic
once the launch term is counted. The A and B write windows then overlap
for the write time plus 50 ps less the skew, so a write with 30 ps of skew
keeps 20 ps more overlap than it needs.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A cell cannot hold 5 CPU minutes. ``wdx_dupdff_1`` has about 24
       nets, which gives 576 strike runs and 360 constraint runs at 1 to
       1.3 s each for a cell of its size, about 25 CPU minutes.
     - high
     - Each cell's runs are priced before it is drawn, as nets times
       conditions times corners, at a cost per run measured on a cell of
       its size. Strikes run many to one transient with a measured recovery
       window, pass or fail runs use breakpoints instead of small fixed
       steps, and constraint tables use a 2 by 2 grid. The per-cell limit
       is 6 CPU minutes (100 in all). A cell over it is a listed miss with
       its measured figure, and no check is dropped to make it fit.
     - The characteriser prints its run count and CPU time for each table,
       and CI prints each cell's CPU time beside the per-cell limit of
       6 CPU minutes. Strikes run one after another in one copy, with a
       3 ns read after each and a check that every storage node is back
       at its rail before the next. In two clean clones of the fourth
       round's revision on two cores none of the three meets it:
       ``wdx_dicelat_1`` took 390 and 512 CPU s, ``wdx_duplat_1`` 549 and
       519, and ``wdx_dupdff_1`` 2221 and 2318. They are listed in
       ``signoff/pending`` with their figures.
   * - 19
     - Late-data strikes at the data's arrival and 100 ps after it miss
       the harmful instants. A strike at the arrival pushes the new value
       and helps the write. At ss a strike on the GATEA inverter 175 ps
       after the arrival holds side A for about 0.58 ns, and the write ends
       75 ps after a closing edge that the bench took as safe.
     - high
     - Strikes at Qmax every 50 ps from the data's arrival until the
       unstruck write completes (all four nodes past 90 % of the swing), on
       every net except the other side's write path. A hardened setup time
       t is confirmed with the closing edge at t and shown lost at t less
       25 ps, with the worst net and instant.
     - Locked rows ``*_hardened_setup`` (ss) and ``*_late_strikes``, met
       by ``wdx_duplat_1`` and ``wdx_dupdff_1``. Since finding 25 only each
       net's worst instant for each value is placed at t. The run 25 ps
       short still keeps the write, so the figure is not shown to be the
       least (listed in ``signoff/pending``).
   * - 20
     - The slave write of a duplexed flip-flop was bounded nowhere. At ss
       with an 800 ps high phase, a strike on the A master read inverter
       100 ps after the rising edge holds the slave's A side for about
       0.68 ns. The write would end near 0.83 ns, but the falling edge
       closes the slave first.
     - high
     - Slave-write strikes, every 50 ps from the rising edge, on every net
       but the B side's slave write path (finding 27). The least clock-high time
       at which every struck slave write completes is the hardened high
       time, bounded at 2000 ps at ss. It is stated in Cells and set in the
       block's SDC as a minimum pulse width. It is kept out of the Liberty
       minimum pulse width, because ``signoff`` expects a pulse 30 % shorter
       than that width to disturb the cell.
     - Locked rows ``*_hardened_high`` (ss) and ``*_slave_strikes`` of
       every duplexed flip-flop, met by ``wdx_dupdff_1`` (1900 ps at ss
       since finding 27 widened the set). The figure is stated in Cells
       and set in the routed block's SDC.
   * - 21
     - The launch-skew term was put only on paths that end at a duplexed
       cell. A path from QA of ``wdx_dupdff_1`` through three kit gates to
       sg13g2_dfrbp_1 that shows 20 ps of slack really has minus 30 ps.
     - medium
     - 100 ps of setup uncertainty on the whole clock domain of the
       duplexed cells, so paths to a kit flip-flop or an output are covered
       too. The condition of use in Cells says the same.
     - The condition of use in Cells for ``wdx_dupdff_1``, and the
       block's SDC, which ``python -m wardix.conditions`` reads back.
   * - 22
     - The coverage floors let a storage-only bench pass. A floor of 8 late
       strikes is met by the four storage nodes at two instants, nothing
       checked that every net was struck, and one traced cell met the
       block's floor.
     - medium
     - Every strike bench prints the non-supply nets that it left unstruck
       in each condition, and that count must be zero. The late-strike
       floor is 16. The block holds all eight duplexed cells, and every one
       of them must be traced.
     - Locked rows ``*_unstruck``, ``*_late_strikes``,
       ``block_cells_checked`` (at least 8) and ``block_untraced``. The
       strike rows are met by the three core cells, and
       ``block_untraced`` by the routed block. ``block_cells_checked``
       counts two of the eight duplexed cells and stays pending until the
       other six are drawn.

Fourth review
-------------

With the three core cells built, a clean clone on two cores ended
SIGNOFF FAIL after 57 minutes: the strike bench of ``wdx_dupdff_1`` at ss
had not finished when the 30-minute limit of ``signoff`` for one bench run
ran out, because every bench and check of the run shared the two cores. A
count of solver iterations put the open and placed runs of the late-data
and slave-write searches at 81 % of that bench, and the pulse's breakpoint
grid set most of its time points. The strike program was revised to run
the searches open and place only each net's worst instant, with a coarser
grid, and the plan was reviewed for the fourth time, against the
requirements, the locked limits, the landed documents and the code of the
arcs check of ``signoff``. This round's findings are 23 to 27. The project's own row on
hold strikes of data inputs, which carried the number 23 before, is now
28.

The arcs check of ``signoff`` accepts the energy of a paired pin whether
it carries half of the energy measured with the pair switching together
or the whole of it. A factor of 2 there can only be caught by a second
simulation of our own, a power report of the timing tool against the
supply energy of the same activity, which comes with the issue on paired
pins and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The seven further cells were priced as copies of the flip-flop.
       With both values of every data input in hold, ``wdx_dupsdff_1``
       has 32 hold conditions on about 30 nets, 960 hold slots a corner
       against 192, so its bench at ss alone takes about 950 CPU s, and
       ten cells come to 220 to 250 CPU minutes instead of 175.
     - high
     - Hold conditions are chosen net by net (each level a net can hold,
       and each switch it drives or feeds both on and off), each cell is
       priced from its pins, and the budget is restated at about 270 CPU
       minutes. A bench that would not finish inside the limit of
       ``signoff`` on two cores is split by program or sets ``minutes``
       with its measured two-core time as the reason.
     - The three core cells keep the product of clock level, stored value
       and data value in hold, eight conditions at most. The net-by-net
       choice and the price of each further cell come with that cell's
       issue. CI prints each cell's CPU time, and the two-core run of this
       revision gives the wall time of every bench run (``review:ci_budget``).
   * - 24
     - The two-core figure was to be scaled from CPU time where it was not
       measured. 5880 CPU s over two cores is 49 minutes, but the run took
       57 and failed on a bench time-out, because only 86 % of the two
       cores was used and one bench ran past its limit. The three-cell
       stages also left 860 to 1330 CPU s in no row of the budget.
     - medium
     - The two-core figure comes only from a measured ``taskset -c 0,1``
       run, and the budget counts the Python, extraction and fault time.
       At 86 % use, 60 minutes allow about 100 CPU minutes, so ten cells
       stay a listed miss on two cores until a strike slot costs a third of
       what it did.
     - ``review:ci_budget`` in ``signoff/pending``, with the figures of
       this revision's two-core clean clone. With the opening-edge search
       (finding 26) that clone took 52.6 minutes and 5657 CPU s, and
       ``seu_dupdff`` at ss 27.6 minutes of one bench run, so that bench
       sets 45 minutes with this measurement as its reason.
   * - 25
     - One placed strike a net cannot meet the floor of 16 strikes.
       ``wdx_duplat_1``'s late-data set has 12 nets and the flip-flop's
       slave set had 8, so one placed strike a net would fail both rows on
       every landing.
     - medium
     - A placed strike for each net of the set and each written value, at
       that net's worst instant for that value in the open search. A net
       with no placed strike for a value counts as unstruck.
     - Locked rows ``*_late_strikes``, ``*_slave_strikes`` and
       ``*_unstruck``. ``wdx_duplat_1`` places 24 late strikes at each
       corner and ``wdx_dupdff_1`` 38 late and 40 slave strikes. Unit
       tests pick each net's worst instant with unequal writes in both
       orders, count a net with no placed strike for one value as
       unstruck, and fail a placed strike that loses the write.
   * - 26
     - A write that starts at the opening edge was bounded nowhere.
       ``wdx_duplat_1`` at ss with the data settled 2.0 ns before a 1.0 ns
       enable pulse meets the Liberty setup time, the skew and the
       hardened setup time, but a 1000 fC strike on ``DA`` 300 ps after the
       enables rise holds side A until about 1.4 ns, after the enables
       close, and the write is lost. A flip-flop's master writing in a
       1.4 ns low phase loses the same way. A strike probe of the landed
       cells lost 31 of 152 latch writes with a 1.0 ns enable pulse (none
       at 1300 ps) and 3 of 228 master writes with a 1.4 ns low phase
       (none at 1450 ps).
     - high
     - An opening-edge search gives each duplexed sequential cell a
       hardened open time, bounded at 2000 ps at ss, stated in Cells and
       set in the block's SDC as the least high time of latch enables and
       the least low time of flip-flop clocks.
     - Locked rows ``*_hardened_open`` and ``*_open_strikes``, met by
       ``wdx_duplat_1`` (1075 ps at tt, 1425 ps at ss, 24 placed strikes)
       and ``wdx_dupdff_1`` (1250 and 1700 ps, 38 placed strikes). The
       block's SDC sets 1425 ps as the enables' least high pulse and
       1700 ps as the clocks' least low pulse, and ``python -m
       wardix.conditions`` checks both against the cell document and the
       bench records. A deck written by hand checks the latch's figure at
       ss at one point; it shows the write kept at the figure, and not
       lost 100 ps short of it (``test:open_time_least``).
   * - 27
     - The slave-write set struck only the eight A-side slave nets, so the
       master's storage nodes, whose strikes flip the read inverter that
       writes the slave, were never struck during the slave write. A
       1000 fC strike on ``m_va_b`` moves ``m_va`` by 1.07 V at tt, and in
       a probe with the master nodes struck the slave's write ran to
       1945 ps at ss, past the falling edge.
     - medium
     - The slave-write set is every net but the B side's slave write path
       (``CLKB``, ``clkb_b``, ``clkb_bb`` and ``mb_b``), master nodes
       included, and it counts in the unstruck rows.
     - Locked rows ``dupdff_hardened_high``, ``dupdff_slave_strikes`` and
       ``dupdff_unstruck``, met by ``wdx_dupdff_1`` with the 20 nets of the
       new set. The longest struck slave write is now on the master node
       ``m_vb`` at the rising edge, writing 1: 1429 ps at tt and 1879 ps at
       ss. The hardened high time rises from 1250 to 1450 ps at tt and from
       1650 to 1900 ps at ss, against the bound of 2000 ps, and the block's
       SDC carries the new figure.

Hold strikes on data inputs
---------------------------

One more rule was added to the plan after the first cell was drawn, apart
from the review rounds. Hold strikes take both values of every data input,
besides every stored value and, in flip-flops, both clock levels
(Wardix architecture, Hardening study). It is tempting to skip the case
where a data line sits at the level of the node it feeds, since an open
switch would write nothing new. But the switch is off in hold, and a strike
on the line swings it past the rail, so the switch conducts and pulls the
node. In ``wdx_dicelat_1`` storing 1 with D at 1, for example, a strike that
takes ``d_buf`` below VSS turns on the nMOS of the write gates into both
``va`` and ``vb``, and that pair can flip the cell.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The hold strikes named no data value, so a bench could hold each
       data input at the level of the node it feeds and never see a struck
       data line open a write switch that is off.
     - medium
     - Hold strikes take both values of every data input.
     - Hold strikes of every SEU bench. The locked ``*_upsets`` rows judge
       them in the duplexed cells, and in the plain DICE cells the
       data-line strikes go to the report beside the storage rows. Built
       in the SEU bench of ``wdx_dicelat_1`` and ``wdx_duplat_1``.

Faults found in the landed cells
--------------------------------

These cases were found in the cells after they landed, outside the review
rounds.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - At tt with local mismatch, 7 of 40 ``wdx_dicelat_1`` samples never
       wrote a falling ``D`` while open, because ``d_b`` stalled against
       the core and held ``d_buf``.
     - high
     - ``d_buf`` driven from ``D`` through its own inverter.
     - ``dicelat_transparent_stuck``, 40 samples a corner.
   * - 30
     - ``wdx_dicelat_1`` did not take falling data at its Liberty setup,
       1.040 ns at tt, because constraint runs stepped up to 76 ps and
       shortened its slow write.
     - medium
     - Constraint runs step at most 5 ps.
     - ``*_constraints_agree`` and ``*_setup_taken``, at 1 ps.
   * - 31
     - No range was stated, and ss was said to bound the hardened times,
       but at ss and -40 C writes are slower and struck writes were lost
       with the ss windows.
     - medium
     - tt and ss stated as the whole range.
     - README, cell document.
