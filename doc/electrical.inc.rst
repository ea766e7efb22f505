.. written by scripts/electrical_table.tcl from a sign-off run; do not edit

.. list-table::
   :header-rows: 1

   * - Parameter
     - Slow
     - Typical
     - Fast
     - Unit
     - Netlist
   * - transimpedance, +-400 uA
     - 2.168
     - 1.991
     - 1.821
     - kOhm
     - extracted
   * - -3 dB bandwidth
     - 55.0
     - 62.3
     - 74.0
     - MHz
     - extracted
   * - peaking
     - 0.01
     - 0.0
     - 0.0
     - dB
     - extracted
   * - THD, 1 MHz, 400 uA peak
     - -87.1
     - -97.3
     - -104.3
     - dB
     - extracted
   * - dynamic range, 1 kHz to 20 MHz
     - 71.2
     - 69.7
     - 68.3
     - dB
     - extracted
   * - active power
     - 
     - 4.15
     - 
     - mW
     - extracted
   * - power-down current
     - 
     - 
     - 0.018
     - uA
     - extracted
   * - output common mode reference
     - 1.161
     - 1.162
     - 1.162
     - V
     - extracted
   * - settling to 1 % after en, 200 uA
     - 1.33
     - 1.27
     - 1.22
     - us
     - extracted
   * - READY after en
     - 1.42
     - 1.42
     - 1.42
     - us
     - extracted
   * - READY after settling, +-400 uA
     - 0.06
     - 0.15
     - 0.19
     - us
     - extracted
   * - highest npn13G2 Vce
     - 1.13
     - 1.15
     - 1.16
     - V
     - extracted
   * - wrong-sign output after the clamp release, +-400 uA
     - 55.5
     - 40.8
     - 17.5
     - mV
     - extracted
   * - common-mode input to differential output, 10 MHz
     - 71.4
     - 72.9
     - 74.7
     - dB
     - extracted
   * - output drive at +-800 uA, each Rf
     - 272
     - 397
     - 400
     - uA
     - extracted
   * - recovery from +-800 uA
     - 0.12
     - 0.08
     - 0.04
     - us
     - extracted
   * - offset sigma, 20 samples
     - 
     - 1.31
     - 
     - uA
     - extracted
   * - offset sigma, 20 samples, extreme corners
     - 1.07
     - 
     - 1.63
     - uA
     - extracted
   * - differential loop phase margin
     - 60.8
     - 64.2
     - 65.3
     - deg
     - schematic copy
   * - common-mode and buffer loop phase margin
     - 65.9
     - 65.1
     - 65.5
     - deg
     - schematic copy
   * - bias start-up
     - 0.71
     - 0.49
     - 0.35
     - us
     - extracted
   * - model bandwidth
     - 54.3
     - 61.7
     - 73.5
     - MHz
     - model
   * - model bandwidth error against the transistors
     - 1.26
     - 0.96
     - 0.66
     - %
     - model
   * - model THD, 1 MHz, 400 uA peak
     - -87.3
     - -97.4
     - -104.3
     - dB
     - model
   * - model against the transistors, +-100 uA steps
     - 7.08
     - 4.79
     - 3.5
     - %
     - model and extracted
   * - model against the transistors, 5 MHz sine
     - 1.51
     - 0.24
     - 0.23
     - %
     - model and extracted
   * - model HD3 against the transistors', 2 MHz
     - 2.07
     - 2.9
     - 6.18
     - dB
     - model and extracted

Figures from the sign-off run of the clean-clone .ci/run of commit f7cfd6e on this machine (signoff run signoff/skarn.toml, build/signoff/skarn/spec/values.csv).
