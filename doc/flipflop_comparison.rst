.. Written by python -m wardix.characterise.compare (make report) from lib/, the same characterisation of
   the kit's sg13g2_dfrbp_1 in build/lib-reference/, and the kit's own Liberty. Do not edit.

.. list-table:: tt: slew 0.0966 ns and load 0.0234 pF, constraints at 0.0186 ns, RESET_B high
   :header-rows: 1

   * - Figure
     - wdx_dupdff_1, DA CLKA QA
     - sg13g2_dfrbp_1, our runs
     - sg13g2_dfrbp_1, kit Liberty
   * - area (um2)
     - 99.79
     - 52.62
     - 52.62
   * - leakage, mean of the states (pW)
     - 1130
     - 495.2
     - 606.3
   * - clock to output delay rise (ps)
     - 446.3
     - 255.4
     - 286.6
   * - clock to output delay fall (ps)
     - 447.9
     - 243.8
     - 261.6
   * - clock to output slew rise (ps)
     - 104.4
     - 103.4
     - 103.3
   * - clock to output slew fall (ps)
     - 81.1
     - 78.48
     - 79.01
   * - setup, data rise (ps)
     - 224.9
     - 165.5
     - 112.5
   * - setup, data fall (ps)
     - 236.6
     - 148.5
     - 114.9
   * - hold, data rise (ps)
     - -174
     - -109
     - -56.24
   * - hold, data fall (ps)
     - -167
     - -117
     - -31.79
   * - clock internal energy, rise plus fall (fJ)
     - 44.69
     - 21.84
     - 31.02

.. list-table:: ss: slew 0.0966 ns and load 0.0234 pF, constraints at 0.0186 ns, RESET_B high
   :header-rows: 1

   * - Figure
     - wdx_dupdff_1, DA CLKA QA
     - sg13g2_dfrbp_1, our runs
     - sg13g2_dfrbp_1, kit Liberty
   * - area (um2)
     - 99.79
     - 52.62
     - 52.62
   * - leakage, mean of the states (pW)
     - 6939
     - 2774
     - 2823
   * - clock to output delay rise (ps)
     - 741.6
     - 385
     - 429.1
   * - clock to output delay fall (ps)
     - 690.4
     - 374.8
     - 398.3
   * - clock to output slew rise (ps)
     - 162.1
     - 160.2
     - 160.1
   * - clock to output slew fall (ps)
     - 133.9
     - 129.9
     - 130.1
   * - setup, data rise (ps)
     - 417
     - 282
     - 188.3
   * - setup, data fall (ps)
     - 369.7
     - 245.3
     - 183.4
   * - hold, data rise (ps)
     - -336
     - -186
     - -92.92
   * - hold, data fall (ps)
     - -254
     - -188
     - -46.46
   * - clock internal energy, rise plus fall (fJ)
     - 36.02
     - 17.7
     - 24.95

