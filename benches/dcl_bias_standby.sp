dcl_bias standby current
.option method=gear abstol=1e-15
.csparam vdd_settled={vdd}

* supplies and the DAC sink, which stays on in power-down
vdd vdd 0 {vdd}
vss vss 0 0
vlow vlow 0 0
vpd pd 0 pwl(0 0 100n 0 101n {vdd})
idac iref 0 2u
xbias iref pd vbp vbn vlow vdd vss dcl_bias

* rated load of 32 gate slices with their shields
.include $ROOT/benches/rated_load.inc
cvbp vbp vdd {cvbp_rated}
cvbn vbn vss {cvbn_rated}

.control
tran 1n 1.2u
meas tran idd find i(vdd) at=1.101u
let idd_pa = -1e12 * idd
print idd_pa
* supply current while biased, just before PD is asserted at 100 ns
meas tran idd_biased find i(vdd) at=99n
let idd_biased_ua = -1e6 * idd_biased
print idd_biased_ua
* settled leakage, with PD held asserted from the start
alter @vpd[pwl] = [ 0 $&vdd_settled 1 $&vdd_settled ]
op
let idd_settled_pa = -1e12 * i(vdd)
print idd_settled_pa
.endc
.end
