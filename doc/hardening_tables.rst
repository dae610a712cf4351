.. Written by python -m wardix.seu report (make report): a 5 ps rise, 50 ps fall strike
   on every net of each extracted netlist. Do not edit.

.. list-table:: wdx_dicelat_1, least critical charge (fC) and the condition that gives it
   :header-rows: 1

   * - Net
     - tt, hold
     - tt, condition
     - tt, before the closing edge
     - tt, condition
     - ss, hold
     - ss, condition
     - ss, before the closing edge
     - ss, condition
   * - vb
     - none up to 1000
     -
     - 54.2
     - 100 ps before GATE falls, D=1
     - none up to 1000
     -
     - 43.7
     - 100 ps before GATE falls, D=1
   * - gate
     - 42.2
     - hold GATE=0 stored=1 D=0
     - none up to 1000
     -
     - 29.4
     - hold GATE=0 stored=1 D=0
     - none up to 1000
     -
   * - d_buf
     - 255
     - hold GATE=0 stored=1 D=1
     - 60.4
     - 100 ps before GATE falls, D=1
     - none up to 1000
     -
     - 43.7
     - 100 ps before GATE falls, D=1
   * - d_n
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - va_b
     - none up to 1000
     -
     - 58.3
     - 100 ps before GATE falls, D=0
     - none up to 1000
     -
     - 48.7
     - 100 ps before GATE falls, D=0
   * - va
     - none up to 1000
     -
     - 56.2
     - 100 ps before GATE falls, D=1
     - none up to 1000
     -
     - 48.7
     - 100 ps before GATE falls, D=1
   * - gate_b
     - 32.8
     - hold GATE=0 stored=1 D=0
     - none up to 1000
     -
     - 23.7
     - hold GATE=0 stored=1 D=0
     - none up to 1000
     -
   * - vb_b
     - none up to 1000
     -
     - 60.4
     - 100 ps before GATE falls, D=0
     - none up to 1000
     -
     - 56.2
     - 100 ps before GATE falls, D=0
   * - d
     - none up to 1000
     -
     - 54.2
     - 100 ps before GATE falls, D=0
     - none up to 1000
     -
     - 32.8
     - 300 ps before GATE falls, D=1
   * - d_b
     - 274
     - hold GATE=0 stored=0 D=0
     - 62.6
     - 100 ps before GATE falls, D=0
     - none up to 1000
     -
     - 45.3
     - 100 ps before GATE falls, D=0
   * - q
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -

.. list-table:: wdx_duplat_1, least critical charge (fC) and the condition that gives it
   :header-rows: 1

   * - Net
     - tt, hold
     - tt, condition
     - tt, before the closing edge
     - tt, condition
     - ss, hold
     - ss, condition
     - ss, before the closing edge
     - ss, condition
   * - vb
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - va_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - gatea
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - da_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - gateb_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - gateb
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - vb_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - va
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - da
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - qa_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - qa
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - qb_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - db_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - db
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - gatea_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - qb
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -

.. list-table:: wdx_dupdff_1, least critical charge (fC) and the condition that gives it
   :header-rows: 1

   * - Net
     - tt, hold
     - tt, condition
     - tt, before the closing edge
     - tt, condition
     - ss, hold
     - ss, condition
     - ss, before the closing edge
     - ss, condition
   * - m_vb_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - clkb_bb
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - db_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - s_va_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - s_vb
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - ma_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - m_va
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - m_va_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - m_vb
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - clkb_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - clkb
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - clka_bb
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - db
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - s_vb_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - qa_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - s_va
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - clka
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - clka_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - mb_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - da_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - da
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - qb
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - qb_b
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - qa
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -

.. list-table:: sg13g2_dlhq_1, least critical charge (fC) and the condition that gives it
   :header-rows: 1

   * - Net
     - tt, hold
     - tt, condition
     - tt, before the closing edge
     - tt, condition
     - ss, hold
     - ss, condition
     - ss, before the closing edge
     - ss, condition
   * - qint
     - 8.98
     - hold GATE=0 stored=1 D=1
     - 16.5
     - 100 ps before GATE falls, D=1
     - 7.23
     - hold GATE=0 stored=1 D=1
     - 12
     - 100 ps before GATE falls, D=1
   * - gate_b
     - 24.6
     - hold GATE=0 stored=1 D=0
     - none up to 1000
     -
     - 18.4
     - hold GATE=0 stored=1 D=0
     - none up to 1000
     -
   * - net9
     - 8.98
     - hold GATE=0 stored=1 D=1
     - none up to 1000
     -
     - 7.23
     - hold GATE=0 stored=1 D=1
     - none up to 1000
     -
   * - net4
     - 221
     - hold GATE=0 stored=1 D=0
     - 30.5
     - 100 ps before GATE falls, D=0
     - 274
     - hold GATE=0 stored=1 D=0
     - 21.3
     - 100 ps before GATE falls, D=0
   * - net7
     - none up to 1000
     -
     - 16.5
     - 100 ps before GATE falls, D=1
     - none up to 1000
     -
     - 11.5
     - 100 ps before GATE falls, D=1
   * - gate_bb
     - 31.6
     - hold GATE=0 stored=1 D=0
     - none up to 1000
     -
     - 22.1
     - hold GATE=0 stored=1 D=0
     - none up to 1000
     -
   * - db
     - none up to 1000
     -
     - 25.5
     - 100 ps before GATE falls, D=1
     - none up to 1000
     -
     - 17.2
     - 100 ps before GATE falls, D=1
   * - qint_b
     - 36.5
     - hold GATE=0 stored=1 D=1
     - 115
     - 100 ps before GATE falls, D=1
     - 26.4
     - hold GATE=0 stored=1 D=1
     - 100
     - 100 ps before GATE falls, D=1
   * - d
     - none up to 1000
     -
     - 26.4
     - 100 ps before GATE falls, D=1
     - none up to 1000
     -
     - 19.1
     - 100 ps before GATE falls, D=1
   * - net8
     - 13.3
     - hold GATE=0 stored=0 D=1
     - 237
     - 100 ps before GATE falls, D=1
     - 10
     - hold GATE=0 stored=0 D=1
     - 352
     - 100 ps before GATE falls, D=1
   * - gate
     - 31.6
     - hold GATE=0 stored=1 D=0
     - none up to 1000
     -
     - 22.1
     - hold GATE=0 stored=1 D=0
     - none up to 1000
     -
   * - q
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -

