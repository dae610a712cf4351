.. Written by python -m wardix.characterise.compare (make report) from lib/, the same characterisation of
   the kit's sg13g2_dlhq_1 in build/lib-reference/, and the kit's own Liberty. Do not edit.

.. list-table:: tt: slew 0.0966 ns and load 0.0234 pF, constraints at 0.0186 ns
   :header-rows: 1

   * - Figure
     - wdx_dicelat_1
     - wdx_duplat_1, DA GATEA QA
     - sg13g2_dlhq_1, our runs
     - sg13g2_dlhq_1, kit Liberty
   * - area (um2)
     - 54.43
     - 52.62
     - 30.84
     - 30.84
   * - leakage, mean of the states (pW)
     - 372.9
     - 621
     - 317.9
     - 368.5
   * - data to output delay rise (ps)
     - 369.3
     - 346.5
     - 272.3
     - 276.8
   * - data to output delay fall (ps)
     - 1217
     - 357.4
     - 240.8
     - 246.2
   * - data to output slew rise (ps)
     - 127.1
     - 104.5
     - 103.4
     - 102.8
   * - data to output slew fall (ps)
     - 80.77
     - 81.28
     - 79.33
     - 78.48
   * - enable to output delay rise (ps)
     - 283
     - 326.5
     - 252.1
     - 250.9
   * - enable to output delay fall (ps)
     - 328.2
     - 353.5
     - 258.2
     - 251.6
   * - enable to output slew rise (ps)
     - 127
     - 104.5
     - 103.4
     - 102.8
   * - enable to output slew fall (ps)
     - 80.63
     - 81.28
     - 79.35
     - 78.46
   * - setup, data rise (ps)
     - 215
     - 152.7
     - 98.72
     - 102.7
   * - setup, data fall (ps)
     - 1040
     - 154.6
     - 37.26
     - 46.46
   * - hold, data rise (ps)
     - -191
     - -144
     - -91
     - -95.36
   * - hold, data fall (ps)
     - -1011
     - -144
     - -30
     - -36.68
   * - data to output internal energy, mean of rise and fall (fJ)
     - 157.1
     - 82.93
     - 18.69
     - 15.27

.. list-table:: ss: slew 0.0966 ns and load 0.0234 pF, constraints at 0.0186 ns
   :header-rows: 1

   * - Figure
     - wdx_dicelat_1
     - wdx_duplat_1, DA GATEA QA
     - sg13g2_dlhq_1, our runs
     - sg13g2_dlhq_1, kit Liberty
   * - area (um2)
     - 54.43
     - 52.62
     - 30.84
     - 30.84
   * - leakage, mean of the states (pW)
     - 2231
     - 3886
     - 1676
     - 1701
   * - data to output delay rise (ps)
     - 578.3
     - 563.8
     - 414.2
     - 417.1
   * - data to output delay fall (ps)
     - 1076
     - 541.8
     - 370.4
     - 373.1
   * - data to output slew rise (ps)
     - 197.1
     - 162.2
     - 160.3
     - 159
   * - data to output slew fall (ps)
     - 132.8
     - 134.2
     - 131
     - 129.3
   * - enable to output delay rise (ps)
     - 431.6
     - 532.3
     - 382.7
     - 377.3
   * - enable to output delay fall (ps)
     - 475
     - 541.6
     - 397.7
     - 384.5
   * - enable to output slew rise (ps)
     - 196.9
     - 162.2
     - 160.3
     - 159
   * - enable to output slew fall (ps)
     - 132.5
     - 134.2
     - 131
     - 129.2
   * - setup, data rise (ps)
     - 356.4
     - 274.9
     - 158.6
     - 158.9
   * - setup, data fall (ps)
     - 847.6
     - 238.3
     - 62.79
     - 75.8
   * - hold, data rise (ps)
     - -313
     - -259
     - -144
     - -146.7
   * - hold, data fall (ps)
     - -812
     - -220
     - -50
     - -61.13
   * - data to output internal energy, mean of rise and fall (fJ)
     - 75.2
     - 66.36
     - 15.05
     - 11.9

