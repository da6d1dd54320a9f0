DAC steps under mismatch
========================

The high-range gain was simulated at every trim code for each mismatch sample at tt, on the extracted core with its parallel fingers merged, on 2026-12-24 07:43 (UTC). The command was::

   signoff sim signoff/nemtrim.toml dac --corner tt --samples 20 -j 2 --out build/signoff/dac-mismatch

It exited with status 0. The specification holds every step under 0.3 dB. You can repeat the run with ``make dac-mismatch``, which also rewrites this page.

The largest step over the samples is 0.279 dB (seed 7), and the smallest is 0.131 dB (seed 18).

Results
-------

====  =================  ==================  =========  ========================
Seed  Largest step (dB)  Smallest step (dB)  Span (dB)  Run
====  =================  ==================  =========  ========================
1     0.262              0.135               5.833      completed
2     0.260              0.134               5.841      completed
3     0.258              0.131               5.822      completed
4     0.264              0.133               5.838      completed
5     0.264              0.135               5.847      completed
6     0.263              0.135               5.854      completed
7     0.279              0.133               5.842      completed
8     0.264              0.136               5.832      completed
9     0.260              0.134               5.842      completed
10    0.261              0.131               5.839      completed
11    0.261              0.133               5.844      completed
12    0.260              0.134               5.838      completed
13    0.261              0.134               5.845      completed
14    0.260              0.134               5.850      completed
15    0.259              0.132               5.838      completed
16    0.264              0.132               5.843      completed
17    0.262              0.135               5.832      completed
18    0.259              0.131               5.819      completed
19    0.268              0.134               5.853      completed
20    0.258              0.132               5.845      completed
====  =================  ==================  =========  ========================
