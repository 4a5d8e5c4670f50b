folded cascode OTA on SG13G2, ideal bias, unity-gain buffer with 2 pF
.param kit=24u kis=24u kvps=0.2 kvns=0.2 kln=2u kwn=12u klc=1u kwc=16u
.param klp=2u kwp=80u klpc=0.5u kwpc=40u kli=1u kwi=40u

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* INPUT AND FEEDBACK
VIN inp 0 {vdd/2} ac 1
LFB out inn 1e12
CFB inn 0 1
CL out 0 2p

* INPUT PAIR AND TAIL
XM1 f1 inp tail 0 sg13_lv_nmos w={kwi} l={kli} ng=4
XM2 f2 inn tail 0 sg13_lv_nmos w={kwi} l={kli} ng=4
ITAIL tail 0 {kit}

* PMOS SOURCES AND CASCODES
XM3 f1 pb vdd vdd sg13_lv_pmos w={kwp} l={klp} ng=8
XM4 f2 pb vdd vdd sg13_lv_pmos w={kwp} l={klp} ng=8
XM5 d1 pc f1 vdd sg13_lv_pmos w={kwpc} l={klpc} ng=4
XM6 out pc f2 vdd sg13_lv_pmos w={kwpc} l={klpc} ng=4

* NMOS CASCODES AND MIRROR
XM7 d1 nc x1 0 sg13_lv_nmos w={kwc} l={klc} ng=2
XM8 out nc x2 0 sg13_lv_nmos w={kwc} l={klc} ng=2
XM9 x1 d1 0 0 sg13_lv_nmos w={kwn} l={kln} ng=2
XM10 x2 d1 0 0 sg13_lv_nmos w={kwn} l={kln} ng=2

* IDEAL BIAS
* Each gate is set by a replica diode at the current density of its device, so the folding nodes
* sit at VDD - vps and the mirror drains at vns at every corner.
XB3 pb pb vddb vddb sg13_lv_pmos w={kwp} l={klp} ng=8
IB3 pb 0 {kis}
VPS vddb sp {kvps}
XB5 pc pc sp vddb sg13_lv_pmos w={kwpc} l={klpc} ng=4
IB5 pc 0 {kis-kit/2}
VNS sn 0 {kvns}
XB7 nc nc sn 0 sg13_lv_nmos w={kwc} l={klc} ng=2
IB7 vddb nc {kis-kit/2}
.end
