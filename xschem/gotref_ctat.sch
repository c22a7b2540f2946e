v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gotref_ctat: CTAT and curvature branches of Gotref (architecture §1, §2; review R1, R6).
R2 loop: MN_C (8 units) carries I_P from the mirror (port ip, node d); its gate x is
the top of R2, so I_C = V_GS(MN_C)/R2. Helper MH1 senses d and drives the vgc master
MC; the mirror's copy on vgc feeds R2 at port x (the break point in the loop bench).
Cd sets the loop's dominant pole; MH1, long and narrow, runs in moderate inversion so
that its low gm/I keeps the R2 loop's gain-bandwidth below its other two poles.
R3 loop: MN_K (1 unit) carries an I_C copy (port ic) and sets the gate of MN_C2
(8 units, same size, matched to MN_K), which carries an I_P copy fed into node vgn.
The mirror's vgn copy drives r (port r, the break point in the loop bench), the top
of R3, until MN_C2 carries exactly I_P:
r = V_GS(MN_K) - V_GS(MN_C2) = n*V_T*ln(8*I_C/I_P) (69-80 mV over -40..125 C, one sign),
and the vgn line carries I_X = r/R3 - I_P, whose T*lnT term cancels the bend of I_C.
MN_C2 stands beside MN_C as its long-L twin: V_GS of the 0.13 um MN_C sets I_C; the
curvature pair needs two matched devices of one size (ratio 8:1, R1).
Stacks at the slow corner (ss, 0.9 V, -40 C; schematic op):
  vdd 0.900 - I_P copy - d 0.627 - MN_C - vss        (x 0.427 = V_GS(MN_C))
  vdd 0.900 - MC (diode) - vgc 0.453 - MH1 - vss     (I_C 233 nA)
  vdd 0.900 - mirror copy - x 0.427 - R2 - vss
  vdd 0.900 - I_C copy - ic 0.308 - MN_K - vss
  vdd 0.900 - I_P copy - vgn 0.457 - MNCC - cc 0.300 - MN_C2 - r 0.065 - R3 - vss
  vdd 0.900 - mirror vgn copy - r 0.065
