* nemtrim top level
.include coil.sp
.include controller.sp

.subckt nemtrim_amp vdd vss rfin rfout iref en rng c0 c1 c2 c3 c4 idet

* pad and ESD at rfin
* Cpad is the bond-pad estimate, not a kit device.
cpad rfin vss 150f
xesdn vss rfin sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=44
xesdp rfin vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=44

* off-core coils
xlg rfin g1 coil l=6.2n q=15
xls s1 vss coil l=0.7n q=10
xld1 d1 vdd coil l=2.45n q=10
xld2 d2 vdd coil l=9.0n q=10

xcore vdd vss iref en rng c0 c1 c2 c3 c4 g1 s1 d1 d2 rfout idet lna_core

.ends nemtrim_amp

.subckt nemtrim_rf vdd vss rfin rfout refin iref en rng c0 c1 c2 c3 c4 vdo vdr icmp
xamp vdd vss rfin rfout iref en rng c0 c1 c2 c3 c4 idet nemtrim_amp
xdet vdd vss idet rfout refin vdo vdr icmp detector_pair
.ends nemtrim_rf

.subckt nemtrim vdd vss rfin rfout refin iref clk rst_n en range trim_start
+ code0 code1 code2 code3 code4 done
xrf vdd vss rfin rfout refin iref en rng dac0 dac1 dac2 dac3 dac4 vdo vdr icmp nemtrim_rf
xcmp vdd vss strobe vdo vdr cmp icmp strongarm
xctl vdd vss clk rst_n en range trim_start cmp code0 code1 code2 code3 code4 done
+ dac0 dac1 dac2 dac3 dac4 rng strobe controller
.ends nemtrim
