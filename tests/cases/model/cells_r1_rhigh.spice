* gotref_ptat whose R1 is not an rppd
.subckt gotref_ptat vdd vss vg dp dn
XR1 vdd s2 vss rhigh w=0.5u l=100u m=1 b=0
.ends
