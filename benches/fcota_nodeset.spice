* Operating point of fcota, a start for every .op
.nodeset v(xdut.NBIAS)=0.66 v(xdut.PBIAS)={vdd-1.13} v(xdut.NCAS)=0.92 v(xdut.PCAS)={vdd-1.35} v(OUT)={vdd/2}
.nodeset v(xdut.FN)={vdd-0.12} v(xdut.FP)={vdd-0.12} v(xdut.X)=0.71 v(xdut.Y1)=0.20 v(xdut.Y2)=0.20
.nodeset v(xdut.TAIL)={vdd/2-0.64} v(xdut.xbias.SP)={vdd-0.03} v(xdut.xbias.SU)=0
* Rb from its top down; the switches of the string stall Newton where these nodes float
.nodeset v(xdut.xbias.RS)=0.05 v(xdut.xbias.RXB1)=0.049 v(xdut.xbias.RXB2)=0.048 v(xdut.xbias.RX)=0.045
.nodeset v(xdut.xbias.RHB1)=0.044 v(xdut.xbias.RHB2)=0.043 v(xdut.xbias.RHB3)=0.040
