DAC steps under mismatch
========================

The high-range gain was simulated at every trim code for each mismatch sample at tt, on the schematic netlist, on 2026-12-22 23:11 (UTC). The command was::

   signoff sim signoff/nemtrim.toml dac --corner tt --samples 20 -j 2 --out build/signoff/dac-mismatch

It exited with status 0. The specification holds every step under 0.3 dB. You can repeat the run with ``make dac-mismatch``, which also rewrites this page.

The largest step over the samples is 0.274 dB (seed 20), and the smallest is 0.136 dB (seed 11).

Results
-------

====  =================  ==================  =========  ========================
Seed  Largest step (dB)  Smallest step (dB)  Span (dB)  Run
====  =================  ==================  =========  ========================
1     0.269              0.140               5.942      completed
2     0.268              0.140               5.918      completed
3     0.270              0.141               5.939      completed
4     0.267              0.139               5.936      completed
5     0.269              0.140               5.935      completed
6     0.268              0.140               5.929      completed
7     0.267              0.139               5.929      completed
8     0.271              0.140               5.933      completed
9     0.269              0.140               5.935      completed
10    0.270              0.141               5.922      completed
11    0.266              0.136               5.929      completed
12    0.267              0.139               5.923      completed
13    0.271              0.140               5.937      completed
14    0.267              0.139               5.930      completed
15    0.268              0.140               5.932      completed
16    0.265              0.138               5.935      completed
17    0.270              0.141               5.943      completed
18    0.267              0.139               5.927      completed
19    0.270              0.141               5.940      completed
20    0.274              0.141               5.942      completed
====  =================  ==================  =========  ========================
