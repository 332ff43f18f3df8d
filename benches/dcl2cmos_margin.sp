dcl2cmos switching margin of the second stage
.param iref=2u vlow=0
.csparam half_vdd={vdd/2}
.option method=gear

* supplies and bias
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

* converter driven by dcl_buf
xbuf a a_n in in_n vbp vbn vlow vdd vss dcl_buf
va a 0 0.45
va_n a_n 0 0
xconv in in_n pd out out_n vbp vbn vlow vdd vss dcl2cmos

* second converter whose pair is swept from the source, to find where its output switches
xsweep sweep_in sweep_in_n pd sweep_out sweep_out_n vbp vbn vlow vdd vss dcl2cmos
vsweep sweep_in 0 0.2
vsweep_n sweep_in_n 0 0.2

.control
* first-stage output high and low
op
let x_high = v(xconv.x)
print x_high
alter va dc=0
alter va_n dc=0.45
op
let x_low = v(xconv.x)
print x_low

* first-stage output at which OUT crosses half the supply
dc vsweep 0 0.45 0.0005
meas dc x_switch find v(xsweep.x) when v(sweep_out)=$&half_vdd
let margin_high_mv = 1000 * (op1.x_high - x_switch)
let margin_low_mv = 1000 * (x_switch - op2.x_low)
print margin_high_mv
print margin_low_mv
let margin_mv = margin_high_mv
if margin_low_mv < margin_high_mv
  let margin_mv = margin_low_mv
end
print margin_mv
.endc
.end
