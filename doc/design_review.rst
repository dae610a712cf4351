Design review
=============

Before any cell was drawn, the plan was reviewed against the requirements
by reviewers who had no part in writing it. They worked concrete cases
through it (storage-node pairs, the template against the kit's rules, step
sizes, clock skew, the CPU budget) and reported only faults they could
show with a failing case. The plan was then fixed, and findings 1 to 10
below are carried in it. A second review of the fixed plan found cases 11
to 14. Their rules are written into the plan of the part that brings
them. None of them is built yet, so each stands in ``signoff/pending``.

No requirement was eased in the first review. The storage nodes are ``va``, ``va_b``, ``vb``
and ``vb_b`` in ring order, as in the schematics.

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
     - Not built yet. Comes with the QA deck for storage spacing, and the
       pair-strike bench of the hardening study (in ``make report``).
   * - 2
     - The deck was to check the pairs that the pair bench finds, but that
       bench runs outside CI, so in CI the deck had a stale input or none.
     - medium
     - The deck takes the pairs from the schematic net names and the DICE
       core's table of pairs. The pair bench only confirms that table.
     - Not built yet. Comes with the QA deck for storage spacing, which
       runs in CI.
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
     - Not built yet. Comes with the characteriser (its unit test against
       a 0.2 ps run), and the arcs check of ``signoff``.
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
     - Not built yet. Comes with the write-path bench (skew tolerance) and
       the routed block with its independence bench.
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
     - Not built yet. Comes with the write-path bench (single-path write),
       which also checks both outputs.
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
       them off the port list.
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
     - Not built yet. Comes with the SEU bench (hardening study),
       closing-edge strikes.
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
     - Not built yet. Comes with the routed block (the routed check of
       ``signoff`` and the detailed router's log).
   * - 11
     - In a duplexed latch, a 1000 fC strike on the output of the A write
       inverter during a late write (data 200 ps before the closing edge,
       as setup allows) keeps side A forcing the old value past the edge.
       Side B alone is rejected by the core, so the latch closes on the old
       value and both outputs are wrong. A bench that settles the data 1 ns
       before the edge never sees this.
     - high
     - The SEU bench of the duplexed cells adds strikes with the data at
       the latest permitted time. The settling time that survives them is
       measured, enforced as setup margin in the block's SDC and stated as
       a condition of use.
     - Not built yet. Listed in ``signoff/pending`` until the SEU bench of
       the duplexed cells is built.
   * - 12
     - The 50 ps allowance for A and B skew is already spent at the
       launching flip-flop. Its slave changes only when both clocks are
       high, so QA can leave up to 50 ps later than its CLKA arc says, and
       at the capturing cell the A and B write windows overlap only for the
       setup time less 50 ps.
     - high
     - Duplexed cells get 100 ps of setup uncertainty in the block's SDC,
       and the skew bench drives the data at the setup time plus 50 ps from
       its own clock.
     - Not built yet. Listed in ``signoff/pending`` until the write-path
       bench and the routed block are built.
   * - 13
     - Seven of the ten cells have no hardening, spacing or write-path row
       in the locked limits, so a reset flip-flop with two storage nodes
       0.8 um apart, for example, would ship.
     - high
     - Before the seven are drawn, the project's configuration adds
       spacing, strike and count rows for each of them, and single-path,
       droop and skew rows for each duplexed one. Until then they stand on
       the pending list.
     - Not built yet. Listed in ``signoff/pending`` until the rows are
       added, which must happen before the seven further cells are drawn.
   * - 14
     - The ten-cell library over-runs CI. Even on reduced grids the
       characterisation needs about 62 CPU minutes and the SEU strikes of
       the seven flip-flops add 42 or more, so with the other stages the
       run needs about 152 CPU minutes against the 120 available.
     - medium
     - All ten cells are budgeted now. Each cell's strikes run in one
       ngspice process, the delay grids are 3 by 3, and every cell has a
       CPU limit that the core three must meet first.
     - Not built yet. Listed in ``signoff/pending`` until the characteriser
       measures the cost of a cell. Every CI run prints the CPU time of its
       stages.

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
     - Routing figures of the routed block, when it is built.
   * - 17
     - The LEF had no antenna figures, so the router's antenna repair saw
       no gate on ``D`` or ``GATE``.
     - low
     - The LEF writer adds ``ANTENNAGATEAREA`` and ``ANTENNADIFFAREA`` for
       every signal pin, from the gates and diffusion that the pin's Metal1
       reaches through one contact.
     - LEF unit test, which gets the kit's own figures for sg13g2_dlhq_1
       from the kit's GDS.
