Orcip front-end noise: input-referred current noise of the integrator with its real loads, from .noise

* An estimate for a clocked circuit: .noise linearises the integrator, the idle packet and the
* bias block at their operating point with no pulse. It leaves out the comparator's decision
* noise, the one-shot's jitter and the packet's kT/C, which the count sees only through
* the timing of each pulse. The sensor's 1 MOhm is noisy; the bench's DC path across Cf
* (1 MOhm, as in the stability bench) is noiseless (noisy=0), so it adds no current noise of its own.

vdd vdd 0 {vdd}
vss vss 0 0
vtrim5 trim5 0 {vdd}

vcmref vcmref 0 {0.55 + 0}
vrstref vrstref 0 {0.55 + 0}
vrefref vrefref 0 {1.00 + 0}
vthref vthref 0 {0.50 + 0}
rcm vcmref vcm 100
rrst vrstref vrst 100
rref vrefref vref 100
rth vthref vth 1k
cpcm vcm vss 1p
cprst vrst vss 1p
cpref vref vss 1p
cpth vth vss 1p

xbias vdd vss ibias vss vss vref out ib ibc ibo ibp sum sum orcip_bias
ibias ibias vss 1u
rbias ibias vss 1g
xint vdd vss ib vcm sum out out orcip_integrator
xpkt vdd vss ibp vss vref vrst sum vss vss vss vss vss trim5 orcip_packet
xcomp vdd vss ibc vth out cmp orcip_comparator
xlos ibo ibo vss vss sg13_lv_nmos w=2u l=4u ng=1

* sensor: the signal source with its 1 MOhm and 2 pF
isens vcm sum dc 0 ac 1
rsensor sum vcm 1meg
csensor sum vcm 2p

xwsum sum vss cparasitic c=60f
xwout out vss cparasitic c=25f
xwib ib vss cparasitic c=15f

* DC path for the operating point only
rhold sum out 1meg noisy=0

.control
op
let out_op_v = v(out)
print out_op_v
* 1 Hz to the Nyquist frequency of 62.5 kS/s
noise v(out) isens dec 50 1 31.25k
setplot noise2
let in_rms_pa = inoise_total * 1e12
let noise_lsb = inoise_total / 125e-9
print in_rms_pa noise_lsb
setplot noise1
* 50 points a decade from 1 Hz: point 150 is 1 kHz
let f_check_hz = frequency[150]
let in_1khz_fa = inoise_spectrum[150] * 1e15
print f_check_hz in_1khz_fa
.endc
.end
