comparator bench placeholder
xdut vdd 0 ib inp inn out orcip_comparator
vdd vdd 0 {vdd}
iib vdd ib 1u
rib ib 0 1g
vinp inp 0 0.5
vinn inn 0 0.4
rout out 0 1meg
.control
op
print v(out)
let x = v(out)
print x
.endc
.end
