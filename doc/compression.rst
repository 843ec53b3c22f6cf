Compression
===========

This document is written by ``make compression`` (aster/compression.py). Edit the generator, not this file.

Each band is driven with a single tone at its centre from a 50 ohm source into a 50 ohm load, and the tone's available power is stepped. The testbenches benches/compression_*.sp run aster_bank with lna_gm, lna_cascode_bank and lna_buffer extracted and the other blocks on the schematic. Each run settles for 15 ns and then reads the fundamental at RFOUT over 20 periods.

The gain is the transducer gain at the lowest level. The input P1dB is the level at which the gain has fallen by 1 dB from it, interpolated between the two levels around it, and the output P1dB is the output power there. The saturated output is the highest output power over the sweep. A dash stands for a point that the sweep does not reach or that no run gives.

Running
-------

``make compression`` runs ``signoff sim benches/compression.toml compression_1g9 compression_2g4 compression_3g5 compression_5g2 --corner tt,ss_hot --samples 0 --at tone_dbm=-40,-24,-21,-19,-17,-14,-10 -j 2 --out build/compression/run``, keeps the run folders in build/compression/run, and then writes this document. ``make compression-table`` prints the table again from the kept folders.

Results
-------

One run on commit 4c88a1c, at tone levels of -40, -24, -21, -19, -17, -14, -10 dBm, which took 2153 s.

======  =======  =========  ================  =================  ======================
Corner  Band     Gain (dB)  Input P1dB (dBm)  Output P1dB (dBm)  Saturated output (dBm)
======  =======  =========  ================  =================  ======================
tt      1.9 GHz  15.18      -18.43            -4.25              -1.30
tt      2.4 GHz  15.66      -18.97            -4.31              -1.11
tt      3.5 GHz  14.40      -18.24            -4.84              -1.45
tt      5.2 GHz  15.44      -21.63            -7.19              -2.44
ss_hot  1.9 GHz  13.82      -19.60            -6.78              -3.00
ss_hot  2.4 GHz  14.47      -20.24            -6.77              -2.57
ss_hot  3.5 GHz  12.94      -19.14            -7.20              -2.97
ss_hot  5.2 GHz  14.09      -22.72            -9.64              -3.76
======  =======  =========  ================  =================  ======================

No run failed.
