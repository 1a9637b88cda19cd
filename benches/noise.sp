* noise: an ESTIMATE of the railtrim macro's differential input-referred noise (stretch row noise)
* Method: the output noise of the hold configuration from .noise (OTA, switch and bias noise, integrated over
* 1 kHz to 10 GHz; the gain in hold is 1, so output noise is input-referred), plus the sampled kT/C noise of the two
* 1 pF caps, 2 kT/Cs differential, added in power. It leaves out the correlation of the sampled noise with the hold
* noise and the 1/f noise under 1 kHz. It is an estimate, not a transient noise measurement.
.include benches/include/hold_static.spice
* The bench's temperature in kelvin, read back from the simulator.
Btk tk 0 V = temper + 273.15
.control
set num_threads=1
op
let x_cm_v = (v(xp) + v(xn))/2
let t_kelvin = v(tk)
print x_cm_v t_kelvin
* The input source of .noise is the 0 V source Vip (given an AC value); only the output noise is used.
alterparam ac_v = 1
reset
noise v(outp,outn) vip dec 20 1k 10G
setplot noise2
let hold_uvrms = 1e6*onoise_total
let ktc_uvrms = 1e6*sqrt(2*1.380649e-23*op1.t_kelvin/1e-12)
let vn_uvrms = sqrt(hold_uvrms^2 + ktc_uvrms^2)
print hold_uvrms ktc_uvrms vn_uvrms
.endc
.end
