DAC steps under mismatch
========================

The high-range gain was simulated at every trim code for each mismatch sample at tt, on the schematic netlist, on 2026-12-22 22:43 (UTC). The command was::

   signoff sim signoff/nemtrim.toml dac --corner tt --samples 20 -j 2 --out build/signoff/dac-mismatch

It exited with status 0. The specification holds every step under 0.3 dB. You can repeat the run with ``make dac-mismatch``, which also rewrites this page.

The largest step over the samples is 0.274 dB (seed 20), and the smallest is 0.136 dB (seed 11).

Results
-------

====  =================  ==================  =========  ========================
Seed  Largest step (dB)  Smallest step (dB)  Span (dB)  Run
====  =================  ==================  =========  ========================
1     0.268              0.140               5.932      completed
2     0.268              0.139               5.909      completed
3     0.270              0.140               5.929      completed
4     0.267              0.139               5.927      completed
5     0.269              0.140               5.926      completed
6     0.268              0.140               5.920      completed
7     0.266              0.139               5.920      completed
8     0.271              0.140               5.924      completed
9     0.268              0.140               5.926      completed
10    0.269              0.141               5.912      completed
11    0.265              0.136               5.920      completed
12    0.267              0.139               5.914      completed
13    0.270              0.139               5.928      completed
14    0.266              0.139               5.921      completed
15    0.267              0.139               5.923      completed
16    0.265              0.138               5.925      completed
17    0.270              0.140               5.934      completed
18    0.266              0.139               5.918      completed
19    0.270              0.140               5.931      completed
20    0.274              0.140               5.932      completed
====  =================  ==================  =========  ========================
