* gotref_vcore, extracted by Magic (cut down): leaf nets named x<cell>_<net>
.subckt gotref_vcore vdd vddp vdda vddc vss vg vga x xm ip ipm ik ikm c2 c2m ms ib ibm isense isp isc dp dn
X25 ip x xctat_rt vss sg13_lv_nmos w=0.5u l=0.13u
X9 xctat_r ms vss vss sg13_lv_nmos w=0.5u l=16u
X46 net_1 xctat_r vss rppd l=50u w=0.5u b=0
.ends gotref_vcore
