# garbled: a butterfly that measure.snm must refuse

Written by hand for tests/test_snm.py. `snm_qb_of_q.dat` holds a second header in the middle,
as a file written twice into one run folder would; `snm_q_of_qb.dat` ends in a cut-off row.
measure.snm must exit non-zero and print no figure.
