dcl_mux2 swing and tail current, inputs driven by dcl_buf
.param iref=2u vlow=0
.option method=gear

* supplies, bias and the DAC sink, which vsense measures
vdd vdd 0 {vdd}
vdd_mux vdd_mux 0 {vdd}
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

* drivers of the input pairs on the same bias, so the input levels follow VLOW, I0 and the corner
xdrive_a drive_a drive_a_n a a_n vbp vbn vlow vdd vss dcl_buf
xdrive_b drive_b drive_b_n b b_n vbp vbn vlow vdd vss dcl_buf
xdrive_s drive_s drive_s_n s s_n vbp vbn vlow vdd vss dcl_buf
va drive_a 0 0
va_n drive_a_n 0 0.45
vb drive_b 0 0
vb_n drive_b_n 0 0.45
vs drive_s 0 0
vs_n drive_s_n 0 0.45

* gate under test on a supply of its own
xmux a a_n b b_n s s_n out out_n vbp vbn vlow vdd_mux vss dcl_mux2

.control
* state 1: S=0 B=0 A=0
op
let itail_ua = -1e6 * i(vdd_mux)
print itail_ua
let level_out = v(out)
let level_out_n = v(out_n)
let error = 100 * abs(i(vdd_mux) + i(vsense)) / i(vsense)
let pair_high = vector(3)
let pair_low = vector(3)
let pair_high[0] = (v(a) + v(a_n) + abs(v(a) - v(a_n))) / 2
let pair_low[0] = (v(a) + v(a_n) - abs(v(a) - v(a_n))) / 2
let pair_high[1] = (v(b) + v(b_n) + abs(v(b) - v(b_n))) / 2
let pair_low[1] = (v(b) + v(b_n) - abs(v(b) - v(b_n))) / 2
let pair_high[2] = (v(s) + v(s_n) + abs(v(s) - v(s_n))) / 2
let pair_low[2] = (v(s) + v(s_n) - abs(v(s) - v(s_n))) / 2
let in_high = vecmin(pair_high)
let in_low = vecmax(pair_low)

* state 2: S=0 B=0 A=1
alter va dc=0.45
alter va_n dc=0
op
let itail_ua = -1e6 * i(vdd_mux)
print itail_ua
let level_out = v(out)
let level_out_n = v(out_n)
let error = 100 * abs(i(vdd_mux) + i(vsense)) / i(vsense)
let pair_high = vector(3)
let pair_low = vector(3)
let pair_high[0] = (v(a) + v(a_n) + abs(v(a) - v(a_n))) / 2
let pair_low[0] = (v(a) + v(a_n) - abs(v(a) - v(a_n))) / 2
let pair_high[1] = (v(b) + v(b_n) + abs(v(b) - v(b_n))) / 2
let pair_low[1] = (v(b) + v(b_n) - abs(v(b) - v(b_n))) / 2
let pair_high[2] = (v(s) + v(s_n) + abs(v(s) - v(s_n))) / 2
let pair_low[2] = (v(s) + v(s_n) - abs(v(s) - v(s_n))) / 2
let in_high = vecmin(pair_high)
let in_low = vecmax(pair_low)

* state 3: S=0 B=1 A=1
alter vb dc=0.45
alter vb_n dc=0
op
let itail_ua = -1e6 * i(vdd_mux)
print itail_ua
let level_out = v(out)
let level_out_n = v(out_n)
let error = 100 * abs(i(vdd_mux) + i(vsense)) / i(vsense)
let pair_high = vector(3)
let pair_low = vector(3)
let pair_high[0] = (v(a) + v(a_n) + abs(v(a) - v(a_n))) / 2
let pair_low[0] = (v(a) + v(a_n) - abs(v(a) - v(a_n))) / 2
let pair_high[1] = (v(b) + v(b_n) + abs(v(b) - v(b_n))) / 2
let pair_low[1] = (v(b) + v(b_n) - abs(v(b) - v(b_n))) / 2
let pair_high[2] = (v(s) + v(s_n) + abs(v(s) - v(s_n))) / 2
let pair_low[2] = (v(s) + v(s_n) - abs(v(s) - v(s_n))) / 2
let in_high = vecmin(pair_high)
let in_low = vecmax(pair_low)

