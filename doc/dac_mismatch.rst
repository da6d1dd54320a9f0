DAC steps under mismatch
========================

The high-range gain was simulated at every trim code for each mismatch sample at tt, on the extracted core with its parallel fingers merged, on 2026-12-24 01:14 (UTC). The command was::

   signoff sim signoff/nemtrim.toml dac --corner tt --samples 20 -j 2 --out build/signoff/dac-mismatch

It exited with status 0. The specification holds every step under 0.3 dB. You can repeat the run with ``make dac-mismatch``, which also rewrites this page.

The largest step over the samples is 0.280 dB (seed 7), and the smallest is 0.132 dB (seed 18).

Results
-------

====  =================  ==================  =========  ========================
Seed  Largest step (dB)  Smallest step (dB)  Span (dB)  Run
====  =================  ==================  =========  ========================
1     0.263              0.135               5.852      completed
2     0.261              0.135               5.859      completed
3     0.259              0.132               5.840      completed
4     0.265              0.134               5.857      completed
5     0.264              0.136               5.864      completed
6     0.264              0.136               5.872      completed
7     0.280              0.134               5.859      completed
8     0.264              0.136               5.850      completed
9     0.261              0.135               5.860      completed
10    0.262              0.132               5.857      completed
11    0.262              0.133               5.862      completed
12    0.261              0.134               5.856      completed
13    0.261              0.135               5.863      completed
14    0.261              0.134               5.868      completed
15    0.260              0.133               5.856      completed
16    0.265              0.133               5.862      completed
17    0.262              0.135               5.850      completed
18    0.260              0.132               5.837      completed
19    0.268              0.135               5.871      completed
20    0.259              0.133               5.863      completed
====  =================  ==================  =========  ========================
