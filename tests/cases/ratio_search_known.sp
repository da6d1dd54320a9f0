ratio search against a comparator with a known threshold
.include ROOT/benches/ratio_search.sp
.param threshold=0

vdd vdd 0 1.8

* comparator latched at each strobe, 600 ns on
vsample sample 0 pulse(0 1 600n 0.1n 0.1n 9n 100n)
bhold 0 held i = v(sample) * (v(xs) - v(held)) * 10m
chold held 0 1p
rhold held 0 1t
bcmp cmp 0 v = v(held) > threshold ? 1.8 : 0

xsearch cmp xs vdd ratio_search

.control
tran 0.5n 1.6u
meas tran threshold_db find v(xs) at=1590n
echo "threshold_db = $&threshold_db"
.endc
.end