* state 4: S=0 B=1 A=0
alter va dc=0
alter va_n dc=0.45
op
let itail_ua = -1e6 * i(vdd_mux)
print itail_ua
let level_out = v(out)
let level_out_n = v(out_n)
let error = 100 * abs(i(vdd_mux) + i(vsense)) / i(vsense)
let pair_high = vector(3)
let pair_low = vector(3)
let pair_high[0] = (v(a) + v(a_n) + abs(v(a) - v(a_n))) / 2
let pair_low[0] = (v(a) + v(a_n) - abs(v(a) - v(a_n))) / 2
let pair_high[1] = (v(b) + v(b_n) + abs(v(b) - v(b_n))) / 2
let pair_low[1] = (v(b) + v(b_n) - abs(v(b) - v(b_n))) / 2
let pair_high[2] = (v(s) + v(s_n) + abs(v(s) - v(s_n))) / 2
let pair_low[2] = (v(s) + v(s_n) - abs(v(s) - v(s_n))) / 2
let in_high = vecmin(pair_high)
let in_low = vecmax(pair_low)

* state 5: S=1 B=1 A=0
alter vs dc=0.45
alter vs_n dc=0
op
let itail_ua = -1e6 * i(vdd_mux)
print itail_ua
let level_out = v(out)
let level_out_n = v(out_n)
let error = 100 * abs(i(vdd_mux) + i(vsense)) / i(vsense)
let pair_high = vector(3)
let pair_low = vector(3)
let pair_high[0] = (v(a) + v(a_n) + abs(v(a) - v(a_n))) / 2
let pair_low[0] = (v(a) + v(a_n) - abs(v(a) - v(a_n))) / 2
let pair_high[1] = (v(b) + v(b_n) + abs(v(b) - v(b_n))) / 2
let pair_low[1] = (v(b) + v(b_n) - abs(v(b) - v(b_n))) / 2
let pair_high[2] = (v(s) + v(s_n) + abs(v(s) - v(s_n))) / 2
let pair_low[2] = (v(s) + v(s_n) - abs(v(s) - v(s_n))) / 2
let in_high = vecmin(pair_high)
let in_low = vecmax(pair_low)

* state 6: S=1 B=1 A=1
alter va dc=0.45
alter va_n dc=0
op
let itail_ua = -1e6 * i(vdd_mux)
print itail_ua
let level_out = v(out)
let level_out_n = v(out_n)
let error = 100 * abs(i(vdd_mux) + i(vsense)) / i(vsense)
let pair_high = vector(3)
let pair_low = vector(3)
let pair_high[0] = (v(a) + v(a_n) + abs(v(a) - v(a_n))) / 2
let pair_low[0] = (v(a) + v(a_n) - abs(v(a) - v(a_n))) / 2
let pair_high[1] = (v(b) + v(b_n) + abs(v(b) - v(b_n))) / 2
let pair_low[1] = (v(b) + v(b_n) - abs(v(b) - v(b_n))) / 2
let pair_high[2] = (v(s) + v(s_n) + abs(v(s) - v(s_n))) / 2
let pair_low[2] = (v(s) + v(s_n) - abs(v(s) - v(s_n))) / 2
let in_high = vecmin(pair_high)
let in_low = vecmax(pair_low)

* state 7: S=1 B=0 A=1
alter vb dc=0
alter vb_n dc=0.45
op
let itail_ua = -1e6 * i(vdd_mux)
print itail_ua
let level_out = v(out)
let level_out_n = v(out_n)
let error = 100 * abs(i(vdd_mux) + i(vsense)) / i(vsense)
let pair_high = vector(3)
let pair_low = vector(3)
let pair_high[0] = (v(a) + v(a_n) + abs(v(a) - v(a_n))) / 2
let pair_low[0] = (v(a) + v(a_n) - abs(v(a) - v(a_n))) / 2
let pair_high[1] = (v(b) + v(b_n) + abs(v(b) - v(b_n))) / 2
let pair_low[1] = (v(b) + v(b_n) - abs(v(b) - v(b_n))) / 2
let pair_high[2] = (v(s) + v(s_n) + abs(v(s) - v(s_n))) / 2
let pair_low[2] = (v(s) + v(s_n) - abs(v(s) - v(s_n))) / 2
let in_high = vecmin(pair_high)
let in_low = vecmax(pair_low)