.. list-table:: sg13g2_dfrbp_1, least critical charge (fC) and the condition that gives it
   :header-rows: 1

   * - Net
     - tt, hold
     - tt, condition
     - tt, before the closing edge
     - tt, condition
     - ss, hold
     - ss, condition
     - ss, before the closing edge
     - ss, condition
   * - reset_b
     - 32.8
     - hold CLK=0 stored=1 D=1
     - 31.6
     - 100 ps before CLK rises, D=1
     - 24.6
     - hold CLK=0 stored=1 D=0
     - 23.7
     - 100 ps before CLK rises, D=1
   * - net10
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - net8
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - net6
     - 10.7
     - hold CLK=1 stored=0 D=1
     - 10
     - 100 ps before CLK rises, D=0
     - 8.66
     - hold CLK=1 stored=1 D=1
     - 7.5
     - 100 ps before CLK rises, D=0
   * - clkneg
     - 30.5
     - hold CLK=0 stored=1 D=0
     - none up to 1000
     -
     - 22.9
     - hold CLK=0 stored=1 D=0
     - none up to 1000
     -
   * - net7
     - 11.5
     - hold CLK=1 stored=1 D=1
     - 11.5
     - 300 ps before CLK falls, D=0
     - 8.66
     - hold CLK=1 stored=1 D=1
     - 8.98
     - 300 ps before CLK falls, D=0
   * - net2
     - 11.5
     - hold CLK=0 stored=1 D=1
     - 35.2
     - 100 ps before CLK falls, D=0
     - 8.35
     - hold CLK=0 stored=1 D=1
     - 29.4
     - 100 ps before CLK falls, D=0
   * - net5
     - 12.9
     - hold CLK=0 stored=1 D=1
     - 19.8
     - 100 ps before CLK falls, D=0
     - 10.4
     - hold CLK=0 stored=1 D=1
     - 14.9
     - 100 ps before CLK falls, D=0
   * - net11
     - 437
     - hold CLK=0 stored=1 D=1
     - 649
     - 100 ps before CLK falls, D=0
     - 723
     - hold CLK=0 stored=1 D=1
     - none up to 1000
     -
   * - db
     - 43.7
     - hold CLK=1 stored=0 D=0
     - 16
     - 100 ps before CLK rises, D=0
     - 86.6
     - hold CLK=1 stored=0 D=0
     - 12
     - 100 ps before CLK rises, D=0
   * - clkpos
     - 36.5
     - hold CLK=0 stored=1 D=0
     - 39.2
     - 300 ps before CLK falls, D=0
     - 25.5
     - hold CLK=0 stored=1 D=0
     - none up to 1000
     -
   * - clk
     - 31.6
     - hold CLK=1 stored=0 D=1
     - none up to 1000
     -
     - 22.9
     - hold CLK=0 stored=1 D=0
     - none up to 1000
     -
   * - d
     - none up to 1000
     -
     - 31.6
     - 100 ps before CLK rises, D=1
     - none up to 1000
     -
     - 27.4
     - 100 ps before CLK rises, D=1
   * - q_n
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - net12
     - 12.9
     - hold CLK=0 stored=1 D=1
     - none up to 1000
     -
     - 10.4
     - hold CLK=0 stored=1 D=1
     - none up to 1000
     -
   * - net4
     - 47
     - hold CLK=1 stored=1 D=1
     - 40.7
     - 100 ps before CLK falls, D=0
     - 39.2
     - hold CLK=1 stored=1 D=1
     - 32.8
     - 100 ps before CLK falls, D=0
   * - net1
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - q
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
     - none up to 1000
     -
   * - net3
     - 16
     - hold CLK=0 stored=0 D=1
     - 379
     - 100 ps before CLK falls, D=0
     - 12.4
     - hold CLK=0 stored=0 D=1
     - 453
     - 100 ps before CLK falls, D=0
   * - net9
     - 10.7
     - hold CLK=1 stored=0 D=1
     - 10.4
     - 300 ps before CLK falls, D=1
     - 8.66
     - hold CLK=1 stored=0 D=1
     - 8.98
     - 300 ps before CLK falls, D=1
