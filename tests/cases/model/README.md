# Recorded block results

The files in 1g9 were written by the model bench (aster/model_bench.py) in the 1.9 GHz state at the typical corner, with lna_gm, lna_cascode_bank and lna_buffer extracted, in a run of `signoff sim signoff/aster_bank.toml model --corner tt`. They are the block results that tests/test_model.py reads, and they are replaced by running the same command and copying the band's folder from the run.
