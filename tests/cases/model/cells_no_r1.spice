* gotref_ptat without R1 (an XR1 elsewhere does not count)
.subckt gotref_ptat vdd vss vg dp dn
XRLP dp vss vss rppd w=0.5u l=1240.4u m=1 b=0
.ends
.subckt gotref_ctat vdd vss ip ik vgc c2 x ms
XR1 x vss vss rppd w=0.5u l=10u m=1 b=0
.ends
