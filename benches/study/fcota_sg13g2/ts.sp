two-stage Miller OTA on SG13G2, five-transistor first stage and PMOS common source, ideal bias, unity-gain buffer with 2 pF
.param kit=12u ki2=50u kli=2u kwi=40u klp=1u kwp=10u kw6=80u kln=2u kwn=20u kcc=1.2p krz=3k

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* INPUT AND FEEDBACK
VIN inp 0 {vdd/2} ac 1
LFB out inn 1e12
CFB inn 0 1
CL out 0 2p

* FIRST STAGE
XM1 o1 inp tail 0 sg13_lv_nmos w={kwi} l={kli} ng=4
XM2 d2 inn tail 0 sg13_lv_nmos w={kwi} l={kli} ng=4
XM3 o1 d2 vdd vdd sg13_lv_pmos w={kwp} l={klp} ng=2
XM4 d2 d2 vdd vdd sg13_lv_pmos w={kwp} l={klp} ng=2
ITAIL tail 0 {kit}

* SECOND STAGE AND COMPENSATION
XM6 out o1 vdd vdd sg13_lv_pmos w={kw6} l={klp} ng=8
XM7 out nb 0 0 sg13_lv_nmos w={kwn} l={kln} ng=4
CC o1 cz {kcc}
RZ cz out {krz}

* IDEAL BIAS
XB7 nb nb 0 0 sg13_lv_nmos w={kwn} l={kln} ng=4
IB7 vddb nb {ki2}
.end
