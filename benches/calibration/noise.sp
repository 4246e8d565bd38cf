* Comparator noise and top-plate capacitance

* The preamplifier amplifies while the strobe is low, and its output noise over its own
* bandwidth, divided by its gain, estimates the comparator's input-referred noise. The latch's
* own noise is left out, because it is divided by the preamplifier gain of about 10.

VDD vdd 0 {vdd}
VRP vrefp_src 0 {vrefp}
VRN vrefn_src 0 {vrefn}
RRP vrefp_src vrefp 10
RRN vrefn_src vrefn 10

* Top plates driven differentially at vcm
VINP topp 0 dc {vcm} ac 0.5
VINN topn 0 dc {vcm} ac 0.5 180

* DAC in its tracking state and comparator with the strobe low
VIDLE idle_src 0 0
RIDLE idle_src idle 300
XDAC topp topn idle idle idle idle idle idle idle idle idle idle idle idle idle idle vrefp vrefn vdd 0 cdac
VSTB strobe 0 0
XCMP topp topn strobe outp outn vdd 0 comparator
* controller pin load, about 16 gate inputs and their wire, 50 fF estimated
CLP outp 0 50f
CLN outn 0 50f

.control
* Differential gain, and capacitance of one side's top plate from its current at 10 MHz
ac lin 1 10meg 10meg
let gain = mag(v(xcmp.pre_p) - v(xcmp.pre_n))
let top_cap = abs(imag(i(vinp))) / (2*pi*10e6*0.5)
echo "preamp_gain = $&gain"
echo "top_cap_f = $&top_cap"

* Output noise of the preamplifier from 1 kHz to 100 GHz
noise v(xcmp.pre_p, xcmp.pre_n) vinp dec 20 1k 100g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc

.end
