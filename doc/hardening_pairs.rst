.. Written by python -m wardix.seu pairs (make report): a 5 ps rise, 50 ps fall strike
   of equal charge on two storage nodes at once. Do not edit.

.. list-table:: wdx_dicelat_1, two storage nodes struck together (fC, least of both data values)
   :header-rows: 1

   * - Pair
     - Stored
     - In the table
     - tt
     - ss
   * - va and va_b
     - 1
     - no
     - none up to 1000
     - none up to 1000
   * - va and vb
     - 1
     - yes
     - 16
     - 12.4
   * - va and vb_b
     - 1
     - yes
     - 6.26
     - 4.53
   * - va_b and vb
     - 1
     - yes
     - 10
     - 8.06
   * - va_b and vb_b
     - 1
     - yes
     - 20.5
     - 14.9
   * - vb and vb_b
     - 1
     - no
     - none up to 1000
     - none up to 1000
   * - va and va_b
     - 0
     - yes
     - 8.06
     - 6.26
   * - va and vb
     - 0
     - yes
     - 19.1
     - 13.8
   * - va and vb_b
     - 0
     - no
     - none up to 1000
     - none up to 1000
   * - va_b and vb
     - 0
     - no
     - none up to 1000
     - none up to 1000
   * - va_b and vb_b
     - 0
     - yes
     - 17.2
     - 13.3
   * - vb and vb_b
     - 0
     - yes
     - 6.98
     - 5.23
