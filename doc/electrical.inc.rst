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
     - extracted core
   * - -3 dB bandwidth
     - 54.0
     - 61.0
     - 72.4
     - MHz
     - extracted core
   * - peaking
     - 0.0
     - 0.0
     - 0.0
     - dB
     - extracted core
   * - THD, 1 MHz, 400 uA peak
     - -87.2
     - -97.5
     - -104.5
     - dB
     - extracted core
   * - dynamic range, 1 kHz to 20 MHz
     - 71.2
     - 69.6
     - 68.3
     - dB
     - extracted core
   * - active power
     - 
     - 4.2
     - 
     - mW
     - extracted core
   * - power-down current
     - 
     - 
     - 0.017
     - uA
     - extracted core
   * - output common mode reference
     - 1.164
     - 1.165
     - 1.165
     - V
     - extracted core
   * - settling to 1 % after en, 200 uA
     - 1.32
     - 1.25
     - 1.21
     - us
     - extracted core
   * - READY after en
     - 1.52
     - 1.52
     - 1.52
     - us
     - extracted core
   * - READY after settling, +-400 uA
     - 0.16
     - 0.26
     - 0.3
     - us
     - extracted core
   * - highest npn13G2 Vce
     - 1.13
     - 1.15
     - 1.14
     - V
     - extracted core
   * - output drive at +-800 uA, each Rf
     - 272
     - 397
     - 400
     - uA
     - extracted core
   * - recovery from +-800 uA
     - 0.12
     - 0.08
     - 0.04
     - us
     - extracted core
   * - offset sigma, 20 samples
     - 
     - 2.31
     - 
     - uA
     - extracted core
   * - offset sigma, 20 samples, extreme corners
     - 1.89
     - 
     - 2.81
     - uA
     - extracted core
   * - differential loop phase margin
     - 61.1
     - 64.5
     - 65.6
     - deg
     - schematic copy
   * - common-mode and buffer loop phase margin
     - 62.7
     - 58.2
     - 57.0
     - deg
     - schematic copy
   * - bias start-up
     - 0.66
     - 0.44
     - 0.32
     - us
     - extracted core
   * - model bandwidth
     - 53.6
     - 60.6
     - 72.1
     - MHz
     - model
   * - model bandwidth error against the transistors
     - 0.68
     - 0.63
     - 0.45
     - %
     - model
   * - model THD, 1 MHz, 400 uA peak
     - -118.9
     - -122.9
     - -126.4
     - dB
     - model

Figures from the sign-off run of the clean-clone .ci/run of commit 10d2794 on this machine (signoff run signoff/skarn.toml, build/signoff/skarn/spec/values.csv).
