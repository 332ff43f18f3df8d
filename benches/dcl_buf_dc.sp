dcl_buf swing and tail current, input driven by dcl_buf
.param iref=2u vlow=0
.option method=gear

* supplies, bias and the DAC sink, which vsense measures
vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vss vss 0 0
vlow vlow 0 {vlow}
vpd pd 0 0
vsense iref iref_dac 0
idac iref_dac 0 {iref}
xbias iref pd vbp vbn vlow vdd vss dcl_bias

* rated load of 32 gate slices with their shields
.include $ROOT/benches/rated_load.inc
cvbp vbp vdd {cvbp_rated}
cvbn vbn vss {cvbn_rated}

* driver of the input pair on the same bias, so the input levels follow VLOW, I0 and the corner
xdrive_a drive_a drive_a_n a a_n vbp vbn vlow vdd vss dcl_buf
va drive_a 0 0.45
va_n drive_a_n 0 0

* gate under test on a supply of its own
xbuf a a_n out out_n vbp vbn vlow vdd_buf vss dcl_buf

.control
* state A = 1
op
let out_one = v(out)
let out_n_one = v(out_n)
let a_one = v(a)
let a_n_one = v(a_n)
let itail_ua = -1e6 * i(vdd_buf)
let err_one = 100 * abs(i(vdd_buf) + i(vsense)) / i(vsense)
print itail_ua

* state A = 0
alter va dc=0
alter va_n dc=0.45
op
let itail_ua = -1e6 * i(vdd_buf)
let err_zero = 100 * abs(i(vdd_buf) + i(vsense)) / i(vsense)
print itail_ua
let itail_err_pct = op1.err_one
if err_zero > op1.err_one
  let itail_err_pct = err_zero
end
print itail_err_pct

* swing of each output, least of the two
let swing_out = op1.out_one - v(out)
let swing_out_n = v(out_n) - op1.out_n_one
let swing_v = swing_out
if swing_out_n < swing_out
  let swing_v = swing_out_n
end
print swing_out swing_out_n
print swing_v

* levels: the lower high and the higher low of the two outputs
let high_v = op1.out_one
if v(out_n) < high_v
  let high_v = v(out_n)
end
let low_v = v(out)
if op1.out_n_one > low_v
  let low_v = op1.out_n_one
end
print high_v
print low_v

* input levels: the lower high and the higher low of the driven pair
let in_high_v = op1.a_one
if v(a_n) < in_high_v
  let in_high_v = v(a_n)
end
let in_low_v = v(a)
if op1.a_n_one > in_low_v
  let in_low_v = op1.a_n_one
end
print in_high_v
print in_low_v
.endc
.end
