1 MHz two-tone
==============

The specification asks for IIP3 at 1 MHz spacing, and the model gives it from a transistor two-tone at 100 MHz spacing whose products it takes back to the top of the tank (see the note on the Python model). This record holds the model against a transistor two-tone 1 MHz apart at 1.9 and 2.4 GHz, where the tanks are narrowest, at tt and ss_hot.

Running
-------

``make model-two-tone`` runs ``signoff sim benches/model_two_tone.toml model_two_tone --corner CORNER --samples 0`` at each corner. The configuration includes signoff/aster_bank.toml and adds one command bench, which runs the model bench's block runs, 100 MHz two-tone and transistor S21 for the two bands and then a transistor two-tone of its own. That two-tone uses the model bench's deck with tones at the band centre and 1 MHz above it, each -30 dBm from 50 ohm, a window of 1 us after 20 ns of settling and the same time step. Each corner's run folder is kept in build/model_two_tone, and a corner whose run fails is listed by ``make model-two-tone-table``, which prints the table again from the kept folders. Before the first run, a 100 ns slice of the 1.9 GHz deck at tt, with the step at a fiftieth of the period, took 91 s, which put each corner near half an hour.

Both IIP3 figures below come from the cubic's coefficients, sqrt(4/3 abs(a1/a3)), with the 1 MHz two-tone's first-order coefficient taken as its output tone less the cubic's share of it, 9/4 a3 A^3. The last column is the 1 MHz two-tone read from its output tones as they stand. At -30 dBm the follower already compresses its tones, by 1.5 dB at 1.9 GHz and 1.7 dB at 2.4 GHz at tt, so that reading lies lower. Each figure is the lower of the two products.

Results
-------

One run of ``make model-two-tone`` on commit 9f8f44d, with lna_gm, lna_cascode_bank and lna_buffer extracted and the other blocks on the schematic. Every figure is in dBm.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 20 18 22

   * - Corner
     - Band
     - Model
     - Transistors, 1 MHz
     - Model less transistors
     - Transistors, 1 MHz, output tones
   * - tt
     - 1.9 GHz
     - -12.46
     - -12.61
     - 0.16
     - -12.86
   * - tt
     - 2.4 GHz
     - -12.09
     - -12.24
     - 0.15
     - -12.46
   * - ss_hot
     - 1.9 GHz
     - -11.80
     - -11.94
     - 0.14
     - -12.15
   * - ss_hot
     - 2.4 GHz
     - -11.60
     - -11.76
     - 0.16
     - -11.96

No corner failed. The runs took 1294 s at tt and 1080 s at ss_hot, of which the 1 MHz two-tones took 544 and 682 s at tt and 496 and 516 s at ss_hot, with other simulations sharing the machine. The 100 MHz bench, read from its own output tones, gave -12.41 and -12.20 dBm at tt and -11.71 and -11.63 dBm at ss_hot, 0.26 to 0.45 dB above the 1 MHz two-tone read the same way. That is the error that the model's correction removes, smaller than before because the damped tanks are wider.

The model's figure lies within 0.16 dB of the transistors' in all four cases, inside the 0.5 dB that the design review expected, and every figure meets the specification's -15 dBm.

Before both tanks were damped, one run on commit a3ec744 gave -18.07 and -18.79 dBm from the model at tt and -15.20 and -16.20 dBm at ss_hot, within 0.15 dB of the 1 MHz transistor two-tone in all four cases, and every figure then missed -15 dBm. The 100 MHz bench then read 0.6 to 1.1 dB above the 1 MHz two-tone.
