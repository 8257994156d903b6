Fulrest charge loop phase margin
.include include/fixture.spice
.param cdet=4p reset=0

* supply and static controls
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VPD PD_N_SOURCE 0 {vdd}
RPD PD_N_SOURCE PD_N 1k
VRST RST_SOURCE 0 {reset*vdd}
RRST RST_SOURCE RST 1k
VFAST FAST_SOURCE 0 0
RFAST FAST_SOURCE FAST 1k
VTEST TEST_SOURCE 0 0
RTEST TEST_SOURCE TEST 1k

* nominal code: RANGE 1, TRIM 8
VRANGE0 RANGE0 0 {vdd}
VTRIM3 TRIM3 0 {vdd}
VLOW LOW 0 0
RRANGE1 LOW RANGE1 1k
RTRIM2 LOW TRIM2 1k
RTRIM1 LOW TRIM1 1k
RTRIM0 LOW TRIM0 1k

* blocks, with the loop broken at the amplifier output
Xota VREF IN DRIVE BIASP BIASN PD_N FAST GEN VDD 0 fulrest_ota
Xbias IBIAS PD_N FAST VREF GEN OUT BIASP BIASN VDD 0 fulrest_bias
Xfbnet IN OUT TEST VREF RST FAST TRIM0 TRIM1 TRIM2 TRIM3 RANGE0 RANGE1 VDD 0 fulrest_fbnet
Xdetector IN 0 detector cdet={cdet}
CLOAD OUT 0 2p
Xhost IBIAS VDD 0 host_mirror

* Tian probe: series source towards the load, current into the load side
VPROBE OUT DRIVE DC 0 AC 0
IPROBE 0 OUT DC 0 AC 0

.control
* charge loop
alter IPROBE acmag = 0
alter VPROBE acmag = 1
ac dec 40 1k 1g
alter IPROBE acmag = 1
alter VPROBE acmag = 0
ac dec 40 1k 1g
let current1 = ac1.vprobe#branch
let voltage1 = ac1.v(out)
let current2 = ac2.vprobe#branch
let voltage2 = ac2.v(out)
let divisor = 2*(current1*voltage2 - voltage1*current2) + voltage1 + current2
let loop = -1/(1 - 1/divisor)
let magnitude = abs(loop)
let phase = 180*cph(loop)/pi
meas ac crossover when magnitude=1 fall=1
meas ac phase_at find phase at=crossover
let pm_deg = 180 + phase_at
let crossover_mhz = crossover/1e6
print crossover_mhz
print pm_deg

* follower loop in reset
alterparam reset=1
reset
alter IPROBE acmag = 0
alter VPROBE acmag = 1
ac dec 40 1k 1g
alter IPROBE acmag = 1
alter VPROBE acmag = 0
ac dec 40 1k 1g
let current1 = ac3.vprobe#branch
let voltage1 = ac3.v(out)
let current2 = ac4.vprobe#branch
let voltage2 = ac4.v(out)
let divisor = 2*(current1*voltage2 - voltage1*current2) + voltage1 + current2
let loop = -1/(1 - 1/divisor)
let magnitude = abs(loop)
let phase = 180*cph(loop)/pi
meas ac crossover when magnitude=1 fall=1
meas ac phase_at find phase at=crossover
let pm_deg = 180 + phase_at
let crossover_mhz = crossover/1e6
print crossover_mhz
print pm_deg
.endc
.end
