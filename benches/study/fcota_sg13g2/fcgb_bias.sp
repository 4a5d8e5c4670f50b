folded cascode OTA on SG13G2 with a boosted NMOS output cascode, biased by cgmbias, unity-gain buffer with 2 pF
.param code=3 kown=0
.param knt=4 kns=6 knl=1 kln=2u kwn=12u klc=1u kwc=16u kla=2u
.param klpc=0.5u kwpc=40u kli=2u kwi=80u
.param kgn=2 kgw3=2u kgw5=20u kvp=0.6
.param kself=0 kfc=0 kdr=1 kls=1u kws=30u kdn=1 kngpc=4
.param ktn=2 ktw=5u kbw=20u
.param kwa={kwn*knl/(kns-knt)}

VDD vdd 0 {vdd}

* INPUT AND FEEDBACK
VIN inp 0 {vdd/2} ac 1
LFB out inn 1e12
CFB inn 0 1
CL out 0 2p

* BIAS CELL
* The nodeset of the build starts every .op at the cell's own operating point.
.include $ROOT/build/ihp-sg13g2/cgmbias/cgmbias.spice
.include $ROOT/build/ihp-sg13g2/cgmbias/cgmbias_nodeset.spice
VT0 trim0 0 {vdd*(code-2*floor(code/2))}
VT1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 trim2 0 {vdd*floor(code/4)}
Xdut vdd 0 trim0 trim1 trim2 nbias pbias ncas pcas cgmbias

* INPUT PAIR AND TAIL
* The tail is knt copies of M1 (4/1) and each PMOS source kns fingers of M3 (5/1), so the tail
* carries knt and each source kns/2 times the core current.
XM1 f1 inp tail 0 sg13_lv_nmos w={kwi} l={kli} ng=4
XM2 f2 inn tail 0 sg13_lv_nmos w={kwi} l={kli} ng=4
XMT tail nbias 0 0 sg13_lv_nmos w={4u*knt} l=1u ng={knt}

* PMOS SOURCES AND CASCODES
* With kself=1 the sources are kws/kls and take their gate from their own diode, fed by kdn copies
* of M1 on NBIAS, which adds kdn times the core current to the supply. The diode is kdr times a
* third of a source, because the feed at VDD - VSG carries about 16 % more than M1. kfc=1 cascodes
* the feed from NCAS instead, which starves it cold.
.if (kself == 1)
XM3 f1 ps vdd vdd sg13_lv_pmos w={kws} l={kls} ng={kns}
XM4 f2 ps vdd vdd sg13_lv_pmos w={kws} l={kls} ng={kns}
.if (kfc == 1)
XBSN sf nbias 0 0 sg13_lv_nmos w={4u*kdn} l=1u ng={kdn}
XBSC ps ncas sf 0 sg13_lv_nmos w={4u*kdn} l=1u ng={kdn}
.else
XBSN ps nbias 0 0 sg13_lv_nmos w={4u*kdn} l=1u ng={kdn}
.endif
XBSP ps ps vdd vdd sg13_lv_pmos w={kws*2*kdn*kdr/kns} l={kls} ng={2*kdn}
.else
XM3 f1 pbias vdd vdd sg13_lv_pmos w={5u*kns} l=1u ng={kns}
XM4 f2 pbias vdd vdd sg13_lv_pmos w={5u*kns} l=1u ng={kns}
.endif
XM5 d1 pc f1 vdd sg13_lv_pmos w={kwpc} l={klpc} ng={kngpc}
XM6 out pc f2 vdd sg13_lv_pmos w={kwpc} l={klpc} ng={kngpc}

* NMOS MIRROR AND OUTPUT CASCODE
* The diode side has no cascode, so its drain sits at the mirror VGS.
XM8 out g8 x2 0 sg13_lv_nmos w={kwc} l={klc} ng=2
XM9 d1 d1 0 0 sg13_lv_nmos w={kwn} l={kln} ng=2
XM10 x2 d1 0 0 sg13_lv_nmos w={kwn} l={kln} ng=2

* BOOSTER
* The booster runs at the current density and length of the mirror, so it holds the output mirror
* drain at the mirror VGS, the level of the diode side.
XA8 g8 x2 0 0 sg13_lv_nmos w={kwa} l={kla} ng=1
XL8 g8 pbias vdd vdd sg13_lv_pmos w={5u*knl} l=1u ng={knl}

* PCAS
* kown=0 takes the cell's PCAS. kown=1 takes a wide-swing generator: a diode at the cascode's length
* on a PMOS at the source's length, both gates on the diode's drain, fed by kgn/4 of the core current.
* kown=2 holds PCAS at kvp below VDD, to find the level that both PMOS devices need.
* kown=3 takes a stack of two diodes fed by ktn/4 of the core current: ktw at the source's length
* on top and kbw at the cascode's length below it. kown=4 replaces the top diode by a PMOS of ktw/1
* on PBIAS, which the feed pushes into triode, so its VSD follows the vdss of the sources.
.if (kown == 1)
XBGN pcasg nbias 0 0 sg13_lv_nmos w={kgn*1u} l=1u ng=1
XBG5 pcasg pcasg pg vdd sg13_lv_pmos w={kgw5} l={klpc} ng=1
XBG3 pg pcasg vdd vdd sg13_lv_pmos w={kgw3} l=1u ng=1
VPC pc pcasg 0
.elseif (kown == 2)
VPC pc 0 {vdd-kvp}
.elseif (kown == 3)
XBTN pcasg nbias 0 0 sg13_lv_nmos w={ktn*1u} l=1u ng=1
XBTB pcasg pcasg pt vdd sg13_lv_pmos w={kbw} l={klpc} ng=1
XBTT pt pt vdd vdd sg13_lv_pmos w={ktw} l=1u ng=1
VPC pc pcasg 0
.elseif (kown == 4)
XBRN pcasg nbias 0 0 sg13_lv_nmos w={ktn*1u} l=1u ng=1
XBRB pcasg pcasg pt vdd sg13_lv_pmos w={kbw} l={klpc} ng=1
XBRT pt pbias vdd vdd sg13_lv_pmos w={ktw} l=1u ng=1
VPC pc pcasg 0
.else
VPC pc pcas 0
.endif
.end
