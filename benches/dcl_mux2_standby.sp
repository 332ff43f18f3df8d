dcl_mux2 standby current
.option method=gear abstol=1e-15
.csparam vdd_settled={vdd}

* bias on a supply of its own, with the DAC sink on in power-down
vdd_bias vdd_bias 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0
vlow vlow 0 0
vpd pd 0 pwl(0 0 100n 0 101n {vdd})
idac iref 0 2u
xbias iref pd vbp vbn vlow vdd_bias vss dcl_bias

* rated load of 32 gate slices with their shields
.include $ROOT/benches/rated_load.inc
cvbp vbp vdd_bias {cvbp_rated}
cvbn vbn vss {cvbn_rated}

* gate under test
xmux a a_n b b_n s s_n out out_n vbp vbn vlow vdd vss dcl_mux2
va a 0 0.45
va_n a_n 0 0
vb b 0 0.45
vb_n b_n 0 0
vs s 0 0.45
vs_n s_n 0 0

.control
tran 1n 1.2u
meas tran idd find i(vdd) at=1.101u
let idd_pa = -1e12 * idd
print idd_pa
* settled leakage, with PD held asserted from the start
alter @vpd[pwl] = [ 0 $&vdd_settled 1 $&vdd_settled ]
op
let idd_settled_pa = -1e12 * i(vdd)
print idd_settled_pa
.endc
.end
