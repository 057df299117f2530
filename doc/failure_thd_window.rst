THD window before the saved data
================================

Failure: the first ``thd`` post-processing asked for the 2 to 6 us window
while the deck saved data from a later start time, so the THD extractor
refused the file: the window started before the first sample. The extractor
failed as it should, with a non-zero exit, and no figure was printed.

Fix: the deck runs ``tran 1n 6u 1.9u`` and saves from 1.9 us, so the window
of eight whole periods from 2 to 6 us lies inside the data. The THD tests in
``tests/test_thd.py`` keep a case with a window outside the data, which must
fail.
