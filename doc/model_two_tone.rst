1 MHz two-tone
==============

The specification asks for IIP3 at 1 MHz spacing, and the model gives it from a transistor two-tone at 100 MHz spacing whose products it takes back to the top of the tank (see the note on the Python model). This record holds the model against a transistor two-tone 1 MHz apart at 1.9 and 2.4 GHz, where the tanks are narrowest. At tt the two-tone runs at -40, -35 and -30 dBm a tone, which shows whether the third-order products follow their 3:1 slope at the model bench's level of -30 dBm. At ss_hot it runs at -30 dBm only.

Running
-------

``make model-two-tone`` runs ``signoff sim benches/model_two_tone.toml BENCH --corner CORNER --samples 0`` for each run in MODEL_TWO_TONE_RUNS, up to MODEL_TWO_TONE_JOBS at once, one corner after the other because the corners of a bench share its run folder. The configuration includes signoff/aster_bank.toml and adds one command bench for each band and tone level. Each bench runs the model bench's block runs, 100 MHz two-tone and transistor S21 for its band and then a transistor two-tone of its own, with ``--compare-dbm`` setting the available power of each tone. That two-tone uses the model bench's deck with tones at the band centre and 1 MHz above it, a window of 1 us after 20 ns of settling and the same time step. Each run folder is kept in build/model_two_tone, and ``make model-two-tone-table`` prints the tables again from them and lists any run that failed.

Both IIP3 figures below come from the cubic's coefficients, sqrt(4/3 abs(a1/a3)), with the 1 MHz two-tone's first-order coefficient taken as its output tone less the cubic's share of it, 9/4 a3 A^3. The column of output tones gives IIP3 read from the output tones as they stand. Each figure is the lower of the two products. The output powers are those of the lower tone and the larger third-order product into the 50 ohm load.

Results
-------

One run of ``make model-two-tone`` on commit 16a01b0, with lna_gm, lna_cascode_bank and lna_buffer extracted and the other blocks on the schematic. Powers are in dBm and differences in dB.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 12 14 12 14 14 14

   * - Corner
     - Band
     - Tones
     - Model
     - Transistors, 1 MHz
     - Model less transistors
     - Transistors, output tones
     - Tone out
     - IM3 out
   * - tt
     - 1.9 GHz
     - -40
     - -8.14
     - -7.51
     - -0.63
     - -7.51
     - -24.82
     - -89.82
   * - tt
     - 1.9 GHz
     - -35
     - -8.14
     - -7.69
     - -0.45
     - -7.72
     - -19.85
     - -74.45
   * - tt
     - 1.9 GHz
     - -30
     - -8.14
     - -7.83
     - -0.32
     - -7.90
     - -14.95
     - -59.18
   * - tt
     - 2.4 GHz
     - -40
     - -8.89
     - -8.34
     - -0.56
     - -8.35
     - -24.49
     - -87.83
   * - tt
     - 2.4 GHz
     - -35
     - -8.89
     - -8.53
     - -0.36
     - -8.56
     - -19.52
     - -72.45
   * - tt
     - 2.4 GHz
     - -30
     - -8.89
     - -8.74
     - -0.15
     - -8.83
     - -14.64
     - -57.02
   * - ss_hot
     - 1.9 GHz
     - -30
     - -10.06
     - -9.74
     - -0.33
     - -9.86
     - -16.36
     - -56.69
   * - ss_hot
     - 2.4 GHz
     - -30
     - -10.73
     - -10.52
     - -0.22
     - -10.66
     - -15.85
     - -54.56

No run failed. From -40 to -30 dBm a tone at tt, the output tone rose by 0.99 dB a dB at 1.9 GHz and 0.98 at 2.4 GHz, and the third-order product by 3.06 and 3.08 dB a dB, so the products follow their 3:1 slope over the whole range. The transistors' IIP3 at -40 dBm lies 0.32 dB (1.9 GHz) and 0.40 dB (2.4 GHz) above the figure at -30 dBm, inside the 1 dB allowed, so the model bench keeps its tones at -30 dBm. At -30 dBm the output tones lie 0.13 dB (1.9 GHz) and 0.15 dB (2.4 GHz) below their small-signal line from -40 dBm, where the output stage of the first release compressed them by 1.5 to 1.7 dB. Each run took 362 to 484 s with other simulations sharing the machine.

The model lies 0.15 to 0.63 dB below the transistors, on the safe side of the rows. The 100 MHz bench, whose products the model takes back to the top of the tank, reads the same whatever the 1 MHz level, so the gap widens a little as the 1 MHz level falls.

Earlier records
---------------

On commit 9f8f44d, with the first release's output stage, the model lay within 0.16 dB of the 1 MHz two-tone at -30 dBm at tt and ss_hot, and the figures were -12.46 and -12.09 dBm (model) at 1.9 and 2.4 GHz at tt. Before both tanks were damped, one run on commit a3ec744 gave -18.07 and -18.79 dBm from the model at tt and -15.20 and -16.20 dBm at ss_hot, within 0.15 dB of the 1 MHz transistor two-tone in all four cases, and every figure then missed -15 dBm.
