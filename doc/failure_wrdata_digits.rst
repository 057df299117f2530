Waveform times printed alike
============================

In one whole sign-off run the ``steps`` post at ``fast`` stopped with "time
does not increase at data row 31753 (1.2126e-05 s)". ngspice had taken two
steps at a clock-edge breakpoint less than 1e-15 s apart, and ``wrdata``
wrote both times as ``1.2126000000e-05``, its default of 10 decimals. The
values in the two rows differed, so the file was not garbled, but the
waveform reader rightly refuses a time that does not increase.

Fix
---

Each bench whose post reads a waveform (``agc``, ``envelope``,
``mismatch``, ``steps``, ``thd``, ``wake``) sets ``numdgt=17`` before
``wrdata``, enough digits to write any two distinct times apart. The
reader still refuses a repeated time. Rerun alone
(``signoff sim signoff/harlev.toml steps --corner fast``, schematic), the
post reads the file and reports the expected miss: the 40 mVpp envelope,
466.6 mVpp, lies outside the band, so no settling time exists.
