chain_wake: dcl_bias, dcl_mux2, dcl_buf and dcl2cmos waking from power-down with PRBS7 data at the stated rate
.param iref=2u vlow=0
.param bit={1e-14/iref} edge=100p vlow_in=0 vhigh=0.45
.option method=gear

* supplies, bias and the DAC sink; PD is released at t = 0
vdd vdd 0 {vdd}
vss vss 0 0
vlow vlow 0 {vlow}
vpd pd 0 pwl(0 {vdd} 100p 0)
idac iref 0 {iref}
xbias iref pd vbp vbn vlow vdd vss dcl_bias

* rated load of 32 gate slices with their shields
.include $ROOT/benches/rated_load.inc
cvbp vbp vdd {cvbp_rated}
cvbn vbn vss {cvbn_rated}

* PRBS7 into input A of dcl_mux2, which selects A
.include $ROOT/benches/prbs7_long.inc
vb b 0 0
vb_n b_n 0 0.45
vs s 0 0.45
vs_n s_n 0 0

* the chain, with some wire and an ebuf_x2 input on each converter output
xmux a a_n b b_n s s_n mux mux_n vbp vbn vlow vdd vss dcl_mux2
xbuf mux mux_n buf buf_n vbp vbn vlow vdd vss dcl_buf
xconv buf buf_n pd out out_n vbp vbn vlow vdd vss dcl2cmos
cout out 0 10f
cout_n out_n 0 10f

.control
set wr_singlescale
set wr_vecnames
tran 20p 2.5u 0 50p
wrdata chain_wake.txt v(pd) v(a) v(a_n) v(mux) v(mux_n) v(buf) v(buf_n) v(out)
.endc
.end
