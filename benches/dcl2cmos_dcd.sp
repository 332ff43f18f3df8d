dcl2cmos duty-cycle distortion on PRBS7 at the stated rate
.param iref=2u vlow=0
.param bit={1e-14/iref} edge=100p vlow_in=0 vhigh=0.45
.csparam stop={130*bit}
.option method=gear

* supplies and bias
vdd vdd 0 {vdd}
vdd_conv vdd_conv 0 {vdd}
vss vss 0 0
vlow vlow 0 {vlow}
vpd pd 0 0
idac iref 0 {iref}
xbias iref pd vbp vbn vlow vdd vss dcl_bias

* rated load of 32 gate slices with their shields
.include $ROOT/benches/rated_load.inc
cvbp vbp vdd {cvbp_rated}
cvbn vbn vss {cvbn_rated}

* PRBS7 into dcl_buf, which drives the converter as a DCL gate would
.include $ROOT/benches/prbs7.inc
xbuf a a_n in in_n vbp vbn vlow vdd vss dcl_buf

* converter under test on a supply of its own, with an ebuf_x2 input and some wire on each output
xconv in in_n pd out out_n vbp vbn vlow vdd_conv vss dcl2cmos
cout out 0 10f
cout_n out_n 0 10f

.control
set wr_singlescale
set wr_vecnames
tran 10p $&stop 0 20p
wrdata dcd.txt v(in) v(in_n) v(out) v(out_n)
.endc
.end
