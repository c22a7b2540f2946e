v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gotref_rdac: output resistor and one-hot trim taps of Gotref (architecture §2, §3;
review R4, R7; second review, case 2).
An rppd string from isum down to vss: the summed copies isp + isc enter at the top
(isum) and flow through the whole string (the curvature term rides on isc, design
review R11). Tap k (t0 .. t30, and isum as tap 31) sits at 344 + 4*k mV at tt 27 C, with
400 mV at code 14, where the untrimmed spread of the process and passive crossings with
3-sigma mismatch fits inside what codes 0 and 31 reach (R4, R13: 344-468 mV). One NMOS switch per tap joins it to the common line vsw; the trim decoder
drives tap k high to select it, every other gate low (one-hot, one switch in the path, R7).
Output filter (design review R21): CF on isum and RF from vsw to vref, with the 2 pF load, keep the
supply ripple that the copies' current carries above 10 kHz off vref (least PSRR 1 kHz to 1 MHz 36-37 dB).
Switch choice (design note): a PMOS switch with only the tap voltage on its gate does
not turn on at ss, -40 C (R_on ~ 3 GOhm for 0.3u/0.13u); an NMOS with vdd on its gate
does. L = 0.5 um (lower V_TH than 0.13 um): R_on 2.45 MOhm at the highest tap of the slow
corner (0.52 V; ss, 0.9 V, -40 C), R_on x 2 pF = 4.9 us <= 10 us (0.13 um: 521 MOhm);
gate current 103 pA at ff, 1.32 V, 125 C into a tap about 0.7 MOhm above vss: 0.07 mV
<= 0.3 mV (single-switch op runs, R7).
Stacks at the slow corner (ss, 0.9 V, -40 C; schematic op):
  isum - 31 x RS - t0 - RB - vss   (values in the core's op, architecture §3)
  tap gate 0.900 - switch - vref (V_GS 0.47 V over the tap)
Junction areas: the kit's subcircuits compute as, ad, ps, pd from w and ng.} -700 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 80 0 0 {name=p3 lab=isum}
C {devices/ipin.sym} -700 160 0 0 {name=p5 lab=tap[0..31]}
C {devices/opin.sym} -700 200 0 0 {name=p6 lab=vref}
T {RB: 86 unit segments in series (each as RS, 18.155 um), so that the taps ratio as drawn: every
segment of the string is the same unit with its own contact heads (70 Ohm an end, TC1 -950 ppm/K);
tap 0 sits at 86/100 of the code-14 voltage (344 + 4 k mV), R(t14) = 100 units = 935.9 kOhm at tt
27 C (507.8 Ohm/um of body, 140 Ohm of heads a segment, from the kit's model); the unit is 1.1 times
its first length so that the copies into the string carry less (power row); the heads lower the
string's TC a little and tilt Vref(T) (design note "The drawn string's contact heads tilted Vref(T)")
(instance array RB85 .. RB0: RB85 from t0 to rb84, RB0 from rb0 to vss)} 400 230 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 250 0 0 {name=RB[85..0] w=0.5u l=18.155u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 220 20 190 {}
N 20 280 20 310 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=p9 lab=t0,rb[84..0]}
C {devices/lab_pin.sym} 20 310 0 1 {name=p10 lab=rb[84..0],vss}
T {RS: 31 steps of one unit segment, 18.155 um (9.36 kOhm with its heads at tt 27 C): 4.0 mV at isp + isc = 427 nA
(instance array RS30 .. RS0: RSk from t(k+1) to tk, RS30 from isum to t30)} 400 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 500 0 0 {name=RS[30..0] w=0.5u l=18.155u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 470 20 440 {}
N 20 530 20 560 {}
C {devices/lab_pin.sym} 20 440 0 1 {name=p11 lab=isum,t[30..1]}
C {devices/lab_pin.sym} 20 560 0 1 {name=p12 lab=t[30..0]}
T {tap switches: NMOS 0.3u/0.5u, gate from the decoder (high = on), bulk at vss
(instance array SW31 .. SW0: SWk joins tk to vsw, SW31 joins isum; vsw reaches vref through RF)} 400 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=SW[31..0] w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 720 20 690 {}
N 20 780 20 810 {}
N -20 750 -60 750 {}
N 20 750 100 750 {}
C {devices/lab_pin.sym} 20 690 0 1 {name=p13 lab=vsw}
C {devices/lab_pin.sym} 20 810 0 1 {name=p14 lab=isum,t[30..0]}
C {devices/lab_pin.sym} -60 750 0 0 {name=p15 lab=tap[31..0]}
C {devices/lab_pin.sym} 100 750 0 1 {name=p16 lab=vss}
T {RF: 5910 um of 0.5 um rppd (11820 squares, about 3 MOhm at tt 27 C), from the switches' common line
vsw to the pin vref: with the 2 pF load a pole near 27 kHz, the second of the output filter; sized
with CF for psrr_min_db >= 33 dB from 1 kHz to 1 MHz at tt, slow and fast (2 MOhm gave 36 dB on the
first core, 30.3 dB on the redrawn one); no longer, since its 6 us with the load adds some 30 us to each start-up;
no dc flows in it (the load takes none), so Vref is the tap's voltage (design note "PSRR above
10 kHz: the gate lines leave vdd", design review R21)} 400 1230 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 1250 0 0 {name=RF w=0.5u l=5910u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 1220 20 1190 {}
N 20 1280 20 1310 {}
C {devices/lab_pin.sym} 20 1190 0 1 {name=p19 lab=vsw}
C {devices/lab_pin.sym} 20 1310 0 1 {name=p20 lab=vref}
T {CF: MIM 20 x 20 um (0.6 pF) on the summing node isum, the string's top (about 1 MOhm to vss):
the first pole of the output filter, near 270 kHz, where the copies' current carries the supply
ripple (their gate lines leave vdd above 10 kHz); 400 um^2 of MIM, which may sit over the string;
without it RF alone leaves 30.1 dB at tt (3 MOhm alone 34.6), and 20 x 20 um with RF keeps 3 dB over
the 33 dB aim at every corner (design note)} 400 1430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 20 1450 0 0 {name=CF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 20 1420 20 1390 {}
N 20 1480 20 1510 {}
C {devices/lab_pin.sym} 20 1390 0 1 {name=p21 lab=isum}
C {devices/lab_pin.sym} 20 1510 0 1 {name=p22 lab=vss}
