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
     - 59.88
     - 52.62
     - 30.84
     - 30.84
   * - leakage, mean of the states (pW)
     - 414.6
     - 621
     - 317.9
     - 368.5
   * - data to output delay rise (ps)
     - 295
     - 346.6
     - 272.3
     - 276.8
   * - data to output delay fall (ps)
     - 281.2
     - 357.7
     - 240.8
     - 246.2
   * - data to output slew rise (ps)
     - 126.7
     - 104.3
     - 103.4
     - 102.8
   * - data to output slew fall (ps)
     - 79.96
     - 81.2
     - 79.33
     - 78.48
   * - enable to output delay rise (ps)
     - 268.9
     - 326.6
     - 252.1
     - 250.9
   * - enable to output delay fall (ps)
     - 242.4
     - 353.8
     - 258.2
     - 251.6
   * - enable to output slew rise (ps)
     - 126.7
     - 104.3
     - 103.4
     - 102.8
   * - enable to output slew fall (ps)
     - 79.94
     - 81.21
     - 79.35
     - 78.46
   * - setup, data rise (ps)
     - 152.6
     - 155.4
     - 97.64
     - 102.7
   * - setup, data fall (ps)
     - 147.2
     - 157.6
     - 37.23
     - 46.46
   * - hold, data rise (ps)
     - -124
     - -147
     - -90
     - -95.36
   * - hold, data fall (ps)
     - -134
     - -148
     - -30
     - -36.68
   * - data to output internal energy, mean of rise and fall (fJ)
     - 51.5
     - 83.38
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
     - 59.88
     - 52.62
     - 30.84
     - 30.84
   * - leakage, mean of the states (pW)
     - 2502
     - 3886
     - 1676
     - 1701
   * - data to output delay rise (ps)
     - 453.6
     - 564
     - 414.2
     - 417.1
   * - data to output delay fall (ps)
     - 432.3
     - 542.1
     - 370.4
     - 373.1
   * - data to output slew rise (ps)
     - 196.4
     - 162
     - 160.3
     - 159
   * - data to output slew fall (ps)
     - 131.7
     - 134.1
     - 131
     - 129.3
   * - enable to output delay rise (ps)
     - 406.9
     - 532.5
     - 382.7
     - 377.3
   * - enable to output delay fall (ps)
     - 365.3
     - 542.1
     - 397.7
     - 384.5
   * - enable to output slew rise (ps)
     - 196.4
     - 162
     - 160.3
     - 159
   * - enable to output slew fall (ps)
     - 131.7
     - 134.1
     - 131
     - 129.2
   * - setup, data rise (ps)
     - 245.1
     - 284.3
     - 157.4
     - 158.9
   * - setup, data fall (ps)
     - 230.9
     - 245.2
     - 61.54
     - 75.8
   * - hold, data rise (ps)
     - -194
     - -268
     - -143
     - -146.7
   * - hold, data fall (ps)
     - -209
     - -227
     - -49
     - -61.13
   * - data to output internal energy, mean of rise and fall (fJ)
     - 40.1
     - 66.68
     - 15.05
     - 11.9