Junction areas: the kit's subcircuits compute as, ad, ps, pd from w and ng.} -700 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 80 0 0 {name=p3 lab=ip}
C {devices/iopin.sym} -700 120 0 0 {name=p4 lab=ic}
C {devices/opin.sym} -700 160 0 0 {name=p5 lab=vgc}
C {devices/iopin.sym} -700 200 0 0 {name=p6 lab=vgn}
C {devices/iopin.sym} -700 240 0 0 {name=p58 lab=x}
C {devices/iopin.sym} -700 280 0 0 {name=p59 lab=r}
T {R2 loop} 0 -120 0 0 0.35 0.35 {}
T {MN_C: 8 x 0.5u/0.13u; short L for the higher V_TH, so V_GS(MN_C) is 0.32 V at tt
27 C and the CTAT slope is large; 8 units at I_P keep it in weak inversion} 500 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNC w=0.5u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -60 {}
N 20 30 20 60 {}
N -20 0 -60 0 {}
N 20 0 100 0 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p7 lab=ip}
C {devices/lab_pin.sym} 20 60 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=p9 lab=x}
C {devices/lab_pin.sym} 100 0 0 1 {name=p10 lab=vss}
T {MH1: helper, 0.3u/40u, carries I_C; moderate inversion (gm/I about a quarter of
weak inversion) sets the R2 loop's phase margin: 59 deg at ss, -40 C, against -22 deg
with a 2u/2u helper; its V_GS puts d near 0.5 V, where MN_C and the I_P copy stay saturated} 500 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MH1 w=0.3u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 220 20 190 {}
N 20 280 20 310 {}
N -20 250 -60 250 {}
N 20 250 100 250 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=p11 lab=vgc}
C {devices/lab_pin.sym} 20 310 0 1 {name=p12 lab=vss}
C {devices/lab_pin.sym} -60 250 0 0 {name=p13 lab=ip}
C {devices/lab_pin.sym} 100 250 0 1 {name=p14 lab=vss}
T {vgc master MC: composite unit, diode-connected, vdd-referenced (R2, R9)} 500 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MCA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 470 20 440 {}
N 20 530 20 560 {}
N 20 560 20 590 {}
N -20 500 -60 500 {}
N 20 500 100 500 {}
C {devices/lab_pin.sym} 20 440 0 1 {name=p15 lab=vdd}
C {devices/lab_pin.sym} 20 560 0 1 {name=p16 lab=pc}
C {devices/lab_pin.sym} -60 500 0 0 {name=p17 lab=vgc}
C {devices/lab_pin.sym} 100 500 0 1 {name=p18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MCB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 650 20 680 {}
N -20 620 -60 620 {}
N 20 620 100 620 {}
C {devices/lab_pin.sym} 20 680 0 1 {name=p19 lab=vgc}
C {devices/lab_pin.sym} -60 620 0 0 {name=p20 lab=vgc}
C {devices/lab_pin.sym} 100 620 0 1 {name=p21 lab=vdd}
T {R2: V_GS(MN_C)/I_C, 1.72 MOhm (6615 squares) for I_C 190 nA at tt 27 C, 140 nA at 125 C} 500 880 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 900 0 0 {name=R2 w=0.5u l=3307.7u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 870 20 840 {}
N 20 930 20 960 {}
C {devices/lab_pin.sym} 20 840 0 1 {name=p29 lab=x}
C {devices/lab_pin.sym} 20 960 0 1 {name=p30 lab=vss}
T {Cd 60 x 60 um (5.4 pF): dominant pole of the R2 loop at node d} 500 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 20 1150 0 0 {name=CD model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
N 20 1120 20 1090 {}
N 20 1180 20 1210 {}
C {devices/lab_pin.sym} 20 1090 0 1 {name=p31 lab=ip}
C {devices/lab_pin.sym} 20 1210 0 1 {name=p32 lab=vss}
T {R3 loop} 1400 -120 0 0 0.35 0.35 {}
T {MN_K: one unit 2u/2u, diode, at I_C} 1900 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNK w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -30 1420 -60 {}
N 1420 30 1420 60 {}
N 1380 0 1340 0 {}
N 1420 0 1500 0 {}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=p33 lab=ic}
C {devices/lab_pin.sym} 1420 60 0 1 {name=p34 lab=vss}
C {devices/lab_pin.sym} 1340 0 0 0 {name=p35 lab=ic}
C {devices/lab_pin.sym} 1500 0 0 1 {name=p36 lab=vss}
T {MNCC: cascode 2u/2u on MN_C2, gate at d (held by MH1, still against vdd): MN_C2's
drain stays near 0.3 V, close to MN_K's V_DS, instead of following vgn with vdd; without
it the curvature current moves 18 % from 0.9 to 1.32 V (line 8.3 %/V at tt)} 1900 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -250 0 0 {name=MNCC w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -280 1420 -310 {}
N 1420 -220 1420 -190 {}
N 1380 -250 1340 -250 {}
N 1420 -250 1500 -250 {}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=p70 lab=vgn}
C {devices/lab_pin.sym} 1420 -190 0 1 {name=p71 lab=cc}
C {devices/lab_pin.sym} 1340 -250 0 0 {name=p72 lab=ip}
C {devices/lab_pin.sym} 1500 -250 0 1 {name=p73 lab=vss}
T {MN_C2: eight units 2u/2u at I_P, matched to MN_K (8:1 keeps r one sign, R1)} 1900 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MNC2 w=2u l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 1420 220 1420 190 {}
N 1420 280 1420 310 {}
N 1380 250 1340 250 {}
N 1420 250 1500 250 {}
C {devices/lab_pin.sym} 1420 190 0 1 {name=p37 lab=cc}
C {devices/lab_pin.sym} 1420 310 0 1 {name=p38 lab=r}
C {devices/lab_pin.sym} 1340 250 0 0 {name=p39 lab=ic}
C {devices/lab_pin.sym} 1500 250 0 1 {name=p40 lab=vss}
T {R3: 188 kOhm (724 squares); r/R3 = I_P + I_X with I_X 206 nA at tt 27 C, 112 nA at 125 C} 1900 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1420 500 0 0 {name=R3 w=0.5u l=362u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1420 470 1420 440 {}
N 1420 530 1420 560 {}
C {devices/lab_pin.sym} 1420 440 0 1 {name=p48 lab=r}
C {devices/lab_pin.sym} 1420 560 0 1 {name=p49 lab=vss}
T {estimated wire loads} 1900 780 0 0 0.25 0.25 {}
C {devices/capa.sym} 1420 800 0 0 {name=CW1 value=5f m=1}
N 1420 770 1420 740 {}
N 1420 830 1420 860 {}
C {devices/lab_pin.sym} 1420 740 0 1 {name=p50 lab=x}
C {devices/lab_pin.sym} 1420 860 0 1 {name=p51 lab=vss}
C {devices/capa.sym} 1540 800 0 0 {name=CW2 value=5f m=1}
N 1540 770 1540 740 {}
N 1540 830 1540 860 {}
C {devices/lab_pin.sym} 1540 740 0 1 {name=p52 lab=r}
C {devices/lab_pin.sym} 1540 860 0 1 {name=p53 lab=vss}
C {devices/capa.sym} 1660 800 0 0 {name=CW3 value=5f m=1}
N 1660 770 1660 740 {}
N 1660 830 1660 860 {}
C {devices/lab_pin.sym} 1660 740 0 1 {name=p54 lab=ip}
C {devices/lab_pin.sym} 1660 860 0 1 {name=p55 lab=vss}
C {devices/capa.sym} 1780 800 0 0 {name=CW4 value=5f m=1}
N 1780 770 1780 740 {}
N 1780 830 1780 860 {}
C {devices/lab_pin.sym} 1780 740 0 1 {name=p56 lab=ic}
C {devices/lab_pin.sym} 1780 860 0 1 {name=p57 lab=vss}
