Gain switching
==============

This document is written by ``make gain-switching`` (aster/gain_switching.py). Edit the generator, not this file.

The gain_switching testbench holds a -30 dBm tone at the band centre in the 1.9 and 5.2 GHz states and moves GAIN through every single step, 00, 01, 11, 10 and back to 00, one step every 40 ns in normal mode. For each step the reader takes the output's half peak-to-peak in every RF period and gives the time after the GAIN edge at which it last lies more than 0.5 dB from its level over the last 8 ns of the dwell, and the lowest and highest mean of CASC over one period during the dwell against its level before the first step. lna_gm, lna_cascode_bank and lna_buffer are extracted and the other blocks are on the schematic. The testbench integrates with gear at the function testbench's 16 ps bound, which damps the tanks and reads the output up to 2 dB low at 5.2 GHz, so the attenuation of each step is the gain_steps testbench's and not read here.

Running
-------

``make gain-switching`` runs ``signoff sim benches/gain_switching.toml gain_switching --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at high_band=0,1 -j 2 --out build/gain_switching/run``, keeps the run folders in build/gain_switching/run, and then writes this document.

Results
-------

One run on commit 9f24345 at tt, ss_hot, ss_cold, ff_cold, which took 1982 s.

=======  =======  ========  ============  ========  ========  =========
Corner   State    GAIN      Settles (ns)  CASC (V)  Low (mV)  High (mV)
=======  =======  ========  ============  ========  ========  =========
tt       1.9 GHz  00 to 01  10.8          0.420     +0        +45
tt       1.9 GHz  01 to 11  12.4          0.420     +2        +27
tt       1.9 GHz  11 to 10  12.9          0.420     +0        +15
tt       1.9 GHz  10 to 11  4.5           0.420     +1        +15
tt       1.9 GHz  11 to 01  7.1           0.420     +3        +27
tt       1.9 GHz  01 to 00  10.3          0.420     -1        +42
tt       5.2 GHz  00 to 01  7.9           0.496     +0        +35
tt       5.2 GHz  01 to 11  9.2           0.496     +1        +21
tt       5.2 GHz  11 to 10  9.4           0.496     -1        +10
tt       5.2 GHz  10 to 11  3.7           0.496     -1        +10
tt       5.2 GHz  11 to 01  5.8           0.496     +2        +21
tt       5.2 GHz  01 to 00  10.8          0.496     +0        +35
ss_hot   1.9 GHz  00 to 01  15.0          0.335     +0        +48
ss_hot   1.9 GHz  01 to 11  17.1          0.335     +2        +29
ss_hot   1.9 GHz  11 to 10  17.7          0.335     -12       +17
ss_hot   1.9 GHz  10 to 11  5.0           0.335     -10       +16
ss_hot   1.9 GHz  11 to 01  9.8           0.335     +5        +30
ss_hot   1.9 GHz  01 to 00  15.0          0.335     -1        +47
ss_hot   5.2 GHz  00 to 01  11.2          0.413     -2        +37
ss_hot   5.2 GHz  01 to 11  13.1          0.413     +4        +24
ss_hot   5.2 GHz  11 to 10  13.1          0.413     +1        +13
ss_hot   5.2 GHz  10 to 11  4.6           0.413     +0        +12
ss_hot   5.2 GHz  11 to 01  9.0           0.413     +3        +24
ss_hot   5.2 GHz  01 to 00  16.4          0.413     -1        +38
ss_cold  1.9 GHz  00 to 01  15.6          0.318     +0        +41
ss_cold  1.9 GHz  01 to 11  17.7          0.318     -1        +23
ss_cold  1.9 GHz  11 to 10  18.2          0.318     -2        +13
ss_cold  1.9 GHz  10 to 11  5.6           0.318     -13       +12
ss_cold  1.9 GHz  11 to 01  10.3          0.318     +0        +25
ss_cold  1.9 GHz  01 to 00  15.0          0.318     +0        +40
ss_cold  5.2 GHz  00 to 01  13.7          0.390     -1        +33
ss_cold  5.2 GHz  01 to 11  13.1          0.390     -1        +17
ss_cold  5.2 GHz  11 to 10  13.7          0.390     -2        +8
ss_cold  5.2 GHz  10 to 11  4.8           0.390     -4        +7
ss_cold  5.2 GHz  11 to 01  9.4           0.390     -2        +18
ss_cold  5.2 GHz  01 to 00  17.3          0.390     -1        +32
ff_cold  1.9 GHz  00 to 01  7.1           0.503     +0        +41
ff_cold  1.9 GHz  01 to 11  8.7           0.503     +1        +26
ff_cold  1.9 GHz  11 to 10  8.7           0.503     -1        +14
ff_cold  1.9 GHz  10 to 11  1.9           0.503     -12       +12
ff_cold  1.9 GHz  11 to 01  4.5           0.503     +2        +24
ff_cold  1.9 GHz  01 to 00  7.1           0.503     +0        +41
ff_cold  5.2 GHz  00 to 01  5.0           0.579     +0        +35
ff_cold  5.2 GHz  01 to 11  6.2           0.579     +0        +19
ff_cold  5.2 GHz  11 to 10  6.9           0.579     -2        +9
ff_cold  5.2 GHz  10 to 11  2.3           0.579     -2        +8
ff_cold  5.2 GHz  11 to 01  4.6           0.579     -1        +20
ff_cold  5.2 GHz  01 to 00  6.6           0.579     +0        +34
=======  =======  ========  ============  ========  ========  =========

The slowest step settles in 18.2 ns. The period mean of CASC stays within -13 and +48 mV of its level before the first step.
