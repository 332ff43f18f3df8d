ebuf_x2 standby current, disabled, with A and the bus each low and high
.option method=gear abstol=1e-15

* one driver for each state of A and of the bus, each on its own supply; OE falls at 100 ns
vss vss 0 0
vlow vlow 0 0
voe oe 0 pwl(0 {vdd} 100n {vdd} 101n 0)
va_low a_low 0 0
va_high a_high 0 {vdd}
vbus_low bus_low 0 0
vbus_high bus_high 0 {vdd}
rvbp vbp 0 1e15
rvbn vbn 0 1e15
vdd_00 vdd_00 0 {vdd}
vdd_01 vdd_01 0 {vdd}
vdd_10 vdd_10 0 {vdd}
vdd_11 vdd_11 0 {vdd}
xbuf_00 a_low oe bus_low vbp vbn vlow vdd_00 vss ebuf_x2
xbuf_01 a_low oe bus_high vbp vbn vlow vdd_01 vss ebuf_x2
xbuf_10 a_high oe bus_low vbp vbn vlow vdd_10 vss ebuf_x2
xbuf_11 a_high oe bus_high vbp vbn vlow vdd_11 vss ebuf_x2

.control
tran 1n 1.2u
meas tran idd_00 find i(vdd_00) at=1.101u
meas tran idd_01 find i(vdd_01) at=1.101u
meas tran idd_10 find i(vdd_10) at=1.101u
meas tran idd_11 find i(vdd_11) at=1.101u
let a_low_bus_low_pa = -1e12 * idd_00
let a_low_bus_high_pa = -1e12 * idd_01
let a_high_bus_low_pa = -1e12 * idd_10
let a_high_bus_high_pa = -1e12 * idd_11
print a_low_bus_low_pa
print a_low_bus_high_pa
print a_high_bus_low_pa
print a_high_bus_high_pa
let idd_pa = a_low_bus_low_pa
if a_low_bus_high_pa > idd_pa
  let idd_pa = a_low_bus_high_pa
end
if a_high_bus_low_pa > idd_pa
  let idd_pa = a_high_bus_low_pa
end
if a_high_bus_high_pa > idd_pa
  let idd_pa = a_high_bus_high_pa
end
print idd_pa
* settled leakage, with OE held low from the start
alter @voe[pwl] = [ 0 0 1 0 ]
op
let idd_settled_pa = -1e12 * i(vdd_00)
if -1e12 * i(vdd_01) > idd_settled_pa
  let idd_settled_pa = -1e12 * i(vdd_01)
end
if -1e12 * i(vdd_10) > idd_settled_pa
  let idd_settled_pa = -1e12 * i(vdd_10)
end
if -1e12 * i(vdd_11) > idd_settled_pa
  let idd_settled_pa = -1e12 * i(vdd_11)
end
print idd_settled_pa
.endc
.end
