Fulrest ladder noise against the closed form
* The top code puts every unit in circuit, so the ladder is one uniform line.

* both ends held at 0.25 V, IN through a sense source
VSUPPLY VDD 0 {vdd}
VCOMMON COMMON 0 0.25 AC 0
VDRIVE IN_SIDE COMMON 0 AC 1
VSENSE IN_SIDE IN 0
VOUT OUT COMMON 0
HSENSE SENSE 0 VSENSE 1

* controls: reset open, every group in circuit
VLOW LOW 0 0
RRST LOW RST 1k
RFAST LOW FAST 1k
RRANGE1 VDD RANGE1 1k
RRANGE0 VDD RANGE0 1k
RTRIM3 VDD TRIM3 1k
RTRIM2 VDD TRIM2 1k
RTRIM1 VDD TRIM1 1k
RTRIM0 VDD TRIM0 1k

Xfbnet IN OUT COMMON COMMON RST FAST TRIM0 TRIM1 TRIM2 TRIM3 RANGE0 RANGE1 VDD 0 fulrest_fbnet

.control
* short-circuit current noise at IN
noise v(SENSE) VDRIVE dec 20 100 10meg
setplot noise1
wrdata ladder_noise.txt onoise_spectrum

* admittance at IN with OUT held, for the resistance
ac dec 20 100 10meg
wrdata ladder_differential.txt vsense#branch

* both ends driven together, for the line capacitance
alter VDRIVE acmag = 0
alter VCOMMON acmag = 1
ac dec 20 100 10meg
let line = vsense#branch - vout#branch
wrdata ladder_common.txt line
.endc
.end
