* idd: supply current of the whole railtrim macro at the nominal code
* Row idd: the average supply current over one 1 MS/s period (the third, after two periods of settling), with a
* mid-scale input. Taken from a transient, never from .op alone.
.include spice/railtrim.spice
.include benches/include/macro_env.spice
Rinp vicm_in inp 1k
Rinn vicm_in inn 1k
Vin vicm_in 0 {vincm}
Xdut vdd vss inp inn outp outn trk trk_e hld vocm vicm t0 t1 t2 t3 railtrim
Clp outp 0 1p
Cln outn 0 1p
.save i(vdd)
.control
set num_threads=1
tran 0.5n 3u
meas tran iavg AVG i(vdd) FROM=2u TO=3u
let idd_ua = -1e6*iavg
print idd_ua
.endc
.end
