v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gotref_mirror: composite (self-cascode) PMOS copies of the two gate lines of Gotref
(architecture §2; design review R2, R6, R9, R11; second review, case 2).
Every copy is the unit of MP1 (XA 8u/4u at the source side, XB 16u/0.5u ng=4 at the
drain side) or a width-scaled unit, sources and wells at vdd, each with its own inner node;
the sense copy keeps XA 4u/2u (no ratio rests on it).
Each copy has its own port, so that the branch bench measures every one:
  ip     1 x vg    -> ctat, MN_C (I_P)
  ik     1 x vg    -> ctat, MN_K, the unit device of the curvature pair (I_P)
  c2   1.5 x vgc   -> ctat, MN_C2, the twelve-unit device of the curvature pair (1.5 I_C)
  ib     2 x vg    -> amp, tail (2 I_P: each half carries I_P, as M6 does), two units
  isense 1 x vg    -> startup sense node (charges it; no DC current once up)
  isp 1.17 x vg    -> rdac top (a*I_P)
  isc 1.12 x vgc   -> rdac top (b*I_C); b/a = 0.952 fitted for the least worst tc of tt, slow
         and fast at once (R12), with MN_C 2u/8u (tc bench curves, schematic)
  x      1 x vgc   -> ctat, top of R2 (the R2 loop's copy)
Stacks at the slow corner (ss, 0.9 V, -40 C, wcs passives; schematic op, whole circuit):
  vdd 0.900 - copy (XA, XB) - port; vg 0.480, vgc 0.450
  the least V_SD: ip 0.644 (0.26 V), c2 0.608 (0.29 V), isum 0.503 (0.40 V).
Junction areas: the kit's subcircuits compute as, ad, ps, pd from w and ng.} -700 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 80 0 0 {name=p3 lab=vg}
C {devices/ipin.sym} -700 120 0 0 {name=p4 lab=vgc}
C {devices/opin.sym} -700 160 0 0 {name=p5 lab=ip}
C {devices/opin.sym} -700 200 0 0 {name=p6 lab=ik}
C {devices/opin.sym} -700 240 0 0 {name=p7 lab=c2}
C {devices/opin.sym} -700 280 0 0 {name=p8 lab=ib}
C {devices/opin.sym} -700 320 0 0 {name=p9 lab=isense}
C {devices/opin.sym} -700 360 0 0 {name=p10 lab=isp}
C {devices/opin.sym} -700 400 0 0 {name=p11 lab=isc}
C {devices/opin.sym} -700 440 0 0 {name=p12 lab=x}
T {ip: one unit on vg (MN_C's I_P); XA 8u/4u, the shape of every unit on vg} 300 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=IPA w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -60 {}
N 20 30 20 60 {}
N -20 0 -60 0 {}
N 20 0 100 0 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=lIPAs lab=vdd}
C {devices/lab_pin.sym} 20 60 0 1 {name=lIPAd lab=aip}
C {devices/lab_pin.sym} -60 0 0 0 {name=lIPAg lab=vg}
C {devices/lab_pin.sym} 100 0 0 1 {name=lIPAb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=IPB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 150 20 120 {}
N 20 210 20 240 {}
N -20 180 -60 180 {}
N 20 180 100 180 {}
C {devices/lab_pin.sym} 20 120 0 1 {name=lIPBs lab=aip}
C {devices/lab_pin.sym} 20 240 0 1 {name=lIPBd lab=ip}
C {devices/lab_pin.sym} -60 180 0 0 {name=lIPBg lab=vg}
C {devices/lab_pin.sym} 100 180 0 1 {name=lIPBb lab=vdd}
T {ik: one unit on vg (MN_K's I_P); XA 8u/4u} 300 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=IKA w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 370 20 340 {}
N 20 430 20 460 {}
N -20 400 -60 400 {}
N 20 400 100 400 {}
C {devices/lab_pin.sym} 20 340 0 1 {name=lIKAs lab=vdd}
C {devices/lab_pin.sym} 20 460 0 1 {name=lIKAd lab=aik}
C {devices/lab_pin.sym} -60 400 0 0 {name=lIKAg lab=vg}
C {devices/lab_pin.sym} 100 400 0 1 {name=lIKAb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=IKB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 550 20 520 {}
N 20 610 20 640 {}
N -20 580 -60 580 {}
N 20 580 100 580 {}
C {devices/lab_pin.sym} 20 520 0 1 {name=lIKBs lab=aik}
C {devices/lab_pin.sym} 20 640 0 1 {name=lIKBd lab=ik}
C {devices/lab_pin.sym} -60 580 0 0 {name=lIKBg lab=vg}
C {devices/lab_pin.sym} 100 580 0 1 {name=lIKBb lab=vdd}
T {c2: 1.5 units on vgc (MN_C2's 1.5 I_C, XA 12u/4u, XB 24u/0.5u ng=4): the sink MS
keeps 100 nA when fast and hot, where the divider takes most of one I_C (R23); XA 4 um long
as the x copy's, since at 2 um its ratio moves r and the tc at tt (47.4 against 45.1 ppm/C)} 300 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=IC2A w=12u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 770 20 740 {}
N 20 830 20 860 {}
N -20 800 -60 800 {}
N 20 800 100 800 {}
C {devices/lab_pin.sym} 20 740 0 1 {name=lIC2As lab=vdd}
C {devices/lab_pin.sym} 20 860 0 1 {name=lIC2Ad lab=aic2}
C {devices/lab_pin.sym} -60 800 0 0 {name=lIC2Ag lab=vgc}
C {devices/lab_pin.sym} 100 800 0 1 {name=lIC2Ab lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=IC2B w=24u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 950 20 920 {}
N 20 1010 20 1040 {}
N -20 980 -60 980 {}
N 20 980 100 980 {}
C {devices/lab_pin.sym} 20 920 0 1 {name=lIC2Bs lab=aic2}
C {devices/lab_pin.sym} 20 1040 0 1 {name=lIC2Bd lab=c2}
C {devices/lab_pin.sym} -60 980 0 0 {name=lIC2Bg lab=vgc}
C {devices/lab_pin.sym} 100 980 0 1 {name=lIC2Bb lab=vdd}
T {ib: two units on vg (IBA[1:0], IBB[1:0], each its own device), so each half of the
input pair carries I_P (>= 100 nA at slow); XA 8u/4u} 300 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=IBA[1:0] w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1170 20 1140 {}
N 20 1230 20 1260 {}
N -20 1200 -60 1200 {}
N 20 1200 100 1200 {}
C {devices/lab_pin.sym} 20 1140 0 1 {name=lIBAs lab=vdd}
C {devices/lab_pin.sym} 20 1260 0 1 {name=lIBAd lab=ab[1:0]}
C {devices/lab_pin.sym} -60 1200 0 0 {name=lIBAg lab=vg}
C {devices/lab_pin.sym} 100 1200 0 1 {name=lIBAb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1380 0 0 {name=IBB[1:0] w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1350 20 1320 {}
N 20 1410 20 1440 {}
N -20 1380 -60 1380 {}
N 20 1380 100 1380 {}
C {devices/lab_pin.sym} 20 1320 0 1 {name=lIBBs lab=ab[1:0]}
C {devices/lab_pin.sym} 20 1440 0 1 {name=lIBBd lab=ib}
C {devices/lab_pin.sym} -60 1380 0 0 {name=lIBBg lab=vg}
C {devices/lab_pin.sym} 100 1380 0 1 {name=lIBBb lab=vdd}
T {isense: one unit on vg; once up it holds the sense node at vdd and carries no current} 300 1580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=ISA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1570 20 1540 {}
N 20 1630 20 1660 {}
N -20 1600 -60 1600 {}
N 20 1600 100 1600 {}
C {devices/lab_pin.sym} 20 1540 0 1 {name=lISAs lab=vdd}
C {devices/lab_pin.sym} 20 1660 0 1 {name=lISAd lab=ais}
C {devices/lab_pin.sym} -60 1600 0 0 {name=lISAg lab=vg}
C {devices/lab_pin.sym} 100 1600 0 1 {name=lISAb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1780 0 0 {name=ISB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1750 20 1720 {}
N 20 1810 20 1840 {}
N -20 1780 -60 1780 {}
N 20 1780 100 1780 {}
C {devices/lab_pin.sym} 20 1720 0 1 {name=lISBs lab=ais}
C {devices/lab_pin.sym} 20 1840 0 1 {name=lISBd lab=isense}
C {devices/lab_pin.sym} -60 1780 0 0 {name=lISBg lab=vg}
C {devices/lab_pin.sym} 100 1780 0 1 {name=lISBb lab=vdd}
T {isp: 1.17 units on vg (a*I_P into the string): XA 9.38u/4u, XB 18.76u/0.5u ng=4; XA of MP1's length, for matching (R22)} 1600 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=SPA w=9.38u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -30 1320 -60 {}
N 1320 30 1320 60 {}
N 1280 0 1240 0 {}
N 1320 0 1400 0 {}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=lSPAs lab=vdd}
C {devices/lab_pin.sym} 1320 60 0 1 {name=lSPAd lab=asp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=lSPAg lab=vg}
C {devices/lab_pin.sym} 1400 0 0 1 {name=lSPAb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 180 0 0 {name=SPB w=18.76u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 150 1320 120 {}
N 1320 210 1320 240 {}
N 1280 180 1240 180 {}
N 1320 180 1400 180 {}
C {devices/lab_pin.sym} 1320 120 0 1 {name=lSPBs lab=asp}
C {devices/lab_pin.sym} 1320 240 0 1 {name=lSPBd lab=isp}
C {devices/lab_pin.sym} 1240 180 0 0 {name=lSPBg lab=vg}
C {devices/lab_pin.sym} 1400 180 0 1 {name=lSPBb lab=vdd}
T {isc: 1.12 units on vgc (b*I_C into the string): XA 8.93u/4u, XB 17.86u/0.5u ng=4; XA of the
x copy's length, since isc against the x copy took 16.5 of the 30.9 mV 3-sigma at 2 um (R22)} 1600 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=SCA w=8.93u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 370 1320 340 {}
N 1320 430 1320 460 {}
N 1280 400 1240 400 {}
N 1320 400 1400 400 {}
C {devices/lab_pin.sym} 1320 340 0 1 {name=lSCAs lab=vdd}
C {devices/lab_pin.sym} 1320 460 0 1 {name=lSCAd lab=asc}
C {devices/lab_pin.sym} 1240 400 0 0 {name=lSCAg lab=vgc}
C {devices/lab_pin.sym} 1400 400 0 1 {name=lSCAb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 580 0 0 {name=SCB w=17.86u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 550 1320 520 {}
N 1320 610 1320 640 {}
N 1280 580 1240 580 {}
N 1320 580 1400 580 {}
C {devices/lab_pin.sym} 1320 520 0 1 {name=lSCBs lab=asc}
C {devices/lab_pin.sym} 1320 640 0 1 {name=lSCBd lab=isc}
C {devices/lab_pin.sym} 1240 580 0 0 {name=lSCBg lab=vgc}
C {devices/lab_pin.sym} 1400 580 0 1 {name=lSCBb lab=vdd}
T {x: one unit on vgc, closes the R2 loop through R2 (I_C); XA 8u/4u, the reference of isc (R22)} 1600 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MXA w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 770 1320 740 {}
N 1320 830 1320 860 {}
N 1280 800 1240 800 {}
N 1320 800 1400 800 {}
C {devices/lab_pin.sym} 1320 740 0 1 {name=lMXAs lab=vdd}
C {devices/lab_pin.sym} 1320 860 0 1 {name=lMXAd lab=amx}
C {devices/lab_pin.sym} 1240 800 0 0 {name=lMXAg lab=vgc}
C {devices/lab_pin.sym} 1400 800 0 1 {name=lMXAb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 980 0 0 {name=MXB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 950 1320 920 {}
N 1320 1010 1320 1040 {}
N 1280 980 1240 980 {}
N 1320 980 1400 980 {}
C {devices/lab_pin.sym} 1320 920 0 1 {name=lMXBs lab=amx}
C {devices/lab_pin.sym} 1320 1040 0 1 {name=lMXBd lab=x}
C {devices/lab_pin.sym} 1240 980 0 0 {name=lMXBg lab=vgc}
C {devices/lab_pin.sym} 1400 980 0 1 {name=lMXBb lab=vdd}
