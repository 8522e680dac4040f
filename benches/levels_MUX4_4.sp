* levels_MUX4_4 bench
* Written by benches/levels_MUX4_4.py; change the script and run it again.

* feed and load the cell
Vsupply vpwr 0 {vdd}
Cload x 0 80f

* Step one input at a time along an Euler circuit of the input cube, from every input
* low, so that each of the 64 vectors is settled and then left by each of its six
* single-input changes, each change in both directions. Steps of 4 ns hold the 2.0 ns
* settle limit after the input's 50% point, 0.9 ns to spare and a last 1 ns where the
* static current is read. An output still moving at the step's end, or drifting out of
* its band within the step, fails its level there.
.param step=4n
.param ramp={100p/0.6}
Vdata0 a0 0 pwl(0 0 {1n+0*step} 0 {1n+0*step+ramp} {vdd}
+ {1n+1*step} {vdd} {1n+1*step+ramp} 0 {1n+3*step} 0 {1n+3*step+ramp} {vdd}
+ {1n+4*step} {vdd} {1n+4*step+ramp} 0 {1n+7*step} 0 {1n+7*step+ramp} {vdd}
+ {1n+8*step} {vdd} {1n+8*step+ramp} 0 {1n+10*step} 0 {1n+10*step+ramp} {vdd}
+ {1n+11*step} {vdd} {1n+11*step+ramp} 0 {1n+15*step} 0 {1n+15*step+ramp} {vdd}
+ {1n+16*step} {vdd} {1n+16*step+ramp} 0 {1n+18*step} 0 {1n+18*step+ramp} {vdd}
+ {1n+19*step} {vdd} {1n+19*step+ramp} 0 {1n+22*step} 0 {1n+22*step+ramp} {vdd}
+ {1n+23*step} {vdd} {1n+23*step+ramp} 0 {1n+25*step} 0 {1n+25*step+ramp} {vdd}
+ {1n+26*step} {vdd} {1n+26*step+ramp} 0 {1n+31*step} 0 {1n+31*step+ramp} {vdd}
+ {1n+32*step} {vdd} {1n+32*step+ramp} 0 {1n+34*step} 0 {1n+34*step+ramp} {vdd}
+ {1n+35*step} {vdd} {1n+35*step+ramp} 0 {1n+38*step} 0 {1n+38*step+ramp} {vdd}
+ {1n+39*step} {vdd} {1n+39*step+ramp} 0 {1n+41*step} 0 {1n+41*step+ramp} {vdd}
+ {1n+42*step} {vdd} {1n+42*step+ramp} 0 {1n+46*step} 0 {1n+46*step+ramp} {vdd}
+ {1n+47*step} {vdd} {1n+47*step+ramp} 0 {1n+49*step} 0 {1n+49*step+ramp} {vdd}
+ {1n+50*step} {vdd} {1n+50*step+ramp} 0 {1n+53*step} 0 {1n+53*step+ramp} {vdd}
+ {1n+54*step} {vdd} {1n+54*step+ramp} 0 {1n+56*step} 0 {1n+56*step+ramp} {vdd}
+ {1n+57*step} {vdd} {1n+57*step+ramp} 0 {1n+63*step} 0 {1n+63*step+ramp} {vdd}
+ {1n+64*step} {vdd} {1n+64*step+ramp} 0 {1n+66*step} 0 {1n+66*step+ramp} {vdd}
+ {1n+67*step} {vdd} {1n+67*step+ramp} 0 {1n+70*step} 0 {1n+70*step+ramp} {vdd}
+ {1n+71*step} {vdd} {1n+71*step+ramp} 0 {1n+73*step} 0 {1n+73*step+ramp} {vdd}
+ {1n+74*step} {vdd} {1n+74*step+ramp} 0 {1n+78*step} 0 {1n+78*step+ramp} {vdd}
+ {1n+79*step} {vdd} {1n+79*step+ramp} 0 {1n+81*step} 0 {1n+81*step+ramp} {vdd}
+ {1n+82*step} {vdd} {1n+82*step+ramp} 0 {1n+85*step} 0 {1n+85*step+ramp} {vdd}
+ {1n+86*step} {vdd} {1n+86*step+ramp} 0 {1n+88*step} 0 {1n+88*step+ramp} {vdd}
+ {1n+89*step} {vdd} {1n+89*step+ramp} 0 {1n+94*step} 0 {1n+94*step+ramp} {vdd}
+ {1n+95*step} {vdd} {1n+95*step+ramp} 0 {1n+97*step} 0 {1n+97*step+ramp} {vdd}
+ {1n+98*step} {vdd} {1n+98*step+ramp} 0 {1n+101*step} 0 {1n+101*step+ramp} {vdd}
+ {1n+102*step} {vdd} {1n+102*step+ramp} 0 {1n+104*step} 0 {1n+104*step+ramp} {vdd}
+ {1n+105*step} {vdd} {1n+105*step+ramp} 0 {1n+109*step} 0 {1n+109*step+ramp} {vdd}
+ {1n+110*step} {vdd} {1n+110*step+ramp} 0 {1n+112*step} 0 {1n+112*step+ramp} {vdd}
+ {1n+113*step} {vdd} {1n+113*step+ramp} 0 {1n+116*step} 0 {1n+116*step+ramp} {vdd}
+ {1n+117*step} {vdd} {1n+117*step+ramp} 0 {1n+119*step} 0 {1n+119*step+ramp} {vdd}
+ {1n+280*step} {vdd} {1n+280*step+ramp} 0)
Vdata1 a1 0 pwl(0 0 {1n+2*step} 0 {1n+2*step+ramp} {vdd}
+ {1n+5*step} {vdd} {1n+5*step+ramp} 0 {1n+9*step} 0 {1n+9*step+ramp} {vdd}
+ {1n+12*step} {vdd} {1n+12*step+ramp} 0 {1n+17*step} 0 {1n+17*step+ramp} {vdd}
+ {1n+20*step} {vdd} {1n+20*step+ramp} 0 {1n+24*step} 0 {1n+24*step+ramp} {vdd}
+ {1n+27*step} {vdd} {1n+27*step+ramp} 0 {1n+33*step} 0 {1n+33*step+ramp} {vdd}
+ {1n+36*step} {vdd} {1n+36*step+ramp} 0 {1n+40*step} 0 {1n+40*step+ramp} {vdd}
+ {1n+43*step} {vdd} {1n+43*step+ramp} 0 {1n+48*step} 0 {1n+48*step+ramp} {vdd}
+ {1n+51*step} {vdd} {1n+51*step+ramp} 0 {1n+55*step} 0 {1n+55*step+ramp} {vdd}
+ {1n+58*step} {vdd} {1n+58*step+ramp} 0 {1n+65*step} 0 {1n+65*step+ramp} {vdd}
+ {1n+68*step} {vdd} {1n+68*step+ramp} 0 {1n+72*step} 0 {1n+72*step+ramp} {vdd}
+ {1n+75*step} {vdd} {1n+75*step+ramp} 0 {1n+80*step} 0 {1n+80*step+ramp} {vdd}
+ {1n+83*step} {vdd} {1n+83*step+ramp} 0 {1n+87*step} 0 {1n+87*step+ramp} {vdd}
+ {1n+90*step} {vdd} {1n+90*step+ramp} 0 {1n+96*step} 0 {1n+96*step+ramp} {vdd}
+ {1n+99*step} {vdd} {1n+99*step+ramp} 0 {1n+103*step} 0 {1n+103*step+ramp} {vdd}
+ {1n+106*step} {vdd} {1n+106*step+ramp} 0 {1n+111*step} 0 {1n+111*step+ramp} {vdd}
+ {1n+114*step} {vdd} {1n+114*step+ramp} 0 {1n+118*step} 0 {1n+118*step+ramp} {vdd}
+ {1n+120*step} {vdd} {1n+120*step+ramp} 0 {1n+121*step} 0 {1n+121*step+ramp} {vdd}
+ {1n+123*step} {vdd} {1n+123*step+ramp} 0 {1n+124*step} 0 {1n+124*step+ramp} {vdd}
+ {1n+127*step} {vdd} {1n+127*step+ramp} 0 {1n+128*step} 0 {1n+128*step+ramp} {vdd}
+ {1n+130*step} {vdd} {1n+130*step+ramp} 0 {1n+131*step} 0 {1n+131*step+ramp} {vdd}
+ {1n+135*step} {vdd} {1n+135*step+ramp} 0 {1n+136*step} 0 {1n+136*step+ramp} {vdd}
+ {1n+138*step} {vdd} {1n+138*step+ramp} 0 {1n+139*step} 0 {1n+139*step+ramp} {vdd}
+ {1n+142*step} {vdd} {1n+142*step+ramp} 0 {1n+143*step} 0 {1n+143*step+ramp} {vdd}
+ {1n+145*step} {vdd} {1n+145*step+ramp} 0 {1n+146*step} 0 {1n+146*step+ramp} {vdd}
+ {1n+151*step} {vdd} {1n+151*step+ramp} 0 {1n+152*step} 0 {1n+152*step+ramp} {vdd}
+ {1n+154*step} {vdd} {1n+154*step+ramp} 0 {1n+155*step} 0 {1n+155*step+ramp} {vdd}
+ {1n+158*step} {vdd} {1n+158*step+ramp} 0 {1n+159*step} 0 {1n+159*step+ramp} {vdd}
+ {1n+161*step} {vdd} {1n+161*step+ramp} 0 {1n+162*step} 0 {1n+162*step+ramp} {vdd}
+ {1n+166*step} {vdd} {1n+166*step+ramp} 0 {1n+167*step} 0 {1n+167*step+ramp} {vdd}
+ {1n+169*step} {vdd} {1n+169*step+ramp} 0 {1n+170*step} 0 {1n+170*step+ramp} {vdd}
+ {1n+173*step} {vdd} {1n+173*step+ramp} 0 {1n+174*step} 0 {1n+174*step+ramp} {vdd}
+ {1n+176*step} {vdd} {1n+176*step+ramp} 0 {1n+241*step} 0 {1n+241*step+ramp} {vdd}
+ {1n+345*step} {vdd} {1n+345*step+ramp} 0)
Vdata2 a2 0 pwl(0 0 {1n+6*step} 0 {1n+6*step+ramp} {vdd}
+ {1n+13*step} {vdd} {1n+13*step+ramp} 0 {1n+21*step} 0 {1n+21*step+ramp} {vdd}
+ {1n+28*step} {vdd} {1n+28*step+ramp} 0 {1n+37*step} 0 {1n+37*step+ramp} {vdd}
+ {1n+44*step} {vdd} {1n+44*step+ramp} 0 {1n+52*step} 0 {1n+52*step+ramp} {vdd}
+ {1n+59*step} {vdd} {1n+59*step+ramp} 0 {1n+69*step} 0 {1n+69*step+ramp} {vdd}
+ {1n+76*step} {vdd} {1n+76*step+ramp} 0 {1n+84*step} 0 {1n+84*step+ramp} {vdd}
+ {1n+91*step} {vdd} {1n+91*step+ramp} 0 {1n+100*step} 0 {1n+100*step+ramp} {vdd}
+ {1n+107*step} {vdd} {1n+107*step+ramp} 0 {1n+115*step} 0 {1n+115*step+ramp} {vdd}
+ {1n+122*step} {vdd} {1n+122*step+ramp} 0 {1n+125*step} 0 {1n+125*step+ramp} {vdd}
+ {1n+129*step} {vdd} {1n+129*step+ramp} 0 {1n+132*step} 0 {1n+132*step+ramp} {vdd}
+ {1n+137*step} {vdd} {1n+137*step+ramp} 0 {1n+140*step} 0 {1n+140*step+ramp} {vdd}
+ {1n+144*step} {vdd} {1n+144*step+ramp} 0 {1n+147*step} 0 {1n+147*step+ramp} {vdd}
+ {1n+153*step} {vdd} {1n+153*step+ramp} 0 {1n+156*step} 0 {1n+156*step+ramp} {vdd}
+ {1n+160*step} {vdd} {1n+160*step+ramp} 0 {1n+163*step} 0 {1n+163*step+ramp} {vdd}
+ {1n+168*step} {vdd} {1n+168*step+ramp} 0 {1n+171*step} 0 {1n+171*step+ramp} {vdd}
+ {1n+175*step} {vdd} {1n+175*step+ramp} 0 {1n+177*step} 0 {1n+177*step+ramp} {vdd}
+ {1n+178*step} {vdd} {1n+178*step+ramp} 0 {1n+180*step} 0 {1n+180*step+ramp} {vdd}
+ {1n+181*step} {vdd} {1n+181*step+ramp} 0 {1n+184*step} 0 {1n+184*step+ramp} {vdd}
+ {1n+185*step} {vdd} {1n+185*step+ramp} 0 {1n+187*step} 0 {1n+187*step+ramp} {vdd}
+ {1n+188*step} {vdd} {1n+188*step+ramp} 0 {1n+192*step} 0 {1n+192*step+ramp} {vdd}
+ {1n+193*step} {vdd} {1n+193*step+ramp} 0 {1n+195*step} 0 {1n+195*step+ramp} {vdd}
+ {1n+196*step} {vdd} {1n+196*step+ramp} 0 {1n+199*step} 0 {1n+199*step+ramp} {vdd}
+ {1n+200*step} {vdd} {1n+200*step+ramp} 0 {1n+202*step} 0 {1n+202*step+ramp} {vdd}
+ {1n+227*step} {vdd} {1n+227*step+ramp} 0 {1n+266*step} 0 {1n+266*step+ramp} {vdd}
+ {1n+281*step} {vdd} {1n+281*step+ramp} 0 {1n+282*step} 0 {1n+282*step+ramp} {vdd}
+ {1n+284*step} {vdd} {1n+284*step+ramp} 0 {1n+285*step} 0 {1n+285*step+ramp} {vdd}
+ {1n+288*step} {vdd} {1n+288*step+ramp} 0 {1n+289*step} 0 {1n+289*step+ramp} {vdd}
+ {1n+291*step} {vdd} {1n+291*step+ramp} 0 {1n+292*step} 0 {1n+292*step+ramp} {vdd}
+ {1n+296*step} {vdd} {1n+296*step+ramp} 0 {1n+297*step} 0 {1n+297*step+ramp} {vdd}
+ {1n+299*step} {vdd} {1n+299*step+ramp} 0 {1n+300*step} 0 {1n+300*step+ramp} {vdd}
+ {1n+303*step} {vdd} {1n+303*step+ramp} 0 {1n+304*step} 0 {1n+304*step+ramp} {vdd}
+ {1n+306*step} {vdd} {1n+306*step+ramp} 0 {1n+331*step} 0 {1n+331*step+ramp} {vdd}
+ {1n+370*step} {vdd} {1n+370*step+ramp} 0)
Vdata3 a3 0 pwl(0 0 {1n+14*step} 0 {1n+14*step+ramp} {vdd}
+ {1n+29*step} {vdd} {1n+29*step+ramp} 0 {1n+45*step} 0 {1n+45*step+ramp} {vdd}
+ {1n+60*step} {vdd} {1n+60*step+ramp} 0 {1n+77*step} 0 {1n+77*step+ramp} {vdd}
+ {1n+92*step} {vdd} {1n+92*step+ramp} 0 {1n+108*step} 0 {1n+108*step+ramp} {vdd}
+ {1n+126*step} {vdd} {1n+126*step+ramp} 0 {1n+133*step} 0 {1n+133*step+ramp} {vdd}
+ {1n+141*step} {vdd} {1n+141*step+ramp} 0 {1n+148*step} 0 {1n+148*step+ramp} {vdd}
+ {1n+157*step} {vdd} {1n+157*step+ramp} 0 {1n+164*step} 0 {1n+164*step+ramp} {vdd}
+ {1n+172*step} {vdd} {1n+172*step+ramp} 0 {1n+179*step} 0 {1n+179*step+ramp} {vdd}
+ {1n+182*step} {vdd} {1n+182*step+ramp} 0 {1n+186*step} 0 {1n+186*step+ramp} {vdd}
+ {1n+189*step} {vdd} {1n+189*step+ramp} 0 {1n+194*step} 0 {1n+194*step+ramp} {vdd}
+ {1n+197*step} {vdd} {1n+197*step+ramp} 0 {1n+201*step} 0 {1n+201*step+ramp} {vdd}
+ {1n+203*step} {vdd} {1n+203*step+ramp} 0 {1n+204*step} 0 {1n+204*step+ramp} {vdd}
+ {1n+206*step} {vdd} {1n+206*step+ramp} 0 {1n+207*step} 0 {1n+207*step+ramp} {vdd}
+ {1n+210*step} {vdd} {1n+210*step+ramp} 0 {1n+211*step} 0 {1n+211*step+ramp} {vdd}
+ {1n+213*step} {vdd} {1n+213*step+ramp} 0 {1n+222*step} 0 {1n+222*step+ramp} {vdd}
+ {1n+236*step} {vdd} {1n+236*step+ramp} 0 {1n+242*step} 0 {1n+242*step+ramp} {vdd}
+ {1n+243*step} {vdd} {1n+243*step+ramp} 0 {1n+245*step} 0 {1n+245*step+ramp} {vdd}
+ {1n+246*step} {vdd} {1n+246*step+ramp} 0 {1n+249*step} 0 {1n+249*step+ramp} {vdd}
+ {1n+250*step} {vdd} {1n+250*step+ramp} 0 {1n+252*step} 0 {1n+252*step+ramp} {vdd}
+ {1n+261*step} {vdd} {1n+261*step+ramp} 0 {1n+275*step} 0 {1n+275*step+ramp} {vdd}
+ {1n+283*step} {vdd} {1n+283*step+ramp} 0 {1n+286*step} 0 {1n+286*step+ramp} {vdd}
+ {1n+290*step} {vdd} {1n+290*step+ramp} 0 {1n+293*step} 0 {1n+293*step+ramp} {vdd}
+ {1n+298*step} {vdd} {1n+298*step+ramp} 0 {1n+301*step} 0 {1n+301*step+ramp} {vdd}
+ {1n+305*step} {vdd} {1n+305*step+ramp} 0 {1n+307*step} 0 {1n+307*step+ramp} {vdd}
+ {1n+308*step} {vdd} {1n+308*step+ramp} 0 {1n+310*step} 0 {1n+310*step+ramp} {vdd}
+ {1n+311*step} {vdd} {1n+311*step+ramp} 0 {1n+314*step} 0 {1n+314*step+ramp} {vdd}
+ {1n+315*step} {vdd} {1n+315*step+ramp} 0 {1n+317*step} 0 {1n+317*step+ramp} {vdd}
+ {1n+326*step} {vdd} {1n+326*step+ramp} 0 {1n+340*step} 0 {1n+340*step+ramp} {vdd}
+ {1n+346*step} {vdd} {1n+346*step+ramp} 0 {1n+347*step} 0 {1n+347*step+ramp} {vdd}
+ {1n+349*step} {vdd} {1n+349*step+ramp} 0 {1n+350*step} 0 {1n+350*step+ramp} {vdd}
+ {1n+353*step} {vdd} {1n+353*step+ramp} 0 {1n+354*step} 0 {1n+354*step+ramp} {vdd}
+ {1n+356*step} {vdd} {1n+356*step+ramp} 0 {1n+365*step} 0 {1n+365*step+ramp} {vdd}
+ {1n+379*step} {vdd} {1n+379*step+ramp} 0)
Vselect0 s0 0 pwl(0 0 {1n+30*step} 0 {1n+30*step+ramp} {vdd}
+ {1n+61*step} {vdd} {1n+61*step+ramp} 0 {1n+93*step} 0 {1n+93*step+ramp} {vdd}
+ {1n+134*step} {vdd} {1n+134*step+ramp} 0 {1n+149*step} 0 {1n+149*step+ramp} {vdd}
+ {1n+165*step} {vdd} {1n+165*step+ramp} 0 {1n+183*step} 0 {1n+183*step+ramp} {vdd}
+ {1n+190*step} {vdd} {1n+190*step+ramp} 0 {1n+198*step} 0 {1n+198*step+ramp} {vdd}
+ {1n+205*step} {vdd} {1n+205*step+ramp} 0 {1n+208*step} 0 {1n+208*step+ramp} {vdd}
+ {1n+212*step} {vdd} {1n+212*step+ramp} 0 {1n+214*step} 0 {1n+214*step+ramp} {vdd}
+ {1n+215*step} {vdd} {1n+215*step+ramp} 0 {1n+217*step} 0 {1n+217*step+ramp} {vdd}
+ {1n+220*step} {vdd} {1n+220*step+ramp} 0 {1n+225*step} 0 {1n+225*step+ramp} {vdd}
+ {1n+228*step} {vdd} {1n+228*step+ramp} 0 {1n+229*step} 0 {1n+229*step+ramp} {vdd}
+ {1n+231*step} {vdd} {1n+231*step+ramp} 0 {1n+234*step} 0 {1n+234*step+ramp} {vdd}
+ {1n+239*step} {vdd} {1n+239*step+ramp} 0 {1n+244*step} 0 {1n+244*step+ramp} {vdd}
+ {1n+247*step} {vdd} {1n+247*step+ramp} 0 {1n+251*step} 0 {1n+251*step+ramp} {vdd}
+ {1n+253*step} {vdd} {1n+253*step+ramp} 0 {1n+254*step} 0 {1n+254*step+ramp} {vdd}
+ {1n+256*step} {vdd} {1n+256*step+ramp} 0 {1n+259*step} 0 {1n+259*step+ramp} {vdd}
+ {1n+264*step} {vdd} {1n+264*step+ramp} 0 {1n+267*step} 0 {1n+267*step+ramp} {vdd}
+ {1n+268*step} {vdd} {1n+268*step+ramp} 0 {1n+270*step} 0 {1n+270*step+ramp} {vdd}
+ {1n+273*step} {vdd} {1n+273*step+ramp} 0 {1n+278*step} 0 {1n+278*step+ramp} {vdd}
+ {1n+287*step} {vdd} {1n+287*step+ramp} 0 {1n+294*step} 0 {1n+294*step+ramp} {vdd}
+ {1n+302*step} {vdd} {1n+302*step+ramp} 0 {1n+309*step} 0 {1n+309*step+ramp} {vdd}
+ {1n+312*step} {vdd} {1n+312*step+ramp} 0 {1n+316*step} 0 {1n+316*step+ramp} {vdd}
+ {1n+318*step} {vdd} {1n+318*step+ramp} 0 {1n+319*step} 0 {1n+319*step+ramp} {vdd}
+ {1n+321*step} {vdd} {1n+321*step+ramp} 0 {1n+324*step} 0 {1n+324*step+ramp} {vdd}
+ {1n+329*step} {vdd} {1n+329*step+ramp} 0 {1n+332*step} 0 {1n+332*step+ramp} {vdd}
+ {1n+333*step} {vdd} {1n+333*step+ramp} 0 {1n+335*step} 0 {1n+335*step+ramp} {vdd}
+ {1n+338*step} {vdd} {1n+338*step+ramp} 0 {1n+343*step} 0 {1n+343*step+ramp} {vdd}
+ {1n+348*step} {vdd} {1n+348*step+ramp} 0 {1n+351*step} 0 {1n+351*step+ramp} {vdd}
+ {1n+355*step} {vdd} {1n+355*step+ramp} 0 {1n+357*step} 0 {1n+357*step+ramp} {vdd}
+ {1n+358*step} {vdd} {1n+358*step+ramp} 0 {1n+360*step} 0 {1n+360*step+ramp} {vdd}
+ {1n+363*step} {vdd} {1n+363*step+ramp} 0 {1n+368*step} 0 {1n+368*step+ramp} {vdd}
+ {1n+371*step} {vdd} {1n+371*step+ramp} 0 {1n+372*step} 0 {1n+372*step+ramp} {vdd}
+ {1n+374*step} {vdd} {1n+374*step+ramp} 0 {1n+377*step} 0 {1n+377*step+ramp} {vdd}
+ {1n+382*step} {vdd} {1n+382*step+ramp} 0)
Vselect1 s1 0 pwl(0 0 {1n+62*step} 0 {1n+62*step+ramp} {vdd}
+ {1n+150*step} {vdd} {1n+150*step+ramp} 0 {1n+191*step} 0 {1n+191*step+ramp} {vdd}
+ {1n+209*step} {vdd} {1n+209*step+ramp} 0 {1n+216*step} 0 {1n+216*step+ramp} {vdd}
+ {1n+218*step} {vdd} {1n+218*step+ramp} 0 {1n+219*step} 0 {1n+219*step+ramp} {vdd}
+ {1n+221*step} {vdd} {1n+221*step+ramp} 0 {1n+223*step} 0 {1n+223*step+ramp} {vdd}
+ {1n+224*step} {vdd} {1n+224*step+ramp} 0 {1n+226*step} 0 {1n+226*step+ramp} {vdd}
+ {1n+230*step} {vdd} {1n+230*step+ramp} 0 {1n+232*step} 0 {1n+232*step+ramp} {vdd}
+ {1n+233*step} {vdd} {1n+233*step+ramp} 0 {1n+235*step} 0 {1n+235*step+ramp} {vdd}
+ {1n+237*step} {vdd} {1n+237*step+ramp} 0 {1n+238*step} 0 {1n+238*step+ramp} {vdd}
+ {1n+240*step} {vdd} {1n+240*step+ramp} 0 {1n+248*step} 0 {1n+248*step+ramp} {vdd}
+ {1n+255*step} {vdd} {1n+255*step+ramp} 0 {1n+257*step} 0 {1n+257*step+ramp} {vdd}
+ {1n+258*step} {vdd} {1n+258*step+ramp} 0 {1n+260*step} 0 {1n+260*step+ramp} {vdd}
+ {1n+262*step} {vdd} {1n+262*step+ramp} 0 {1n+263*step} 0 {1n+263*step+ramp} {vdd}
+ {1n+265*step} {vdd} {1n+265*step+ramp} 0 {1n+269*step} 0 {1n+269*step+ramp} {vdd}
+ {1n+271*step} {vdd} {1n+271*step+ramp} 0 {1n+272*step} 0 {1n+272*step+ramp} {vdd}
+ {1n+274*step} {vdd} {1n+274*step+ramp} 0 {1n+276*step} 0 {1n+276*step+ramp} {vdd}
+ {1n+277*step} {vdd} {1n+277*step+ramp} 0 {1n+279*step} 0 {1n+279*step+ramp} {vdd}
+ {1n+295*step} {vdd} {1n+295*step+ramp} 0 {1n+313*step} 0 {1n+313*step+ramp} {vdd}
+ {1n+320*step} {vdd} {1n+320*step+ramp} 0 {1n+322*step} 0 {1n+322*step+ramp} {vdd}
+ {1n+323*step} {vdd} {1n+323*step+ramp} 0 {1n+325*step} 0 {1n+325*step+ramp} {vdd}
+ {1n+327*step} {vdd} {1n+327*step+ramp} 0 {1n+328*step} 0 {1n+328*step+ramp} {vdd}
+ {1n+330*step} {vdd} {1n+330*step+ramp} 0 {1n+334*step} 0 {1n+334*step+ramp} {vdd}
+ {1n+336*step} {vdd} {1n+336*step+ramp} 0 {1n+337*step} 0 {1n+337*step+ramp} {vdd}
+ {1n+339*step} {vdd} {1n+339*step+ramp} 0 {1n+341*step} 0 {1n+341*step+ramp} {vdd}
+ {1n+342*step} {vdd} {1n+342*step+ramp} 0 {1n+344*step} 0 {1n+344*step+ramp} {vdd}
+ {1n+352*step} {vdd} {1n+352*step+ramp} 0 {1n+359*step} 0 {1n+359*step+ramp} {vdd}
+ {1n+361*step} {vdd} {1n+361*step+ramp} 0 {1n+362*step} 0 {1n+362*step+ramp} {vdd}
+ {1n+364*step} {vdd} {1n+364*step+ramp} 0 {1n+366*step} 0 {1n+366*step+ramp} {vdd}
+ {1n+367*step} {vdd} {1n+367*step+ramp} 0 {1n+369*step} 0 {1n+369*step+ramp} {vdd}
+ {1n+373*step} {vdd} {1n+373*step+ramp} 0 {1n+375*step} 0 {1n+375*step+ramp} {vdd}
+ {1n+376*step} {vdd} {1n+376*step+ramp} 0 {1n+378*step} 0 {1n+378*step+ramp} {vdd}
+ {1n+380*step} {vdd} {1n+380*step+ramp} 0 {1n+381*step} 0 {1n+381*step+ramp} {vdd}
+ {1n+383*step} {vdd} {1n+383*step+ramp} 0)

