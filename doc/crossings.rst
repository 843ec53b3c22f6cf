Crossings of the operating ranges
=================================

The sign-off corners hold process, supply, temperature and the passives together at their extremes. The crossings below pair them the other way: slow transistors in the cold with typical passives, fast transistors hot at the low supply, and slow transistors with the best-case passives or fast transistors with the worst-case passives, each at both ends of the temperature range with the supply of its process corner. Each block's shortest testbench runs once at each crossing, on the schematic. The corners are defined in benches/crossings.toml, which includes the sign-off configuration and adds them, so CI never runs them.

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

``make crossings`` runs every testbench in ``CROSSING_BENCHES`` at every corner in ``CROSSING_CORNERS`` with ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0``, one run at a time. Each run's output and time are kept in build/crossings, and a run that fails leaves a ``.failed`` file there. The testbenches of the drawn blocks are added to ``CROSSING_BENCHES`` as they are written.

========================  ===================================================================
Testbench                 Blocks it covers
========================  ===================================================================
band_1g9 to band_5g2      lna_gm, lna_cascode_bank, lna_buffer, lna_input_switch, lna_bias
bias_loop                 lna_bias (replica loop and supply ramp)
detector                  lna_detector
========================  ===================================================================

Results
-------

Every figure below comes from the schematic, from ``make crossings`` at all six corners, with the detector and the bias loop run by setting CROSSING_BENCHES. Times are wall-clock seconds on a shared machine. The limits are the specification's: S21 of at least 10 dB, S11 of -10 dB or better over the centre plus or minus 50 MHz, NF of at most 4 dB at 1.9 and 2.4 GHz, 4.5 dB at 3.5 GHz and 5 dB at 5.2 GHz, Rollett K above 1, a phase margin of at least 45 degrees for the bias loop, and a detector rise of at least 4 mV. Every figure meets its limit at every crossing, and no run failed.

Band testbenches
~~~~~~~~~~~~~~~~

M0 is the current in the degeneration coil at the operating point.

band_1g9, 1.9 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  21.35     -16.22    1.78     36.82  4.81     4.97    
ff_hot_low       19.99     -15.60    2.48     31.45  4.87     3.98    
ss_cold_bcs      19.60     -13.51    1.81     33.89  4.79     5.48    
ss_hot_bcs       18.31     -12.42    2.52     36.24  4.78     5.88    
ff_cold_wcs      19.76     -22.47    1.83     31.28  4.90     7.62    
ff_hot_wcs       18.65     -19.76    2.50     31.71  4.93     4.80    
===============  ========  ========  =======  =====  =======  ========

band_2g4, 2.4 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  21.56     -18.10    2.15     19.71  4.81     5.50    
ff_hot_low       20.23     -19.24    2.99     17.21  4.87     4.31    
ss_cold_bcs      19.40     -14.93    2.18     18.70  4.79     5.60    
ss_hot_bcs       18.15     -14.47    3.07     20.08  4.78     6.70    
ff_cold_wcs      20.98     -19.92    2.12     17.02  4.90     6.72    
ff_hot_wcs       19.88     -19.25    2.94     17.30  4.93     5.92    
===============  ========  ========  =======  =====  =======  ========

band_3g5, 3.5 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  16.80     -21.50    2.59     17.69  5.00     6.30    
ff_hot_low       15.58     -24.36    3.55     16.73  5.08     4.83    
ss_cold_bcs      14.97     -18.68    2.62     16.47  4.99     5.99    
ss_hot_bcs       13.73     -18.64    3.65     18.80  5.01     5.30    
ff_cold_wcs      17.73     -19.54    2.53     15.19  5.07     5.13    
ff_hot_wcs       16.42     -19.10    3.48     16.57  5.13     4.66    
===============  ========  ========  =======  =====  =======  ========

band_5g2, 5.2 GHz state

===============  ========  ========  =======  =====  =======  ========
Corner           S21 (dB)  S11 (dB)  NF (dB)  K min  M0 (mA)  Time (s)
===============  ========  ========  =======  =====  =======  ========
ss_cold_typical  14.94     -17.30    3.39     5.46   5.12     5.98    
ff_hot_low       14.06     -23.49    4.44     5.57   5.21     4.46    
ss_cold_bcs      14.44     -16.85    3.40     5.57   5.10     5.60    
ss_hot_bcs       13.29     -16.60    4.63     6.49   5.16     5.65    
ff_cold_wcs      15.51     -24.76    3.25     4.60   5.17     4.79    
ff_hot_wcs       14.52     -23.46    4.36     5.19   5.25     4.45    
===============  ========  ========  =======  =====  =======  ========

The tightest figures are S11 at 1.9 GHz with the slow transistors and best-case passives (-12.4 dB hot, -13.5 dB cold). At ss and -20 C the passives alone move it from -16.2 dB to -13.5 dB, so the cause is the shift of the series resonance of the long gate chain with the MIM and poly corners. The other tight figure is NF at 5.2 GHz at ss_hot_bcs (4.63 dB), where the cascode and M0 noise grow with temperature as at ss_hot. S21 is lowest at 5.2 GHz at ss_hot_bcs (13.29 dB).

Bias loop
~~~~~~~~~

The loop gain is measured with the replica loop broken at VB_GM in the 1.9 GHz state, and M0's current is read after the supply ramps from zero to its corner value in 1 us with the 50 uA reference present. The time to come within 1% of the final current counts from the start of the ramp.

===============  ==================  ================  =================  =======  =================  ========
Corner           Phase margin (deg)  Unity gain (MHz)  DC loop gain (dB)  M0 (mA)  M0 within 1% (ns)  Time (s)
===============  ==================  ================  =================  =======  =================  ========
ss_cold_typical  95.0                17.5              46.6               4.81     1054               25.26   
ff_hot_low       94.6                13.7              40.7               4.87     1052               24.25   
ss_cold_bcs      93.7                18.6              46.6               4.79     1041               25.58   
ss_hot_bcs       92.5                14.4              43.4               4.78     1039               25.38   
ff_cold_wcs      96.4                16.7              44.3               4.90     1070               26.05   
ff_hot_wcs       96.2                13.3              39.1               4.93     1068               23.84   
===============  ==================  ================  =================  =======  =================  ========

Detector
~~~~~~~~

The detector testbench runs in test mode in the 5.2 GHz state with a -30 dBm tone. With ``--samples 0`` its mismatch row is not judged, so the rise is read against the 4 mV of the specification's detector rise. Its 16 ps maximum time step makes it the slowest run, 236 to 456 s.

===============  =========  ============  ===========  ========
Corner           Rise (mV)  Tone off (V)  Tone on (V)  Time (s)
===============  =========  ============  ===========  ========
ss_cold_typical  67.8       0.714         0.782        455.84  
ff_hot_low       44.7       0.597         0.642        235.93  
ss_cold_bcs      58.0       0.723         0.781        440.22  
ss_hot_bcs       37.4       0.738         0.776        235.60  
ff_cold_wcs      82.8       0.619         0.701        391.23  
ff_hot_wcs       56.4       0.628         0.684        239.04  
===============  =========  ============  ===========  ========
