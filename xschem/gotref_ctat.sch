v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gotref_ctat: CTAT and curvature branches of Gotref (architecture §1, §2; design review R1, R6, R11, R16).
R2 loop: MN_C (8 units) carries I_P from the mirror (port ip); its gate x is the top of R2
and its source sits at rt, so x = V_GS(MN_C) + V(rt) and I_C = x/R2. Helper MH1 senses ip and
drives the vgc master MC; the mirror's copy on vgc feeds R2 at port x.
Curvature (R11; the MOS-only curvature-compensated reference paper, §2.1, which adds a
gate-source difference to the CTAT device's V_GS before R2): MN_K (one unit, diode) carries
I_P (port ik), MN_C2 (twelve units, gate on MN_K's) carries 1.5 I_C (port c2), so its source r sits at
  r = V_GS(MN_K @ I_P) - V_GS(MN_C2 @ 1.5 I_C) = n*V_T*ln(8*I_P/I_C)  (one sign, R1)
whose T*lnT term, n*(1 - gamma)*(k/q)*T*lnT with gamma = dlnI_C/dlnT < 0, is convex: the sign
that cancels the concave bow measured without it. RDA, RDB put MN_C's source rt at
3/4 of r plus I_P*(RDA || RDB) (MN_C's current flows into rt: a PTAT part that a and b take
up), so x = V_GS(MN_C) + V(rt) and I_C carries the correction into every vgc copy.
MS, driven from c2 through port ms (joined one level up), sinks whatever MN_C2 and MN_C bring
into r (a flipped follower): MN_C2 carries exactly its feed, and no resistor must carry both
followers' currents. MS's source is a port of its own, ms_s (tied to vss one level up), so that
the branch bench reads its current (R23).
Stacks at the slow corner (ss, 0.9 V, -40 C, wcs passives; schematic op, whole circuit):
  vdd 0.900 - I_P copy - ip 0.644 - MN_C - rt 0.035 - RDB - vss   (x 0.266)
  vdd 0.900 - MC (diode) - vgc 0.450 - MH1 - vss
  vdd 0.900 - mirror copy - x 0.266 - R2 - vss
  vdd 0.900 - I_P copy - ik 0.286 - MN_K - vss
  vdd 0.900 - 1.5 I_C copy - c2 0.608 - MN_C2 - r 0.035 - MS - ms_s (vss)    (ms = c2)
Junction areas: the kit's subcircuits compute as, ad, ps, pd from w and ng.} -700 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 80 0 0 {name=p3 lab=ip}
C {devices/iopin.sym} -700 120 0 0 {name=p4 lab=ik}
C {devices/opin.sym} -700 160 0 0 {name=p5 lab=vgc}
C {devices/iopin.sym} -700 200 0 0 {name=p6 lab=c2}
C {devices/iopin.sym} -700 240 0 0 {name=p7 lab=x}
C {devices/ipin.sym} -700 280 0 0 {name=p8 lab=ms}
C {devices/iopin.sym} -700 320 0 0 {name=p9 lab=ms_s}
T {R2 loop} 0 -120 0 0 0.35 0.35 {}
T {MN_C: eight units 2u/8u (MNC[7:0], each its own device), in weak inversion at I_P: a long
device's threshold moves least with process for its V_GS extrapolated to 0 K (ss +8.1 %, ff
-7.8 %, against +11.9 / -10.3 % at 0.5u/0.13u), so the untrimmed Vref fits the trim's reach
(design note "The trim's reach missed the process crossings"); 16 um2 of gate a
unit keeps its mismatch term small} 500 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNC[7:0] w=2u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -60 {}
N 20 30 20 60 {}
N -20 0 -60 0 {}
N 20 0 100 0 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=lMNCs lab=ip}
C {devices/lab_pin.sym} 20 60 0 1 {name=lMNCd lab=rt}
C {devices/lab_pin.sym} -60 0 0 0 {name=lMNCg lab=x}
C {devices/lab_pin.sym} 100 0 0 1 {name=lMNCb lab=vss}
T {MH1: helper, 0.3u/40u, carries I_C; moderate inversion (gm/I about a quarter of
weak inversion) sets the R2 loop's phase margin (R16); its V_GS puts ip near 0.5 V,
where MN_C and the I_P copy stay saturated} 500 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MH1 w=0.3u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 220 20 190 {}
N 20 280 20 310 {}
N -20 250 -60 250 {}
N 20 250 100 250 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=lMH1s lab=vgc}
C {devices/lab_pin.sym} 20 310 0 1 {name=lMH1d lab=vss}
C {devices/lab_pin.sym} -60 250 0 0 {name=lMH1g lab=ip}
C {devices/lab_pin.sym} 100 250 0 1 {name=lMH1b lab=vss}
T {vgc master MC: composite unit, diode-connected, vdd-referenced (R2, R9); XA stays 4u/2u: no copy's
ratio rests on it, and a larger gate on vgc costs the R2 loop margin} 500 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MCA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 470 20 440 {}
N 20 530 20 560 {}
N -20 500 -60 500 {}
N 20 500 100 500 {}
C {devices/lab_pin.sym} 20 440 0 1 {name=lMCAs lab=vdd}
C {devices/lab_pin.sym} 20 560 0 1 {name=lMCAd lab=pc}
C {devices/lab_pin.sym} -60 500 0 0 {name=lMCAg lab=vgc}
C {devices/lab_pin.sym} 100 500 0 1 {name=lMCAb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MCB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 650 20 620 {}
N 20 710 20 740 {}
N -20 680 -60 680 {}
N 20 680 100 680 {}
C {devices/lab_pin.sym} 20 620 0 1 {name=lMCBs lab=pc}
C {devices/lab_pin.sym} 20 740 0 1 {name=lMCBd lab=vgc}
C {devices/lab_pin.sym} -60 680 0 0 {name=lMCBg lab=vgc}
C {devices/lab_pin.sym} 100 680 0 1 {name=lMCBb lab=vdd}
T {R2: x/I_C; 1800 um of 0.5 um rppd (3600 squares) for I_C 169 nA at tt 27 C (schematic), which keeps the sink MS at the
ff/wcs crossings above where it was (design note "The trim's reach missed the process crossings")} 500 900 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 920 0 0 {name=R2 w=0.5u l=1800u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 890 20 860 {}
N 20 950 20 980 {}
C {devices/lab_pin.sym} 20 860 0 1 {name=lR2a lab=x}
C {devices/lab_pin.sym} 20 980 0 1 {name=lR2b lab=vss}
T {CD 72 x 72 um (7.8 pF): dominant pole of the R2 loop at ip; 72 rather than 60 um since the
larger x and isc copies load vgc (R2 loop at ss, -40 C, 0.9 V, bcs: 58.7 deg with 68 um, 61.7
with 72 um; schematic)} 500 1130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 20 1150 0 0 {name=CD model=cap_cmim w=72u l=72u m=1 spiceprefix=X}
N 20 1120 20 1090 {}
N 20 1180 20 1210 {}
C {devices/lab_pin.sym} 20 1090 0 1 {name=lCDa lab=ip}
C {devices/lab_pin.sym} 20 1210 0 1 {name=lCDb lab=vss}
T {Curvature} 1400 -120 0 0 0.35 0.35 {}
T {MN_K: one unit 2u/2u, diode, at I_P (from the mirror's ik copy of vg)} 1900 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNK w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -30 1420 -60 {}
N 1420 30 1420 60 {}
N 1380 0 1340 0 {}
N 1420 0 1500 0 {}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=lMNKs lab=ik}
C {devices/lab_pin.sym} 1420 60 0 1 {name=lMNKd lab=vss}
C {devices/lab_pin.sym} 1340 0 0 0 {name=lMNKg lab=ik}
C {devices/lab_pin.sym} 1500 0 0 1 {name=lMNKb lab=vss}
T {MN_C2: twelve units 2u/2u (MNC2[11:0]) at 1.5 I_C, matched to MN_K: the same r as eight units at I_C
(8:1 keeps r one sign, R1), with half an I_C more through the sink MS (R23)} 1900 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=MNC2[11:0] w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 220 1420 190 {}
N 1420 280 1420 310 {}
N 1380 250 1340 250 {}
N 1420 250 1500 250 {}
C {devices/lab_pin.sym} 1420 190 0 1 {name=lMNC2s lab=c2}
C {devices/lab_pin.sym} 1420 310 0 1 {name=lMNC2d lab=r}
C {devices/lab_pin.sym} 1340 250 0 0 {name=lMNC2g lab=ik}
C {devices/lab_pin.sym} 1500 250 0 1 {name=lMNC2b lab=vss}
T {MS: 1u/16u sink for 1.5 I_C and what the divider returns at r (R23); long, so its V_GS
keeps MN_C2's drain well above its source r when fast and hot (at 2u/16u MN_C2 ran near four
V_T of V_DS there and the fast curve fell 3.7 mV above 95 C: design note on the trim budget);
1u rather than 0.5u so that at slow, with I_C at 1800 um of R2, c2 stays 0.29 V below vdd and
the c2 copy saturated, which the follower loop needs (design note "The trim's reach missed
the process crossings")} 1900 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MS w=1u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 470 1420 440 {}
N 1420 530 1420 560 {}
N 1380 500 1340 500 {}
N 1420 500 1500 500 {}
C {devices/lab_pin.sym} 1420 440 0 1 {name=lMSs lab=r}
C {devices/lab_pin.sym} 1420 560 0 1 {name=lMSd lab=ms_s}
C {devices/lab_pin.sym} 1340 500 0 0 {name=lMSg lab=ms}
C {devices/lab_pin.sym} 1500 500 0 1 {name=lMSb lab=vss}
T {RDA, RDB: 200u and 600u (1600 squares in all): rt = 3/4 of r plus I_P*(RDA || RDB); the
3/4 weight gave the least worst-corner TC of 1, 0.9, 0.75, 0.6 and 0.5 in scratch fits over
the three corners (53 / 59 / 58 ppm/C with 0.75)} 1900 730 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1420 750 0 0 {name=RDA w=0.5u l=200u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1420 720 1420 690 {}
N 1420 780 1420 810 {}
C {devices/lab_pin.sym} 1420 690 0 1 {name=lRDAa lab=r}
C {devices/lab_pin.sym} 1420 810 0 1 {name=lRDAb lab=rt}
C {sg13g2_pr/rppd.sym} 1420 930 0 0 {name=RDB w=0.5u l=600u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1420 900 1420 870 {}
N 1420 960 1420 990 {}
C {devices/lab_pin.sym} 1420 870 0 1 {name=lRDBa lab=rt}
C {devices/lab_pin.sym} 1420 990 0 1 {name=lRDBb lab=vss}
