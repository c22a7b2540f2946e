* leaf cells only: gotref_vcore comes from its schematic level (hierarchical names)
.subckt gotref_ctat vdd vss ip ik vgc c2 x ms
XMS r ms vss vss sg13_lv_nmos w=0.5u l=16u ng=1 m=1
.ends
