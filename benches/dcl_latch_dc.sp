dcl_latch swing and tail current while transparent, inputs driven by dcl_buf
.param iref=2u vlow=0
.option method=gear

* supplies, bias and the DAC sink, which vsense measures
vdd vdd 0 {vdd}
vdd_latch vdd_latch 0 {vdd}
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
xdrive_d drive_d drive_d_n d d_n vbp vbn vlow vdd vss dcl_buf
xdrive_clk drive_clk drive_clk_n clk clk_n vbp vbn vlow vdd vss dcl_buf
vd drive_d 0 0.45
vd_n drive_d_n 0 0
vclk drive_clk 0 0.45
vclk_n drive_clk_n 0 0

* latch under test on a supply of its own, transparent throughout
xlatch d d_n clk clk_n q q_n vbp vbn vlow vdd_latch vss dcl_latch

.control
* state D = 1
op
let q_one = v(q)
let q_n_one = v(q_n)
let itail_ua = -1e6 * i(vdd_latch)
let err_one = 100 * abs(i(vdd_latch) + i(vsense)) / i(vsense)
let pair_high = vector(2)
let pair_low = vector(2)
let pair_high[0] = (v(d) + v(d_n) + abs(v(d) - v(d_n))) / 2
let pair_low[0] = (v(d) + v(d_n) - abs(v(d) - v(d_n))) / 2
let pair_high[1] = (v(clk) + v(clk_n) + abs(v(clk) - v(clk_n))) / 2
let pair_low[1] = (v(clk) + v(clk_n) - abs(v(clk) - v(clk_n))) / 2
let in_high_one = vecmin(pair_high)
let in_low_one = vecmax(pair_low)
print itail_ua

* state D = 0
alter vd dc=0
alter vd_n dc=0.45
op
let itail_ua = -1e6 * i(vdd_latch)
let err_zero = 100 * abs(i(vdd_latch) + i(vsense)) / i(vsense)
print itail_ua
let itail_err_pct = op1.err_one
if err_zero > op1.err_one
  let itail_err_pct = err_zero
end
print itail_err_pct

* swing of each output, least of the two
let swing_out = op1.q_one - v(q)
let swing_out_n = v(q_n) - op1.q_n_one
let swing_v = swing_out
if swing_out_n < swing_out
  let swing_v = swing_out_n
end
print swing_out swing_out_n
print swing_v

* levels: the lower high and the higher low of the two outputs
let high_v = op1.q_one
if v(q_n) < high_v
  let high_v = v(q_n)
end
let low_v = v(q)
if op1.q_n_one > low_v
  let low_v = op1.q_n_one
end
print high_v
print low_v

* input levels: the lowest high and the highest low of the driven pairs over both states
let pair_high = vector(2)
let pair_low = vector(2)
let pair_high[0] = (v(d) + v(d_n) + abs(v(d) - v(d_n))) / 2
let pair_low[0] = (v(d) + v(d_n) - abs(v(d) - v(d_n))) / 2
let pair_high[1] = (v(clk) + v(clk_n) + abs(v(clk) - v(clk_n))) / 2
let pair_low[1] = (v(clk) + v(clk_n) - abs(v(clk) - v(clk_n))) / 2
let in_high_v = vecmin(pair_high)
if op1.in_high_one < in_high_v
  let in_high_v = op1.in_high_one
end
let in_low_v = vecmax(pair_low)
if op1.in_low_one > in_low_v
  let in_low_v = op1.in_low_one
end
print in_high_v
print in_low_v
.endc
.end
