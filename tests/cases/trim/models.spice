* resistor subcircuits for the card parser
.subckt exprres r0 r1 sub w=1 l=1
.param rb = {1000*l/w} ; body value
rh1 r0 t1 headcard r = 50
* the body depends on the voltage across it
rbody t1 r1 bodycard r = {rb*(1+0.1*abs(v(t1,r1)))*
+ (1+0.01*v(sub,r1)) }
.model bodycard r tc1 = {-1e-3-1e-7*sw_rs} tc2 = 2e-6 tnom = 25
.model headcard r tc1 = -4e-4 tc2 = -1e-5 tnom = 25
.ends exprres

.subckt plainres r0 r1 sub w=1 l=1
r0 r0 r1 plaincard w = {w} l = {l}
.model plaincard r rsh = 300 tc1 = 4e-4
.ends plainres

.subckt nocard r0 r1 sub
rbody r0 r1 missingcard r = {100*v(r0,r1)}
.ends nocard

.subckt notc r0 r1 sub
rbody r0 r1 bare r = {100*(1+v(r0,r1))}
.model bare r rsh = 1
.ends notc

.subckt noends r0 r1 sub
r0 r0 r1 1k
