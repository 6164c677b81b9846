.subckt xfmr P1 P2 CT1 S1 S2 CT2 l1=2.9n l2=8.7n k=0.6 kc=0.5 fsrf=16g dl=0
.param lp='l1*(1+dl)' ls='l2*(1+dl)'
.param lhp='lp/(2*(1+kc))' lhs='ls/(2*(1+kc))'
.param kx='k*(1+kc)/2'
.param wq='2*3.14159265*4g'
.param wsrf='2*3.14159265*fsrf'

* winding halves
Lpa P1 INNERP1 {lhp}
Lpb CT1 INNERP2 {lhp}
Lsa S1 INNERS1 {lhs}
Lsb CT2 INNERS2 {lhs}

* coupling
Kp Lpa Lpb {kc}
Ks Lsa Lsb {kc}
Kac Lpa Lsa {kx}
Kad Lpa Lsb {kx}
Kbc Lpb Lsa {kx}
Kbd Lpb Lsb {kx}

* loss, split so that q stays flat up to the upper mode
Rspa INNERP1 CT1 {wq*lp/2/(2*coil_q)}
Rspb INNERP2 P2 {wq*lp/2/(2*coil_q)}
Rssa INNERS1 CT2 {wq*ls/2/(2*coil_q)}
Rssb INNERS2 S2 {wq*ls/2/(2*coil_q)}
Rppa P1 CT1 {2*coil_q*wq*lp/2}
Rppb CT1 P2 {2*coil_q*wq*lp/2}
Rpsa S1 CT2 {2*coil_q*wq*ls/2}
Rpsb CT2 S2 {2*coil_q*wq*ls/2}

* winding capacitance
Cp1 P1 0 {2/(wsrf*wsrf*lp)}
Cp2 P2 0 {2/(wsrf*wsrf*lp)}
Cs1 S1 0 {2/(wsrf*wsrf*ls)}
Cs2 S2 0 {2/(wsrf*wsrf*ls)}
.ends xfmr
