* coax
* Thin coaxial cable assemblies for the channel bench

* Loss section, 6.25 ps of a metre of cable
* Every section carries 1/80 of the loss of the whole length, so the ladder is
* 0.5 ns long per metre and the T line carries the rest of the delay.
.subckt coax_section a b params: len=1
* 0.3125 nH, 125 fF: 6.25 ps of 50 ohm line, section cutoff 51 GHz
Lext a n1 {0.3125n*len}
Cext b 0 {113.7f*len}
* 0.0688 ohm: 5.5 ohm/m DC resistance of inner conductor and braid
Rdc n1 n2 {0.0688*len}

* Skin branches
* R||L pairs with corners 17 MHz, 150 MHz, 1.3 GHz, 11 GHz, 100 GHz, fitted so that the
* series impedance follows 5.5*sqrt(1 + j*f/3.44 MHz) ohm/m up to 60 GHz.
Rs1 n2 n3 {0.0982*len}
Ls1 n2 n3 {0.92n*len}
Rs2 n3 n4 {0.303*len}
Ls2 n3 n4 {0.321n*len}
Rs3 n4 n5 {0.939*len}
Ls3 n4 n5 {0.115n*len}
Rs4 n5 n6 {2.4*len}
Ls4 n5 n6 {34.7p*len}
Rs5 n6 b {13.3*len}
Ls5 n6 b {21.2p*len}

* Dielectric branches
* Series R-C with corners 500 MHz, 5 GHz, 50 GHz, fitted to G = 2*pi*f*C*tan(delta)
* with tan(delta) = 0.002 from 300 MHz to 40 GHz. Their 11.3 fF is part of the 125 fF.
Rd1 b d1 {78.4k/len}
Cd1 d1 0 {4.06f*len}
Rd2 b d2 {9.98k/len}
Cd2 d2 0 {3.19f*len}
Rd3 b d3 {792/len}
Cd3 d3 0 {4.02f*len}
.ends

* Ten loss sections
.subckt coax_ladder a b params: len=1
xs1 a s1 coax_section len={len}
xs2 s1 s2 coax_section len={len}
xs3 s2 s3 coax_section len={len}
xs4 s3 s4 coax_section len={len}
xs5 s4 s5 coax_section len={len}
xs6 s5 s6 coax_section len={len}
xs7 s6 s7 coax_section len={len}
xs8 s7 s8 coax_section len={len}
xs9 s8 s9 coax_section len={len}
xs10 s9 b coax_section len={len}
.ends

* Connector
.subckt coax_connector a b
* 0.1 nH, 0.15 pF, 0.1 nH: 70 fF more than 50 ohm needs, 23 dB return loss at 6 GHz
Lc1 a n1 0.1n
Cc n1 0 0.15p
Lc2 n1 b 0.1n
.ends

* One conductor of the pair
* The loss sections sit at the launch end, so the receiver looks into the lossless T line.
* The line carries 4.6 ns/m in all, 0.5 ns/m of it in the ladder. trim takes that much pure delay out of the
* T line, for a transient whose receiver needs no time while the first bit is on its way.
.subckt coax_side in out params: len=1 trim=0
xc1 in c1 coax_connector
xl1 c1 l1 coax_ladder len={len}
xl2 l1 l2 coax_ladder len={len}
xl3 l2 l3 coax_ladder len={len}
xl4 l3 l4 coax_ladder len={len}
xl5 l4 l5 coax_ladder len={len}
xl6 l5 l6 coax_ladder len={len}
xl7 l6 l7 coax_ladder len={len}
xl8 l7 l8 coax_ladder len={len}
* 4.1 ns/m: the delay that the ladder does not carry
T1 l8 0 c2 0 z0=50 td={4.1n*len-trim} rel=10
xc2 c2 out coax_connector
.ends

* 1 m assembly, 14.25 dB at 6 GHz
.subckt coax14 inp inn outp outn params: trim=0
xp inp outp coax_side len=1 trim={trim}
xn inn outn coax_side len=1 trim={trim}
.ends

* 1.213 m assembly, 17.25 dB at 6 GHz
.subckt coax17 inp inn outp outn params: trim=0
xp inp outp coax_side len=1.213 trim={trim}
xn inn outn coax_side len=1.213 trim={trim}
.ends

* 0.35 m assembly, 5.00 dB at 6 GHz
.subckt coax_short inp inn outp outn params: trim=0
xp inp outp coax_side len=0.35 trim={trim}
xn inn outn coax_side len=0.35 trim={trim}
.ends
