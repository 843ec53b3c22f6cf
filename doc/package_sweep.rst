Package sweep
=============

This document is written by ``make package-sweep`` (aster/package_sweep.py). Edit the generator, not this file.

The package testbench runs aster_bank through the package model with its supply ground bondwire swept, while the VDD bondwire stays at 1 nH and the VSS_RF bondwire at 0.3 nH. Each state prints the least Rollett K from 0.1 to 10 GHz and the frequency where it lies, the worst S11 over the band centre plus or minus 50 MHz, and S21 at the centre. The package rows ask for K above 1, S21 of 10 dB or more and S11 of -10 dB or better in every state. lna_gm, lna_cascode_bank and lna_buffer are extracted and the other blocks are on the schematic.

Running
-------

``make package-sweep`` runs ``signoff sim signoff/aster_bank.toml package --corner tt,ss_cold --samples 0 --at vss_bondwire=0,0.1n,0.2n,0.3n,0.4n,0.5n,0.6n,0.8n,1n -j 4 --out build/package_sweep/run``, keeps the run folders in build/package_sweep/run, and then writes this document. ``make package-sweep-table`` prints the table again from the kept folders.

Results
-------

One run on commit 4cf1b35, at 0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1 nH on VSS, which took 204 s.

- tt: every package row holds from 0 up to 1 nH (the end of the sweep).
- ss_cold: every package row holds from 0 up to 0.8 nH.

