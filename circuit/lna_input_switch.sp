.subckt lna_input_switch RFIN N1 N2 N3 G_B G_C G_D VSS
* 160 um gives about 4 ohm on and 0.1 pF off at RFIN, three of them under 0.3 pF
xswd RFIN gd N1 VSS sg13_lv_nmos w=160u l=0.13u ng=32
xswc RFIN gc N2 VSS sg13_lv_nmos w=160u l=0.13u ng=32
xswb RFIN gb N3 VSS sg13_lv_nmos w=160u l=0.13u ng=32
* 10 kohm gate feeds let each gate follow the channel, so Cgd loads RFIN little
xrgd G_D gd VSS rppd w=0.5u l=20u
xrgc G_C gc VSS rppd w=0.5u l=20u
xrgb G_B gb VSS rppd w=0.5u l=20u
.ends lna_input_switch
