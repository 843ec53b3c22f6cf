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

Every figure below comes from the extracted core, from ``make crossings`` with ``CROSSING_BENCHES`` set to the band testbenches and bias_loop in one run, and to detector alone with one corner in ``CROSSING_CORNERS`` in each of six further runs. The runs were made on commit dd450fd, whose circuits and layout are those of the sign-off run in the README, with M0 near 5 mA. Times are wall-clock seconds, with other simulations sharing the machine. Each figure is judged against the limit of its row in the specification. Every figure meets its limit at every crossing, and no run failed.

Band testbenches
~~~~~~~~~~~~~~~~

M0 is the current in the degeneration coil at the operating point.

band_1g9, 1.9 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  24.52     -16.60    1.70     29.71  5.08     19.4
ff_hot_low       22.94     -17.07    2.35     26.61  4.91     20.5
ss_cold_bcs      22.70     -15.96    1.75     27.64  5.07     13.6
ss_hot_bcs       21.28     -15.47    2.39     30.24  4.94     13.8
ff_cold_wcs      22.95     -18.66    1.73     25.62  5.02     13.8
ff_hot_wcs       21.65     -23.37    2.35     26.62  4.94     13.1
===============  ========  ========  =======  =====  =======  ========

band_2g4, 2.4 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  25.23     -19.93    1.86     15.68  5.08     17.8
ff_hot_low       23.56     -20.59    2.60     14.52  4.91     14.2
ss_cold_bcs      23.72     -19.02    1.89     15.37  5.07     15.3
ss_hot_bcs       22.31     -17.18    2.66     16.86  4.94     15.4
ff_cold_wcs      23.73     -20.63    1.82     13.28  5.02     14.3
ff_hot_wcs       22.40     -22.95    2.55     13.93  4.94     13.2
===============  ========  ========  =======  =====  =======  ========

band_3g5, 3.5 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  21.61     -25.71    1.94     12.23  5.28     19.3
ff_hot_low       19.82     -23.38    2.74     12.30  5.11     16.3
ss_cold_bcs      20.30     -19.42    1.96     11.12  5.27     13.9
ss_hot_bcs       18.88     -18.18    2.80     12.84  5.18     13.8
ff_cold_wcs      20.73     -21.62    1.90     11.26  5.18     11.5
ff_hot_wcs       19.30     -23.56    2.70     12.47  5.13     12.6
===============  ========  ========  =======  =====  =======  ========

band_5g2, 5.2 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  21.90     -14.12    2.30     3.27   5.40     16.6
ff_hot_low       19.81     -14.56    3.20     3.77   5.24     17.8
ss_cold_bcs      22.26     -15.44    2.32     3.31   5.39     17.7
ss_hot_bcs       20.64     -14.59    3.30     3.93   5.32     14.7
ff_cold_wcs      21.24     -14.67    2.23     2.96   5.28     14.2
ff_hot_wcs       19.75     -14.09    3.14     3.49   5.24     12.5
===============  ========  ========  =======  =====  =======  ========

The tightest figure is S11 at 5.2 GHz, -14.1 dB at ff_hot_wcs and ss_cold_typical, about 1.4 dB better than at the sign-off corner ss_hot. S11 at 1.9 GHz is -15.5 dB with the slow transistors and best-case passives, where the MIM and poly corners shift the series resonance of the long gate chain. NF is highest at 5.2 GHz at ss_hot_bcs (3.30 dB), and S21 is lowest at 3.5 GHz at ss_hot_bcs (18.88 dB).

Bias loop
~~~~~~~~~

The loop gain is measured with the replica loop broken at VB_GM in the 1.9 GHz state, and M0's current is read after the supply ramps from zero to its corner value in 1 us with the 50 uA reference present. The time to come within 1% of the final current counts from the start of the ramp.

===============  ==================  ================  =================  =======  =================  ========
Corner           Phase margin (deg)  Unity gain (MHz)  DC loop gain (dB)  M0 (mA)  M0 within 1% (ns)  Time (s)
===============  ==================  ================  =================  =======  =================  ========
ss_cold_typical  85.5                13.1              46.7               5.08     1017               105.5
ff_hot_low       82.6                10.6              40.7               4.91     1017               111.8
ss_cold_bcs      83.0                14.2              46.7               5.07     1012               103.3
ss_hot_bcs       79.2                11.3              43.4               4.94     1013               98.5
ff_cold_wcs      88.5                12.4              44.3               5.02     1022               89.9
ff_hot_wcs       85.6                10.0              39.1               4.94     1022               104.8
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