=======  ========  =======  =======  ========  ========  ========
Corner   VSS (nH)  State    Least K  At (GHz)  S11 (dB)  S21 (dB)
=======  ========  =======  =======  ========  ========  ========
tt       0         1.9 GHz  325.91   1.95      -18.67    15.49
tt       0         2.4 GHz  154.62   2.51      -23.84    15.87
tt       0         3.5 GHz  55.21    3.55      -21.40    15.36
tt       0         5.2 GHz  19.95    5.01      -19.37    15.79
tt       0.1       1.9 GHz  33.13    1.95      -18.43    15.48
tt       0.1       2.4 GHz  24.73    2.45      -23.57    15.82
tt       0.1       3.5 GHz  14.75    3.55      -21.50    15.25
tt       0.1       5.2 GHz  8.43     5.01      -19.58    15.87
tt       0.2       1.9 GHz  18.97    1.91      -18.26    15.47
tt       0.2       2.4 GHz  14.58    2.45      -23.37    15.78
tt       0.2       3.5 GHz  9.28     3.55      -21.53    15.17
tt       0.2       5.2 GHz  5.74     5.01      -19.46    15.95
tt       0.3       1.9 GHz  14.02    1.91      -18.13    15.46
tt       0.3       2.4 GHz  10.89    2.45      -23.21    15.74
tt       0.3       3.5 GHz  7.12     3.55      -21.54    15.10
tt       0.3       5.2 GHz  4.48     5.13      -19.13    16.01
tt       0.4       1.9 GHz  11.52    1.91      -18.03    15.45
tt       0.4       2.4 GHz  8.98     2.45      -23.09    15.71
tt       0.4       3.5 GHz  5.93     3.63      -21.52    15.04
tt       0.4       5.2 GHz  3.64     5.37      -18.69    16.07
tt       0.5       1.9 GHz  10.01    1.95      -17.96    15.44
tt       0.5       2.4 GHz  7.82     2.45      -22.98    15.68
tt       0.5       3.5 GHz  5.17     3.63      -21.49    14.99
tt       0.5       5.2 GHz  2.94     5.50      -18.22    16.13
tt       0.6       1.9 GHz  9.00     1.95      -17.90    15.42
tt       0.6       2.4 GHz  7.04     2.45      -22.90    15.66
tt       0.6       3.5 GHz  4.64     3.63      -21.45    14.95
tt       0.6       5.2 GHz  2.40     5.62      -17.76    16.18
tt       0.8       1.9 GHz  7.74     1.95      -17.82    15.40
tt       0.8       2.4 GHz  6.06     2.45      -22.77    15.62
tt       0.8       3.5 GHz  3.92     3.72      -21.38    14.88
tt       0.8       5.2 GHz  1.67     5.62      -16.91    16.27
tt       1         1.9 GHz  7.00     1.95      -17.77    15.38
tt       1         2.4 GHz  5.44     2.51      -22.68    15.58
tt       1         3.5 GHz  3.46     3.72      -21.30    14.83
tt       1         5.2 GHz  1.22     5.75      -16.18    16.35
ss_cold  0         1.9 GHz  429.51   1.86      -17.71    15.71
ss_cold  0         2.4 GHz  196.28   2.45      -21.74    16.39
ss_cold  0         3.5 GHz  68.59    3.47      -20.46    15.84
ss_cold  0         5.2 GHz  20.35    5.01      -18.45    16.68
ss_cold  0.1       1.9 GHz  34.39    1.86      -17.75    15.70
ss_cold  0.1       2.4 GHz  25.16    2.34      -21.86    16.36
ss_cold  0.1       3.5 GHz  15.52    3.47      -20.82    15.80
ss_cold  0.1       5.2 GHz  8.09     5.01      -18.62    16.85
ss_cold  0.2       1.9 GHz  19.52    1.86      -17.79    15.69
ss_cold  0.2       2.4 GHz  14.63    2.34      -21.98    16.33
ss_cold  0.2       3.5 GHz  9.52     3.47      -21.11    15.77
ss_cold  0.2       5.2 GHz  5.41     5.01      -18.42    17.01
ss_cold  0.3       1.9 GHz  14.37    1.86      -17.83    15.68
ss_cold  0.3       2.4 GHz  10.89    2.34      -22.09    16.31
ss_cold  0.3       3.5 GHz  7.21     3.47      -21.32    15.76
ss_cold  0.3       5.2 GHz  4.15     5.13      -17.97    17.14
ss_cold  0.4       1.9 GHz  11.77    1.86      -17.87    15.67
ss_cold  0.4       2.4 GHz  8.98     2.34      -22.18    16.30
ss_cold  0.4       3.5 GHz  5.98     3.47      -21.48    15.74
ss_cold  0.4       5.2 GHz  3.28     5.37      -17.40    17.26
ss_cold  0.5       1.9 GHz  10.21    1.86      -17.90    15.67
ss_cold  0.5       2.4 GHz  7.81     2.40      -22.28    16.29
ss_cold  0.5       3.5 GHz  5.20     3.55      -21.60    15.74
ss_cold  0.5       5.2 GHz  2.61     5.50      -16.81    17.37
ss_cold  0.6       1.9 GHz  9.17     1.86      -17.93    15.66
ss_cold  0.6       2.4 GHz  7.01     2.40      -22.36    16.28
ss_cold  0.6       3.5 GHz  4.64     3.55      -21.68    15.73
ss_cold  0.6       5.2 GHz  2.08     5.50      -16.24    17.46
ss_cold  0.8       1.9 GHz  7.88     1.86      -17.99    15.65
ss_cold  0.8       2.4 GHz  6.00     2.40      -22.51    16.26
ss_cold  0.8       3.5 GHz  3.93     3.55      -21.79    15.72
ss_cold  0.8       5.2 GHz  1.40     5.62      -15.19    17.63
ss_cold  1         1.9 GHz  7.12     1.86      -18.04    15.64
ss_cold  1         2.4 GHz  5.39     2.40      -22.64    16.25
ss_cold  1         3.5 GHz  3.45     3.63      -21.83    15.72
ss_cold  1         5.2 GHz  0.95     5.62      -14.32    17.76
=======  ========  =======  =======  ========  ========  ========

The following points miss a package row.

- ss_cold, 1 nH: 5.2 GHz K 0.95

signoff sim ended with exit status 1, as it does when a point misses a row.
