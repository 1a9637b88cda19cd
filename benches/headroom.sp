* headroom: V_DS - V_DS,sat of every core device at the hold operating point (project row headroom_margin; DR3)
* Outputs forced by ideal sources to the held extremes at each output reference: vocm = 0.58, 0.60, 0.62 V with
* (outp, outn) = (vocm - 0.15, vocm + 0.15) and the reverse, i.e. outputs at 0.43/0.73, 0.45/0.75, 0.47/0.77 V.
* x is held where it sits in hold: x CM = vicm + beta (vocm - vincm) (the flip-around moves each left plate from the
* input CM to the output CM; beta = 0.9), no differential. The CM loop is closed (ctl_o joined to ctl_i), so the split
* tail carries what the CMFB gives at that output CM.
* V_DS,sat is the PSP model's own output vdss; the model's operating-point output vsat = V_DS - vdss (|V_DS| - |vdss|
* for PMOS) is read for every MOS device of the core by name (@n.xdut.<device>.nsg13_lv_nmos[vsat]).
* This deck is a template: benches/headroom.py (the command bench) writes the device list into `set devs` from the
* core netlist that signoff gives, on the schematic (x1.xm9, ...) or on the extracted core (every finger, X0 ...,
* each named with the schematic device it belongs to; dummies left out), and runs it.
* A series stack of devices that share their gate (the CMFB half-tails' reference MEG over MEG2) is judged as one
* composite device by its top device; the lower ones are not in the lists (benches/headroom.py says why).
* Figures: min_margin_ota_mv and min_margin_cmfb_mv = the least V_DS - V_DS,sat over the OTA's (x1) and the CMFB's
* (x2) devices and the cases, each with its worst device and case echoed; min_margin_mv, the lesser of the two (rows
* headroom_margin, headroom_lowv_hot: >= 0 required) is printed by benches/headroom.py.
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
* @DEVICES@ (benches/headroom.py writes: set devs_ota = ( ... ), set devs_cmfb = ( ... ), ndev_*_expected)
let mn_ota = 1
let mn_cmfb = 1
let ncase = 0
foreach c 0.58 0.6 0.62
  foreach s 1 -1
    alterparam cm = $c
    alterparam pol = $s
    reset
    op
    let ncase = ncase + 1
    let ndev_ota = 0
    foreach d $devs_ota
      let m = @n.xdut.{$d}[vsat]
      let ndev_ota = ndev_ota + 1
      if m < mn_ota
        let mn_ota = m
        set worst_ota = "$d at vocm $c, polarity $s"
      end
    end
    let ndev_cmfb = 0
    foreach d $devs_cmfb
      let m = @n.xdut.{$d}[vsat]
      let ndev_cmfb = ndev_cmfb + 1
      if m < mn_cmfb
        let mn_cmfb = m
        set worst_cmfb = "$d at vocm $c, polarity $s"
      end
    end
  end
end
if ndev_ota = ndev_ota_expected
  if ndev_cmfb = ndev_cmfb_expected
    let min_margin_ota_mv = mn_ota*1000
    let min_margin_cmfb_mv = mn_cmfb*1000
    print min_margin_ota_mv
    print min_margin_cmfb_mv
    echo worst_ota: $worst_ota
    echo worst_cmfb: $worst_cmfb
  else
    echo "Error: headroom read $&ndev_cmfb CMFB devices, not the core's $&ndev_cmfb_expected"
  end
else
  echo "Error: headroom read $&ndev_ota OTA devices, not the core's $&ndev_ota_expected"
end
.endc
.end
