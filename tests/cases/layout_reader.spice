* subcircuit parameters and m copies, as the layout reader must read them
.subckt follower vg s vdd vss shift=7u
XMT d vg s vss sg13_lv_nmos w=80u l=2u ng=1
XML vdd d g vss sg13_lv_nmos w=0.5u l={shift} ng=1
XMS s g vss vss sg13_lv_nmos w=4u l=4u ng=1 m=3
.ends

.subckt pair vp vn vdd vss
Xholdp vp sp vdd vss follower shift=2u
Xholdn vn sn vdd vss follower
XMAP qp vp sp vss sg13_lv_nmos w=80u l=2u ng=1
XMAN qn vn sn vss sg13_lv_nmos w=80u l=2u ng=1
XR qp qn vss rppd w=1u l=58.7u b=12
.ends
