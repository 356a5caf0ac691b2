Synthetic inputs of tests/test_model.py, written for the tests (no simulation made them):

- garbled.txt: a wrdata table with a word where a number belongs.
- short.txt: a wrdata table of one row.
- missing_figure.log: an ngspice log that prints dv_sae_mv but not dv_sa_mv.
- nan_figure.log: an ngspice log whose dv_sae_mv is nan.
- trim/codes.sp: a trim table in trim/codes.sp's form, codes 3, 1, 4, 1 and a default of 5.
