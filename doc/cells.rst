Cells
=====

wdx_dicelat_1
-------------

``wdx_dicelat_1`` is a plain DICE latch, transparent while ``GATE`` is high,
in the same role as sg13g2_dlhq_1. The data pin is buffered to ``d_b`` and
``d_buf``, and four transmission gates write all four storage nodes while
``GATE`` is high. ``Q`` is read from ``va_b`` through an inverter. When
``GATE`` falls, the four nodes hold the value in the DICE ring, where one
struck node is restored by the other three.

The internal true data net is called ``d_buf`` rather than ``d``, because
SPICE names are not case sensitive and ``d`` would be the ``D`` port.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - data, one inverter gate load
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
   * - data inverters (``D`` to ``d_b``, ``d_b`` to ``d_buf``) and enable inverter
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
Metal2 with OBS. The pins lie outside the Metal2 span: ``GATE`` and ``D``
at the left end, ``Q`` at the right end.

.. list-table:: Layout (signoff run of this revision, ``signoff run signoff/wardix.toml``)
   :header-rows: 1

   * - Figure
     - wdx_dicelat_1
     - sg13g2_dlhq_1
   * - Width
     - 14.40 um (30 sites)
     - 8.16 um (17 sites)
   * - Area
     - 54.43 um\ :sup:`2`
     - 30.84 um\ :sup:`2`
   * - Least drawn distance between collecting diffusions of two storage nodes
     - 2.41 um (nMOS to pMOS of ring neighbours), from the generator's coordinates
     - not applicable

Timing, power and critical charge follow with the characteriser and the SEU
bench.
