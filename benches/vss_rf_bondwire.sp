* the bondwire that the datasheet prescribes on VSS_RF, which completes the 0.5 nH degeneration
lbond_vss_rf vss_rf 0 0.3n
