* gm/ID characterisation of sg13_lv nmos and pmos (included by tools/gmid.py, which adds the corner's
* models and temperature; this file has no .lib of its own and no .end).
* One finger of W = 1 um at each L; V_GS swept 0 to 1.2 V at |V_DS| = 0.3 V, V_SB = 0 (bulk on source).
* Each device sits on its own drain source so that its current can be read; gates share one source.
.param vds_char=0.3
vg g 0 0
vgp gp 0 0
vdn dn 0 {vds_char}
vdp dp 0 {-vds_char}
* NMOS at L = 0.13, 0.2, 0.5, 1, 2 um
xn1 dn g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xn2 dn g 0 0 sg13_lv_nmos w=1u l=0.2u ng=1
xn3 dn g 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xn4 dn g 0 0 sg13_lv_nmos w=1u l=1u ng=1
xn5 dn g 0 0 sg13_lv_nmos w=1u l=2u ng=1
* PMOS at the same L (source and bulk at 0, gate and drain negative)
xp1 dp gp 0 0 sg13_lv_pmos w=1u l=0.13u ng=1
xp2 dp gp 0 0 sg13_lv_pmos w=1u l=0.2u ng=1
xp3 dp gp 0 0 sg13_lv_pmos w=1u l=0.5u ng=1
xp4 dp gp 0 0 sg13_lv_pmos w=1u l=1u ng=1
xp5 dp gp 0 0 sg13_lv_pmos w=1u l=2u ng=1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[vdss] @n.xn1.nsg13_lv_nmos[fug] @n.xn1.nsg13_lv_nmos[vth]
save @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[vdss] @n.xn2.nsg13_lv_nmos[fug] @n.xn2.nsg13_lv_nmos[vth]
save @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[vdss] @n.xn3.nsg13_lv_nmos[fug] @n.xn3.nsg13_lv_nmos[vth]
save @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[vdss] @n.xn4.nsg13_lv_nmos[fug] @n.xn4.nsg13_lv_nmos[vth]
save @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gds] @n.xn5.nsg13_lv_nmos[vdss] @n.xn5.nsg13_lv_nmos[fug] @n.xn5.nsg13_lv_nmos[vth]
save @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[vdss] @n.xp1.nsg13_lv_pmos[fug] @n.xp1.nsg13_lv_pmos[vth]
save @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[vdss] @n.xp2.nsg13_lv_pmos[fug] @n.xp2.nsg13_lv_pmos[vth]
save @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[vdss] @n.xp3.nsg13_lv_pmos[fug] @n.xp3.nsg13_lv_pmos[vth]
save @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[vdss] @n.xp4.nsg13_lv_pmos[fug] @n.xp4.nsg13_lv_pmos[vth]
save @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gds] @n.xp5.nsg13_lv_pmos[vdss] @n.xp5.nsg13_lv_pmos[fug] @n.xp5.nsg13_lv_pmos[vth]
dc vg 0 1.2 0.005
wrdata gmid_nmos.txt @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[vdss] @n.xn1.nsg13_lv_nmos[fug] @n.xn1.nsg13_lv_nmos[vth] @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[vdss] @n.xn2.nsg13_lv_nmos[fug] @n.xn2.nsg13_lv_nmos[vth] @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[vdss] @n.xn3.nsg13_lv_nmos[fug] @n.xn3.nsg13_lv_nmos[vth] @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[vdss] @n.xn4.nsg13_lv_nmos[fug] @n.xn4.nsg13_lv_nmos[vth] @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gds] @n.xn5.nsg13_lv_nmos[vdss] @n.xn5.nsg13_lv_nmos[fug] @n.xn5.nsg13_lv_nmos[vth]
dc vgp 0 -1.2 -0.005
wrdata gmid_pmos.txt @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[vdss] @n.xp1.nsg13_lv_pmos[fug] @n.xp1.nsg13_lv_pmos[vth] @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[vdss] @n.xp2.nsg13_lv_pmos[fug] @n.xp2.nsg13_lv_pmos[vth] @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[vdss] @n.xp3.nsg13_lv_pmos[fug] @n.xp3.nsg13_lv_pmos[vth] @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[vdss] @n.xp4.nsg13_lv_pmos[fug] @n.xp4.nsg13_lv_pmos[vth] @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gds] @n.xp5.nsg13_lv_pmos[vdss] @n.xp5.nsg13_lv_pmos[fug] @n.xp5.nsg13_lv_pmos[vth]
.endc
