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
     - 54.7
     - 61.9
     - 73.6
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
     - 68.2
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
     - 1.33
     - 1.26
     - 1.22
     - us
     - extracted core
   * - READY after en
     - 1.42
     - 1.42
     - 1.42
     - us
     - extracted core
   * - READY after settling, +-400 uA
     - 0.06
     - 0.15
     - 0.2
     - us
     - extracted core
   * - highest npn13G2 Vce
     - 1.13
     - 1.16
     - 1.16
     - V
     - extracted core
   * - wrong-sign output after the clamp release, +-400 uA
     - 57.0
     - 46.7
     - 23.7
     - mV
     - extracted core
   * - common-mode input to differential output, 10 MHz
     - 71.4
     - 72.9
     - 74.7
     - dB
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
     - 1.97
     - 
     - uA
     - extracted core
   * - offset sigma, 20 samples, extreme corners
     - 1.65
     - 
     - 2.37
     - uA
     - extracted core
   * - differential loop phase margin
     - 61.1
     - 64.5
     - 65.6
     - deg
     - schematic copy
   * - common-mode and buffer loop phase margin
     - 62.5
     - 58.0
     - 56.8
     - deg
     - schematic copy
   * - bias start-up
     - 0.67
     - 0.46
     - 0.33
     - us
     - extracted core
   * - model bandwidth
     - 54.3
     - 61.5
     - 73.3
     - MHz
     - model
   * - model bandwidth error against the transistors
     - 0.66
     - 0.59
     - 0.37
     - %
     - model
   * - model THD, 1 MHz, 400 uA peak
     - -118.8
     - -122.8
     - -126.3
     - dB
     - model

Figures from the sign-off run of the clean-clone .ci/run of commit ee35da1 on this machine (signoff run signoff/skarn.toml, build/signoff/skarn/spec/values.csv).
