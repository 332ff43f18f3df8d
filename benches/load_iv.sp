dcl_buf load current-voltage curve
.param iref=2u vlow=0
.option method=gear

* supplies, bias and the DAC sink
vdd vdd 0 {vdd}
vss vss 0 0
vlow vlow 0 {vlow}
vpd pd 0 0
idac iref 0 {iref}
xbias iref pd vbp vbn vlow vdd vss dcl_bias

* rated load of 32 gate slices with their shields
.include $ROOT/benches/rated_load.inc
cvbp vbp vdd {cvbp_rated}
cvbn vbn vss {cvbn_rated}

* steer the tail into OUT and sweep the idle load on OUT_N
xbuf a a_n out out_n vbp vbn vlow vdd vss dcl_buf
va a 0 0.45
va_n a_n 0 0
vforce out_n 0 0

.control
dc vforce 0 0.8 0.002
let i_load = -i(vforce)
wrdata load_iv.txt i_load
.endc
.end
