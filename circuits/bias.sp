* bias
* replica-loop bias currents, I*R held over the resistor spread
.subckt bias iref ibias_ctle1 ibias_ctle2 ibias_mil1 ibias_mil2 ibias_la1 ibias_la2 ibias_la3 ibias_la4 ibias_laoff ibias_clki ibias_clkq ibias_pid ibias_pie ibias_rect_hp1 ibias_rect_lp1 ibias_rect_hp2 ibias_rect_lp2 ibias_cmp_hp ibias_cmp_lp vdd vss

* reference diode, 2 fins at the bench's 20 uA
Nref iref iref vss vss nmos_slvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* divider, half of vdd: the ratio does not move with rscale
Rtop vdd vref {140k*rscale}
Rbot vref vss {140k*rscale}

* amplifier tail, 1 fin: 10 uA from the reference
Ntail tail iref vss vss nmos_slvt l=20n nfin=1 nf=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* The replica node drives the diode side of the mirror, so a high replica
* voltage raises pgate and cuts the current (negative feedback).
* amplifier pair, 8 fins each: 0.6 uA a fin keeps the tail 0.12 V above vss at ss, -40 C
Npa mirror replica tail vss nmos_slvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npb pgate vref tail vss nmos_slvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07

* amplifier load, stacked like the sources at the same 2.5 uA a fin
* Matching the sources puts the mirror node at pgate when the loop settles,
* which removes the amplifier's systematic offset.
Nloadaa loada_s1 mirror vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nloadab loada_s2 mirror loada_s1 vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nloadac mirror mirror loada_s2 vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nloadba loadb_s1 mirror vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nloadbb loadb_s2 mirror loadb_s1 vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nloadbc pgate mirror loadb_s2 vdd pmos_lvt l=20n nfin=2 nf=1 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* replica source and resistor: 0.35 V across 17.5 kohm gives 20 uA at rscale 1
Nrepa rep_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrepb rep_s2 pgate rep_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrepc replica pgate rep_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Rrep replica vss {17.5k*rscale}

* Hold pgate to vdd with a large capacitor. It is the loop's dominant pole
* and keeps the sources steady when vdd moves.
Cc pgate vdd {0.5p*cscale}

* output sources, 3 devices of 8 fins in series for output resistance
Nctle1a ctle1_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nctle1b ctle1_s2 pgate ctle1_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nctle1c ibias_ctle1 pgate ctle1_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nctle2a ctle2_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nctle2b ctle2_s2 pgate ctle2_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nctle2c ibias_ctle2 pgate ctle2_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nmil1a mil1_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nmil1b mil1_s2 pgate mil1_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nmil1c ibias_mil1 pgate mil1_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nmil2a mil2_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nmil2b mil2_s2 pgate mil2_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nmil2c ibias_mil2 pgate mil2_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla1a la1_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla1b la1_s2 pgate la1_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla1c ibias_la1 pgate la1_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla2a la2_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla2b la2_s2 pgate la2_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla2c ibias_la2 pgate la2_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla3a la3_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla3b la3_s2 pgate la3_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla3c ibias_la3 pgate la3_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla4a la4_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla4b la4_s2 pgate la4_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nla4c ibias_la4 pgate la4_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nlaoffa laoff_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nlaoffb laoff_s2 pgate laoff_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nlaoffc ibias_laoff pgate laoff_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nclkia clki_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nclkib clki_s2 pgate clki_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nclkic ibias_clki pgate clki_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nclkqa clkq_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nclkqb clkq_s2 pgate clkq_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nclkqc ibias_clkq pgate clkq_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npida pid_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npidb pid_s2 pgate pid_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npidc ibias_pid pgate pid_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npiea pie_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npieb pie_s2 pgate pie_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npiec ibias_pie pgate pie_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07