* state 8: S=1 B=0 A=0
alter va dc=0
alter va_n dc=0.45
op
let itail_ua = -1e6 * i(vdd_mux)
print itail_ua
let level_out = v(out)
let level_out_n = v(out_n)
let error = 100 * abs(i(vdd_mux) + i(vsense)) / i(vsense)
let pair_high = vector(3)
let pair_low = vector(3)
let pair_high[0] = (v(a) + v(a_n) + abs(v(a) - v(a_n))) / 2
let pair_low[0] = (v(a) + v(a_n) - abs(v(a) - v(a_n))) / 2
let pair_high[1] = (v(b) + v(b_n) + abs(v(b) - v(b_n))) / 2
let pair_low[1] = (v(b) + v(b_n) - abs(v(b) - v(b_n))) / 2
let pair_high[2] = (v(s) + v(s_n) + abs(v(s) - v(s_n))) / 2
let pair_low[2] = (v(s) + v(s_n) - abs(v(s) - v(s_n))) / 2
let in_high = vecmin(pair_high)
let in_low = vecmax(pair_low)

* gather the states: OUT is high in states 3, 4, 6 and 7
let out_high = vector(4)
let out_low = vector(4)
let out_n_high = vector(4)
let out_n_low = vector(4)
let errors = vector(8)
let in_highs = vector(8)
let in_lows = vector(8)
let out_high[0] = op3.level_out
let out_low[0] = op1.level_out
let out_n_high[0] = op1.level_out_n
let out_n_low[0] = op3.level_out_n
let out_high[1] = op4.level_out
let out_low[1] = op2.level_out
let out_n_high[1] = op2.level_out_n
let out_n_low[1] = op4.level_out_n
let out_high[2] = op6.level_out
let out_low[2] = op5.level_out
let out_n_high[2] = op5.level_out_n
let out_n_low[2] = op6.level_out_n
let out_high[3] = op7.level_out
let out_low[3] = op8.level_out
let out_n_high[3] = op8.level_out_n
let out_n_low[3] = op7.level_out_n
let errors[0] = op1.error
let errors[1] = op2.error
let errors[2] = op3.error
let errors[3] = op4.error
let errors[4] = op5.error
let errors[5] = op6.error
let errors[6] = op7.error
let errors[7] = op8.error
let in_highs[0] = op1.in_high
let in_lows[0] = op1.in_low
let in_highs[1] = op2.in_high
let in_lows[1] = op2.in_low
let in_highs[2] = op3.in_high
let in_lows[2] = op3.in_low
let in_highs[3] = op4.in_high
let in_lows[3] = op4.in_low
let in_highs[4] = op5.in_high
let in_lows[4] = op5.in_low
let in_highs[5] = op6.in_high
let in_lows[5] = op6.in_low
let in_highs[6] = op7.in_high
let in_lows[6] = op7.in_low
let in_highs[7] = op8.in_high
let in_lows[7] = op8.in_low
let itail_err_pct = vecmax(errors)
print itail_err_pct

* least swing of each output over the states, then of the two
let swing_out = vecmin(out_high) - vecmax(out_low)
let swing_out_n = vecmin(out_n_high) - vecmax(out_n_low)
let swing_v = swing_out
if swing_out_n < swing_out
  let swing_v = swing_out_n
end
print swing_out swing_out_n
print swing_v

* levels: the lower high and the higher low of the two outputs
let high_v = vecmin(out_high)
if vecmin(out_n_high) < high_v
  let high_v = vecmin(out_n_high)
end
let low_v = vecmax(out_low)
if vecmax(out_n_low) > low_v
  let low_v = vecmax(out_n_low)
end
print high_v
print low_v

* input levels: the lowest high and the highest low of the driven pairs over the states
let in_high_v = vecmin(in_highs)
let in_low_v = vecmax(in_lows)
print in_high_v
print in_low_v
.endc
.end
