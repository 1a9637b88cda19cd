* A small hierarchical core for benches/headroom.py's stack finder (tests/test_headroom.py), written for the test.
* x1 (ota): a plain device and two devices in series with different gates (not a composite).
* x2 (cmfb): a two-device NMOS stack (ma over mb, gate g), a three-device PMOS stack (p3 over p2 over p1, gate gp),
* and a pair in series with a shared gate whose inner node also feeds a third device (not a composite).
.subckt ota vdd vss a b
XM1 a b n1 vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 n1 a vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt cmfb vdd vss g gp o
XMA o g mid vss sg13_lv_nmos w=1u l=16u ng=1 m=1
XMB mid g vss vss sg13_lv_nmos w=1u l=16u ng=1 m=1
XP1 l1 gp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
XP2 l2 gp l1 vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
XP3 o gp l2 vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
XQ1 o g tap vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XQ2 tap g vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XQ3 vdd tap vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt core vdd vss a b g gp o
x1 vdd vss a b ota
x2 vdd vss g gp o cmfb
.ends