* detector sources, one for each rectifier and comparator
Nrecthp1a recthp1_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrecthp1b recthp1_s2 pgate recthp1_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrecthp1c ibias_rect_hp1 pgate recthp1_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrectlp1a rectlp1_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrectlp1b rectlp1_s2 pgate rectlp1_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrectlp1c ibias_rect_lp1 pgate rectlp1_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrecthp2a recthp2_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrecthp2b recthp2_s2 pgate recthp2_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrecthp2c ibias_rect_hp2 pgate recthp2_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrectlp2a rectlp2_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrectlp2b rectlp2_s2 pgate rectlp2_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nrectlp2c ibias_rect_lp2 pgate rectlp2_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Ncmphpa cmphp_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Ncmphpb cmphp_s2 pgate cmphp_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Ncmphpc ibias_cmp_hp pgate cmphp_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Ncmplpa cmplp_s1 pgate vdd vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Ncmplpb cmplp_s2 pgate cmplp_s1 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Ncmplpc ibias_cmp_lp pgate cmplp_s2 vdd pmos_lvt l=20n nfin=8 nf=1 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07

Cw_vref vref vss {0.15f*wire}
Cw_replica replica vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_mirror mirror vss {0.15f*wire}
Cw_pgate pgate vss {0.15f*wire}
Cw_ctle1_s1 ctle1_s1 vss {0.15f*wire}
Cw_ctle1_s2 ctle1_s2 vss {0.15f*wire}
Cw_ctle2_s1 ctle2_s1 vss {0.15f*wire}
Cw_ctle2_s2 ctle2_s2 vss {0.15f*wire}
Cw_mil1_s1 mil1_s1 vss {0.15f*wire}
Cw_mil1_s2 mil1_s2 vss {0.15f*wire}
Cw_mil2_s1 mil2_s1 vss {0.15f*wire}
Cw_mil2_s2 mil2_s2 vss {0.15f*wire}
Cw_la1_s1 la1_s1 vss {0.15f*wire}
Cw_la1_s2 la1_s2 vss {0.15f*wire}
Cw_la2_s1 la2_s1 vss {0.15f*wire}
Cw_la2_s2 la2_s2 vss {0.15f*wire}
Cw_la3_s1 la3_s1 vss {0.15f*wire}
Cw_la3_s2 la3_s2 vss {0.15f*wire}
Cw_la4_s1 la4_s1 vss {0.15f*wire}
Cw_la4_s2 la4_s2 vss {0.15f*wire}
Cw_laoff_s1 laoff_s1 vss {0.15f*wire}
Cw_laoff_s2 laoff_s2 vss {0.15f*wire}
Cw_clki_s1 clki_s1 vss {0.15f*wire}
Cw_clki_s2 clki_s2 vss {0.15f*wire}
Cw_clkq_s1 clkq_s1 vss {0.15f*wire}
Cw_clkq_s2 clkq_s2 vss {0.15f*wire}
Cw_pid_s1 pid_s1 vss {0.15f*wire}
Cw_pid_s2 pid_s2 vss {0.15f*wire}
Cw_pie_s1 pie_s1 vss {0.15f*wire}
Cw_pie_s2 pie_s2 vss {0.15f*wire}
Cw_loada_s1 loada_s1 vss {0.15f*wire}
Cw_loada_s2 loada_s2 vss {0.15f*wire}
Cw_loadb_s1 loadb_s1 vss {0.15f*wire}
Cw_loadb_s2 loadb_s2 vss {0.15f*wire}
Cw_rep_s1 rep_s1 vss {0.15f*wire}
Cw_rep_s2 rep_s2 vss {0.15f*wire}
Cw_recthp1_s1 recthp1_s1 vss {0.15f*wire}
Cw_recthp1_s2 recthp1_s2 vss {0.15f*wire}
Cw_rectlp1_s1 rectlp1_s1 vss {0.15f*wire}
Cw_rectlp1_s2 rectlp1_s2 vss {0.15f*wire}
Cw_recthp2_s1 recthp2_s1 vss {0.15f*wire}
Cw_recthp2_s2 recthp2_s2 vss {0.15f*wire}
Cw_rectlp2_s1 rectlp2_s1 vss {0.15f*wire}
Cw_rectlp2_s2 rectlp2_s2 vss {0.15f*wire}
Cw_cmphp_s1 cmphp_s1 vss {0.15f*wire}
Cw_cmphp_s2 cmphp_s2 vss {0.15f*wire}
Cw_cmplp_s1 cmplp_s1 vss {0.15f*wire}
Cw_cmplp_s2 cmplp_s2 vss {0.15f*wire}
.ends
