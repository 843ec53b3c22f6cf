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

Every figure below comes from the extracted core, from ``make crossings`` with ``CROSSING_BENCHES`` set to the band testbenches and bias_loop in one run, and to detector alone with one corner in ``CROSSING_CORNERS`` in each of six further runs. The band and bias loop runs were made on commit 9f8f44d, with both tanks damped, and the detector runs on commit dd450fd, before the damping, with the 900 ns detector testbench. Times are wall-clock seconds, with other simulations sharing the machine. Each figure is judged against the limit of its row in the specification. Every figure meets its limit at every crossing, and no run failed.

Band testbenches
~~~~~~~~~~~~~~~~

M0 is the current in the degeneration coil at the operating point.

band_1g9, 1.9 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  19.82     -19.49    1.80     87.41  5.08     19.9
ff_hot_low       18.47     -19.04    2.49     73.81  4.91     13.8
ss_cold_bcs      18.71     -19.70    1.86     91.89  5.07     20.9
ss_hot_bcs       17.34     -17.05    2.54     96.88  4.94     23.8
ff_cold_wcs      19.62     -19.68    1.83     67.71  5.02     16.0
ff_hot_wcs       18.43     -22.49    2.47     67.78  4.94     15.3
===============  ========  ========  =======  =====  =======  ========

band_2g4, 2.4 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  19.30     -25.27    1.97     60.37  5.08     16.6
ff_hot_low       17.93     -22.00    2.76     51.83  4.91     14.8
ss_cold_bcs      18.34     -21.70    2.02     66.19  5.07     17.2
ss_hot_bcs       16.96     -18.71    2.84     70.25  4.94     17.0
ff_cold_wcs      19.39     -26.64    1.93     45.54  5.02     15.3
ff_hot_wcs       18.19     -24.29    2.69     45.87  4.94     14.8
===============  ========  ========  =======  =====  =======  ========

band_3g5, 3.5 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  19.32     -26.50    1.99     20.41  5.28     17.7
ff_hot_low       17.71     -25.43    2.82     19.70  5.11     16.7
ss_cold_bcs      18.28     -20.80    2.02     19.85  5.27     17.6
ss_hot_bcs       16.91     -19.01    2.89     22.16  5.18     16.3
ff_cold_wcs      18.98     -24.99    1.96     17.69  5.18     15.3
ff_hot_wcs       17.65     -27.10    2.76     19.02  5.13     13.9
===============  ========  ========  =======  =====  =======  ========

band_5g2, 5.2 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  18.93     -16.29    2.38     7.20   5.40     20.8
ff_hot_low       17.19     -17.35    3.31     7.49   5.24     20.0
ss_cold_bcs      18.71     -17.70    2.41     7.78   5.39     23.0
ss_hot_bcs       17.30     -16.22    3.42     8.69   5.32     22.0
ff_cold_wcs      18.86     -17.60    2.31     6.14   5.28     18.5
ff_hot_wcs       17.53     -16.40    3.23     6.77   5.24     17.9
===============  ========  ========  =======  =====  =======  ========

The tightest figure is S11 at 5.2 GHz, -16.2 dB at ss_hot_bcs, about 2 dB better than at the sign-off corners, and S11 at 1.9 GHz is -17.1 dB at the same crossing. NF is highest at 5.2 GHz at ss_hot_bcs (3.42 dB), S21 is lowest at 3.5 GHz at ss_hot_bcs (16.91 dB), and K is least at 5.2 GHz at ff_cold_wcs (6.14).

Bias loop
~~~~~~~~~

The loop gain is measured with the replica loop broken at VB_GM in the 1.9 GHz state, and M0's current is read after the supply ramps from zero to its corner value in 1 us with the 50 uA reference present. The time to come within 1% of the final current counts from the start of the ramp.

===============  ==================  ================  =================  =======  =================  ========
Corner           Phase margin (deg)  Unity gain (MHz)  DC loop gain (dB)  M0 (mA)  M0 within 1% (ns)  Time (s)
===============  ==================  ================  =================  =======  =================  ========
ss_cold_typical  85.5                13.1              46.7               5.08     1017               87.4
ff_hot_low       82.6                10.6              40.7               4.91     1017               78.7
ss_cold_bcs      83.0                14.2              46.7               5.07     1012               107.5
ss_hot_bcs       79.2                11.3              43.4               4.94     1013               111.6
ff_cold_wcs      88.5                12.4              44.3               5.02     1022               98.5
ff_hot_wcs       85.6                10.0              39.1               4.94     1022               103.7
===============  ==================  ================  =================  =======  =================  ========

Detector
~~~~~~~~

The detector testbench runs in test mode in the 5.2 GHz state with a -30 dBm tone. With ``--samples 0`` its mismatch row is not judged, so the rise is read against the limit of the detector rise row. Its 16 ps maximum time step makes it the slowest run, 713 to 1630 s, and the cold crossings took about twice as long as the hot ones.

===============  =========  ============  ===========  ========
Corner           Rise (mV)  Tone off (V)  Tone on (V)  Time (s)
===============  =========  ============  ===========  ========
ss_cold_typical  159.0      0.714         0.873        1514
ff_hot_low       81.3       0.597         0.678        772
ss_cold_bcs      156.7      0.723         0.879        1630
ss_hot_bcs       90.2       0.738         0.828        713
ff_cold_wcs      163.1      0.619         0.782        1398
ff_hot_wcs       91.1       0.627         0.718        775
===============  =========  ============  ===========  ========
