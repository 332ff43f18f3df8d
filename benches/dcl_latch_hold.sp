dcl_latch hold from each stored value with the clock low and the data opposite
.param iref=2u vlow=0
.param hold=10u edge=100p settle=200n lag=10n vhigh=0.45
* timeline: store 1, hold it against D = 0, store 0, hold it against D = 1
.param clk_fall_one={settle} d_fall={settle+lag} end_one={settle+lag+hold}
.param clk_rise={end_one+lag} clk_fall_zero={clk_rise+settle} d_rise={clk_fall_zero+lag} end_zero={clk_fall_zero+lag+hold}
.csparam from_one={clk_fall_one} to_one={end_one} from_zero={clk_fall_zero} to_zero={end_zero} stop={end_zero+lag}
.option method=gear

* supplies, bias and the DAC sink
vdd vdd 0 {vdd}
vdd_latch vdd_latch 0 {vdd}
vss vss 0 0
vlow vlow 0 {vlow}
vpd pd 0 0
idac iref 0 {iref}
xbias iref pd vbp vbn vlow vdd vss dcl_bias

* rated load of 32 gate slices with their shields
.include $ROOT/benches/rated_load.inc
cvbp vbp vdd {cvbp_rated}
cvbn vbn vss {cvbn_rated}

* data and clock through dcl_buf drivers on the same bias
xdrive_d drive_d drive_d_n d d_n vbp vbn vlow vdd vss dcl_buf
xdrive_clk drive_clk drive_clk_n clk clk_n vbp vbn vlow vdd vss dcl_buf
vd drive_d 0 pwl(0 {vhigh} {d_fall} {vhigh} {d_fall+edge} 0 {d_rise} 0 {d_rise+edge} {vhigh})
vd_n drive_d_n 0 pwl(0 0 {d_fall} 0 {d_fall+edge} {vhigh} {d_rise} {vhigh} {d_rise+edge} 0)
vclk drive_clk 0 pwl(0 {vhigh} {clk_fall_one} {vhigh} {clk_fall_one+edge} 0 {clk_rise} 0 {clk_rise+edge} {vhigh}
+ {clk_fall_zero} {vhigh} {clk_fall_zero+edge} 0)
vclk_n drive_clk_n 0 pwl(0 0 {clk_fall_one} 0 {clk_fall_one+edge} {vhigh} {clk_rise} {vhigh} {clk_rise+edge} 0
+ {clk_fall_zero} 0 {clk_fall_zero+edge} {vhigh})

* latch under test, transparent at the start so the operating point has one solution
xlatch d d_n clk clk_n q q_n vbp vbn vlow vdd_latch vss dcl_latch

.control
tran 1n $&stop 0 10n

* least level in the stored sense, from the falling clock to the end of each hold
let level = v(q) - v(q_n)
let level_n = v(q_n) - v(q)
meas tran hold_one min level from=$&from_one to=$&to_one
meas tran hold_zero min level_n from=$&from_zero to=$&to_zero
let hold_one_mv = 1e3 * hold_one
let hold_zero_mv = 1e3 * hold_zero
let hold_mv = hold_one_mv
if hold_zero_mv < hold_one_mv
  let hold_mv = hold_zero_mv
end
print hold_one_mv hold_zero_mv
print hold_mv

* transparent level just before each clock fall, and the level at the end of each hold
meas tran open_one find level at=$&from_one
meas tran open_zero find level_n at=$&from_zero
let open_mv = 1e3 * open_one
if 1e3 * open_zero < open_mv
  let open_mv = 1e3 * open_zero
end
print open_mv
meas tran end_one find level at=$&to_one
meas tran end_zero find level_n at=$&to_zero
let hold_end_mv = 1e3 * end_one
if 1e3 * end_zero < hold_end_mv
  let hold_end_mv = 1e3 * end_zero
end
print hold_end_mv
.endc
.end
