Output sigma in mV from ``make budget`` on commit 52f63ae, schematic, tt, 3.3 V, 27 C. Nominal output: 1.2000, 1.2000, 1.1999, 1.2000, 1.2000 V.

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
     - 1.11
     - 0.25
     - 0.07
     - 0.26
     - 1.33
   * - Folding sinks, tracked
     - XMsdi 120u/12u (pair)
     - 0.18
     - 0.47
     - 2.39
     - 2.05
     - 2.45
     - 0.65
   * - Detector stage device
     - XMtia 120u/1u
     - 0.64
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - PMOS mirror
     - XMmc 160u/4u (pair)
     - 0.18
     - 1.29
     - 2.29
     - 1.99
     - 2.37
     - 2.04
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
     - 2.27
     - 3.61
     - 3.19
     - 3.70
     - 2.89
