Output sigma in mV from ``make budget`` on commit 81f78f3, schematic, tt, 3.3 V, 27 C. Nominal output: 1.2001, 1.2000, 1.1997, 1.2001, 1.2002 V.

.. list-table::
   :header-rows: 1

   * - Group
     - Device
     - Sigma Vt (mV)
     - High, 50 uA
     - High, 5 mA
     - High, 50 mA
     - Low, 5 mA
     - Low, 50 uA
   * - Input pair
     - XMinp 40u/2u (pair)
     - 0.50
     - 1.42
     - 1.42
     - 1.42
     - 1.42
     - 1.42
   * - Folding sinks, static
     - XMsds 4u/40u (pair)
     - 0.55
     - 1.13
     - 0.25
     - 0.07
     - 0.26
     - 1.57
   * - Folding sinks, tracked
     - XMsdi 40u/4u (pair)
     - 0.55
     - 0.94
     - 6.44
     - 5.95
     - 6.62
     - 1.20
   * - Detector and balance sinks
     - XMspike 10u/4u (pair)
     - 1.11
     - 14.28
     - 3.20
     - 0.84
     - 3.29
     - 16.90
   * - Detector stage device
     - XMtia 80u/1u
     - 0.78
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - PMOS mirror
     - XMmc 160u/4u (pair)
     - 0.18
     - 3.75
     - 2.40
     - 1.94
     - 2.47
     - 4.56
   * - PMOS mirror cascodes
     - XMmd 40u/0.5u (pair)
     - 1.01
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Slew-boost outputs
     - XMr2o 6u/2u (pair)
     - 2.02
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Total
     - 
     - 
     - 14.91
     - 7.72
     - 6.47
     - 7.93
     - 17.67
