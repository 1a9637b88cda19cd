* headroom: V_DS - V_DS,sat of every core device at the hold operating point (project row headroom_margin; DR3)
* Outputs forced by ideal sources to the held extremes at each output reference: vocm = 0.58, 0.60, 0.62 V with
* (outp, outn) = (vocm - 0.15, vocm + 0.15) and the reverse, i.e. outputs at 0.43/0.73, 0.45/0.75, 0.47/0.77 V.
* x is held where it sits in hold: x CM = vicm + beta (vocm - vincm) (the flip-around moves each left plate from the
* input CM to the output CM; beta = 0.9), no differential. The CM loop is closed (ctl_o joined to ctl_i), so the split
* tail carries what the CMFB gives at that output CM.
* V_DS,sat is the PSP model's own output vdss; the model's operating-point output vsat = V_DS - vdss (|V_DS| - |vdss|
* for PMOS) is read for every MOS device of the core by name (@n.xdut.x1.xm1.nsg13_lv_nmos[vsat]); device probes need
* the schematic (signoff sim ... --schematic once the core is drawn).
* Figure: min_margin_mv = the least V_DS - V_DS,sat over the devices and cases (>= 0 required); the worst device and
* case are echoed.
.param beta=0.9 vfs=0.15 pol=1 cm=0.6
vdd vdd 0 {vdd}
vss vss 0 0
vvicm vicm 0 {vicm}
vvocm vocm 0 {cm}
.include benches/include/trim_nominal.spice
xbias vdd vss vicm t0 t1 t2 t3 vbn vbcn vbcp vbp vbcm bias
xdut vdd vss xp xn outp outn vocm vbn vbcn vbcp vbp vbcm ctl ctl core
vxp xp 0 {vicm + beta*(cm - vincm)}
vxn xn 0 {vicm + beta*(cm - vincm)}
vop outp 0 {cm - pol*vfs}
von outn 0 {cm + pol*vfs}
.control
save outp outn xp
set devs = ( x1.xm1.nsg13_lv_nmos x1.xm2.nsg13_lv_nmos x1.xm3.nsg13_lv_nmos x1.xm4.nsg13_lv_nmos x1.xm5.nsg13_lv_pmos x1.xm6.nsg13_lv_pmos x1.xm7.nsg13_lv_pmos x1.xm8.nsg13_lv_pmos x1.xm9.nsg13_lv_nmos x1.xm10.nsg13_lv_nmos x1.xm11.nsg13_lv_nmos )
set devs = ( $devs x1.xm12.nsg13_lv_nmos x1.xm13.nsg13_lv_nmos x1.xm14.nsg13_lv_pmos x1.xm15.nsg13_lv_pmos x1.xm16.nsg13_lv_pmos x1.xm17.nsg13_lv_nmos x1.xm18.nsg13_lv_nmos )
set devs = ( $devs x1.xm19.nsg13_lv_pmos x1.xm20.nsg13_lv_pmos x1.xm21.nsg13_lv_pmos x1.xm22.nsg13_lv_nmos x1.xm23.nsg13_lv_nmos )
set devs = ( $devs x2.xm1a.nsg13_lv_nmos x2.xm1b.nsg13_lv_nmos x2.xm2a.nsg13_lv_nmos x2.xm2b.nsg13_lv_nmos x2.xm3a.nsg13_lv_nmos x2.xm3b.nsg13_lv_nmos x2.xm4a.nsg13_lv_nmos x2.xm4b.nsg13_lv_nmos )
set devs = ( $devs x2.xm5.nsg13_lv_pmos x2.xm6.nsg13_lv_pmos x2.xm7.nsg13_lv_pmos x2.xm8.nsg13_lv_nmos )
set devs = ( $devs x2.xmlr.nsg13_lv_pmos x2.xmlrc.nsg13_lv_pmos x2.xmep.nsg13_lv_nmos x2.xmeg.nsg13_lv_nmos x2.xmc8.nsg13_lv_nmos x2.xmc8b.nsg13_lv_nmos x2.xmsf.nsg13_lv_nmos x2.xmsb.nsg13_lv_nmos )
let mn = 1
let ncase = 0
foreach c 0.58 0.6 0.62
  foreach s 1 -1
    alterparam cm = $c
    alterparam pol = $s
    reset
    op
    let ncase = ncase + 1
    let ndev = 0
    foreach d $devs
      let m = @n.xdut.{$d}[vsat]
      let ndev = ndev + 1
      if m < mn
        let mn = m
        set worst = "$d at vocm $c, polarity $s"
      end
    end
  end
end
if ndev = 43
  let min_margin_mv = mn*1000
  print min_margin_mv
  echo worst: $worst
else
  echo "Error: headroom read $&ndev devices, not the core's 43"
end
.endc
.end
