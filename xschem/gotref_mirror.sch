v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gotref_mirror: composite (self-cascode) PMOS copies of the three gate lines of Gotref
(architecture §2; review R2, R6, R9; second review, case 2).
Every copy is the master's unit (XA 4u/2u at the source side, XB 16u/0.5u ng=4 at the
drain side) or a width-scaled unit, sources and wells at vdd. Each copy has its own
port, so that the branch bench measures every one:
  ip     1 x vg   -> ctat, MN_C (I_P)
  vgn    1 x vg   -> ctat, MN_C2 drain: the I_P feed of the R3 loop
  ic     1 x vgc  -> ctat, MN_K (I_C)
  ib     2 x vg   -> amp, tail (2 I_P: each half carries I_P, as M6 does)
  isense 1 x vg   -> startup sense node (charges it; no DC current once up)
  isp  1.333 x vg -> rdac top (a*I_P)
  isc    1 x vgc  -> rdac top (b*I_C)
  icv    1 x vgn  -> rdac, low in the string (c*I_X), full size (>= 100 nA)
  x      1 x vgc  -> ctat, top of R2 (the R2 loop's copy)
  r      1 x vgn  -> ctat, top of R3 (the R3 loop's output device)
Stacks at the slow corner (ss, 0.9 V, -40 C; schematic op):
  vdd 0.900 - copy (XA, XB; V_SD 0.38 V at the rdac top 0.522 V) - port
  vg 0.479, vgc 0.453, vgn 0.457: every copy keeps V_SD >= 0.2 V.
Junction areas: the kit's subcircuits compute as, ad, ps, pd from w and ng.} -700 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 80 0 0 {name=p3 lab=vg}
C {devices/ipin.sym} -700 120 0 0 {name=p4 lab=vgc}
C {devices/iopin.sym} -700 160 0 0 {name=p5 lab=vgn}
C {devices/opin.sym} -700 200 0 0 {name=p6 lab=ip}
C {devices/opin.sym} -700 240 0 0 {name=p7 lab=ic}
C {devices/opin.sym} -700 280 0 0 {name=p8 lab=ib}
C {devices/opin.sym} -700 320 0 0 {name=p9 lab=isense}
C {devices/opin.sym} -700 360 0 0 {name=p10 lab=isp}
C {devices/opin.sym} -700 400 0 0 {name=p11 lab=isc}
C {devices/opin.sym} -700 440 0 0 {name=p12 lab=icv}
C {devices/opin.sym} -700 480 0 0 {name=p13 lab=x}
C {devices/opin.sym} -700 520 0 0 {name=p14 lab=r}
T {ip: one unit on vg} 300 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=IPA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -60 {}
N 20 30 20 60 {}
N 20 60 20 90 {}
N -20 0 -60 0 {}
N 20 0 100 0 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p15 lab=vdd}
C {devices/lab_pin.sym} 20 60 0 1 {name=p16 lab=a1}
C {devices/lab_pin.sym} -60 0 0 0 {name=p17 lab=vg}
C {devices/lab_pin.sym} 100 0 0 1 {name=p18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=IPB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 150 20 180 {}
N -20 120 -60 120 {}
N 20 120 100 120 {}
C {devices/lab_pin.sym} 20 180 0 1 {name=p19 lab=ip}
C {devices/lab_pin.sym} -60 120 0 0 {name=p20 lab=vg}
C {devices/lab_pin.sym} 100 120 0 1 {name=p21 lab=vdd}
T {vgn feed: one unit on vg (MN_C2 must carry I_P)} 300 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=INA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 370 20 340 {}
N 20 430 20 460 {}
N 20 460 20 490 {}
N -20 400 -60 400 {}
N 20 400 100 400 {}
C {devices/lab_pin.sym} 20 340 0 1 {name=p22 lab=vdd}
C {devices/lab_pin.sym} 20 460 0 1 {name=p23 lab=a2}
C {devices/lab_pin.sym} -60 400 0 0 {name=p24 lab=vg}
C {devices/lab_pin.sym} 100 400 0 1 {name=p25 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=INB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 550 20 580 {}
N -20 520 -60 520 {}
N 20 520 100 520 {}
C {devices/lab_pin.sym} 20 580 0 1 {name=p26 lab=vgn}
C {devices/lab_pin.sym} -60 520 0 0 {name=p27 lab=vg}
C {devices/lab_pin.sym} 100 520 0 1 {name=p28 lab=vdd}
T {ic: one unit on vgc} 300 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=ICA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 770 20 740 {}
N 20 830 20 860 {}
N 20 860 20 890 {}
N -20 800 -60 800 {}
N 20 800 100 800 {}
C {devices/lab_pin.sym} 20 740 0 1 {name=p29 lab=vdd}
C {devices/lab_pin.sym} 20 860 0 1 {name=p30 lab=a3}
C {devices/lab_pin.sym} -60 800 0 0 {name=p31 lab=vgc}
C {devices/lab_pin.sym} 100 800 0 1 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=ICB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 950 20 980 {}
N -20 920 -60 920 {}
N 20 920 100 920 {}
C {devices/lab_pin.sym} 20 980 0 1 {name=p33 lab=ic}
C {devices/lab_pin.sym} -60 920 0 0 {name=p34 lab=vgc}
C {devices/lab_pin.sym} 100 920 0 1 {name=p35 lab=vdd}
T {ib: two units on vg, so each half of the input pair carries I_P (>= 100 nA at slow)} 300 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=IBA w=4u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 20 1170 20 1140 {}
N 20 1230 20 1260 {}
N 20 1260 20 1290 {}
N -20 1200 -60 1200 {}
N 20 1200 100 1200 {}
C {devices/lab_pin.sym} 20 1140 0 1 {name=p36 lab=vdd}
C {devices/lab_pin.sym} 20 1260 0 1 {name=p37 lab=a4}
C {devices/lab_pin.sym} -60 1200 0 0 {name=p38 lab=vg}
C {devices/lab_pin.sym} 100 1200 0 1 {name=p39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=IBB w=16u l=0.5u ng=4 m=2 model=sg13_lv_pmos spiceprefix=X}
N 20 1350 20 1380 {}
N -20 1320 -60 1320 {}
N 20 1320 100 1320 {}
C {devices/lab_pin.sym} 20 1380 0 1 {name=p40 lab=ib}
C {devices/lab_pin.sym} -60 1320 0 0 {name=p41 lab=vg}
C {devices/lab_pin.sym} 100 1320 0 1 {name=p42 lab=vdd}
T {isense: one unit on vg; once up it pulls the sense node to vdd and carries no current} 300 1580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=ISA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1570 20 1540 {}
N 20 1630 20 1660 {}
N 20 1660 20 1690 {}
N -20 1600 -60 1600 {}
N 20 1600 100 1600 {}
C {devices/lab_pin.sym} 20 1540 0 1 {name=p43 lab=vdd}
C {devices/lab_pin.sym} 20 1660 0 1 {name=p44 lab=a5}
C {devices/lab_pin.sym} -60 1600 0 0 {name=p45 lab=vg}
C {devices/lab_pin.sym} 100 1600 0 1 {name=p46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1720 0 0 {name=ISB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1750 20 1780 {}
N -20 1720 -60 1720 {}
N 20 1720 100 1720 {}
C {devices/lab_pin.sym} 20 1780 0 1 {name=p47 lab=isense}
C {devices/lab_pin.sym} -60 1720 0 0 {name=p48 lab=vg}
C {devices/lab_pin.sym} 100 1720 0 1 {name=p49 lab=vdd}
T {isp: 1.333 units on vg (widths x 1.333); a/b = 1.333 balances the linear TC} 1600 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=SPA w=5.33u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -30 1320 -60 {}
N 1320 30 1320 60 {}
N 1320 60 1320 90 {}
N 1280 0 1240 0 {}
N 1320 0 1400 0 {}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=p50 lab=vdd}
C {devices/lab_pin.sym} 1320 60 0 1 {name=p51 lab=a6}
C {devices/lab_pin.sym} 1240 0 0 0 {name=p52 lab=vg}
C {devices/lab_pin.sym} 1400 0 0 1 {name=p53 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=SPB w=21.33u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 150 1320 180 {}
N 1280 120 1240 120 {}
N 1320 120 1400 120 {}
C {devices/lab_pin.sym} 1320 180 0 1 {name=p54 lab=isp}
C {devices/lab_pin.sym} 1240 120 0 0 {name=p55 lab=vg}
C {devices/lab_pin.sym} 1400 120 0 1 {name=p56 lab=vdd}
T {isc: one unit on vgc} 1600 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=SCA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 370 1320 340 {}
N 1320 430 1320 460 {}
N 1320 460 1320 490 {}
N 1280 400 1240 400 {}
N 1320 400 1400 400 {}
C {devices/lab_pin.sym} 1320 340 0 1 {name=p57 lab=vdd}
C {devices/lab_pin.sym} 1320 460 0 1 {name=p58 lab=a7}
C {devices/lab_pin.sym} 1240 400 0 0 {name=p59 lab=vgc}
C {devices/lab_pin.sym} 1400 400 0 1 {name=p60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=SCB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 550 1320 580 {}
N 1280 520 1240 520 {}
N 1320 520 1400 520 {}
C {devices/lab_pin.sym} 1320 580 0 1 {name=p61 lab=isc}
C {devices/lab_pin.sym} 1240 520 0 0 {name=p62 lab=vgc}
C {devices/lab_pin.sym} 1400 520 0 1 {name=p63 lab=vdd}
T {icv: one unit on vgn (I_X 167 nA at tt 27 C)} 1600 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=SNA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 770 1320 740 {}
N 1320 830 1320 860 {}
N 1320 860 1320 890 {}
N 1280 800 1240 800 {}
N 1320 800 1400 800 {}
C {devices/lab_pin.sym} 1320 740 0 1 {name=p64 lab=vdd}
C {devices/lab_pin.sym} 1320 860 0 1 {name=p65 lab=a8}
C {devices/lab_pin.sym} 1240 800 0 0 {name=p66 lab=vgn}
C {devices/lab_pin.sym} 1400 800 0 1 {name=p67 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 920 0 0 {name=SNB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 950 1320 980 {}
N 1280 920 1240 920 {}
N 1320 920 1400 920 {}
C {devices/lab_pin.sym} 1320 980 0 1 {name=p68 lab=icv}
C {devices/lab_pin.sym} 1240 920 0 0 {name=p69 lab=vgn}
C {devices/lab_pin.sym} 1400 920 0 1 {name=p70 lab=vdd}
T {x: one unit on vgc, closes the R2 loop through R2 (I_C)} 1600 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MXA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 1170 1320 1140 {}
N 1320 1230 1320 1260 {}
N 1320 1260 1320 1290 {}
N 1280 1200 1240 1200 {}
N 1320 1200 1400 1200 {}
C {devices/lab_pin.sym} 1320 1140 0 1 {name=p71 lab=vdd}
C {devices/lab_pin.sym} 1320 1260 0 1 {name=p72 lab=px}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=p73 lab=vgc}
C {devices/lab_pin.sym} 1400 1200 0 1 {name=p74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1320 0 0 {name=MXB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 1350 1320 1380 {}
N 1280 1320 1240 1320 {}
N 1320 1320 1400 1320 {}
C {devices/lab_pin.sym} 1320 1380 0 1 {name=p75 lab=x}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=p76 lab=vgc}
C {devices/lab_pin.sym} 1400 1320 0 1 {name=p77 lab=vdd}
T {r: one unit on vgn, closes the R3 loop; carries I_X into R3} 1600 1580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=MNA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 1570 1320 1540 {}
N 1320 1630 1320 1660 {}
N 1320 1660 1320 1690 {}
N 1280 1600 1240 1600 {}
N 1320 1600 1400 1600 {}
C {devices/lab_pin.sym} 1320 1540 0 1 {name=p78 lab=vdd}
C {devices/lab_pin.sym} 1320 1660 0 1 {name=p79 lab=pn}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=p80 lab=vgn}
C {devices/lab_pin.sym} 1400 1600 0 1 {name=p81 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1720 0 0 {name=MNB w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 1750 1320 1780 {}
N 1280 1720 1240 1720 {}
N 1320 1720 1400 1720 {}
C {devices/lab_pin.sym} 1320 1780 0 1 {name=p82 lab=r}
C {devices/lab_pin.sym} 1240 1720 0 0 {name=p83 lab=vgn}
C {devices/lab_pin.sym} 1400 1720 0 1 {name=p84 lab=vdd}
T {estimated wire loads (the gate lines run the length of the mirror)} 400 1980 0 0 0.25 0.25 {}
C {devices/capa.sym} 20 2000 0 0 {name=CW1 value=20f m=1}
N 20 1970 20 1940 {}
N 20 2030 20 2060 {}
C {devices/lab_pin.sym} 20 1940 0 1 {name=p85 lab=vg}
C {devices/lab_pin.sym} 20 2060 0 1 {name=p86 lab=vss}
C {devices/capa.sym} 140 2000 0 0 {name=CW2 value=20f m=1}
N 140 1970 140 1940 {}
N 140 2030 140 2060 {}
C {devices/lab_pin.sym} 140 1940 0 1 {name=p87 lab=vgc}
C {devices/lab_pin.sym} 140 2060 0 1 {name=p88 lab=vss}
C {devices/capa.sym} 260 2000 0 0 {name=CW3 value=20f m=1}
N 260 1970 260 1940 {}
N 260 2030 260 2060 {}
C {devices/lab_pin.sym} 260 1940 0 1 {name=p89 lab=vgn}
C {devices/lab_pin.sym} 260 2060 0 1 {name=p90 lab=vss}
