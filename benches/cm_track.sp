* cm_track: output common mode at the end of hold against vocm (rows cm_track, cm_track_mc)
* One 1 MS/s period of the architecture's clock (track 0-500 ns, s_bp opens at 490 ns, hold 510-990 ns) on the core with
* an ideal-switch stand-in for the sampler: per side Cs = 1 pF (left plate on the input through 1 kOhm in track, on
* the output in hold; top plate = x, held at vicm by s_bp in track), 0.11 pF from x to ground (beta = 0.9), 1 pF load
* per output, outputs shorted by s_rst in track. Switches: R_on 1 kOhm, R_off 1 TOhm, driven by the clock's phases.
* Cases: held output 0 and full scale (+-0.15 V per side: input 0.3 V differential at vincm), each at vocm = 0.58,
* 0.60 and 0.62 V. Figure: err_mv = the worst |(outp + outn)/2 - vocm| at hold rise + 450 ns = 960 ns; each case's
* CM error is printed as cmerr_mv.
.param cm=0.6 vin=0
vdd vdd 0 {vdd}
vss vss 0 0
vvicm vicm 0 {vicm}
vvocm vocm 0 {cm}
* trim pins at the bias cell's nominal code (benches/include/code_nom.spice, as xschem/bias.sch states it)
.include benches/include/code_nom.spice
vt0 t0 0 {vdd*(code_nom - 2*floor(code_nom/2))}
vt1 t1 0 {vdd*(floor(code_nom/2) - 2*floor(code_nom/4))}
vt2 t2 0 {vdd*(floor(code_nom/4) - 2*floor(code_nom/8))}
vt3 t3 0 {vdd*(floor(code_nom/8) - 2*floor(code_nom/16))}
xbias vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
xdut vdd vss xp xn outp outn vocm vbn vbcn vbcp vbp vbcm ctl ctl core
* clock phases (1 ns edges): trk 0-500 ns, trk_e 0-490 ns, hld 510-990 ns
vtrk trk 0 pwl(0 {vdd} 500n {vdd} 501n 0)
vtrke trke 0 pwl(0 {vdd} 490n {vdd} 491n 0)
vhld hld 0 pwl(0 0 510n 0 511n {vdd} 990n {vdd} 991n 0)
* input through 1 kOhm per side
vinp inpsrc 0 {vincm + vin/2}
vinn innsrc 0 {vincm - vin/2}
rinp inpsrc inp 1k
rinn innsrc inn 1k
* sampler stand-in: s_in, s_bp, s_fl per side, s_rst between the outputs
sinp inp lp trk 0 swm
sinn inn ln trk 0 swm
sbpp xp vicm trke 0 swm
sbpn xn vicm trke 0 swm
sflp lp outp hld 0 swm
sfln ln outn hld 0 swm
srst outp outn trk 0 swm
.model swm sw vt={vdd/2} vh=0 ron=1k roff=1e12
csp lp xp 1p
csn ln xn 1p
cxp xp 0 0.11p
cxn xn 0 0.11p
clp outp 0 1p
cln outn 0 1p
.control
save outp outn
let worst = 0
let ncase = 0
foreach v 0 0.3
  foreach c 0.58 0.6 0.62
    alterparam cm = $c
    alterparam vin = $v
    reset
    tran 1n 1u
    meas tran ocm find v(outp) at=960n
    meas tran ocmn find v(outn) at=960n
    let cmerr_mv = 1000*abs((ocm + ocmn)/2 - $c)
    let odiff = ocm - ocmn
    print cmerr_mv odiff
    let ncase = ncase + 1
    if cmerr_mv > worst
      let worst = cmerr_mv
    end
  end
end
if ncase = 6
  let err_mv = worst
  print err_mv
end
.endc
.end
