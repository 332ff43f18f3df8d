dcl2cmos standby current
.option method=gear abstol=1e-15
.csparam vdd_settled={vdd}

* bias and drivers on a supply of their own, with the DAC sink on in power-down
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

* one converter for each input value, each driven by a dcl_buf and on its own supply
vone one 0 0.45
vzero zero 0 0
xbuf_one one zero in_one in_n_one vbp vbn vlow vdd_bias vss dcl_buf
xbuf_zero zero one in_zero in_n_zero vbp vbn vlow vdd_bias vss dcl_buf
vdd_one vdd_one 0 {vdd}
vdd_zero vdd_zero 0 {vdd}
xconv_one in_one in_n_one pd out_one out_n_one vbp vbn vlow vdd_one vss dcl2cmos
xconv_zero in_zero in_n_zero pd out_zero out_n_zero vbp vbn vlow vdd_zero vss dcl2cmos

.control
tran 1n 1.2u
meas tran idd_one find i(vdd_one) at=1.101u
meas tran idd_zero find i(vdd_zero) at=1.101u
let idd_one_pa = -1e12 * idd_one
let idd_zero_pa = -1e12 * idd_zero
print idd_one_pa
print idd_zero_pa
let idd_pa = idd_one_pa
if idd_zero_pa > idd_one_pa
  let idd_pa = idd_zero_pa
end
print idd_pa
* settled leakage, with PD held asserted from the start
alter @vpd[pwl] = [ 0 $&vdd_settled 1 $&vdd_settled ]
op
let idd_settled_pa = -1e12 * i(vdd_one)
if -1e12 * i(vdd_zero) > idd_settled_pa
  let idd_settled_pa = -1e12 * i(vdd_zero)
end
print idd_settled_pa
.endc
.end
