DAC steps under mismatch
========================

The high-range gain was simulated at every trim code for each mismatch sample at tt, on the extracted core with its parallel fingers merged, on 2026-12-23 01:38 (UTC). The command was::

   signoff sim signoff/nemtrim.toml dac --corner tt --samples 20 -j 2 --out build/signoff/dac-mismatch

It exited with status 0. The specification holds every step under 0.3 dB. You can repeat the run with ``make dac-mismatch``, which also rewrites this page.

The largest step over the samples is 0.266 dB (seed 4), and the smallest is 0.132 dB (seed 10).

Results
-------

====  =================  ==================  =========  ========================
Seed  Largest step (dB)  Smallest step (dB)  Span (dB)  Run
====  =================  ==================  =========  ========================
1     0.261              0.133               5.849      completed
2     0.262              0.135               5.851      completed
3     0.263              0.134               5.855      completed
4     0.266              0.136               5.861      completed
5     0.263              0.135               5.866      completed
6     0.264              0.133               5.872      completed
7     0.262              0.135               5.870      completed
8     0.264              0.136               5.855      completed
9     0.261              0.134               5.866      completed
10    0.256              0.132               5.825      completed
11    0.262              0.133               5.847      completed
12    0.258              0.133               5.845      completed
13    0.263              0.135               5.854      completed
14    0.261              0.135               5.850      completed
15    0.262              0.135               5.843      completed
16    0.261              0.135               5.845      completed
17    0.262              0.135               5.858      completed
18    0.265              0.135               5.857      completed
19    0.263              0.136               5.854      completed
20    0.261              0.133               5.838      completed
====  =================  ==================  =========  ========================
