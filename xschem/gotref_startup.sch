v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gotref_startup: start-up of Gotref (architecture §2; second review, case 1).
The mirror's isense copy charges the sense node isense to vdd once the core runs.
While isense is low, the skewed inverter MIP/MIN drives en high and MS pulls vg
down, which turns the core on. Once up, isense sits at vdd, en at vss, and every
device is off: the start-up draws leakage only.
When vdd falls, MR (a diode from isense to vdd) discharges the sense node, so a
short power-off re-arms the start-up (isense 25 mV after 2 ms off at -40 C, tt).
Stacks at the slow corner (ss, 0.9 V, -40 C; schematic op, running):
  vdd 0.900 - MIP (off, gate 0.900) - en 0.000 - MIN (on) - vss
  vg 0.479 - MS (off, gate 0) - vss;  isense 0.900 - MR (off, V_GS 0) - vdd
Junction areas: the kit's subcircuits compute as, ad, ps, pd from w and ng.} -700 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 80 0 0 {name=p3 lab=vg}
C {devices/iopin.sym} -700 120 0 0 {name=p4 lab=isense}
T {skewed inverter: strong PMOS, weak long NMOS, so its threshold sits high and a
half-discharged sense node still reads as "not running"} 400 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -60 {}
N 20 30 20 60 {}
N 20 60 20 90 {}
N -20 0 -60 0 {}
N 20 0 100 0 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 20 60 0 1 {name=p6 lab=en}
C {devices/lab_pin.sym} -60 0 0 0 {name=p7 lab=isense}
C {devices/lab_pin.sym} 100 0 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MIN w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 150 20 180 {}
N -20 120 -60 120 {}
N 20 120 100 120 {}
C {devices/lab_pin.sym} 20 180 0 1 {name=p9 lab=vss}
C {devices/lab_pin.sym} -60 120 0 0 {name=p10 lab=isense}
C {devices/lab_pin.sym} 100 120 0 1 {name=p11 lab=vss}
T {MS: pulls vg while en is high; 0.5u/2u sinks a few uA, enough to start the core
within a few us and small enough that the amplifier can take over} 400 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MS w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 370 20 340 {}
N 20 430 20 460 {}
N -20 400 -60 400 {}
N 20 400 100 400 {}
C {devices/lab_pin.sym} 20 340 0 1 {name=p12 lab=vg}
C {devices/lab_pin.sym} 20 460 0 1 {name=p13 lab=vss}
C {devices/lab_pin.sym} -60 400 0 0 {name=p14 lab=en}
C {devices/lab_pin.sym} 100 400 0 1 {name=p15 lab=vss}
T {MR: reset diode from isense to vdd; conducts only when vdd falls below isense} 400 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MR w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 620 20 590 {}
N 20 680 20 710 {}
N -20 650 -60 650 {}
N 20 650 100 650 {}
C {devices/lab_pin.sym} 20 590 0 1 {name=p16 lab=isense}
C {devices/lab_pin.sym} 20 710 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} -60 650 0 0 {name=p18 lab=isense}
C {devices/lab_pin.sym} 100 650 0 1 {name=p19 lab=vss}
T {CS 8 x 8 um (96 fF): holds isense low during the supply ramp} 400 880 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 20 900 0 0 {name=CS model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 20 870 20 840 {}
N 20 930 20 960 {}
C {devices/lab_pin.sym} 20 840 0 1 {name=p20 lab=isense}
C {devices/lab_pin.sym} 20 960 0 1 {name=p21 lab=vss}
T {estimated wire loads} 400 1130 0 0 0.25 0.25 {}
C {devices/capa.sym} 20 1150 0 0 {name=CW1 value=5f m=1}
N 20 1120 20 1090 {}
N 20 1180 20 1210 {}
C {devices/lab_pin.sym} 20 1090 0 1 {name=p22 lab=en}
C {devices/lab_pin.sym} 20 1210 0 1 {name=p23 lab=vss}
