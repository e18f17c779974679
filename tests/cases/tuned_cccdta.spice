* Stand-in for the CCCDTA whose gains follow IB1 and IB2 and bend with the input, for the tune bench's tests
.subckt cccdta p n z x vref ib1 ib2 vdd vss
.param rin=1.5k cin=1p ioff=0.1u idd=100u bend=1000

* each input: rin to a 1 V level with cin across
Vsp p ps 0
Rp ps pb {rin}
Vpb pb vss 1
Cp p vss {cin}
Vsn n ns 0
Rn ns nb {rin}
Vnb nb vss 1
Cn n vss {cin}

* IB1 and IB2 read as the voltage across 10 kOhm
Rb1 ib1 vss 10k
Rb2 ib2 vss 10k

* Iz out of z = ap Ip + bend Ip^2 - an In - bend In^2 + ioff, with ap = 1 - 1000 IB1 and
* an = 1 + 1000 IB2, so the chord to I is ap + bend I on p and an + bend I on n
Bz vss z I = (1 - 0.1 * v(ib1)) * i(Vsp) + {bend} * i(Vsp) * i(Vsp) - (1 + 0.1 * v(ib2)) * i(Vsn) - {bend} * i(Vsn) * i(Vsn) + {ioff}
Gx vss x z vref 0.2m
Idd vdd vss {idd}
.ends cccdta
