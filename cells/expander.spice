* Differential expander, two sourced branch currents

.subckt expander vp vn vref outp outn iref nbias vdd vss
Xhold vref s iref nbias vdd vss fvf
XMP qp vp s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ expander device, matched to the reference device
XMN qn vn s vss sg13_lv_nmos w=80u l=2u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ expander device, matched to the reference device
XMDP qp qp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ mirror input, IC 0.1 at 2 uA
XMCP outp qp vdd vdd sg13_lv_pmos w=80u l=1u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ mirror output
XMDN qn qn vdd vdd sg13_lv_pmos w=80u l=1u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ mirror input, IC 0.1 at 2 uA
XMCN outn qn vdd vdd sg13_lv_pmos w=80u l=1u ng=1 ad=27.2p as=27.2p pd=160.7u ps=160.7u $ mirror output

* wire estimates
Cwqp qp vss 10f
Cwqn qn vss 10f
.ends
