Input switch width
==================

Each of the three input switches (SW_B, SW_C and SW_D) is an sg13_lv_nmos of 160 um in 5 um fingers. A wider switch has less on-resistance in series with the gate chain, which lowers the noise figure, but all three switches load RFIN with their junctions in every state, which spoils the input match at 5.2 GHz. The sweep below sets the width of all three switches together and keeps the gate coils as they were tuned for 160 um.

Running
-------

``make switch-sweep`` copies the project into build/switch_sweep once for each width in ``SWITCH_WIDTHS``, changes the three widths there with the finger width kept at 5 um, and runs ``signoff sim signoff/aster_bank.toml BENCH --corner tt --samples 0`` for band_5g2 and band_3g5 in each copy. The capacitance at RFIN (rfin_switch_ff) comes from the copy of the switches in the band_5g2 testbench, with the SW_B gate high, at 5.2 GHz.

Results
-------

Every figure is at the typical corner, from one ``make switch-sweep`` run on commit af101b4 with the three drawn blocks extracted and the input switches on the schematic.

5.2 GHz state (band_5g2)

==========  ===================  ========  =======  ========
Width (um)  RFIN switches (fF)   S11 (dB)  NF (dB)  S21 (dB)
==========  ===================  ========  =======  ========
80          97.5                 -14.89    2.85     20.85
120         142.5                -15.35    2.70     21.07
160         187.1                -14.64    2.67     21.16
200         231.4                -13.23    2.70     21.16
240         275.6                -11.65    2.78     21.11
==========  ===================  ========  =======  ========

3.5 GHz state (band_3g5)

==========  ========  =======  ========
Width (um)  S11 (dB)  NF (dB)  S21 (dB)
==========  ========  =======  ========
80          -19.79    2.50     20.67
120         -22.29    2.33     20.91
160         -23.18    2.26     21.03
200         -22.26    2.24     21.11
240         -21.29    2.24     21.15
==========  ========  =======  ========

The noise figure at 5.2 GHz is lowest at 160 um. Below it the on-resistance adds noise (2.85 dB at 80 um), and above it the junctions at RFIN add loss faster than the channel saves, while S11 at 5.2 GHz worsens by about 1.5 dB for each 40 um. At 160 um the junctions stay under the 300 fF budget with 113 fF to spare, and the 3.5 GHz state is within 0.03 dB of its best noise figure and at its best S11. A width of 120 um would gain 0.7 dB of S11 at 5.2 GHz for 0.03 dB of NF there and 0.07 dB at 3.5 GHz. The worst S11 at 5.2 GHz over the sign-off corners is -12.7 dB at ss_hot, so the width of 160 um stands.
