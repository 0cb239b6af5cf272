* demux4
* 1:4 demux of one sampler stream
.subckt demux4 d c3 c3b c1p5 c1p5_data q3 q2 q1 q0 vdd vss

* local clock complements
* c3b is not used. The stage runs on c3 alone so the same cell serves the early and late
* sampler, each connected to the divider output whose edges suit its data.
* 2 fins: five pass gates and keepers
Nkinvp kn c3 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nkinvn kn c3 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 2 fins: six pass gates and keepers
Npinvp pn c1p5 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npinvn pn c1p5 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 2 fins: four pass gates and keepers
Ndinvp hn c1p5_data vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndinvn hn c1p5_data vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* first stage, even bit on c3 rising, held to c3 falling
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Na1tn d kn a1_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na1tp d c3 a1_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na1fp a1 a1_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na1fn a1 a1_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na1kp a1_k1 a1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na1kpc a1_x kn a1_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na1knc a1_x c3 a1_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na1kn a1_k2 a1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Na2tn a1 c3 a2_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na2tp a1 kn a2_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na2fp a2 a2_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na2fn a2 a2_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na2kp a2_k1 a2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na2kpc a2_x c3 a2_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na2knc a2_x kn a2_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na2kn a2_k2 a2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Na3tn a2 kn a3_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na3tp a2 c3 a3_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na3fp a3 a3_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na3fn a3 a3_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na3kp a3_k1 a3 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na3kpc a3_x kn a3_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na3knc a3_x c3 a3_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Na3kn a3_k2 a3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: restores polarity, drives two flops
Na4invp a4 a3 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na4invn a4 a3 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* first stage, odd bit on c3 falling
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nb1tn d c3 b1_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nb1tp d kn b1_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nb1fp b1 b1_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nb1fn b1 b1_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nb1kp b1_k1 b1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb1kpc b1_x c3 b1_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb1knc b1_x kn b1_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb1kn b1_k2 b1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nb2tn b1 kn b2_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nb2tp b1 c3 b2_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nb2fp b2 b2_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nb2fn b2 b2_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nb2kp b2_k1 b2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb2kpc b2_x kn b2_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb2knc b2_x c3 b2_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nb2kn b2_k2 b2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* second stage, later pair on c1p5 rising
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nar1tn a4 pn ar1_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nar1tp a4 c1p5 ar1_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nar1fp ar1 ar1_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nar1fn ar1 ar1_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nar1kp ar1_k1 ar1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nar1kpc ar1_x pn ar1_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nar1knc ar1_x c1p5 ar1_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nar1kn ar1_k2 ar1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nar2tn ar1 c1p5 ar2_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nar2tp ar1 pn ar2_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nar2fp ar2 ar2_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nar2fn ar2 ar2_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nar2kp ar2_k1 ar2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nar2kpc ar2_x c1p5 ar2_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nar2knc ar2_x pn ar2_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nar2kn ar2_k2 ar2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nbr1tn b2 pn br1_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbr1tp b2 c1p5 br1_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbr1fp br1 br1_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbr1fn br1 br1_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbr1kp br1_k1 br1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbr1kpc br1_x pn br1_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbr1knc br1_x c1p5 br1_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbr1kn br1_k2 br1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nbr2tn br1 c1p5 br2_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbr2tp br1 pn br2_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbr2fp br2 br2_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbr2fn br2 br2_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbr2kp br2_k1 br2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbr2kpc br2_x c1p5 br2_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbr2knc br2_x pn br2_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbr2kn br2_k2 br2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* second stage, earlier pair on c1p5 falling, held to c1p5 rising
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Naf1tn a4 c1p5 af1_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf1tp a4 pn af1_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf1fp af1 af1_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf1fn af1 af1_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf1kp af1_k1 af1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf1kpc af1_x c1p5 af1_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf1knc af1_x pn af1_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf1kn af1_k2 af1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Naf2tn af1 pn af2_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf2tp af1 c1p5 af2_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf2fp af2 af2_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf2fn af2 af2_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf2kp af2_k1 af2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf2kpc af2_x pn af2_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf2knc af2_x c1p5 af2_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf2kn af2_k2 af2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Naf3tn af2 c1p5 af3_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf3tp af2 pn af3_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf3fp af3 af3_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf3fn af3 af3_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf3kp af3_k1 af3 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf3kpc af3_x c1p5 af3_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf3knc af3_x pn af3_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Naf3kn af3_k2 af3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: restores polarity
Naf4invp af4 af3 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Naf4invn af4 af3 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nbf1tn b2 c1p5 bf1_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf1tp b2 pn bf1_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf1fp bf1 bf1_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf1fn bf1 bf1_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf1kp bf1_k1 bf1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf1kpc bf1_x c1p5 bf1_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf1knc bf1_x pn bf1_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf1kn bf1_k2 bf1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nbf2tn bf1 pn bf2_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf2tp bf1 c1p5 bf2_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf2fp bf2 bf2_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf2fn bf2 bf2_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf2kp bf2_k1 bf2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf2kpc bf2_x pn bf2_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf2knc bf2_x c1p5 bf2_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf2kn bf2_k2 bf2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nbf3tn bf2 c1p5 bf3_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf3tp bf2 pn bf3_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf3fp bf3 bf3_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf3fn bf3 bf3_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf3kp bf3_k1 bf3 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf3kpc bf3_x c1p5 bf3_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf3knc bf3_x pn bf3_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbf3kn bf3_k2 bf3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins: restores polarity
Nbf4invp bf4 bf3 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbf4invn bf4 bf3 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* handover on c1p5_data falling, q0 oldest
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nhq01tn af4 c1p5_data hq01_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq01tp af4 hn hq01_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq01fp hq0 hq01_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq01fn hq0 hq01_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq01kp hq01_k1 hq0 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq01kpc hq01_x c1p5_data hq01_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq01knc hq01_x hn hq01_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq01kn hq01_k2 hq0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nhq02tn hq0 hn hq02_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq02tp hq0 c1p5_data hq02_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq02fp q0 hq02_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq02fn q0 hq02_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq02kp hq02_k1 q0 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq02kpc hq02_x hn hq02_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq02knc hq02_x c1p5_data hq02_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq02kn hq02_k2 q0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nhq11tn bf4 c1p5_data hq11_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq11tp bf4 hn hq11_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq11fp hq1 hq11_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq11fn hq1 hq11_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq11kp hq11_k1 hq1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq11kpc hq11_x c1p5_data hq11_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq11knc hq11_x hn hq11_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq11kn hq11_k2 hq1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nhq12tn hq1 hn hq12_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq12tp hq1 c1p5_data hq12_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq12fp q1 hq12_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq12fn q1 hq12_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq12kp hq12_k1 q1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq12kpc hq12_x hn hq12_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq12knc hq12_x c1p5_data hq12_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq12kn hq12_k2 q1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nhq21tn ar2 c1p5_data hq21_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq21tp ar2 hn hq21_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq21fp hq2 hq21_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq21fn hq2 hq21_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq21kp hq21_k1 hq2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq21kpc hq21_x c1p5_data hq21_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq21knc hq21_x hn hq21_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq21kn hq21_k2 hq2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nhq22tn hq2 hn hq22_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq22tp hq2 c1p5_data hq22_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq22fp q2 hq22_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq22fn q2 hq22_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq22kp hq22_k1 q2 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq22kpc hq22_x hn hq22_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq22knc hq22_x c1p5_data hq22_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq22kn hq22_k2 q2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nhq31tn br2 c1p5_data hq31_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq31tp br2 hn hq31_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq31fp hq3 hq31_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq31fn hq3 hq31_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq31kp hq31_k1 hq3 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq31kpc hq31_x c1p5_data hq31_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq31knc hq31_x hn hq31_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq31kn hq31_k2 hq3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2-fin pass gate and inverter, 1-fin keeper off while transparent
Nhq32tn hq3 hn hq32_x vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq32tp hq3 c1p5_data hq32_x vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq32fp q3 hq32_x vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq32fn q3 hq32_x vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nhq32kp hq32_k1 q3 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq32kpc hq32_x hn hq32_k1 vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq32knc hq32_x c1p5_data hq32_k2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhq32kn hq32_k2 q3 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* local wiring
Cw_kn kn vss {0.15f*wire}
Cw_pn pn vss {0.15f*wire}
Cw_hn hn vss {0.15f*wire}
Cw_a1_x a1_x vss {0.15f*wire}
Cw_a1 a1 vss {0.15f*wire}
Cw_a1_k1 a1_k1 vss {0.15f*wire}
Cw_a1_k2 a1_k2 vss {0.15f*wire}
Cw_a2_x a2_x vss {0.15f*wire}
Cw_a2 a2 vss {0.15f*wire}
Cw_a2_k1 a2_k1 vss {0.15f*wire}
Cw_a2_k2 a2_k2 vss {0.15f*wire}
Cw_a3_x a3_x vss {0.15f*wire}
Cw_a3 a3 vss {0.15f*wire}
Cw_a3_k1 a3_k1 vss {0.15f*wire}
Cw_a3_k2 a3_k2 vss {0.15f*wire}
Cw_a4 a4 vss {0.15f*wire}
Cw_b1_x b1_x vss {0.15f*wire}
Cw_b1 b1 vss {0.15f*wire}
Cw_b1_k1 b1_k1 vss {0.15f*wire}
Cw_b1_k2 b1_k2 vss {0.15f*wire}
Cw_b2_x b2_x vss {0.15f*wire}
Cw_b2 b2 vss {0.15f*wire}
Cw_b2_k1 b2_k1 vss {0.15f*wire}
Cw_b2_k2 b2_k2 vss {0.15f*wire}
Cw_ar1_x ar1_x vss {0.15f*wire}
Cw_ar1 ar1 vss {0.15f*wire}
Cw_ar1_k1 ar1_k1 vss {0.15f*wire}
Cw_ar1_k2 ar1_k2 vss {0.15f*wire}
Cw_ar2_x ar2_x vss {0.15f*wire}
Cw_ar2 ar2 vss {0.15f*wire}
Cw_ar2_k1 ar2_k1 vss {0.15f*wire}
Cw_ar2_k2 ar2_k2 vss {0.15f*wire}
Cw_br1_x br1_x vss {0.15f*wire}
Cw_br1 br1 vss {0.15f*wire}
Cw_br1_k1 br1_k1 vss {0.15f*wire}
Cw_br1_k2 br1_k2 vss {0.15f*wire}
Cw_br2_x br2_x vss {0.15f*wire}
Cw_br2 br2 vss {0.15f*wire}
Cw_br2_k1 br2_k1 vss {0.15f*wire}
Cw_br2_k2 br2_k2 vss {0.15f*wire}
Cw_af1_x af1_x vss {0.15f*wire}
Cw_af1 af1 vss {0.15f*wire}
Cw_af1_k1 af1_k1 vss {0.15f*wire}
Cw_af1_k2 af1_k2 vss {0.15f*wire}
Cw_af2_x af2_x vss {0.15f*wire}
Cw_af2 af2 vss {0.15f*wire}
Cw_af2_k1 af2_k1 vss {0.15f*wire}
Cw_af2_k2 af2_k2 vss {0.15f*wire}
Cw_af3_x af3_x vss {0.15f*wire}
Cw_af3 af3 vss {0.15f*wire}
Cw_af3_k1 af3_k1 vss {0.15f*wire}
Cw_af3_k2 af3_k2 vss {0.15f*wire}
Cw_af4 af4 vss {0.15f*wire}
Cw_bf1_x bf1_x vss {0.15f*wire}
Cw_bf1 bf1 vss {0.15f*wire}
Cw_bf1_k1 bf1_k1 vss {0.15f*wire}
Cw_bf1_k2 bf1_k2 vss {0.15f*wire}
Cw_bf2_x bf2_x vss {0.15f*wire}
Cw_bf2 bf2 vss {0.15f*wire}
Cw_bf2_k1 bf2_k1 vss {0.15f*wire}
Cw_bf2_k2 bf2_k2 vss {0.15f*wire}
Cw_bf3_x bf3_x vss {0.15f*wire}
Cw_bf3 bf3 vss {0.15f*wire}
Cw_bf3_k1 bf3_k1 vss {0.15f*wire}
Cw_bf3_k2 bf3_k2 vss {0.15f*wire}
Cw_bf4 bf4 vss {0.15f*wire}
Cw_hq01_x hq01_x vss {0.15f*wire}
Cw_hq0 hq0 vss {0.15f*wire}
Cw_hq01_k1 hq01_k1 vss {0.15f*wire}
Cw_hq01_k2 hq01_k2 vss {0.15f*wire}
Cw_hq02_x hq02_x vss {0.15f*wire}
Cw_hq02_k1 hq02_k1 vss {0.15f*wire}
Cw_hq02_k2 hq02_k2 vss {0.15f*wire}
Cw_hq11_x hq11_x vss {0.15f*wire}
Cw_hq1 hq1 vss {0.15f*wire}
Cw_hq11_k1 hq11_k1 vss {0.15f*wire}
Cw_hq11_k2 hq11_k2 vss {0.15f*wire}
Cw_hq12_x hq12_x vss {0.15f*wire}
Cw_hq12_k1 hq12_k1 vss {0.15f*wire}
Cw_hq12_k2 hq12_k2 vss {0.15f*wire}
Cw_hq21_x hq21_x vss {0.15f*wire}
Cw_hq2 hq2 vss {0.15f*wire}
Cw_hq21_k1 hq21_k1 vss {0.15f*wire}
Cw_hq21_k2 hq21_k2 vss {0.15f*wire}
Cw_hq22_x hq22_x vss {0.15f*wire}
Cw_hq22_k1 hq22_k1 vss {0.15f*wire}
Cw_hq22_k2 hq22_k2 vss {0.15f*wire}
Cw_hq31_x hq31_x vss {0.15f*wire}
Cw_hq3 hq3 vss {0.15f*wire}
Cw_hq31_k1 hq31_k1 vss {0.15f*wire}
Cw_hq31_k2 hq31_k2 vss {0.15f*wire}
Cw_hq32_x hq32_x vss {0.15f*wire}
Cw_hq32_k1 hq32_k1 vss {0.15f*wire}
Cw_hq32_k2 hq32_k2 vss {0.15f*wire}
.ends
