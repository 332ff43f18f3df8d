dcl_latch standby current
.option method=gear abstol=1e-15
.csparam vdd_settled={vdd}

* bias on a supply of its own, with the DAC sink on in power-down
vdd_bias vdd_bias 0 {vdd}
vss vss 0 0
vlow vlow 0 0
vpd pd 0 pwl(0 0 100n 0 101n {vdd})
idac iref 0 2u
xbias iref pd vbp vbn vlow vdd_bias vss dcl_bias

* rated load of 32 gate slices with their shields
.include $ROOT/benches/rated_load.inc
cvbp vbp vdd_bias {cvbp_rated}
cvbn vbn vss {cvbn_rated}

* one latch transparent and one holding, each storing 1 on a supply of its own
vone one 0 0.45
vzero zero 0 0
vdd_open vdd_open 0 {vdd}
vdd_held vdd_held 0 {vdd}
xopen one zero one zero q_open q_n_open vbp vbn vlow vdd_open vss dcl_latch
xheld one zero clk_held clk_n_held q_held q_n_held vbp vbn vlow vdd_held vss dcl_latch

* close the second latch before PD, because an operating point of a holding latch can land balanced
vclk_held clk_held 0 pwl(0 0.45 50n 0.45 50.1n 0)
vclk_n_held clk_n_held 0 pwl(0 0 50n 0 50.1n 0.45)

.control
tran 1n 1.2u
meas tran idd_open find i(vdd_open) at=1.101u
meas tran idd_held find i(vdd_held) at=1.101u
let idd_open_pa = -1e12 * idd_open
let idd_held_pa = -1e12 * idd_held
print idd_open_pa
print idd_held_pa
let idd_pa = idd_open_pa
if idd_held_pa > idd_open_pa
  let idd_pa = idd_held_pa
end
print idd_pa
* settled leakage, with PD held asserted from the start
alter @vpd[pwl] = [ 0 $&vdd_settled 1 $&vdd_settled ]
op
let idd_settled_pa = -1e12 * i(vdd_open)
if -1e12 * i(vdd_held) > idd_settled_pa
  let idd_settled_pa = -1e12 * i(vdd_held)
end
print idd_settled_pa
.endc
.end
