Crossings of the operating ranges
=================================

The sign-off corners hold process, supply, temperature and the passives together at their extremes. The crossings below pair them the other way: slow transistors in the cold with typical passives, fast transistors hot at the low supply, and slow transistors with the best-case passives or fast transistors with the worst-case passives, each at both ends of the temperature range with the supply of its process corner. Each block's shortest testbench runs once at each crossing. The corners are defined in benches/crossings.toml, which includes the sign-off configuration and adds them, so CI never runs them.

===============  =======  ==========  ===========  ======================
Corner           Process  Supply (V)  Temperature  Resistors, MIM and HBT
===============  =======  ==========  ===========  ======================
ss_cold_typical  ss       1.14        -20 C        typical
ff_hot_low       ff       1.14        85 C         typical
ss_cold_bcs      ss       1.14        -20 C        bcs
ss_hot_bcs       ss       1.14        85 C         bcs
ff_cold_wcs      ff       1.26        -20 C        wcs
ff_hot_wcs       ff       1.26        85 C         wcs
===============  =======  ==========  ===========  ======================

Running
-------

``make crossings`` runs every testbench in ``CROSSING_BENCHES`` at every corner in ``CROSSING_CORNERS`` with ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0``, one run at a time. Each run's output and time are kept in build/crossings, and a run that fails leaves a ``.failed`` file there. Because the configuration includes the sign-off configuration, lna_gm, lna_cascode_bank and lna_buffer run extracted from their layout and the other blocks on the schematic.

========================  ===================================================================
Testbench                 Blocks it covers
========================  ===================================================================
band_1g9 to band_5g2      lna_gm, lna_cascode_bank, lna_buffer, lna_input_switch, lna_bias
bias_loop                 lna_bias (replica loop and supply ramp)
detector                  lna_detector
========================  ===================================================================

Results
-------

Every figure below comes from the extracted core, from ``make crossings`` with ``CROSSING_BENCHES`` set to the band testbenches and bias_loop in one run, and to detector alone with one corner in ``CROSSING_CORNERS`` in each of six further runs. Every run was made on commit a44f2bf, with both tanks damped and the off cascode and follower gates held out of accumulation, and the detector runs used the 581 ns detector testbench. Times are wall-clock seconds, with other simulations sharing the machine. Each figure is judged against the limit of its row in the specification. Every figure meets its limit at every crossing, and no run failed.

Band testbenches
~~~~~~~~~~~~~~~~

M0 is the current in the degeneration coil at the operating point.

band_1g9, 1.9 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  19.82     -19.50    1.80     87.55  5.08     19.2
ff_hot_low       18.46     -19.08    2.50     74.00  4.91     13.9
ss_cold_bcs      18.71     -19.71    1.86     92.03  5.07     20.2
ss_hot_bcs       17.35     -17.07    2.54     97.05  4.94     18.8
ff_cold_wcs      19.61     -19.69    1.83     67.89  5.02     15.3
ff_hot_wcs       18.42     -22.55    2.47     67.96  4.94     14.5
===============  ========  ========  =======  =====  =======  ========

band_2g4, 2.4 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  19.29     -25.31    1.97     60.53  5.08     17.4
ff_hot_low       17.92     -22.05    2.77     52.04  4.91     14.6
ss_cold_bcs      18.34     -21.73    2.02     66.39  5.07     19.9
ss_hot_bcs       16.97     -18.73    2.84     70.46  4.94     18.1
ff_cold_wcs      19.37     -26.64    1.93     45.70  5.02     19.6
ff_hot_wcs       18.18     -24.31    2.69     46.05  4.94     16.4
===============  ========  ========  =======  =====  =======  ========

band_3g5, 3.5 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  19.31     -26.64    1.99     20.41  5.28     19.3
ff_hot_low       17.70     -25.63    2.82     19.72  5.11     19.8
ss_cold_bcs      18.30     -20.86    2.03     19.87  5.27     20.2
ss_hot_bcs       16.92     -19.06    2.89     22.18  5.18     19.1
ff_cold_wcs      18.94     -24.93    1.96     17.74  5.18     17.1
ff_hot_wcs       17.62     -26.93    2.77     19.08  5.13     16.3
===============  ========  ========  =======  =====  =======  ========

band_5g2, 5.2 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  18.89     -16.19    2.39     7.23   5.40     19.0
ff_hot_low       17.14     -17.24    3.31     7.53   5.24     18.8
ss_cold_bcs      18.68     -17.57    2.41     7.79   5.39     18.7
ss_hot_bcs       17.27     -16.12    3.42     8.71   5.32     18.7
ff_cold_wcs      18.80     -17.48    2.31     6.17   5.28     15.2
ff_hot_wcs       17.47     -16.30    3.24     6.80   5.24     17.6
===============  ========  ========  =======  =====  =======  ========

The tightest figure is S11 at 5.2 GHz, -16.1 dB at ss_hot_bcs, about 2 dB better than at the sign-off corners, and S11 at 1.9 GHz is -17.1 dB at the same crossing. NF is highest at 5.2 GHz at ss_hot_bcs (3.42 dB), S21 is lowest at 3.5 GHz at ss_hot_bcs (16.92 dB), and K is least at 5.2 GHz at ff_cold_wcs (6.17).

Bias loop
~~~~~~~~~

The loop gain is measured with the replica loop broken at VB_GM in the 1.9 GHz state, and M0's current is read after the supply ramps from zero to its corner value in 1 us with the 50 uA reference present. The time to come within 1% of the final current counts from the start of the ramp.

===============  ==================  ================  =================  =======  =================  ========
Corner           Phase margin (deg)  Unity gain (MHz)  DC loop gain (dB)  M0 (mA)  M0 within 1% (ns)  Time (s)
===============  ==================  ================  =================  =======  =================  ========
ss_cold_typical  85.5                13.1              46.7               5.08     1017               58.5
ff_hot_low       82.6                10.6              40.7               4.91     1017               56.4
ss_cold_bcs      83.0                14.2              46.7               5.07     1012               59.5
ss_hot_bcs       79.2                11.3              43.4               4.94     1013               52.6
ff_cold_wcs      88.5                12.4              44.3               5.02     1022               64.7
ff_hot_wcs       85.6                10.0              39.1               4.94     1022               51.6
===============  ==================  ================  =================  =======  =================  ========

Detector
~~~~~~~~

The detector testbench runs in test mode in the 5.2 GHz state with a -30 dBm tone. With ``--samples 0`` its mismatch row is not judged, so the rise is read against the limit of the detector rise row. Its 16 ps maximum time step makes it the slowest run, 266 to 378 s, and the cold crossings took about 1.3 times as long as the hot ones. The least rise, 56.7 mV at ff_hot_low, is far above the 4 mV of the row.

===============  =========  ============  ===========  ========
Corner           Rise (mV)  Tone off (V)  Tone on (V)  Time (s)
===============  =========  ============  ===========  ========
ss_cold_typical  106.1      0.714         0.820        374
ff_hot_low       56.7       0.597         0.653        283
ss_cold_bcs      98.7       0.723         0.821        378
ss_hot_bcs       56.8       0.738         0.795        270
ff_cold_wcs      112.4      0.619         0.731        348
ff_hot_wcs       67.6       0.627         0.695        266
===============  =========  ============  ===========  ========
