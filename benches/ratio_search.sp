* tone ratio search

* successive approximation on xs, in dB
* Each of the ten strobes from 600 ns decides one step, 8 dB first and halving, so the search
* reaches +-15.98 dB and ends on a 0.016 dB step. Each step is applied in a 10 ns window 12 ns
* after the strobe rises, as soon as the decision is out, so that it settles for 78 ns before the
* next strobe: a step taken 30 ns after the strobe moved the threshold by up to 0.08 dB at ss_cold.
* A high cmp (output tone the larger) lowers xs.
.subckt ratio_search cmp xs vdd
vwin win 0 pulse(0 1 612n 1n 1n 9n 100n)
bsize size 0 v = (time > 600n) * (time < 1600n) * 8 * pow(0.5, floor((time - 600n) / 100n))
bsar 0 xs i = v(win) * v(size) * (v(cmp) > 0.5 * v(vdd) ? -1 : 1) * 1n / 10n
cxs xs 0 1n
rxs xs 0 1t
.ends ratio_search
