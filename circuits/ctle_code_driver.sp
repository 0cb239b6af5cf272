* ctle_code_driver
* one inverter a code line, driving the matching load segment of both Miller capacitors
.subckt ctle_code_driver therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 vdd vss

* inverters, 2+2 slvt fins
* Each line sees one inverter, about 0.22 fF, and seg0 (420 fins over both stages) settles in under 220 ps at ss.
* Slvt, because rvt inverters left the CTLE benches' operating point unsolved at ss and -40 C.
Ninvn30 seg30 therm30 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp30 seg30 therm30 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn29 seg29 therm29 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp29 seg29 therm29 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn28 seg28 therm28 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp28 seg28 therm28 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn27 seg27 therm27 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp27 seg27 therm27 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn26 seg26 therm26 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp26 seg26 therm26 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn25 seg25 therm25 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp25 seg25 therm25 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn24 seg24 therm24 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp24 seg24 therm24 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn23 seg23 therm23 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp23 seg23 therm23 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn22 seg22 therm22 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp22 seg22 therm22 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn21 seg21 therm21 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp21 seg21 therm21 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn20 seg20 therm20 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp20 seg20 therm20 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn19 seg19 therm19 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp19 seg19 therm19 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn18 seg18 therm18 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp18 seg18 therm18 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn17 seg17 therm17 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp17 seg17 therm17 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn16 seg16 therm16 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp16 seg16 therm16 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn15 seg15 therm15 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp15 seg15 therm15 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn14 seg14 therm14 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp14 seg14 therm14 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn13 seg13 therm13 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp13 seg13 therm13 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn12 seg12 therm12 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp12 seg12 therm12 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn11 seg11 therm11 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp11 seg11 therm11 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn10 seg10 therm10 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp10 seg10 therm10 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn9 seg9 therm9 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp9 seg9 therm9 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn8 seg8 therm8 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp8 seg8 therm8 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn7 seg7 therm7 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp7 seg7 therm7 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn6 seg6 therm6 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp6 seg6 therm6 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn5 seg5 therm5 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp5 seg5 therm5 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn4 seg4 therm4 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp4 seg4 therm4 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn3 seg3 therm3 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp3 seg3 therm3 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn2 seg2 therm2 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp2 seg2 therm2 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn1 seg1 therm1 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp1 seg1 therm1 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvn0 seg0 therm0 vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ninvp0 seg0 therm0 vdd vdd pmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
.ends
