# Gotref crossings (Gotref specification, §12)

Generated file: written by benches/crossings_table.py from one run of `make crossings`; do not edit, run it again.
Run finished 2026-12-25 06:59; command:

    signoff sim -j 2 benches/crossings.toml icmr loop branch startup trim --corner ss_m40_0v90_wcs,ss_125_0v90_wcs,ff_125_0v90_bcs,ff_m40_1v32_bcs,ss_m40_0v90_bcs,ss_125_0v90_bcs,ff_125_0v90_wcs,ff_m40_1v32_wcs --samples 0 --out build/crossings

Each block's shortest bench once at the crossings of the specification's ranges (benches/crossings.toml: ss -40 C 0.9 V, ss 125 C 0.9 V, ff 125 C 0.9 V, ff -40 C 1.32 V, each with its process's own passives and with the opposite ones), every row of signoff/gotref.toml on those benches judged there. Figures are from the schematic unless the table says otherwise.

## Rows, as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit on transistors, trim logic included: \|Vref - 400 mV\| / 400 mV at the best code found at 27 C and 1.0 V, confirmed by a transient through the trim pins | at most 0.75 | 0.4496 | % | ff_125_0v90_bcs temp=27 vdd=1.0 | 0.0959 | 0.4496 | met on the schematic |
| the same at each corner's own process, supply and temperature, with the best code found there: the whole circuit does its job at every corner | at most 0.75 | 0.5395 | % | ss_125_0v90_wcs | 0.0699 | 0.5395 | met on the schematic |
| from the supply crossing 0.9 V to Vref within 1% of its final value, 2 pF load, for each supply ramp | at most 200 | 125.52 | us | ss_m40_0v90_wcs tramp=10u | 0 | 125.52 | met on the schematic |
| the amplifier's loop, broken without moving its operating point, 2 pF on Vref | at least 55 | 54.38 | deg | ss_m40_0v90_bcs | 54.38 | 68.37 | missed on the schematic |
| the amplifier's operating input common mode lies inside its input range by this much; §3 names 0.9 V, slow, -40 C | at least 0 | 50.717 | mV | ff_m40_1v32_wcs | 50.717 | 113.23 | met on the schematic |
| the least current of any branch from -40 to 125 C | at least 100 | 50.034 | nA | ff_m40_1v32_wcs | 50.034 | 139.92 | missed on the schematic |
| case 1: the power-up after 20 us off settles within 1 % by 200 us after 0.9 V | at most 200 | 88.564 | us | ss_m40_0v90_bcs tramp=10u | 0 | 88.564 | met on the schematic |
| case 1: the power-up after 2 ms off settles within 1 % by 200 us after 0.9 V | at most 200 | 114 | us | ss_m40_0v90_wcs tramp=10u | 0 | 114 | met on the schematic |
| case 2: the a*I_P copy into the output string, at its own mirror port, -40 to 125 C | at least 100 | 144.39 | nA | ff_125_0v90_wcs | 144.39 | 183.65 | met on the schematic |
| case 2: the b*I_C copy into the output string, at its own mirror port, -40 to 125 C | at least 100 | 73.005 | nA | ff_125_0v90_wcs | 73.005 | 182.78 | missed on the schematic |
| case 2: the curvature copy, full size, into the string below the taps, -40 to 125 C | at least 100 | 50.034 | nA | ff_m40_1v32_wcs | 50.034 | 205 | missed on the schematic |
| case 4: the first power-up's final Vref at the corner's best code (the bench also fails any power-up outside 0.75 %) | at least 397, at most 403 | 397.84 | mV | ss_125_0v90_wcs tramp=10u | 397.84 | 401.7 | met on the schematic |
| case 5: phase margin of the R2 V->I loop of ctat, broken at x | at least 55 | 54.38 | deg | ss_m40_0v90_bcs | 54.38 | 76.34 | missed on the schematic |
| case 5: phase margin of the R3 V->I loop of ctat, broken at r | at least 55 | 77.65 | deg | ss_m40_0v90_bcs | 77.65 | 90.33 | met on the schematic |
| design review R14: from the zero state (supply up; vg, vgc, vgn and isense at vdd), Vref within 1 % of its final value, itself within 0.75 % of 400 mV | at most 200 |  | us |  |  |  | not measured |
| design review R13: the trim search at 27 C, 1.0 V at ss and ff, each with res and cap bcs and wcs: the best code keeps two codes of guard at each end | at least 2, at most 29 | 0 |  | ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0 | 0 | 26 | missed on the schematic |

## Signoff's output

```
trim ss_m40_0v90_wcs temp=27 vdd=1.0: tap0_mv=390.22, tap1_mv=394.92, tap2_mv=399.62, tap3_mv=404.32, tap4_mv=409.02, tap5_mv=413.72, tap6_mv=418.42, tap7_mv=423.12, tap8_mv=427.82, tap9_mv=432.52, tap10_mv=437.22, tap11_mv=441.92, tap12_mv=446.62, tap13_mv=451.32, tap14_mv=456.02, tap15_mv=460.72, tap16_mv=465.42, tap17_mv=470.12, tap18_mv=474.82, tap19_mv=479.52, tap20_mv=484.22, tap21_mv=488.92, tap22_mv=493.62, tap23_mv=498.32, tap24_mv=503.02, tap25_mv=507.72, tap26_mv=512.42, tap27_mv=517.12, tap28_mv=521.82, tap29_mv=526.52 and 6 more
trim ss_125_0v90_wcs temp=27 vdd=1.0: tap0_mv=390.22, tap1_mv=394.92, tap2_mv=399.62, tap3_mv=404.32, tap4_mv=409.02, tap5_mv=413.72, tap6_mv=418.42, tap7_mv=423.12, tap8_mv=427.82, tap9_mv=432.52, tap10_mv=437.22, tap11_mv=441.92, tap12_mv=446.62, tap13_mv=451.32, tap14_mv=456.02, tap15_mv=460.72, tap16_mv=465.42, tap17_mv=470.12, tap18_mv=474.82, tap19_mv=479.52, tap20_mv=484.22, tap21_mv=488.92, tap22_mv=493.62, tap23_mv=498.32, tap24_mv=503.02, tap25_mv=507.72, tap26_mv=512.42, tap27_mv=517.12, tap28_mv=521.82, tap29_mv=526.52 and 6 more
trim ff_125_0v90_bcs temp=27 vdd=1.0: tap0_mv=309.22, tap1_mv=313.09, tap2_mv=316.96, tap3_mv=320.82, tap4_mv=324.69, tap5_mv=328.56, tap6_mv=332.43, tap7_mv=336.3, tap8_mv=340.17, tap9_mv=344.04, tap10_mv=347.91, tap11_mv=351.78, tap12_mv=355.65, tap13_mv=359.51, tap14_mv=363.38, tap15_mv=367.25, tap16_mv=371.12, tap17_mv=374.99, tap18_mv=378.86, tap19_mv=382.73, tap20_mv=386.6, tap21_mv=390.47, tap22_mv=394.33, tap23_mv=398.2, tap24_mv=402.07, tap25_mv=405.94, tap26_mv=409.81, tap27_mv=413.68, tap28_mv=417.55, tap29_mv=421.42 and 6 more
trim ff_m40_1v32_bcs temp=27 vdd=1.0: tap0_mv=309.22, tap1_mv=313.09, tap2_mv=316.96, tap3_mv=320.82, tap4_mv=324.69, tap5_mv=328.56, tap6_mv=332.43, tap7_mv=336.3, tap8_mv=340.17, tap9_mv=344.04, tap10_mv=347.91, tap11_mv=351.78, tap12_mv=355.65, tap13_mv=359.51, tap14_mv=363.38, tap15_mv=367.25, tap16_mv=371.12, tap17_mv=374.99, tap18_mv=378.86, tap19_mv=382.73, tap20_mv=386.6, tap21_mv=390.47, tap22_mv=394.33, tap23_mv=398.2, tap24_mv=402.07, tap25_mv=405.94, tap26_mv=409.81, tap27_mv=413.68, tap28_mv=417.55, tap29_mv=421.42 and 6 more
trim ss_m40_0v90_bcs temp=27 vdd=1.0: tap0_mv=398.47, tap1_mv=403.28, tap2_mv=408.1, tap3_mv=412.91, tap4_mv=417.72, tap5_mv=422.54, tap6_mv=427.35, tap7_mv=432.16, tap8_mv=436.98, tap9_mv=441.79, tap10_mv=446.6, tap11_mv=451.42, tap12_mv=456.23, tap13_mv=461.04, tap14_mv=465.86, tap15_mv=470.67, tap16_mv=475.48, tap17_mv=480.3, tap18_mv=485.11, tap19_mv=489.92, tap20_mv=494.74, tap21_mv=499.55, tap22_mv=504.36, tap23_mv=509.18, tap24_mv=513.99, tap25_mv=518.8, tap26_mv=523.62, tap27_mv=528.43, tap28_mv=533.24, tap29_mv=538.06 and 6 more
trim ss_125_0v90_bcs temp=27 vdd=1.0: tap0_mv=398.47, tap1_mv=403.28, tap2_mv=408.1, tap3_mv=412.91, tap4_mv=417.72, tap5_mv=422.54, tap6_mv=427.35, tap7_mv=432.16, tap8_mv=436.98, tap9_mv=441.79, tap10_mv=446.6, tap11_mv=451.42, tap12_mv=456.23, tap13_mv=461.04, tap14_mv=465.86, tap15_mv=470.67, tap16_mv=475.48, tap17_mv=480.3, tap18_mv=485.11, tap19_mv=489.92, tap20_mv=494.74, tap21_mv=499.55, tap22_mv=504.36, tap23_mv=509.18, tap24_mv=513.99, tap25_mv=518.8, tap26_mv=523.62, tap27_mv=528.43, tap28_mv=533.24, tap29_mv=538.06 and 6 more
trim ff_125_0v90_wcs temp=27 vdd=1.0: tap0_mv=301.4, tap1_mv=305.16, tap2_mv=308.92, tap3_mv=312.68, tap4_mv=316.43, tap5_mv=320.19, tap6_mv=323.95, tap7_mv=327.7, tap8_mv=331.46, tap9_mv=335.22, tap10_mv=338.97, tap11_mv=342.73, tap12_mv=346.49, tap13_mv=350.24, tap14_mv=354, tap15_mv=357.76, tap16_mv=361.51, tap17_mv=365.27, tap18_mv=369.03, tap19_mv=372.79, tap20_mv=376.54, tap21_mv=380.3, tap22_mv=384.06, tap23_mv=387.81, tap24_mv=391.57, tap25_mv=395.33, tap26_mv=399.08, tap27_mv=402.84, tap28_mv=406.6, tap29_mv=410.35 and 6 more
trim ff_m40_1v32_wcs temp=27 vdd=1.0: tap0_mv=301.4, tap1_mv=305.16, tap2_mv=308.92, tap3_mv=312.68, tap4_mv=316.43, tap5_mv=320.19, tap6_mv=323.95, tap7_mv=327.7, tap8_mv=331.46, tap9_mv=335.22, tap10_mv=338.97, tap11_mv=342.73, tap12_mv=346.49, tap13_mv=350.24, tap14_mv=354, tap15_mv=357.76, tap16_mv=361.51, tap17_mv=365.27, tap18_mv=369.03, tap19_mv=372.79, tap20_mv=376.54, tap21_mv=380.3, tap22_mv=384.06, tap23_mv=387.81, tap24_mv=391.57, tap25_mv=395.33, tap26_mv=399.08, tap27_mv=402.84, tap28_mv=406.6, tap29_mv=410.35 and 6 more
trim ss_m40_0v90_wcs: tap0_mv=379.62, tap1_mv=384.2, tap2_mv=388.79, tap3_mv=393.37, tap4_mv=397.96, tap5_mv=402.54, tap6_mv=407.13, tap7_mv=411.71, tap8_mv=416.3, tap9_mv=420.88, tap10_mv=425.47, tap11_mv=430.05, tap12_mv=434.64, tap13_mv=439.22, tap14_mv=443.81, tap15_mv=448.39, tap16_mv=452.97, tap17_mv=457.56, tap18_mv=462.14, tap19_mv=466.73, tap20_mv=471.31, tap21_mv=475.9, tap22_mv=480.48, tap23_mv=485.07, tap24_mv=489.65, tap25_mv=494.24, tap26_mv=498.82, tap27_mv=503.41, tap28_mv=507.99, tap29_mv=512.58 and 6 more
trim ss_125_0v90_wcs: tap0_mv=392.74, tap1_mv=397.84, tap2_mv=402.94, tap3_mv=408.05, tap4_mv=413.15, tap5_mv=418.25, tap6_mv=423.35, tap7_mv=428.46, tap8_mv=433.56, tap9_mv=438.66, tap10_mv=443.76, tap11_mv=448.87, tap12_mv=453.97, tap13_mv=459.07, tap14_mv=464.17, tap15_mv=469.27, tap16_mv=474.38, tap17_mv=479.48, tap18_mv=484.58, tap19_mv=489.69, tap20_mv=494.79, tap21_mv=499.89, tap22_mv=504.99, tap23_mv=510.1, tap24_mv=515.2, tap25_mv=520.3, tap26_mv=525.4, tap27_mv=530.5, tap28_mv=535.61, tap29_mv=540.71 and 6 more
trim ff_125_0v90_bcs: tap0_mv=302, tap1_mv=306.3, tap2_mv=310.6, tap3_mv=314.9, tap4_mv=319.2, tap5_mv=323.5, tap6_mv=327.79, tap7_mv=332.09, tap8_mv=336.39, tap9_mv=340.69, tap10_mv=344.99, tap11_mv=349.28, tap12_mv=353.58, tap13_mv=357.88, tap14_mv=362.18, tap15_mv=366.48, tap16_mv=370.77, tap17_mv=375.07, tap18_mv=379.37, tap19_mv=383.67, tap20_mv=387.97, tap21_mv=392.26, tap22_mv=396.56, tap23_mv=400.86, tap24_mv=405.16, tap25_mv=409.46, tap26_mv=413.75, tap27_mv=418.05, tap28_mv=422.35, tap29_mv=426.65 and 6 more
trim ff_m40_1v32_bcs: tap0_mv=309.79, tap1_mv=313.56, tap2_mv=317.33, tap3_mv=321.1, tap4_mv=324.87, tap5_mv=328.64, tap6_mv=332.41, tap7_mv=336.18, tap8_mv=339.95, tap9_mv=343.73, tap10_mv=347.5, tap11_mv=351.27, tap12_mv=355.04, tap13_mv=358.81, tap14_mv=362.58, tap15_mv=366.35, tap16_mv=370.12, tap17_mv=373.89, tap18_mv=377.66, tap19_mv=381.43, tap20_mv=385.2, tap21_mv=388.97, tap22_mv=392.74, tap23_mv=396.51, tap24_mv=400.28, tap25_mv=404.05, tap26_mv=407.82, tap27_mv=411.6, tap28_mv=415.37, tap29_mv=419.13 and 6 more
trim ss_m40_0v90_bcs: tap0_mv=386.51, tap1_mv=391.19, tap2_mv=395.87, tap3_mv=400.55, tap4_mv=405.23, tap5_mv=409.91, tap6_mv=414.59, tap7_mv=419.27, tap8_mv=423.95, tap9_mv=428.63, tap10_mv=433.31, tap11_mv=437.99, tap12_mv=442.67, tap13_mv=447.35, tap14_mv=452.02, tap15_mv=456.7, tap16_mv=461.38, tap17_mv=466.06, tap18_mv=470.74, tap19_mv=475.42, tap20_mv=480.1, tap21_mv=484.78, tap22_mv=489.46, tap23_mv=494.14, tap24_mv=498.82, tap25_mv=503.5, tap26_mv=508.18, tap27_mv=512.86, tap28_mv=517.54, tap29_mv=522.22 and 6 more
trim ss_125_0v90_bcs: tap0_mv=401.7, tap1_mv=406.89, tap2_mv=412.07, tap3_mv=417.26, tap4_mv=422.45, tap5_mv=427.63, tap6_mv=432.82, tap7_mv=438.01, tap8_mv=443.19, tap9_mv=448.38, tap10_mv=453.57, tap11_mv=458.75, tap12_mv=463.94, tap13_mv=469.13, tap14_mv=474.31, tap15_mv=479.5, tap16_mv=484.69, tap17_mv=489.87, tap18_mv=495.06, tap19_mv=500.25, tap20_mv=505.43, tap21_mv=510.62, tap22_mv=515.81, tap23_mv=520.99, tap24_mv=526.18, tap25_mv=531.37, tap26_mv=536.55, tap27_mv=541.74, tap28_mv=546.93, tap29_mv=552.12 and 6 more
trim ff_125_0v90_wcs: tap0_mv=297.67, tap1_mv=301.9, tap2_mv=306.14, tap3_mv=310.38, tap4_mv=314.62, tap5_mv=318.86, tap6_mv=323.1, tap7_mv=327.34, tap8_mv=331.58, tap9_mv=335.82, tap10_mv=340.06, tap11_mv=344.3, tap12_mv=348.54, tap13_mv=352.78, tap14_mv=357.02, tap15_mv=361.26, tap16_mv=365.5, tap17_mv=369.73, tap18_mv=373.97, tap19_mv=378.21, tap20_mv=382.45, tap21_mv=386.69, tap22_mv=390.93, tap23_mv=395.17, tap24_mv=399.41, tap25_mv=403.65, tap26_mv=407.89, tap27_mv=412.13, tap28_mv=416.37, tap29_mv=420.61 and 6 more
trim ff_m40_1v32_wcs: tap0_mv=303.32, tap1_mv=306.99, tap2_mv=310.67, tap3_mv=314.34, tap4_mv=318.02, tap5_mv=321.69, tap6_mv=325.37, tap7_mv=329.04, tap8_mv=332.72, tap9_mv=336.39, tap10_mv=340.07, tap11_mv=343.74, tap12_mv=347.42, tap13_mv=351.09, tap14_mv=354.77, tap15_mv=358.44, tap16_mv=362.12, tap17_mv=365.79, tap18_mv=369.46, tap19_mv=373.14, tap20_mv=376.81, tap21_mv=380.49, tap22_mv=384.16, tap23_mv=387.84, tap24_mv=391.51, tap25_mv=395.19, tap26_mv=398.86, tap27_mv=402.53, tap28_mv=406.21, tap29_mv=409.88 and 6 more
startup ss_m40_0v90_wcs tramp=10u: settle_first_us=125.52, final_first_mv=397.96, settle_short_off_us=16.582, final_short_off_mv=397.96, settle_long_off_us=114, final_long_off_mv=397.96, code=4, settle_us=125.52
startup ss_m40_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=397.96, settle_short_off_us=0, final_short_off_mv=397.96, settle_long_off_us=0, final_long_off_mv=397.96, code=4, settle_us=0
startup ss_125_0v90_wcs tramp=10u: settle_first_us=15.431, final_first_mv=397.84, settle_short_off_us=10.802, final_short_off_mv=397.84, settle_long_off_us=15.398, final_long_off_mv=397.84, code=1, settle_us=15.431
startup ss_125_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=397.84, settle_short_off_us=0, final_short_off_mv=397.84, settle_long_off_us=0, final_long_off_mv=397.84, code=1, settle_us=0
startup ff_125_0v90_bcs tramp=10u: settle_first_us=4.966, final_first_mv=400.85, settle_short_off_us=5.058, final_short_off_mv=400.85, settle_long_off_us=4.967, final_long_off_mv=400.85, code=23, settle_us=5.058
startup ff_125_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=400.85, settle_short_off_us=0, final_short_off_mv=400.85, settle_long_off_us=0, final_long_off_mv=400.85, code=23, settle_us=0
startup ff_m40_1v32_bcs tramp=10u: settle_first_us=22.748, final_first_mv=400.28, settle_short_off_us=24.512, final_short_off_mv=400.28, settle_long_off_us=23.96, final_long_off_mv=400.28, code=24, settle_us=24.512
startup ff_m40_1v32_bcs tramp=1m: settle_first_us=0, final_first_mv=400.28, settle_short_off_us=0, final_short_off_mv=400.28, settle_long_off_us=0, final_long_off_mv=400.28, code=24, settle_us=0
startup ss_m40_0v90_bcs tramp=10u: settle_first_us=96.799, final_first_mv=400.55, settle_short_off_us=88.564, final_short_off_mv=400.55, settle_long_off_us=90.617, final_long_off_mv=400.55, code=3, settle_us=96.799
startup ss_m40_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=400.55, settle_short_off_us=0, final_short_off_mv=400.55, settle_long_off_us=0, final_long_off_mv=400.55, code=3, settle_us=0
startup ss_125_0v90_bcs tramp=10u: settle_first_us=10.876, final_first_mv=401.7, settle_short_off_us=8.143, final_short_off_mv=401.7, settle_long_off_us=10.873, final_long_off_mv=401.7, code=0, settle_us=10.876
startup ss_125_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=401.7, settle_short_off_us=0, final_short_off_mv=401.7, settle_long_off_us=0, final_long_off_mv=401.7, code=0, settle_us=0
startup ff_125_0v90_wcs tramp=10u: settle_first_us=7.874, final_first_mv=399.4, settle_short_off_us=7.966, final_short_off_mv=399.4, settle_long_off_us=7.873, final_long_off_mv=399.4, code=24, settle_us=7.966
startup ff_125_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=399.4, settle_short_off_us=0, final_short_off_mv=399.4, settle_long_off_us=0, final_long_off_mv=399.4, code=24, settle_us=0
startup ff_m40_1v32_wcs tramp=10u: settle_first_us=31.123, final_first_mv=398.85, settle_short_off_us=31.368, final_short_off_mv=398.85, settle_long_off_us=31.28, final_long_off_mv=398.85, code=26, settle_us=31.368
startup ff_m40_1v32_wcs tramp=1m: settle_first_us=0, final_first_mv=398.85, settle_short_off_us=0, final_short_off_mv=398.85, settle_long_off_us=0, final_long_off_mv=398.85, code=26, settle_us=0
loop ss_m40_0v90_wcs: pm_amp_deg=69.04, ugf_amp_hz=1.535e+05, gain_amp_db=37.32, pm_r2_deg=58.11, ugf_r2_hz=2.299e+05, gain_r2_db=37, pm_r3_deg=77.67, ugf_r3_hz=2.414e+06, gain_r3_db=60.42, pm_deg=58.11
loop ss_125_0v90_wcs: pm_amp_deg=64.02, ugf_amp_hz=1.56e+05, gain_amp_db=33.95, pm_r2_deg=68.57, ugf_r2_hz=1.345e+05, gain_r2_db=27.42, pm_r3_deg=80.51, ugf_r3_hz=1.456e+06, gain_r3_db=46.47, pm_deg=64.02
loop ff_125_0v90_bcs: pm_amp_deg=60.42, ugf_amp_hz=1.97e+05, gain_amp_db=24.52, pm_r2_deg=73.42, ugf_r2_hz=1.224e+05, gain_r2_db=21.12, pm_r3_deg=88.4, ugf_r3_hz=8.27e+05, gain_r3_db=22.32, pm_deg=60.42
loop ff_m40_1v32_bcs: pm_amp_deg=62.71, ugf_amp_hz=2.226e+05, gain_amp_db=36.93, pm_r2_deg=60.5, ugf_r2_hz=2.461e+05, gain_r2_db=32.38, pm_r3_deg=78.83, ugf_r3_hz=2.402e+06, gain_r3_db=60.56, pm_deg=60.5
loop ss_m40_0v90_bcs: pm_amp_deg=62.54, ugf_amp_hz=2.15e+05, gain_amp_db=36.97, pm_r2_deg=54.38, ugf_r2_hz=3.105e+05, gain_r2_db=36.56, pm_r3_deg=77.65, ugf_r3_hz=2.798e+06, gain_r3_db=59.99, pm_deg=54.38
loop ss_125_0v90_bcs: pm_amp_deg=57.07, ugf_amp_hz=2.108e+05, gain_amp_db=33.73, pm_r2_deg=65.48, ugf_r2_hz=1.827e+05, gain_r2_db=27.14, pm_r3_deg=80.09, ugf_r3_hz=1.748e+06, gain_r3_db=46.74, pm_deg=57.07
loop ff_125_0v90_wcs: pm_amp_deg=68.37, ugf_amp_hz=1.411e+05, gain_amp_db=22.83, pm_r2_deg=76.34, ugf_r2_hz=87700, gain_r2_db=21.03, pm_r3_deg=90.33, ugf_r3_hz=6.688e+05, gain_r3_db=19.71, pm_deg=68.37
loop ff_m40_1v32_wcs: pm_amp_deg=69.53, ugf_amp_hz=1.593e+05, gain_amp_db=37.34, pm_r2_deg=64.18, ugf_r2_hz=1.79e+05, gain_r2_db=32.69, pm_r3_deg=78.85, ugf_r3_hz=2.072e+06, gain_r3_db=61.06, pm_deg=64.18
icmr ss_m40_0v90_wcs: cm_mv=76.745, upper_mv=228.82, lower_mv=78.72, margin_mv=78.72
icmr ss_125_0v90_wcs: cm_mv=142.9, upper_mv=272.62, lower_mv=113.23, margin_mv=113.23
icmr ff_125_0v90_bcs: cm_mv=145.86, upper_mv=357.03, lower_mv=80.368, margin_mv=80.368
icmr ff_m40_1v32_bcs: cm_mv=79.11, upper_mv=735.25, lower_mv=51.196, margin_mv=51.196
icmr ss_m40_0v90_bcs: cm_mv=78.963, upper_mv=220.18, lower_mv=79.176, margin_mv=79.176
icmr ss_125_0v90_bcs: cm_mv=144.13, upper_mv=260.93, lower_mv=110.42, margin_mv=110.42
icmr ff_125_0v90_wcs: cm_mv=145.81, upper_mv=367.24, lower_mv=83.389, margin_mv=83.389
icmr ff_m40_1v32_wcs: cm_mv=76.99, upper_mv=743.73, lower_mv=50.717, margin_mv=50.717
branch ss_m40_0v90_wcs: ptat_na=111.77, tail_half_na=111.52, stage2_na=111.52, mnc_na=111.35, mh1_na=145.97, r2_na=146.67, mnk_na=146.9, mnc2_na=111.54, r3_na=325.95, isp_na=146.04, isc_na=146.07, icv_na=157.36, min_na=111.35
branch ss_125_0v90_wcs: ptat_na=111.77, tail_half_na=111.52, stage2_na=111.52, mnc_na=111.35, mh1_na=145.97, r2_na=146.67, mnk_na=146.9, mnc2_na=111.54, r3_na=325.95, isp_na=146.04, isc_na=146.07, icv_na=157.36, min_na=111.35
branch ff_125_0v90_bcs: ptat_na=140.43, tail_half_na=140.25, stage2_na=140.04, mnc_na=140.12, mh1_na=92.665, r2_na=94.315, mnk_na=94.482, mnc2_na=140.06, r3_na=326.7, isp_na=181.5, isc_na=93.712, icv_na=78.087, min_na=78.087
branch ff_m40_1v32_bcs: ptat_na=140.63, tail_half_na=140.63, stage2_na=140.07, mnc_na=140.55, mh1_na=93.164, r2_na=95.66, mnk_na=95.834, mnc2_na=140.07, r3_na=323.62, isp_na=182.01, isc_na=95.057, icv_na=66.79, min_na=66.79
branch ss_m40_0v90_bcs: ptat_na=140.55, tail_half_na=140.22, stage2_na=140.23, mnc_na=139.92, mh1_na=182.73, r2_na=183.44, mnk_na=183.68, mnc2_na=140.26, r3_na=407.22, isp_na=183.65, isc_na=182.78, icv_na=205, min_na=139.92
branch ss_125_0v90_bcs: ptat_na=140.55, tail_half_na=140.22, stage2_na=140.23, mnc_na=139.92, mh1_na=182.73, r2_na=183.44, mnk_na=183.68, mnc2_na=140.26, r3_na=407.22, isp_na=183.65, isc_na=182.78, icv_na=205, min_na=139.92
branch ff_125_0v90_wcs: ptat_na=111.78, tail_half_na=111.66, stage2_na=111.49, mnc_na=111.59, mh1_na=71.913, r2_na=73.588, mnk_na=73.754, mnc2_na=111.5, r3_na=263.67, isp_na=144.39, isc_na=73.005, icv_na=61.037, min_na=61.037
branch ff_m40_1v32_wcs: ptat_na=111.97, tail_half_na=111.99, stage2_na=111.54, mnc_na=111.94, mh1_na=72.385, r2_na=74.886, mnk_na=75.062, mnc2_na=111.54, r3_na=260.49, isp_na=144.82, isc_na=74.291, icv_na=50.034, min_na=50.034
startup ss_m40_0v90_wcs state=zero: the command of bench startup exited with 1: startup: zero state, final vref: 0.354652 is -11.337 % from 0.4, limit +-0.75 %; see build/crossings/spec/startup/ss_m40_0v90_wcs_state_zero/command.log
startup ss_125_0v90_wcs state=zero: settle_zero_us=230.63, final_zero_mv=397.84, code=1
startup ff_125_0v90_bcs state=zero: settle_zero_us=40.611, final_zero_mv=400.85, code=23
startup ff_m40_1v32_bcs state=zero: the command of bench startup exited with 1: startup: zero state, final vref: 0.346867 is -13.283 % from 0.4, limit +-0.75 %; see build/crossings/spec/startup/ff_m40_1v32_bcs_state_zero/command.log
startup ss_m40_0v90_bcs state=zero: the command of bench startup exited with 1: startup: zero state, final vref: 0.349089 is -12.728 % from 0.4, limit +-0.75 %; see build/crossings/spec/startup/ss_m40_0v90_bcs_state_zero/command.log
startup ss_125_0v90_bcs state=zero: settle_zero_us=200.66, final_zero_mv=401.7, code=0
startup ff_125_0v90_wcs state=zero: settle_zero_us=47.987, final_zero_mv=399.4, code=24
startup ff_m40_1v32_wcs state=zero: the command of bench startup exited with 1: startup: zero state, final vref: 0.351909 is -12.023 % from 0.4, limit +-0.75 %; see build/crossings/spec/startup/ff_m40_1v32_wcs_state_zero/command.log
trim ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=398.47, tap1_mv=403.28, tap2_mv=408.1, tap3_mv=412.91, tap4_mv=417.72, tap5_mv=422.54, tap6_mv=427.35, tap7_mv=432.16, tap8_mv=436.98, tap9_mv=441.79, tap10_mv=446.6, tap11_mv=451.42, tap12_mv=456.23, tap13_mv=461.04, tap14_mv=465.86, tap15_mv=470.67, tap16_mv=475.48, tap17_mv=480.3, tap18_mv=485.11, tap19_mv=489.92, tap20_mv=494.74, tap21_mv=499.55, tap22_mv=504.36, tap23_mv=509.18, tap24_mv=513.99, tap25_mv=518.8, tap26_mv=523.62, tap27_mv=528.43, tap28_mv=533.24, tap29_mv=538.06 and 6 more
trim ss_m40_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=390.22, tap1_mv=394.92, tap2_mv=399.62, tap3_mv=404.32, tap4_mv=409.02, tap5_mv=413.72, tap6_mv=418.42, tap7_mv=423.12, tap8_mv=427.82, tap9_mv=432.52, tap10_mv=437.22, tap11_mv=441.92, tap12_mv=446.62, tap13_mv=451.32, tap14_mv=456.02, tap15_mv=460.72, tap16_mv=465.42, tap17_mv=470.12, tap18_mv=474.82, tap19_mv=479.52, tap20_mv=484.22, tap21_mv=488.92, tap22_mv=493.62, tap23_mv=498.32, tap24_mv=503.02, tap25_mv=507.72, tap26_mv=512.42, tap27_mv=517.12, tap28_mv=521.82, tap29_mv=526.52 and 6 more
trim ss_125_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=398.47, tap1_mv=403.28, tap2_mv=408.1, tap3_mv=412.91, tap4_mv=417.72, tap5_mv=422.54, tap6_mv=427.35, tap7_mv=432.16, tap8_mv=436.98, tap9_mv=441.79, tap10_mv=446.6, tap11_mv=451.42, tap12_mv=456.23, tap13_mv=461.04, tap14_mv=465.86, tap15_mv=470.67, tap16_mv=475.48, tap17_mv=480.3, tap18_mv=485.11, tap19_mv=489.92, tap20_mv=494.74, tap21_mv=499.55, tap22_mv=504.36, tap23_mv=509.18, tap24_mv=513.99, tap25_mv=518.8, tap26_mv=523.62, tap27_mv=528.43, tap28_mv=533.24, tap29_mv=538.06 and 6 more
trim ss_125_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=390.22, tap1_mv=394.92, tap2_mv=399.62, tap3_mv=404.32, tap4_mv=409.02, tap5_mv=413.72, tap6_mv=418.42, tap7_mv=423.12, tap8_mv=427.82, tap9_mv=432.52, tap10_mv=437.22, tap11_mv=441.92, tap12_mv=446.62, tap13_mv=451.32, tap14_mv=456.02, tap15_mv=460.72, tap16_mv=465.42, tap17_mv=470.12, tap18_mv=474.82, tap19_mv=479.52, tap20_mv=484.22, tap21_mv=488.92, tap22_mv=493.62, tap23_mv=498.32, tap24_mv=503.02, tap25_mv=507.72, tap26_mv=512.42, tap27_mv=517.12, tap28_mv=521.82, tap29_mv=526.52 and 6 more
trim ff_125_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=309.22, tap1_mv=313.09, tap2_mv=316.96, tap3_mv=320.82, tap4_mv=324.69, tap5_mv=328.56, tap6_mv=332.43, tap7_mv=336.3, tap8_mv=340.17, tap9_mv=344.04, tap10_mv=347.91, tap11_mv=351.78, tap12_mv=355.65, tap13_mv=359.51, tap14_mv=363.38, tap15_mv=367.25, tap16_mv=371.12, tap17_mv=374.99, tap18_mv=378.86, tap19_mv=382.73, tap20_mv=386.6, tap21_mv=390.47, tap22_mv=394.33, tap23_mv=398.2, tap24_mv=402.07, tap25_mv=405.94, tap26_mv=409.81, tap27_mv=413.68, tap28_mv=417.55, tap29_mv=421.42 and 6 more
trim ff_125_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=301.4, tap1_mv=305.16, tap2_mv=308.92, tap3_mv=312.68, tap4_mv=316.43, tap5_mv=320.19, tap6_mv=323.95, tap7_mv=327.7, tap8_mv=331.46, tap9_mv=335.22, tap10_mv=338.97, tap11_mv=342.73, tap12_mv=346.49, tap13_mv=350.24, tap14_mv=354, tap15_mv=357.76, tap16_mv=361.51, tap17_mv=365.27, tap18_mv=369.03, tap19_mv=372.79, tap20_mv=376.54, tap21_mv=380.3, tap22_mv=384.06, tap23_mv=387.81, tap24_mv=391.57, tap25_mv=395.33, tap26_mv=399.08, tap27_mv=402.84, tap28_mv=406.6, tap29_mv=410.35 and 6 more
trim ff_m40_1v32_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=309.22, tap1_mv=313.09, tap2_mv=316.96, tap3_mv=320.82, tap4_mv=324.69, tap5_mv=328.56, tap6_mv=332.43, tap7_mv=336.3, tap8_mv=340.17, tap9_mv=344.04, tap10_mv=347.91, tap11_mv=351.78, tap12_mv=355.65, tap13_mv=359.51, tap14_mv=363.38, tap15_mv=367.25, tap16_mv=371.12, tap17_mv=374.99, tap18_mv=378.86, tap19_mv=382.73, tap20_mv=386.6, tap21_mv=390.47, tap22_mv=394.33, tap23_mv=398.2, tap24_mv=402.07, tap25_mv=405.94, tap26_mv=409.81, tap27_mv=413.68, tap28_mv=417.55, tap29_mv=421.42 and 6 more
trim ff_m40_1v32_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=301.4, tap1_mv=305.16, tap2_mv=308.92, tap3_mv=312.68, tap4_mv=316.43, tap5_mv=320.19, tap6_mv=323.95, tap7_mv=327.7, tap8_mv=331.46, tap9_mv=335.22, tap10_mv=338.97, tap11_mv=342.73, tap12_mv=346.49, tap13_mv=350.24, tap14_mv=354, tap15_mv=357.76, tap16_mv=361.51, tap17_mv=365.27, tap18_mv=369.03, tap19_mv=372.79, tap20_mv=376.54, tap21_mv=380.3, tap22_mv=384.06, tap23_mv=387.81, tap24_mv=391.57, tap25_mv=395.33, tap26_mv=399.08, tap27_mv=402.84, tap28_mv=406.6, tap29_mv=410.35 and 6 more
trim ss_m40_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=398.47, tap1_mv=403.28, tap2_mv=408.1, tap3_mv=412.91, tap4_mv=417.72, tap5_mv=422.54, tap6_mv=427.35, tap7_mv=432.16, tap8_mv=436.98, tap9_mv=441.79, tap10_mv=446.6, tap11_mv=451.42, tap12_mv=456.23, tap13_mv=461.04, tap14_mv=465.86, tap15_mv=470.67, tap16_mv=475.48, tap17_mv=480.3, tap18_mv=485.11, tap19_mv=489.92, tap20_mv=494.74, tap21_mv=499.55, tap22_mv=504.36, tap23_mv=509.18, tap24_mv=513.99, tap25_mv=518.8, tap26_mv=523.62, tap27_mv=528.43, tap28_mv=533.24, tap29_mv=538.06 and 6 more
trim ss_m40_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=390.22, tap1_mv=394.92, tap2_mv=399.62, tap3_mv=404.32, tap4_mv=409.02, tap5_mv=413.72, tap6_mv=418.42, tap7_mv=423.12, tap8_mv=427.82, tap9_mv=432.52, tap10_mv=437.22, tap11_mv=441.92, tap12_mv=446.62, tap13_mv=451.32, tap14_mv=456.02, tap15_mv=460.72, tap16_mv=465.42, tap17_mv=470.12, tap18_mv=474.82, tap19_mv=479.52, tap20_mv=484.22, tap21_mv=488.92, tap22_mv=493.62, tap23_mv=498.32, tap24_mv=503.02, tap25_mv=507.72, tap26_mv=512.42, tap27_mv=517.12, tap28_mv=521.82, tap29_mv=526.52 and 6 more
trim ss_125_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=398.47, tap1_mv=403.28, tap2_mv=408.1, tap3_mv=412.91, tap4_mv=417.72, tap5_mv=422.54, tap6_mv=427.35, tap7_mv=432.16, tap8_mv=436.98, tap9_mv=441.79, tap10_mv=446.6, tap11_mv=451.42, tap12_mv=456.23, tap13_mv=461.04, tap14_mv=465.86, tap15_mv=470.67, tap16_mv=475.48, tap17_mv=480.3, tap18_mv=485.11, tap19_mv=489.92, tap20_mv=494.74, tap21_mv=499.55, tap22_mv=504.36, tap23_mv=509.18, tap24_mv=513.99, tap25_mv=518.8, tap26_mv=523.62, tap27_mv=528.43, tap28_mv=533.24, tap29_mv=538.06 and 6 more
trim ss_125_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=390.22, tap1_mv=394.92, tap2_mv=399.62, tap3_mv=404.32, tap4_mv=409.02, tap5_mv=413.72, tap6_mv=418.42, tap7_mv=423.12, tap8_mv=427.82, tap9_mv=432.52, tap10_mv=437.22, tap11_mv=441.92, tap12_mv=446.62, tap13_mv=451.32, tap14_mv=456.02, tap15_mv=460.72, tap16_mv=465.42, tap17_mv=470.12, tap18_mv=474.82, tap19_mv=479.52, tap20_mv=484.22, tap21_mv=488.92, tap22_mv=493.62, tap23_mv=498.32, tap24_mv=503.02, tap25_mv=507.72, tap26_mv=512.42, tap27_mv=517.12, tap28_mv=521.82, tap29_mv=526.52 and 6 more
trim ff_125_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=309.22, tap1_mv=313.09, tap2_mv=316.96, tap3_mv=320.82, tap4_mv=324.69, tap5_mv=328.56, tap6_mv=332.43, tap7_mv=336.3, tap8_mv=340.17, tap9_mv=344.04, tap10_mv=347.91, tap11_mv=351.78, tap12_mv=355.65, tap13_mv=359.51, tap14_mv=363.38, tap15_mv=367.25, tap16_mv=371.12, tap17_mv=374.99, tap18_mv=378.86, tap19_mv=382.73, tap20_mv=386.6, tap21_mv=390.47, tap22_mv=394.33, tap23_mv=398.2, tap24_mv=402.07, tap25_mv=405.94, tap26_mv=409.81, tap27_mv=413.68, tap28_mv=417.55, tap29_mv=421.42 and 6 more
trim ff_125_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=301.4, tap1_mv=305.16, tap2_mv=308.92, tap3_mv=312.68, tap4_mv=316.43, tap5_mv=320.19, tap6_mv=323.95, tap7_mv=327.7, tap8_mv=331.46, tap9_mv=335.22, tap10_mv=338.97, tap11_mv=342.73, tap12_mv=346.49, tap13_mv=350.24, tap14_mv=354, tap15_mv=357.76, tap16_mv=361.51, tap17_mv=365.27, tap18_mv=369.03, tap19_mv=372.79, tap20_mv=376.54, tap21_mv=380.3, tap22_mv=384.06, tap23_mv=387.81, tap24_mv=391.57, tap25_mv=395.33, tap26_mv=399.08, tap27_mv=402.84, tap28_mv=406.6, tap29_mv=410.35 and 6 more
trim ff_m40_1v32_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=309.22, tap1_mv=313.09, tap2_mv=316.96, tap3_mv=320.82, tap4_mv=324.69, tap5_mv=328.56, tap6_mv=332.43, tap7_mv=336.3, tap8_mv=340.17, tap9_mv=344.04, tap10_mv=347.91, tap11_mv=351.78, tap12_mv=355.65, tap13_mv=359.51, tap14_mv=363.38, tap15_mv=367.25, tap16_mv=371.12, tap17_mv=374.99, tap18_mv=378.86, tap19_mv=382.73, tap20_mv=386.6, tap21_mv=390.47, tap22_mv=394.33, tap23_mv=398.2, tap24_mv=402.07, tap25_mv=405.94, tap26_mv=409.81, tap27_mv=413.68, tap28_mv=417.55, tap29_mv=421.42 and 6 more
trim ff_m40_1v32_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=301.4, tap1_mv=305.16, tap2_mv=308.92, tap3_mv=312.68, tap4_mv=316.43, tap5_mv=320.19, tap6_mv=323.95, tap7_mv=327.7, tap8_mv=331.46, tap9_mv=335.22, tap10_mv=338.97, tap11_mv=342.73, tap12_mv=346.49, tap13_mv=350.24, tap14_mv=354, tap15_mv=357.76, tap16_mv=361.51, tap17_mv=365.27, tap18_mv=369.03, tap19_mv=372.79, tap20_mv=376.54, tap21_mv=380.3, tap22_mv=384.06, tap23_mv=387.81, tap24_mv=391.57, tap25_mv=395.33, tap26_mv=399.08, tap27_mv=402.84, tap28_mv=406.6, tap29_mv=410.35 and 6 more
row function_tt, met on the schematic: 0.4496 % (at most 0.75) at ff_125_0v90_bcs temp=27 vdd=1.0; 8 values from 0.0959 to 0.4496
row function, met on the schematic: 0.5395 % (at most 0.75) at ss_125_0v90_wcs; 8 values from 0.0699 to 0.5395
row startup, met on the schematic: 125.524 us (at most 200) at ss_m40_0v90_wcs tramp=10u; 16 values from 0 to 125.52
row phase_margin, missed on the schematic: 54.38 deg (at least 55) at ss_m40_0v90_bcs; 8 values from 54.38 to 68.37, 1 outside
row amp_input_range, met on the schematic: 50.7174 mV (at least 0) at ff_m40_1v32_wcs; 8 values from 50.717 to 113.23
row branch_current, missed on the schematic: 50.0343 nA (at least 100) at ff_m40_1v32_wcs; 8 values from 50.034 to 139.92, 4 outside
row startup_rearm_short, met on the schematic: 88.564 us (at most 200) at ss_m40_0v90_bcs tramp=10u; 16 values from 0 to 88.564
row startup_rearm_long, met on the schematic: 114 us (at most 200) at ss_m40_0v90_wcs tramp=10u; 16 values from 0 to 114
row copy_isp, met on the schematic: 144.386 nA (at least 100) at ff_125_0v90_wcs; 8 values from 144.39 to 183.65
row copy_isc, missed on the schematic: 73.0052 nA (at least 100) at ff_125_0v90_wcs; 8 values from 73.005 to 182.78, 4 outside
row copy_icv, missed on the schematic: 50.0343 nA (at least 100) at ff_m40_1v32_wcs; 8 values from 50.034 to 205, 4 outside
row startup_final, met on the schematic: 397.842 mV (at least 397, at most 403) at ss_125_0v90_wcs tramp=10u; 16 values from 397.84 to 401.7
row loop_r2, missed on the schematic: 54.38 deg (at least 55) at ss_m40_0v90_bcs; 8 values from 54.38 to 76.34, 1 outside
row loop_r3, met on the schematic: 77.65 deg (at least 55) at ss_m40_0v90_bcs; 8 values from 77.65 to 90.33
row startup_zero, not measured: 4 of 8 runs gave no value: at ss_m40_0v90_wcs state=zero, the command of bench startup exited with 1: startup: zero state, final vref: 0.354652 is -11.337 % from 0.4, limit +-0.75 %; see build/crossings/spec/startup/ss_m40_0v90_wcs_state_zero/command.log
row trim_code_crossings, missed on the schematic: 0 (at least 2, at most 29) at ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0; 16 values from 0 to 26, 4 outside
Not a sign-off. Schematic of gotref_rdac, gotref_startup, sg13g2_inv_1, sg13g2_nand3_1, sg13g2_nor3_1 and 10 more; runs in build/crossings/spec
```

## Figures of each run

| bench | crossing | figures |
|---|---|---|
| branch | ff_125_0v90_bcs | ptat_na = 140.426, tail_half_na = 140.249, stage2_na = 140.039, mnc_na = 140.124, mh1_na = 92.6652, r2_na = 94.3148, mnk_na = 94.4816, mnc2_na = 140.058, r3_na = 326.697, isp_na = 181.498, isc_na = 93.7124, icv_na = 78.0868, min_na = 78.0868 |
| branch | ff_125_0v90_wcs | ptat_na = 111.784, tail_half_na = 111.661, stage2_na = 111.488, mnc_na = 111.59, mh1_na = 71.9129, r2_na = 73.588, mnk_na = 73.754, mnc2_na = 111.502, r3_na = 263.667, isp_na = 144.386, isc_na = 73.0052, icv_na = 61.0372, min_na = 61.0372 |
| branch | ff_m40_1v32_bcs | ptat_na = 140.631, tail_half_na = 140.634, stage2_na = 140.066, mnc_na = 140.551, mh1_na = 93.1638, r2_na = 95.6605, mnk_na = 95.834, mnc2_na = 140.067, r3_na = 323.619, isp_na = 182.01, isc_na = 95.0568, icv_na = 66.7895, min_na = 66.7895 |
| branch | ff_m40_1v32_wcs | ptat_na = 111.968, tail_half_na = 111.991, stage2_na = 111.543, mnc_na = 111.942, mh1_na = 72.3853, r2_na = 74.886, mnk_na = 75.0619, mnc2_na = 111.538, r3_na = 260.486, isp_na = 144.824, isc_na = 74.2915, icv_na = 50.0343, min_na = 50.0343 |
| branch | ss_125_0v90_bcs | ptat_na = 140.552, tail_half_na = 140.216, stage2_na = 140.228, mnc_na = 139.919, mh1_na = 182.727, r2_na = 183.444, mnk_na = 183.683, mnc2_na = 140.256, r3_na = 407.219, isp_na = 183.652, isc_na = 182.776, icv_na = 205.001, min_na = 139.919 |
| branch | ss_125_0v90_wcs | ptat_na = 111.768, tail_half_na = 111.523, stage2_na = 111.517, mnc_na = 111.353, mh1_na = 145.965, r2_na = 146.667, mnk_na = 146.898, mnc2_na = 111.538, r3_na = 325.952, isp_na = 146.041, isc_na = 146.074, icv_na = 157.357, min_na = 111.353 |
| branch | ss_m40_0v90_bcs | ptat_na = 140.552, tail_half_na = 140.216, stage2_na = 140.228, mnc_na = 139.919, mh1_na = 182.727, r2_na = 183.444, mnk_na = 183.683, mnc2_na = 140.256, r3_na = 407.219, isp_na = 183.652, isc_na = 182.776, icv_na = 205.001, min_na = 139.919 |
| branch | ss_m40_0v90_wcs | ptat_na = 111.768, tail_half_na = 111.523, stage2_na = 111.517, mnc_na = 111.353, mh1_na = 145.965, r2_na = 146.667, mnk_na = 146.898, mnc2_na = 111.538, r3_na = 325.952, isp_na = 146.041, isc_na = 146.074, icv_na = 157.357, min_na = 111.353 |
| icmr | ff_125_0v90_bcs | cm_mv = 145.861, upper_mv = 357.03, lower_mv = 80.3678, margin_mv = 80.3678 |
| icmr | ff_125_0v90_wcs | cm_mv = 145.814, upper_mv = 367.238, lower_mv = 83.3895, margin_mv = 83.3895 |
| icmr | ff_m40_1v32_bcs | cm_mv = 79.1098, upper_mv = 735.245, lower_mv = 51.1957, margin_mv = 51.1957 |
| icmr | ff_m40_1v32_wcs | cm_mv = 76.9904, upper_mv = 743.725, lower_mv = 50.7174, margin_mv = 50.7174 |
| icmr | ss_125_0v90_bcs | cm_mv = 144.126, upper_mv = 260.93, lower_mv = 110.423, margin_mv = 110.423 |
| icmr | ss_125_0v90_wcs | cm_mv = 142.901, upper_mv = 272.622, lower_mv = 113.234, margin_mv = 113.234 |
| icmr | ss_m40_0v90_bcs | cm_mv = 78.9629, upper_mv = 220.177, lower_mv = 79.1758, margin_mv = 79.1758 |
| icmr | ss_m40_0v90_wcs | cm_mv = 76.745, upper_mv = 228.825, lower_mv = 78.7197, margin_mv = 78.7197 |
| loop | ff_125_0v90_bcs | pm_amp_deg = 60.42, ugf_amp_hz = 1.97e+05, gain_amp_db = 24.52, pm_r2_deg = 73.42, ugf_r2_hz = 1.224e+05, gain_r2_db = 21.12, pm_r3_deg = 88.40, ugf_r3_hz = 8.27e+05, gain_r3_db = 22.32, pm_deg = 60.42 |
| loop | ff_125_0v90_wcs | pm_amp_deg = 68.37, ugf_amp_hz = 1.411e+05, gain_amp_db = 22.83, pm_r2_deg = 76.34, ugf_r2_hz = 8.77e+04, gain_r2_db = 21.03, pm_r3_deg = 90.33, ugf_r3_hz = 6.688e+05, gain_r3_db = 19.71, pm_deg = 68.37 |
| loop | ff_m40_1v32_bcs | pm_amp_deg = 62.71, ugf_amp_hz = 2.226e+05, gain_amp_db = 36.93, pm_r2_deg = 60.50, ugf_r2_hz = 2.461e+05, gain_r2_db = 32.38, pm_r3_deg = 78.83, ugf_r3_hz = 2.402e+06, gain_r3_db = 60.56, pm_deg = 60.50 |
| loop | ff_m40_1v32_wcs | pm_amp_deg = 69.53, ugf_amp_hz = 1.593e+05, gain_amp_db = 37.34, pm_r2_deg = 64.18, ugf_r2_hz = 1.79e+05, gain_r2_db = 32.69, pm_r3_deg = 78.85, ugf_r3_hz = 2.072e+06, gain_r3_db = 61.06, pm_deg = 64.18 |
| loop | ss_125_0v90_bcs | pm_amp_deg = 57.07, ugf_amp_hz = 2.108e+05, gain_amp_db = 33.73, pm_r2_deg = 65.48, ugf_r2_hz = 1.827e+05, gain_r2_db = 27.14, pm_r3_deg = 80.09, ugf_r3_hz = 1.748e+06, gain_r3_db = 46.74, pm_deg = 57.07 |
| loop | ss_125_0v90_wcs | pm_amp_deg = 64.02, ugf_amp_hz = 1.56e+05, gain_amp_db = 33.95, pm_r2_deg = 68.57, ugf_r2_hz = 1.345e+05, gain_r2_db = 27.42, pm_r3_deg = 80.51, ugf_r3_hz = 1.456e+06, gain_r3_db = 46.47, pm_deg = 64.02 |
| loop | ss_m40_0v90_bcs | pm_amp_deg = 62.54, ugf_amp_hz = 2.15e+05, gain_amp_db = 36.97, pm_r2_deg = 54.38, ugf_r2_hz = 3.105e+05, gain_r2_db = 36.56, pm_r3_deg = 77.65, ugf_r3_hz = 2.798e+06, gain_r3_db = 59.99, pm_deg = 54.38 |
| loop | ss_m40_0v90_wcs | pm_amp_deg = 69.04, ugf_amp_hz = 1.535e+05, gain_amp_db = 37.32, pm_r2_deg = 58.11, ugf_r2_hz = 2.299e+05, gain_r2_db = 37.00, pm_r3_deg = 77.67, ugf_r3_hz = 2.414e+06, gain_r3_db = 60.42, pm_deg = 58.11 |
| startup | ff_125_0v90_bcs_state_zero | settle_zero_us = 40.611, final_zero_mv = 400.854, code = 23 |
| startup | ff_125_0v90_bcs_tramp_10u | settle_first_us = 4.966, final_first_mv = 400.854, settle_short_off_us = 5.058, final_short_off_mv = 400.854, settle_long_off_us = 4.967, final_long_off_mv = 400.854, code = 23, settle_us = 5.058 |
| startup | ff_125_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 400.854, settle_short_off_us = 0.000, final_short_off_mv = 400.854, settle_long_off_us = 0.000, final_long_off_mv = 400.854, code = 23, settle_us = 0.000 |
| startup | ff_125_0v90_wcs_state_zero | settle_zero_us = 47.987, final_zero_mv = 399.402, code = 24 |
| startup | ff_125_0v90_wcs_tramp_10u | settle_first_us = 7.874, final_first_mv = 399.402, settle_short_off_us = 7.966, final_short_off_mv = 399.402, settle_long_off_us = 7.873, final_long_off_mv = 399.402, code = 24, settle_us = 7.966 |
| startup | ff_125_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 399.402, settle_short_off_us = 0.000, final_short_off_mv = 399.402, settle_long_off_us = 0.000, final_long_off_mv = 399.402, code = 24, settle_us = 0.000 |
| startup | ff_m40_1v32_bcs_state_zero | no figure printed (failed run) |
| startup | ff_m40_1v32_bcs_tramp_10u | settle_first_us = 22.748, final_first_mv = 400.279, settle_short_off_us = 24.512, final_short_off_mv = 400.279, settle_long_off_us = 23.960, final_long_off_mv = 400.279, code = 24, settle_us = 24.512 |
| startup | ff_m40_1v32_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 400.279, settle_short_off_us = 0.000, final_short_off_mv = 400.279, settle_long_off_us = 0.000, final_long_off_mv = 400.279, code = 24, settle_us = 0.000 |
| startup | ff_m40_1v32_wcs_state_zero | no figure printed (failed run) |
| startup | ff_m40_1v32_wcs_tramp_10u | settle_first_us = 31.123, final_first_mv = 398.853, settle_short_off_us = 31.368, final_short_off_mv = 398.853, settle_long_off_us = 31.280, final_long_off_mv = 398.853, code = 26, settle_us = 31.368 |
| startup | ff_m40_1v32_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 398.853, settle_short_off_us = 0.000, final_short_off_mv = 398.853, settle_long_off_us = 0.000, final_long_off_mv = 398.853, code = 26, settle_us = 0.000 |
| startup | ss_125_0v90_bcs_state_zero | settle_zero_us = 200.662, final_zero_mv = 401.699, code = 0 |
| startup | ss_125_0v90_bcs_tramp_10u | settle_first_us = 10.876, final_first_mv = 401.699, settle_short_off_us = 8.143, final_short_off_mv = 401.699, settle_long_off_us = 10.873, final_long_off_mv = 401.699, code = 0, settle_us = 10.876 |
| startup | ss_125_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 401.699, settle_short_off_us = 0.000, final_short_off_mv = 401.699, settle_long_off_us = 0.000, final_long_off_mv = 401.699, code = 0, settle_us = 0.000 |
| startup | ss_125_0v90_wcs_state_zero | settle_zero_us = 230.634, final_zero_mv = 397.842, code = 1 |
| startup | ss_125_0v90_wcs_tramp_10u | settle_first_us = 15.431, final_first_mv = 397.842, settle_short_off_us = 10.802, final_short_off_mv = 397.842, settle_long_off_us = 15.398, final_long_off_mv = 397.842, code = 1, settle_us = 15.431 |
| startup | ss_125_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 397.842, settle_short_off_us = 0.000, final_short_off_mv = 397.842, settle_long_off_us = 0.000, final_long_off_mv = 397.842, code = 1, settle_us = 0.000 |
| startup | ss_m40_0v90_bcs_state_zero | no figure printed (failed run) |
| startup | ss_m40_0v90_bcs_tramp_10u | settle_first_us = 96.799, final_first_mv = 400.549, settle_short_off_us = 88.564, final_short_off_mv = 400.549, settle_long_off_us = 90.617, final_long_off_mv = 400.549, code = 3, settle_us = 96.799 |
| startup | ss_m40_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 400.549, settle_short_off_us = 0.000, final_short_off_mv = 400.549, settle_long_off_us = 0.000, final_long_off_mv = 400.549, code = 3, settle_us = 0.000 |
| startup | ss_m40_0v90_wcs_state_zero | no figure printed (failed run) |
| startup | ss_m40_0v90_wcs_tramp_10u | settle_first_us = 125.524, final_first_mv = 397.958, settle_short_off_us = 16.582, final_short_off_mv = 397.958, settle_long_off_us = 114.000, final_long_off_mv = 397.958, code = 4, settle_us = 125.524 |
| startup | ss_m40_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 397.958, settle_short_off_us = 0.000, final_short_off_mv = 397.958, settle_long_off_us = 0.000, final_long_off_mv = 397.958, code = 4, settle_us = 0.000 |
| trim | ff_125_0v90_bcs | code = 23, vref_untrimmed_mv = 357.880, vref_mv = 400.854, err_pct = 0.2136 |
| trim | ff_125_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 23, vref_untrimmed_mv = 359.515, vref_mv = 398.202, err_pct = 0.4496 |
| trim | ff_125_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 350.244, vref_mv = 399.079, err_pct = 0.2302 |
| trim | ff_125_0v90_bcs_temp_27_vdd_1.0 | code = 23, vref_untrimmed_mv = 359.515, vref_mv = 398.202, err_pct = 0.4496 |
| trim | ff_125_0v90_wcs | code = 24, vref_untrimmed_mv = 352.777, vref_mv = 399.402, err_pct = 0.1495 |
| trim | ff_125_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 23, vref_untrimmed_mv = 359.515, vref_mv = 398.202, err_pct = 0.4496 |
| trim | ff_125_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 350.244, vref_mv = 399.079, err_pct = 0.2302 |
| trim | ff_125_0v90_wcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 350.244, vref_mv = 399.079, err_pct = 0.2302 |
| trim | ff_m40_1v32_bcs | code = 24, vref_untrimmed_mv = 358.810, vref_mv = 400.279, err_pct = 0.0699 |
| trim | ff_m40_1v32_bcs_passives_bcs_temp_27_vdd_1.0 | code = 23, vref_untrimmed_mv = 359.515, vref_mv = 398.202, err_pct = 0.4496 |
| trim | ff_m40_1v32_bcs_passives_wcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 350.244, vref_mv = 399.079, err_pct = 0.2302 |
| trim | ff_m40_1v32_bcs_temp_27_vdd_1.0 | code = 23, vref_untrimmed_mv = 359.515, vref_mv = 398.202, err_pct = 0.4496 |
| trim | ff_m40_1v32_wcs | code = 26, vref_untrimmed_mv = 351.093, vref_mv = 398.853, err_pct = 0.2868 |
| trim | ff_m40_1v32_wcs_passives_bcs_temp_27_vdd_1.0 | code = 23, vref_untrimmed_mv = 359.515, vref_mv = 398.202, err_pct = 0.4496 |
| trim | ff_m40_1v32_wcs_passives_wcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 350.244, vref_mv = 399.079, err_pct = 0.2302 |
| trim | ff_m40_1v32_wcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 350.244, vref_mv = 399.079, err_pct = 0.2302 |
| trim | ss_125_0v90_bcs | code = 0, vref_untrimmed_mv = 469.126, vref_mv = 401.699, err_pct = 0.4248 |
| trim | ss_125_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 0, vref_untrimmed_mv = 461.042, vref_mv = 398.468, err_pct = 0.3830 |
| trim | ss_125_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 451.319, vref_mv = 399.616, err_pct = 0.0959 |
| trim | ss_125_0v90_bcs_temp_27_vdd_1.0 | code = 0, vref_untrimmed_mv = 461.042, vref_mv = 398.468, err_pct = 0.3830 |
| trim | ss_125_0v90_wcs | code = 1, vref_untrimmed_mv = 459.070, vref_mv = 397.842, err_pct = 0.5395 |
| trim | ss_125_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 0, vref_untrimmed_mv = 461.042, vref_mv = 398.468, err_pct = 0.3830 |
| trim | ss_125_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 451.319, vref_mv = 399.616, err_pct = 0.0959 |
| trim | ss_125_0v90_wcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 451.319, vref_mv = 399.616, err_pct = 0.0959 |
| trim | ss_m40_0v90_bcs | code = 3, vref_untrimmed_mv = 447.345, vref_mv = 400.549, err_pct = 0.1374 |
| trim | ss_m40_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 0, vref_untrimmed_mv = 461.042, vref_mv = 398.468, err_pct = 0.3830 |
| trim | ss_m40_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 451.319, vref_mv = 399.616, err_pct = 0.0959 |
| trim | ss_m40_0v90_bcs_temp_27_vdd_1.0 | code = 0, vref_untrimmed_mv = 461.042, vref_mv = 398.468, err_pct = 0.3830 |
| trim | ss_m40_0v90_wcs | code = 4, vref_untrimmed_mv = 439.220, vref_mv = 397.958, err_pct = 0.5105 |
| trim | ss_m40_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 0, vref_untrimmed_mv = 461.042, vref_mv = 398.468, err_pct = 0.3830 |
| trim | ss_m40_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 451.319, vref_mv = 399.616, err_pct = 0.0959 |
| trim | ss_m40_0v90_wcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 451.319, vref_mv = 399.616, err_pct = 0.0959 |

## Runs that printed no figure

startup at ff_m40_1v32_bcs_state_zero, last lines of its log:

```
startup: zero state, final vref: 0.346867 is -13.283 % from 0.4, limit +-0.75 %
```

startup at ff_m40_1v32_wcs_state_zero, last lines of its log:

```
startup: zero state, final vref: 0.351909 is -12.023 % from 0.4, limit +-0.75 %
```

startup at ss_m40_0v90_bcs_state_zero, last lines of its log:

```
startup: zero state, final vref: 0.349089 is -12.728 % from 0.4, limit +-0.75 %
```

startup at ss_m40_0v90_wcs_state_zero, last lines of its log:

```
startup: zero state, final vref: 0.354652 is -11.337 % from 0.4, limit +-0.75 %
```
