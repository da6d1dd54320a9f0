* bench fixtures

* amplifier with its detectors, driven as the controller would
.subckt amp_fixture vdd vss rfin rfout bit0 bit1 bit2 bit3 bit4 bitrng

* code, range and enable through kit buffers
xbuf0 bit0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf1 bit1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf2 bit2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf3 bit3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf4 bit4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xbufrng bitrng vss vss vdd vdd rng sky130_fd_sc_hd__buf_2
xbufen vdd vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* reference current with a finite source resistance
iref vdd iref dc 20u
rref vdd iref 10meg

* trim reference port, terminated on the board
rterm refin vss 50

xrf vdd vss rfin rfout refin iref en rng c0 c1 c2 c3 c4 vdo vdr icmp nemtrim_rf

* comparator loads the detectors, strobe held low
xcmp vdd vss vss vdo vdr cmp icmp strongarm

.ends amp_fixture
