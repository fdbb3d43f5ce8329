Gain sweep of the behavioural model
===================================

The behavioural model of duiker carries the long gain sweeps. The model bench fits its parameters at
one corner from transistor runs of the same corner, and the fitted model runs here in the shared
testbed (sensor, code pins and mixer load, with the LO held on its I phase). Its DC paths are plain
resistors, fitted so that the chain's lower -3 dB point at code 15 falls where the transistors'
does, so the lower points at the other codes are estimates. The upper -3 dB point at code 15 is the
band figure that the model bench holds to the transistors.

The cards were fitted at every corner by one run of ``signoff sim signoff/duiker.toml model --corner
tt,slow_cold,fast_hot --samples 0 -j 3 --out build/sweep/fit``, at the times in the table below.
``tools/sweep.py`` then swept each corner's model with ``ac dec 50 100 100meg`` at all 16 codes on
2026-12-21 21:38 UTC, on commit e80cb50. Every figure in this note comes from the model, none from
the transistors.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - supply (V)
     - card fitted
   * - tt
     - 27
     - 1.2
     - 2026-12-21 21:38 UTC
   * - slow_cold
     - -40
     - 1.08
     - 2026-12-21 21:38 UTC
   * - fast_hot
     - 85
     - 1.32
     - 2026-12-21 21:38 UTC

The -3 dB points are taken against the gain at 300 kHz. The last column is the gain less the
capacitor ratio, which is the source capacitance over the feedback capacitance times the buffer's
gain of 2, with typical unit capacitors at every corner.

Model at tt
-----------

.. list-table::
   :header-rows: 1

   * - code
     - gain at 300 kHz (dB)
     - lower -3 dB (kHz)
     - upper -3 dB (MHz)
     - gain - ratio (dB)
   * - 0
     - 11.28
     - 1.17
     - 28.15
     - +0.032
   * - 1
     - 11.78
     - 1.18
     - 27.63
     - +0.032
   * - 2
     - 12.30
     - 1.18
     - 26.97
     - +0.031
   * - 3
     - 12.86
     - 1.18
     - 26.34
     - +0.030
   * - 4
     - 13.46
     - 1.19
     - 25.39
     - +0.030
   * - 5
     - 14.10
     - 1.19
     - 24.58
     - +0.029
   * - 6
     - 14.80
     - 1.20
     - 23.64
     - +0.027
   * - 7
     - 15.55
     - 1.21
     - 22.65
     - +0.026
   * - 8
     - 16.38
     - 1.22
     - 21.19
     - +0.027
   * - 9
     - 17.29
     - 1.23
     - 19.93
     - +0.026
   * - 10
     - 18.31
     - 1.25
     - 18.44
     - +0.022
   * - 11
     - 19.47
     - 1.27
     - 16.83
     - +0.020
   * - 12
     - 20.81
     - 1.31
     - 14.78
     - +0.016
   * - 13
     - 22.39
     - 1.36
     - 12.74
     - +0.012
   * - 14
     - 24.31
     - 1.45
     - 10.44
     - +0.001
   * - 15
     - 26.80
     - 1.62
     - 7.98
     - -0.012

Model at slow_cold
------------------

.. list-table::
   :header-rows: 1

   * - code
     - gain at 300 kHz (dB)
     - lower -3 dB (kHz)
     - upper -3 dB (MHz)
     - gain - ratio (dB)
   * - 0
     - 11.14
     - 1.30
     - 20.65
     - -0.109
   * - 1
     - 11.64
     - 1.30
     - 20.28
     - -0.109
   * - 2
     - 12.16
     - 1.31
     - 19.83
     - -0.110
   * - 3
     - 12.72
     - 1.31
     - 19.37
     - -0.111
   * - 4
     - 13.32
     - 1.32
     - 18.73
     - -0.111
   * - 5
     - 13.96
     - 1.33
     - 18.17
     - -0.112
   * - 6
     - 14.66
     - 1.34
     - 17.51
     - -0.114
   * - 7
     - 15.41
     - 1.35
     - 16.81
     - -0.115
   * - 8
     - 16.24
     - 1.36
     - 15.80
     - -0.114
   * - 9
     - 17.15
     - 1.38
     - 14.91
     - -0.115
   * - 10
     - 18.17
     - 1.41
     - 13.88
     - -0.118
   * - 11
     - 19.33
     - 1.45
     - 12.75
     - -0.121
   * - 12
     - 20.67
     - 1.50
     - 11.33
     - -0.125
   * - 13
     - 22.25
     - 1.59
     - 9.89
     - -0.129
   * - 14
     - 24.17
     - 1.72
     - 8.24
     - -0.140
   * - 15
     - 26.66
     - 1.95
     - 6.42
     - -0.153

Model at fast_hot
-----------------

.. list-table::
   :header-rows: 1

   * - code
     - gain at 300 kHz (dB)
     - lower -3 dB (kHz)
     - upper -3 dB (MHz)
     - gain - ratio (dB)
   * - 0
     - 11.20
     - 1.07
     - 34.78
     - -0.047
   * - 1
     - 11.70
     - 1.07
     - 34.14
     - -0.047
   * - 2
     - 12.22
     - 1.07
     - 33.41
     - -0.049
   * - 3
     - 12.78
     - 1.08
     - 32.67
     - -0.049
   * - 4
     - 13.38
     - 1.08
     - 31.60
     - -0.050
   * - 5
     - 14.02
     - 1.08
     - 30.67
     - -0.051
   * - 6
     - 14.72
     - 1.09
     - 29.58
     - -0.053
   * - 7
     - 15.47
     - 1.09
     - 28.44
     - -0.054
   * - 8
     - 16.30
     - 1.10
     - 26.71
     - -0.053
   * - 9
     - 17.21
     - 1.11
     - 25.23
     - -0.054
   * - 10
     - 18.23
     - 1.12
     - 23.42
     - -0.058
   * - 11
     - 19.39
     - 1.14
     - 21.42
     - -0.060
   * - 12
     - 20.73
     - 1.17
     - 18.78
     - -0.064
   * - 13
     - 22.31
     - 1.21
     - 16.09
     - -0.069
   * - 14
     - 24.23
     - 1.28
     - 12.99
     - -0.080
   * - 15
     - 26.72
     - 1.41
     - 9.73
     - -0.094

Failures
--------

none
