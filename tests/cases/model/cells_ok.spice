* leaf cells as signoff's netlist holds them (cut down): gotref_ptat with its R1
.subckt gotref_ptat vdd vss vg dp dn
XMP1A p1 vg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XR1 vdd s2 vss rppd w=0.5u l=788.5u m=1 b=0
XRLP dp vss vss rppd w=0.5u l=1240.4u m=1 b=0
.ends
.subckt gotref_ctat vdd vss ip ik vgc c2 x ms
XR1 x vss vss rppd w=0.5u l=10u m=1 b=0
.ends