X1 a0 a1 a2 a3 s0 s1 0 0 vpwr vpwr x MUX4_4

.control
* Halving the largest time step of 40 ps moves no figure by 0.5% of its limit.
tran 1p 1537n 0 40p
let supply = v(vpwr)[0]
let half = supply/2
let low_band = supply/10
let high_band = supply*9/10
let step = 4n

* list the level that X must reach in each step
compose expected values 1 0 0 1 0 0 0 1 0 0 1 0 0 0 0 1 0 0 1 0 0 0 1 0 0 1 0 0 0 0 0 0 0 1 1 1 0 0 0 0 1 1 1 0 0 0 0 0 1 1 1 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 1 1 1 1 0 0 0 1 1 1 1 0 0 0 1 1 1 1 0 1 1 0 1 1 1 0 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 1 0 1 0 0 1 0 0 0 0 0 1 1 0 1 1 1 1 1 0 0 0 1 1 0 1 1 0 0 0 1 1 1 1 1 0 1 1 0 1 0 1 0 1 0 1 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 1 0 1 1 1 0 1 1 1 0 1 0 0 1 1 1 1 1 0 1 0 1 1 1 1 1 1 1 1 1 1 0 0 0 1 1 0 1 1 0 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 1 0 1 1 0 0 0 1 1 0 1 0 0 0 0 1 0 1 0 1 0 1 0 0 1 0 1 1 1 0 1 1 1 1 1 0 0 0 0 0 0 0 1 0 0 0 1 0 0 1 0 0 1 1 0 1 0 0 0 0 0 1 0 0 0 0 0

