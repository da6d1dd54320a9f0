DAC steps under mismatch
========================

The high-range gain was simulated at every trim code for each mismatch sample at tt, on the extracted core with its parallel fingers merged, on 2026-12-23 09:29 (UTC). The command was::

   signoff sim signoff/nemtrim.toml dac --corner tt --samples 20 -j 2 --out build/signoff/dac-mismatch

It exited with status 0. The specification holds every step under 0.3 dB. You can repeat the run with ``make dac-mismatch``, which also rewrites this page.

The largest step over the samples is 0.269 dB (seed 18), and the smallest is 0.132 dB (seed 9).

Results
-------

====  =================  ==================  =========  ========================
Seed  Largest step (dB)  Smallest step (dB)  Span (dB)  Run
====  =================  ==================  =========  ========================
1     0.260              0.134               5.867      completed
2     0.263              0.136               5.866      completed
3     0.262              0.135               5.841      completed
4     0.267              0.134               5.866      completed
5     0.263              0.136               5.859      completed
6     0.264              0.135               5.870      completed
7     0.263              0.134               5.855      completed
8     0.261              0.135               5.853      completed
9     0.262              0.132               5.847      completed
10    0.259              0.133               5.859      completed
11    0.262              0.135               5.860      completed
12    0.259              0.134               5.839      completed
13    0.265              0.136               5.858      completed
14    0.265              0.136               5.870      completed
15    0.266              0.132               5.861      completed
16    0.263              0.136               5.859      completed
17    0.260              0.135               5.846      completed
18    0.269              0.134               5.849      completed
19    0.260              0.134               5.844      completed
20    0.264              0.136               5.849      completed
====  =================  ==================  =========  ========================
