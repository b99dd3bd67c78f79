Orcip start-up: supply, references and bias ramp from zero in 10 us, 4.0 uA input
.include $ROOT/spice/orcip_core.spice
.param ramp=10u

* every reference follows VDD up and never passes it
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vcm vcm_src 0 pwl(0 0 {ramp} {0.55 + 0})
rcm vcm_src vcm 100
vrst vrst_src 0 pwl(0 0 {ramp} {0.55 + 0})
rrst vrst_src vrst 100
vref vref_src 0 pwl(0 0 {ramp} {1.00 + 0})
rref vref_src vref 100
vth vth_src 0 pwl(0 0 {ramp} {0.50 + 0})
rth vth_src vth 1k
cpin_vcm vcm vss 1p
cpin_vrst vrst vss 1p
cpin_vref vref vss 1p
cpin_vth vth vss 1p
ibias ibias vss pwl(0 0 {ramp} 1u)
rbias ibias vss 1g
isens vcm iin pwl(0 0 {ramp} 4u)
rsens iin vcm 1meg
csens iin vcm 2p
* mid trim code 32: TRIM5 alone, following VDD
vtrim5 trim5 0 pwl(0 0 {ramp} {vdd})

xcore vdd vss ibias vcm vrst vref vth iin vss vss vss vss vss vss vss trim5 fire out orcip_core

.save v(fire) v(vdd) i(vref)
.control
* steps of at most 1 ns: 2 ns steps flipped the one-shot's latch with no input. 20 us holds 5 us
* after the ramp and ten periods of 0.5 us beyond it for the final period: a later settling
* fails the bench (scripts/startup_settle.py) rather than passing unseen
tran 2n 20u 0 1n
let vref_out = -i(vref)
meas tran vref_out_max max vref_out from=0 to=10u
* before the first packet (about 7 us) VREF should only charge the bottom plates
meas tran vref_early_avg avg vref_out from=0 to=5u
let vref_peak_ua = vref_out_max * 1e6
let vref_early_ua = vref_early_avg * 1e6
print vref_peak_ua
print vref_early_ua
wrdata fire.txt v(fire)
.endc
.end