* Send the measures to /dev/null, because signoff judges every "name = number" line
* that ngspice prints.

* walk the steps, naming the input that changes in each
let index = 0
foreach input a0 a0 a1 a0 a0 a1 a2 a0 a0 a1 a0 a0 a1 a2 a3 a0 a0 a1 a0 a0 a1 a2 a0 a0 a1 a0 a0 a1 a2 a3 s0 a0 a0 a1 a0 a0 a1 a2 a0 a0 a1 a0 a0 a1 a2 a3 a0 a0 a1 a0 a0 a1 a2 a0 a0 a1 a0 a0 a1 a2 a3 s0 s1 a0 a0 a1 a0 a0 a1 a2 a0 a0 a1 a0 a0 a1 a2 a3 a0 a0 a1 a0 a0 a1 a2 a0 a0 a1 a0 a0 a1 a2 a3 s0 a0 a0 a1 a0 a0 a1 a2 a0 a0 a1 a0 a0 a1 a2 a3 a0 a0 a1 a0 a0 a1 a2 a0 a0 a1 a0 a1 a1 a2 a1 a1 a2 a3 a1 a1 a2 a1 a1 a2 a3 s0 a1 a1 a2 a1 a1 a2 a3 a1 a1 a2 a1 a1 a2 a3 s0 s1 a1 a1 a2 a1 a1 a2 a3 a1 a1 a2 a1 a1 a2 a3 s0 a1 a1 a2 a1 a1 a2 a3 a1 a1 a2 a1 a2 a2 a3 a2 a2 a3 s0 a2 a2 a3 a2 a2 a3 s0 s1 a2 a2 a3 a2 a2 a3 s0 a2 a2 a3 a2 a3 a3 s0 a3 a3 s0 s1 a3 a3 s0 a3 s0 s0 s1 s0 s1 s1 s0 s1 a3 s1 s1 s0 s1 a2 s0 s0 s1 s0 s1 s1 s0 s1 a3 s1 s1 s0 s1 a1 a3 a3 s0 a3 a3 s0 s1 a3 a3 s0 a3 s0 s0 s1 s0 s1 s1 s0 s1 a3 s1 s1 s0 s1 a2 s0 s0 s1 s0 s1 s1 s0 s1 a3 s1 s1 s0 s1 a0 a2 a2 a3 a2 a2 a3 s0 a2 a2 a3 a2 a2 a3 s0 s1 a2 a2 a3 a2 a2 a3 s0 a2 a2 a3 a2 a3 a3 s0 a3 a3 s0 s1 a3 a3 s0 a3 s0 s0 s1 s0 s1 s1 s0 s1 a3 s1 s1 s0 s1 a2 s0 s0 s1 s0 s1 s1 s0 s1 a3 s1 s1 s0 s1 a1 a3 a3 s0 a3 a3 s0 s1 a3 a3 s0 a3 s0 s0 s1 s0 s1 s1 s0 s1 a3 s1 s1 s0 s1 a2 s0 s0 s1 s0 s1 s1 s0 s1 a3 s1 s1 s0 s1
  let start = 1n + index*step
  let stop = start + step
  let quiet = stop - 1n
  let high = expected[index] > 0

  * measure the step
  let input_time = -1
  meas tran input_time when v($input)=$&half cross=1 from=$&start to=$&stop > /dev/null
  meas tran output_end find v(x) at=$&stop > /dev/null
  meas tran current avg i(vsupply) from=$&quiet to=$&stop > /dev/null
  let level = 100*abs(output_end - expected[index]*supply)/supply
  let static = -current*1e6

  * An output that ends outside its band never settled within the step, and one
  * that never left its band settled at once.
  if level < 10
    let output_time = -1
    if high
      meas tran output_time when v(x)=$&high_band rise=last from=$&start to=$&stop > /dev/null
    else
      meas tran output_time when v(x)=$&low_band fall=last from=$&start to=$&stop > /dev/null
    end
    let settle = (output_time - input_time)*1e9
    if settle < 0
      let settle = 0
    end
  else
    let settle = (stop - input_time)*1e9
  end

  * print the step
  if input_time > 0
    echo "level_pct = $&level"
    echo "settle_ns = $&settle"
    echo "static_ua = $&static"
  else
    echo "Error: $input did not change in step $&index"
    quit 1
  end
  let index = index + 1
end
.endc

.end
