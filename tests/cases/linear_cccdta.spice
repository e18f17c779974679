* Linear stand-in for the CCCDTA, with figures known by hand, for the bench tests
.subckt cccdta p n z x vref ib1 ib2 vdd vss
.param ap=0.98 an=1.02 gmx=0.2m rin=1.5k cin=1p ioff=0.1u idd=100u

* each input: rin to a 1 V level with cin across, and the current through rin passed on to z
Vsp p ps 0
Rp ps pb {rin}
Vpb pb vss 1
Cp p vss {cin}
Vsn n ns 0
Rn ns nb {rin}
Vnb nb vss 1
Cn n vss {cin}

* Iz out of z = ap Ip - an In + ioff, Ix out of x = gmx (Vz - Vref)
Fp vss z Vsp {ap}
Fn z vss Vsn {an}
Ioff vss z {ioff}
Gx vss x z vref {gmx}

* bias pins and supply
Rb1 ib1 vss 10k
Rb2 ib2 vss 10k
Idd vdd vss {idd}
.ends cccdta
