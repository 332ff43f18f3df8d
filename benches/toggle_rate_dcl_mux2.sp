toggle_rate_dcl_mux2: PRBS7 through a chain of four dcl_mux2 selecting A at a given rate
.param iref=2u vlow=0
.param rate={1e14*iref}
.param bit={1/rate} edge=100p vlow_in=0 vhigh=0.45
.csparam stop={128*bit+50n}
.option method=gear

* supplies, bias and the DAC sink
vdd vdd 0 {vdd}
vdd_chain vdd_chain 0 {vdd}
vss vss 0 0
vlow vlow 0 {vlow}
vpd pd 0 0
idac iref 0 {iref}
xbias iref pd vbp vbn vlow vdd vss dcl_bias

* rated load of 32 gate slices with their shields
.include $ROOT/benches/rated_load.inc
cvbp vbp vdd {cvbp_rated}
cvbn vbn vss {cvbn_rated}

* PRBS7 through a dcl_buf into the first gate, so its input levels and edges are those of a gate
.include $ROOT/benches/prbs7.inc
xdrive a a_n in in_n vbp vbn vlow vdd vss dcl_buf

* select held on A and B held low, each through a dcl_buf
vone one 0 0.45
vzero zero 0 0
xdrive_s one zero s s_n vbp vbn vlow vdd vss dcl_buf
xdrive_b zero one b b_n vbp vbn vlow vdd vss dcl_buf

* chain of four on a supply of its own, and a fifth gate as the load of the last output
xgate1 in in_n b b_n s s_n n1 n1_n vbp vbn vlow vdd_chain vss dcl_mux2
xgate2 n1 n1_n b b_n s s_n n2 n2_n vbp vbn vlow vdd_chain vss dcl_mux2
xgate3 n2 n2_n b b_n s s_n n3 n3_n vbp vbn vlow vdd_chain vss dcl_mux2
xgate4 n3 n3_n b b_n s s_n n4 n4_n vbp vbn vlow vdd_chain vss dcl_mux2
xload n4 n4_n b b_n s s_n load load_n vbp vbn vlow vdd vss dcl_mux2

.control
set wr_singlescale
set wr_vecnames
tran 10p $&stop 0 100p
wrdata toggle_rate.txt v(a) v(a_n) v(in) v(in_n) v(n1) v(n1_n) v(n2) v(n2_n) v(n3) v(n3_n) v(n4) v(n4_n) i(vdd_chain)
.endc
.end
