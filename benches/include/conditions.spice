* Orcip bench conditions: supply, references, bias source, sensor and trim
.param iin=4u trim=32 mode8=0

vdd vdd 0 {vdd}
vss vss 0 0

* references through their source resistances
vcm vcm_src 0 {0.55 + 0}
rcm vcm_src vcm 100
vrst vrst_src 0 {0.55 + 0}
rrst vrst_src vrst 100
vref vref_src 0 {1.00 + 0}
rref vref_src vref 100
vth vth_src 0 {0.50 + 0}
rth vth_src vth 1k

* pad and route capacitance of each reference pin
cpin_vcm vcm vss 1p
cpin_vrst vrst vss 1p
cpin_vref vref vss 1p
cpin_vth vth vss 1p

* 1 uA out of IBIAS, 1 GOhm beside it
ibias ibias vss 1u
rbias ibias vss 1g

* sensor: current source with 1 MOhm and 2 pF, far end on VCM
isens vcm iin {iin}
rsens iin vcm 1meg
csens iin vcm 2p

* trim code as static levels, 0 to 63, 0.5 % of the packet a step
vtrim0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
vtrim1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vtrim2 trim2 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
vtrim3 trim3 0 {vdd * (floor(trim / 8) - 2 * floor(trim / 16))}
vtrim4 trim4 0 {vdd * (floor(trim / 16) - 2 * floor(trim / 32))}
vtrim5 trim5 0 {vdd * floor(trim / 32)}

* the core's MODE8 as a static level, for decks without the counter (1 for the 8-bit mode)
vmode8_static mode8_static 0 {vdd * mode8}
