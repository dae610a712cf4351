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

.. list-table:: wdx_duplat_1, two storage nodes struck together (fC, least of both data values)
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
     - 17.2
     - 13.8
   * - va and vb_b
     - 1
     - yes
     - 8.66
     - 6.98
   * - va_b and vb
     - 1
     - yes
     - 8.66
     - 6.98
   * - va_b and vb_b
     - 1
     - yes
     - 21.3
     - 16
   * - vb and vb_b
     - 1
     - no
     - none up to 1000
     - none up to 1000
   * - va and va_b
     - 0
     - yes
     - 10
     - 7.77
   * - va and vb
     - 0
     - yes
     - 20.5
     - 14.9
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
     - 17.8
     - 14.3
   * - vb and vb_b
     - 0
     - yes
     - 8.35
     - 6.49

.. list-table:: wdx_dupdff_1, two storage nodes struck together (fC, least of both data values)
   :header-rows: 1

   * - Pair
     - Stored
     - In the table
     - tt
     - ss
   * - m_va and m_va_b
     - 1
     - no
     - none up to 1000
     - none up to 1000
   * - m_va and m_vb
     - 1
     - yes
     - 22.1
     - 17.8
   * - m_va and m_vb_b
     - 1
     - yes
     - 11.1
     - 8.66
   * - m_va_b and m_vb
     - 1
     - yes
     - 10
     - 7.77
   * - m_va_b and m_vb_b
     - 1
     - yes
     - 25.5
     - 19.1
   * - m_vb and m_vb_b
     - 1
     - no
     - none up to 1000
     - none up to 1000
   * - s_va and s_va_b
     - 1
     - no
     - none up to 1000
     - none up to 1000
   * - s_va and s_vb
     - 1
     - yes
     - 21.3
     - 17.2
   * - s_va and s_vb_b
     - 1
     - yes
     - 10.7
     - 8.35
   * - s_va_b and s_vb
     - 1
     - yes
     - 8.98
     - 6.98
   * - s_va_b and s_vb_b
     - 1
     - yes
     - 23.7
     - 17.8
   * - s_vb and s_vb_b
     - 1
     - no
     - none up to 1000
     - none up to 1000
   * - m_va and m_va_b
     - 0
     - yes
     - 9.65
     - 7.23
   * - m_va and m_vb
     - 0
     - yes
     - 25.5
     - 19.1
   * - m_va and m_vb_b
     - 0
     - no
     - none up to 1000
     - none up to 1000
   * - m_va_b and m_vb
     - 0
     - no
     - none up to 1000
     - none up to 1000
   * - m_va_b and m_vb_b
     - 0
     - yes
     - 22.1
     - 17.8
   * - m_vb and m_vb_b
     - 0
     - yes
     - 12.4
     - 9.65
   * - s_va and s_va_b
     - 0
     - yes
     - 12
     - 9.31
   * - s_va and s_vb
     - 0
     - yes
     - 24.6
     - 18.4
   * - s_va and s_vb_b
     - 0
     - no
     - none up to 1000
     - none up to 1000
   * - s_va_b and s_vb
     - 0
     - no
     - none up to 1000
     - none up to 1000
   * - s_va_b and s_vb_b
     - 0
     - yes
     - 20.5
     - 16.5
   * - s_vb and s_vb_b
     - 0
     - yes
     - 8.98
     - 6.98
