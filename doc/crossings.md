# Gotref crossings (Gotref specification, §12)

Generated file: written by benches/crossings_table.py from one run of `make crossings`; do not edit, run it again.
Run's output last written 2026-12-25 10:33; command:

    signoff sim -j 2 benches/crossings.toml icmr loop branch startup trim --corner ss_m40_0v90_wcs,ss_125_0v90_wcs,ff_125_0v90_bcs,ff_m40_1v32_bcs,ss_m40_0v90_bcs,ss_125_0v90_bcs,ff_125_0v90_wcs,ff_m40_1v32_wcs --samples 0 --out build/crossings

Each block's shortest bench once at the crossings of the specification's ranges (benches/crossings.toml: ss -40 C 0.9 V, ss 125 C 0.9 V, ff 125 C 0.9 V, ff -40 C 1.32 V, each with its process's own passives and with the opposite ones), every row of signoff/gotref.toml on those benches judged there. The drawn core gotref_vcore is simulated as extracted from its layout, the start-up, output string and trim logic as schematic; signoff calls such a run "on the schematic", since part of it is.

## Rows, as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit on transistors, trim logic included: \|Vref - 400 mV\| / 400 mV at the best code found at 27 C and 1.0 V, confirmed by a transient through the trim pins | at most 0.75 | 0.47 | % | ss_m40_0v90_wcs temp=27 vdd=1.0 | 0.189 | 0.47 | met on the schematic |
| the same at each corner's own process, supply and temperature, with the best code found there: the whole circuit does its job at every corner | at most 0.75 | 0.3531 | % | ff_m40_1v32_wcs | 0.1005 | 0.3531 | met on the schematic |
| from the supply crossing 0.9 V to Vref within 1% of its final value, 2 pF load, for each supply ramp | at most 200 | 61.023 | us | ss_m40_0v90_wcs tramp=10u | 0 | 61.023 | met on the schematic |
| the amplifier's loop, broken without moving its operating point, 2 pF on Vref | at least 55 | 56.01 | deg | ff_m40_1v32_bcs | 56.01 | 81.31 | met on the schematic |
| the amplifier's operating input common mode lies inside its input range by this much; §3 names 0.9 V, slow, -40 C | at least 0 | 50.634 | mV | ff_m40_1v32_wcs | 50.634 | 108.74 | met on the schematic |
| the least current of any branch from -40 to 125 C | at least 100 | 110.71 | nA | ss_m40_0v90_wcs | 110.71 | 138.98 | met on the schematic |
| case 1: the power-up after 20 us off settles within 1 % by 200 us after 0.9 V | at most 200 | 19.522 | us | ss_m40_0v90_wcs tramp=10u | 0 | 19.522 | met on the schematic |
| case 1: the power-up after 2 ms off settles within 1 % by 200 us after 0.9 V | at most 200 | 24.779 | us | ff_m40_1v32_wcs tramp=10u | 0 | 24.779 | met on the schematic |
| case 2: the a*I_P copy into the output string, at its own mirror port, -40 to 125 C | at least 100 | 110.84 | nA | ss_m40_0v90_wcs | 110.84 | 139.42 | met on the schematic |
| case 2: the b*I_C copy into the output string, at its own mirror port, -40 to 125 C | at least 100 | 167.01 | nA | ff_125_0v90_wcs | 167.01 | 330.57 | met on the schematic |
| case 4: the first power-up's final Vref at the corner's best code (the bench also fails any power-up outside 0.75 %) | at least 397, at most 403 | 398.52 | mV | ff_m40_1v32_wcs tramp=10u | 398.52 | 400.99 | met on the schematic |
| case 5: phase margin of the R2 V->I loop of ctat, broken at x | at least 55 | 62.43 | deg | ss_m40_0v90_bcs | 62.43 | 81.31 | met on the schematic |
| case 5: phase margin of the follower loop of ctat (MN_C2's drain c2 to the sink MS), broken at ms | at least 55 | 87.33 | deg | ss_m40_0v90_bcs | 87.33 | 141.23 | met on the schematic |
| design review R14: from the zero state (supply up; vg, vgc and isense at vdd), Vref within 1 % of its final value, itself within 0.75 % of 400 mV | at most 200 | 123.27 | us | ss_m40_0v90_wcs state=zero | 31.945 | 123.27 | met on the schematic |
| design review R13: the trim search at 27 C, 1.0 V at ss and ff, each with res and cap bcs and wcs: the best code keeps two codes of guard at each end | at least 2, at most 29 | 2 |  | ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0 | 2 | 29 | met on the schematic |

## Signoff's output

```
trim ss_m40_0v90_wcs temp=27 vdd=1.0: tap0_mv=383.95, tap1_mv=388.44, tap2_mv=392.92, tap3_mv=397.4, tap4_mv=401.89, tap5_mv=406.38, tap6_mv=410.86, tap7_mv=415.34, tap8_mv=419.83, tap9_mv=424.31, tap10_mv=428.8, tap11_mv=433.28, tap12_mv=437.77, tap13_mv=442.25, tap14_mv=446.74, tap15_mv=451.22, tap16_mv=455.71, tap17_mv=460.19, tap18_mv=464.68, tap19_mv=469.16, tap20_mv=473.65, tap21_mv=478.13, tap22_mv=482.62, tap23_mv=487.1, tap24_mv=491.59, tap25_mv=496.07, tap26_mv=500.56, tap27_mv=505.04, tap28_mv=509.53, tap29_mv=514.01 and 6 more
trim ss_125_0v90_wcs temp=27 vdd=1.0: tap0_mv=383.95, tap1_mv=388.44, tap2_mv=392.92, tap3_mv=397.4, tap4_mv=401.89, tap5_mv=406.38, tap6_mv=410.86, tap7_mv=415.34, tap8_mv=419.83, tap9_mv=424.31, tap10_mv=428.8, tap11_mv=433.28, tap12_mv=437.77, tap13_mv=442.25, tap14_mv=446.74, tap15_mv=451.22, tap16_mv=455.71, tap17_mv=460.19, tap18_mv=464.68, tap19_mv=469.16, tap20_mv=473.65, tap21_mv=478.13, tap22_mv=482.62, tap23_mv=487.1, tap24_mv=491.59, tap25_mv=496.07, tap26_mv=500.56, tap27_mv=505.04, tap28_mv=509.53, tap29_mv=514.01 and 6 more
trim ff_125_0v90_bcs temp=27 vdd=1.0: tap0_mv=307.18, tap1_mv=310.77, tap2_mv=314.37, tap3_mv=317.97, tap4_mv=321.57, tap5_mv=325.17, tap6_mv=328.77, tap7_mv=332.37, tap8_mv=335.97, tap9_mv=339.57, tap10_mv=343.17, tap11_mv=346.77, tap12_mv=350.37, tap13_mv=353.97, tap14_mv=357.57, tap15_mv=361.17, tap16_mv=364.76, tap17_mv=368.37, tap18_mv=371.96, tap19_mv=375.56, tap20_mv=379.16, tap21_mv=382.76, tap22_mv=386.36, tap23_mv=389.96, tap24_mv=393.56, tap25_mv=397.16, tap26_mv=400.76, tap27_mv=404.36, tap28_mv=407.96, tap29_mv=411.56 and 6 more
trim ff_m40_1v32_bcs temp=27 vdd=1.0: tap0_mv=307.18, tap1_mv=310.77, tap2_mv=314.37, tap3_mv=317.97, tap4_mv=321.57, tap5_mv=325.17, tap6_mv=328.77, tap7_mv=332.37, tap8_mv=335.97, tap9_mv=339.57, tap10_mv=343.17, tap11_mv=346.77, tap12_mv=350.37, tap13_mv=353.97, tap14_mv=357.57, tap15_mv=361.17, tap16_mv=364.76, tap17_mv=368.37, tap18_mv=371.96, tap19_mv=375.56, tap20_mv=379.16, tap21_mv=382.76, tap22_mv=386.36, tap23_mv=389.96, tap24_mv=393.56, tap25_mv=397.16, tap26_mv=400.76, tap27_mv=404.36, tap28_mv=407.96, tap29_mv=411.56 and 6 more
trim ss_m40_0v90_bcs temp=27 vdd=1.0: tap0_mv=391.6, tap1_mv=396.19, tap2_mv=400.77, tap3_mv=405.36, tap4_mv=409.95, tap5_mv=414.54, tap6_mv=419.13, tap7_mv=423.72, tap8_mv=428.31, tap9_mv=432.89, tap10_mv=437.48, tap11_mv=442.07, tap12_mv=446.66, tap13_mv=451.25, tap14_mv=455.84, tap15_mv=460.43, tap16_mv=465.01, tap17_mv=469.6, tap18_mv=474.19, tap19_mv=478.78, tap20_mv=483.37, tap21_mv=487.96, tap22_mv=492.55, tap23_mv=497.14, tap24_mv=501.73, tap25_mv=506.31, tap26_mv=510.9, tap27_mv=515.49, tap28_mv=520.08, tap29_mv=524.67 and 6 more
trim ss_125_0v90_bcs temp=27 vdd=1.0: tap0_mv=391.6, tap1_mv=396.19, tap2_mv=400.77, tap3_mv=405.36, tap4_mv=409.95, tap5_mv=414.54, tap6_mv=419.13, tap7_mv=423.72, tap8_mv=428.31, tap9_mv=432.89, tap10_mv=437.48, tap11_mv=442.07, tap12_mv=446.66, tap13_mv=451.25, tap14_mv=455.84, tap15_mv=460.43, tap16_mv=465.01, tap17_mv=469.6, tap18_mv=474.19, tap19_mv=478.78, tap20_mv=483.37, tap21_mv=487.96, tap22_mv=492.55, tap23_mv=497.14, tap24_mv=501.73, tap25_mv=506.31, tap26_mv=510.9, tap27_mv=515.49, tap28_mv=520.08, tap29_mv=524.67 and 6 more
trim ff_125_0v90_wcs temp=27 vdd=1.0: tap0_mv=299.5, tap1_mv=302.99, tap2_mv=306.49, tap3_mv=309.99, tap4_mv=313.49, tap5_mv=316.99, tap6_mv=320.49, tap7_mv=323.98, tap8_mv=327.48, tap9_mv=330.98, tap10_mv=334.48, tap11_mv=337.98, tap12_mv=341.48, tap13_mv=344.98, tap14_mv=348.47, tap15_mv=351.97, tap16_mv=355.47, tap17_mv=358.97, tap18_mv=362.47, tap19_mv=365.96, tap20_mv=369.46, tap21_mv=372.96, tap22_mv=376.46, tap23_mv=379.96, tap24_mv=383.46, tap25_mv=386.95, tap26_mv=390.45, tap27_mv=393.95, tap28_mv=397.45, tap29_mv=400.95 and 6 more
trim ff_m40_1v32_wcs temp=27 vdd=1.0: tap0_mv=299.5, tap1_mv=302.99, tap2_mv=306.49, tap3_mv=309.99, tap4_mv=313.49, tap5_mv=316.99, tap6_mv=320.49, tap7_mv=323.98, tap8_mv=327.48, tap9_mv=330.98, tap10_mv=334.48, tap11_mv=337.98, tap12_mv=341.48, tap13_mv=344.98, tap14_mv=348.47, tap15_mv=351.97, tap16_mv=355.47, tap17_mv=358.97, tap18_mv=362.47, tap19_mv=365.96, tap20_mv=369.46, tap21_mv=372.96, tap22_mv=376.46, tap23_mv=379.96, tap24_mv=383.46, tap25_mv=386.95, tap26_mv=390.45, tap27_mv=393.95, tap28_mv=397.45, tap29_mv=400.95 and 6 more
trim ss_m40_0v90_wcs: tap0_mv=381.18, tap1_mv=385.63, tap2_mv=390.09, tap3_mv=394.55, tap4_mv=399, tap5_mv=403.46, tap6_mv=407.92, tap7_mv=412.38, tap8_mv=416.83, tap9_mv=421.29, tap10_mv=425.75, tap11_mv=430.2, tap12_mv=434.66, tap13_mv=439.12, tap14_mv=443.58, tap15_mv=448.03, tap16_mv=452.49, tap17_mv=456.95, tap18_mv=461.4, tap19_mv=465.86, tap20_mv=470.32, tap21_mv=474.78, tap22_mv=479.23, tap23_mv=483.69, tap24_mv=488.15, tap25_mv=492.61, tap26_mv=497.06, tap27_mv=501.52, tap28_mv=505.98, tap29_mv=510.43 and 6 more
trim ss_125_0v90_wcs: tap0_mv=377.06, tap1_mv=381.45, tap2_mv=385.85, tap3_mv=390.25, tap4_mv=394.64, tap5_mv=399.04, tap6_mv=403.44, tap7_mv=407.84, tap8_mv=412.24, tap9_mv=416.63, tap10_mv=421.03, tap11_mv=425.43, tap12_mv=429.82, tap13_mv=434.22, tap14_mv=438.62, tap15_mv=443.02, tap16_mv=447.42, tap17_mv=451.81, tap18_mv=456.21, tap19_mv=460.61, tap20_mv=465, tap21_mv=469.4, tap22_mv=473.8, tap23_mv=478.2, tap24_mv=482.6, tap25_mv=486.99, tap26_mv=491.39, tap27_mv=495.79, tap28_mv=500.19, tap29_mv=504.58 and 6 more
trim ff_125_0v90_bcs: tap0_mv=303.7, tap1_mv=307.25, tap2_mv=310.81, tap3_mv=314.36, tap4_mv=317.91, tap5_mv=321.46, tap6_mv=325.01, tap7_mv=328.57, tap8_mv=332.12, tap9_mv=335.67, tap10_mv=339.22, tap11_mv=342.77, tap12_mv=346.33, tap13_mv=349.88, tap14_mv=353.43, tap15_mv=356.98, tap16_mv=360.53, tap17_mv=364.08, tap18_mv=367.64, tap19_mv=371.19, tap20_mv=374.74, tap21_mv=378.29, tap22_mv=381.85, tap23_mv=385.4, tap24_mv=388.95, tap25_mv=392.5, tap26_mv=396.05, tap27_mv=399.6, tap28_mv=403.16, tap29_mv=406.71 and 6 more
trim ff_m40_1v32_bcs: tap0_mv=304.21, tap1_mv=307.78, tap2_mv=311.35, tap3_mv=314.92, tap4_mv=318.49, tap5_mv=322.06, tap6_mv=325.63, tap7_mv=329.2, tap8_mv=332.77, tap9_mv=336.34, tap10_mv=339.91, tap11_mv=343.48, tap12_mv=347.05, tap13_mv=350.62, tap14_mv=354.19, tap15_mv=357.75, tap16_mv=361.32, tap17_mv=364.89, tap18_mv=368.46, tap19_mv=372.03, tap20_mv=375.6, tap21_mv=379.17, tap22_mv=382.74, tap23_mv=386.3, tap24_mv=389.87, tap25_mv=393.44, tap26_mv=397.01, tap27_mv=400.58, tap28_mv=404.15, tap29_mv=407.72 and 6 more
trim ss_m40_0v90_bcs: tap0_mv=387.38, tap1_mv=391.93, tap2_mv=396.47, tap3_mv=401.02, tap4_mv=405.56, tap5_mv=410.11, tap6_mv=414.65, tap7_mv=419.2, tap8_mv=423.74, tap9_mv=428.29, tap10_mv=432.83, tap11_mv=437.38, tap12_mv=441.92, tap13_mv=446.47, tap14_mv=451.01, tap15_mv=455.56, tap16_mv=460.11, tap17_mv=464.65, tap18_mv=469.19, tap19_mv=473.74, tap20_mv=478.29, tap21_mv=482.83, tap22_mv=487.38, tap23_mv=491.92, tap24_mv=496.47, tap25_mv=501.01, tap26_mv=505.56, tap27_mv=510.1, tap28_mv=514.65, tap29_mv=519.19 and 6 more
trim ss_125_0v90_bcs: tap0_mv=387.23, tap1_mv=391.75, tap2_mv=396.28, tap3_mv=400.81, tap4_mv=405.34, tap5_mv=409.87, tap6_mv=414.4, tap7_mv=418.93, tap8_mv=423.45, tap9_mv=427.98, tap10_mv=432.51, tap11_mv=437.04, tap12_mv=441.57, tap13_mv=446.1, tap14_mv=450.63, tap15_mv=455.16, tap16_mv=459.69, tap17_mv=464.21, tap18_mv=468.74, tap19_mv=473.27, tap20_mv=477.8, tap21_mv=482.33, tap22_mv=486.86, tap23_mv=491.39, tap24_mv=495.92, tap25_mv=500.44, tap26_mv=504.97, tap27_mv=509.5, tap28_mv=514.03, tap29_mv=518.56 and 6 more
trim ff_125_0v90_wcs: tap0_mv=294.24, tap1_mv=297.68, tap2_mv=301.11, tap3_mv=304.54, tap4_mv=307.97, tap5_mv=311.4, tap6_mv=314.83, tap7_mv=318.26, tap8_mv=321.7, tap9_mv=325.13, tap10_mv=328.56, tap11_mv=331.99, tap12_mv=335.42, tap13_mv=338.85, tap14_mv=342.29, tap15_mv=345.72, tap16_mv=349.15, tap17_mv=352.58, tap18_mv=356.01, tap19_mv=359.44, tap20_mv=362.88, tap21_mv=366.31, tap22_mv=369.74, tap23_mv=373.17, tap24_mv=376.6, tap25_mv=380.03, tap26_mv=383.46, tap27_mv=386.9, tap28_mv=390.33, tap29_mv=393.76 and 6 more
trim ff_m40_1v32_wcs: tap0_mv=297.67, tap1_mv=301.15, tap2_mv=304.63, tap3_mv=308.11, tap4_mv=311.59, tap5_mv=315.07, tap6_mv=318.55, tap7_mv=322.03, tap8_mv=325.51, tap9_mv=329, tap10_mv=332.48, tap11_mv=335.96, tap12_mv=339.44, tap13_mv=342.92, tap14_mv=346.4, tap15_mv=349.88, tap16_mv=353.36, tap17_mv=356.84, tap18_mv=360.32, tap19_mv=363.8, tap20_mv=367.28, tap21_mv=370.76, tap22_mv=374.24, tap23_mv=377.72, tap24_mv=381.2, tap25_mv=384.68, tap26_mv=388.16, tap27_mv=391.64, tap28_mv=395.12, tap29_mv=398.6 and 6 more
startup ss_m40_0v90_wcs tramp=10u: settle_first_us=61.023, final_first_mv=398.96, settle_short_off_us=19.522, final_short_off_mv=398.97, settle_long_off_us=23.207, final_long_off_mv=398.96, code=4, settle_us=61.023
startup ss_m40_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=398.97, settle_short_off_us=0, final_short_off_mv=398.97, settle_long_off_us=0, final_long_off_mv=398.97, code=4, settle_us=0
startup ss_125_0v90_wcs tramp=10u: settle_first_us=23.43, final_first_mv=399.01, settle_short_off_us=16.992, final_short_off_mv=399.01, settle_long_off_us=23.401, final_long_off_mv=399.01, code=5, settle_us=23.43
startup ss_125_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=399.01, settle_short_off_us=0, final_short_off_mv=399.01, settle_long_off_us=0, final_long_off_mv=399.01, code=5, settle_us=0
startup ff_125_0v90_bcs tramp=10u: settle_first_us=14.352, final_first_mv=399.57, settle_short_off_us=12.64, final_short_off_mv=399.57, settle_long_off_us=14.352, final_long_off_mv=399.57, code=27, settle_us=14.352
startup ff_125_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=399.57, settle_short_off_us=0, final_short_off_mv=399.57, settle_long_off_us=0, final_long_off_mv=399.57, code=27, settle_us=0
startup ff_m40_1v32_bcs tramp=10u: settle_first_us=19.212, final_first_mv=400.51, settle_short_off_us=11.948, final_short_off_mv=400.51, settle_long_off_us=14.896, final_long_off_mv=400.51, code=27, settle_us=19.212
startup ff_m40_1v32_bcs tramp=1m: settle_first_us=0, final_first_mv=400.52, settle_short_off_us=0, final_short_off_mv=400.52, settle_long_off_us=0, final_long_off_mv=400.52, code=27, settle_us=0
startup ss_m40_0v90_bcs tramp=10u: settle_first_us=48.111, final_first_mv=400.98, settle_short_off_us=13.881, final_short_off_mv=400.99, settle_long_off_us=17.232, final_long_off_mv=400.98, code=3, settle_us=48.111
startup ss_m40_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=400.99, settle_short_off_us=0, final_short_off_mv=400.99, settle_long_off_us=0, final_long_off_mv=400.99, code=3, settle_us=0
startup ss_125_0v90_bcs tramp=10u: settle_first_us=17.679, final_first_mv=400.78, settle_short_off_us=12.081, final_short_off_mv=400.78, settle_long_off_us=17.673, final_long_off_mv=400.78, code=3, settle_us=17.679
startup ss_125_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=400.78, settle_short_off_us=0, final_short_off_mv=400.78, settle_long_off_us=0, final_long_off_mv=400.78, code=3, settle_us=0
startup ff_125_0v90_wcs tramp=10u: settle_first_us=19.713, final_first_mv=400.58, settle_short_off_us=17.415, final_short_off_mv=400.58, settle_long_off_us=19.716, final_long_off_mv=400.58, code=31, settle_us=19.716
startup ff_125_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=400.58, settle_short_off_us=0, final_short_off_mv=400.58, settle_long_off_us=0, final_long_off_mv=400.58, code=31, settle_us=0
startup ff_m40_1v32_wcs tramp=10u: settle_first_us=25.836, final_first_mv=398.52, settle_short_off_us=18.249, final_short_off_mv=398.52, settle_long_off_us=24.779, final_long_off_mv=398.52, code=29, settle_us=25.836
startup ff_m40_1v32_wcs tramp=1m: settle_first_us=0, final_first_mv=398.53, settle_short_off_us=0, final_short_off_mv=398.53, settle_long_off_us=0, final_long_off_mv=398.53, code=29, settle_us=0
loop ss_m40_0v90_wcs: pm_amp_deg=59.95, ugf_amp_hz=3.762e+05, gain_amp_db=37.32, pm_r2_deg=65.43, ugf_r2_hz=1.724e+05, gain_r2_db=27.89, pm_fvf_deg=89.72, ugf_fvf_hz=3.122e+05, gain_fvf_db=15.49, pm_deg=59.95
loop ss_125_0v90_wcs: pm_amp_deg=79.26, ugf_amp_hz=2.615e+05, gain_amp_db=32.28, pm_r2_deg=76.84, ugf_r2_hz=92980, gain_r2_db=20.59, pm_fvf_deg=95.04, ugf_fvf_hz=2.546e+05, gain_fvf_db=16.66, pm_deg=76.84
loop ff_125_0v90_bcs: pm_amp_deg=92.64, ugf_amp_hz=2.196e+05, gain_amp_db=21.55, pm_r2_deg=79.95, ugf_r2_hz=83060, gain_r2_db=22.75, pm_fvf_deg=125.2, ugf_fvf_hz=1.194e+05, gain_fvf_db=6.77, pm_deg=79.95
loop ff_m40_1v32_bcs: pm_amp_deg=56.01, ugf_amp_hz=4.497e+05, gain_amp_db=36.92, pm_r2_deg=66.66, ugf_r2_hz=1.943e+05, gain_r2_db=24, pm_fvf_deg=87.48, ugf_fvf_hz=4.062e+05, gain_fvf_db=18.45, pm_deg=56.01
loop ss_m40_0v90_bcs: pm_amp_deg=59.89, ugf_amp_hz=4.244e+05, gain_amp_db=36.98, pm_r2_deg=62.43, ugf_r2_hz=2.291e+05, gain_r2_db=28.16, pm_fvf_deg=87.33, ugf_fvf_hz=3.251e+05, gain_fvf_db=14.04, pm_deg=59.89
loop ss_125_0v90_bcs: pm_amp_deg=77.49, ugf_amp_hz=2.972e+05, gain_amp_db=32.42, pm_r2_deg=74.37, ugf_r2_hz=1.257e+05, gain_r2_db=20.4, pm_fvf_deg=92.22, ugf_fvf_hz=2.657e+05, gain_fvf_db=15.7, pm_deg=74.37
loop ff_125_0v90_wcs: pm_amp_deg=102.6, ugf_amp_hz=1.645e+05, gain_amp_db=19.28, pm_r2_deg=81.31, ugf_r2_hz=56310, gain_r2_db=27.22, pm_fvf_deg=141.23, ugf_fvf_hz=54450, gain_fvf_db=3.74, pm_deg=81.31
loop ff_m40_1v32_wcs: pm_amp_deg=56.01, ugf_amp_hz=3.984e+05, gain_amp_db=37.32, pm_r2_deg=70.01, ugf_r2_hz=1.431e+05, gain_r2_db=23.79, pm_fvf_deg=89.56, ugf_fvf_hz=3.988e+05, gain_fvf_db=19.49, pm_deg=56.01
icmr ss_m40_0v90_wcs: cm_mv=76.688, upper_mv=229.04, lower_mv=78.704, margin_mv=78.704
icmr ss_125_0v90_wcs: cm_mv=136.25, upper_mv=285.39, lower_mv=108.74, margin_mv=108.74
icmr ff_125_0v90_bcs: cm_mv=134.5, upper_mv=374.7, lower_mv=71.052, margin_mv=71.052
icmr ff_m40_1v32_bcs: cm_mv=78.966, upper_mv=735.63, lower_mv=51.117, margin_mv=51.117
icmr ss_m40_0v90_bcs: cm_mv=78.879, upper_mv=220.47, lower_mv=79.152, margin_mv=79.152
icmr ss_125_0v90_bcs: cm_mv=138.36, upper_mv=271.98, lower_mv=106.77, margin_mv=106.77
icmr ff_125_0v90_wcs: cm_mv=132.6, upper_mv=387.74, lower_mv=71.986, margin_mv=71.986
icmr ff_m40_1v32_wcs: cm_mv=76.858, upper_mv=744.06, lower_mv=50.634, margin_mv=50.634
branch ss_m40_0v90_wcs: ptat_na=111.13, tail_half_na=110.88, stage2_na=110.88, mnc_na=110.71, mh1_na=179.06, r2_na=179.6, mnk_na=111.03, mnc2_na=179.47, isp_na=110.84, isc_na=263.79, min_na=110.71
branch ss_125_0v90_wcs: ptat_na=111.13, tail_half_na=110.88, stage2_na=110.88, mnc_na=110.71, mh1_na=179.06, r2_na=179.6, mnk_na=111.03, mnc2_na=179.47, isp_na=110.84, isc_na=263.79, min_na=110.71
branch ff_125_0v90_bcs: ptat_na=139.39, tail_half_na=139.19, stage2_na=138.98, mnc_na=139.06, mh1_na=145.06, r2_na=146.51, mnk_na=139.35, mnc2_na=146.63, isp_na=139.16, isc_na=212.7, min_na=138.98
branch ff_m40_1v32_bcs: ptat_na=139.5, tail_half_na=139.45, stage2_na=138.88, mnc_na=139.36, mh1_na=144.73, r2_na=147.08, mnk_na=139.57, mnc2_na=147.19, isp_na=139.42, isc_na=213.6, min_na=138.88
branch ss_m40_0v90_bcs: ptat_na=139.55, tail_half_na=139.21, stage2_na=139.22, mnc_na=138.91, mh1_na=224.47, r2_na=225.01, mnk_na=139.41, mnc2_na=224.78, isp_na=139.15, isc_na=330.57, min_na=138.91
branch ss_125_0v90_bcs: ptat_na=139.55, tail_half_na=139.21, stage2_na=139.22, mnc_na=138.91, mh1_na=224.47, r2_na=225.01, mnk_na=139.41, mnc2_na=224.78, isp_na=139.15, isc_na=330.57, min_na=138.91
branch ff_125_0v90_wcs: ptat_na=111.11, tail_half_na=110.96, stage2_na=110.79, mnc_na=110.88, mh1_na=113.68, r2_na=115.15, mnk_na=111.08, mnc2_na=115.28, isp_na=110.94, isc_na=167.01, min_na=110.79
branch ff_m40_1v32_wcs: ptat_na=111.2, tail_half_na=111.16, stage2_na=110.72, mnc_na=111.11, mh1_na=113.43, r2_na=115.75, mnk_na=111.26, mnc2_na=115.88, isp_na=111.15, isc_na=167.95, min_na=110.72
startup ss_m40_0v90_wcs state=zero: settle_zero_us=123.27, final_zero_mv=398.97, code=4
startup ss_125_0v90_wcs state=zero: settle_zero_us=112.75, final_zero_mv=399.01, code=5
startup ff_125_0v90_bcs state=zero: settle_zero_us=31.945, final_zero_mv=399.57, code=27
startup ff_m40_1v32_bcs state=zero: settle_zero_us=42.372, final_zero_mv=400.52, code=27
startup ss_m40_0v90_bcs state=zero: settle_zero_us=104.63, final_zero_mv=400.99, code=3
startup ss_125_0v90_bcs state=zero: settle_zero_us=98.615, final_zero_mv=400.78, code=3
startup ff_125_0v90_wcs state=zero: settle_zero_us=39.593, final_zero_mv=400.58, code=31
startup ff_m40_1v32_wcs state=zero: settle_zero_us=52.275, final_zero_mv=398.53, code=29
trim ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=391.6, tap1_mv=396.19, tap2_mv=400.77, tap3_mv=405.36, tap4_mv=409.95, tap5_mv=414.54, tap6_mv=419.13, tap7_mv=423.72, tap8_mv=428.31, tap9_mv=432.89, tap10_mv=437.48, tap11_mv=442.07, tap12_mv=446.66, tap13_mv=451.25, tap14_mv=455.84, tap15_mv=460.43, tap16_mv=465.01, tap17_mv=469.6, tap18_mv=474.19, tap19_mv=478.78, tap20_mv=483.37, tap21_mv=487.96, tap22_mv=492.55, tap23_mv=497.14, tap24_mv=501.73, tap25_mv=506.31, tap26_mv=510.9, tap27_mv=515.49, tap28_mv=520.08, tap29_mv=524.67 and 6 more
trim ss_m40_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=383.95, tap1_mv=388.44, tap2_mv=392.92, tap3_mv=397.4, tap4_mv=401.89, tap5_mv=406.38, tap6_mv=410.86, tap7_mv=415.34, tap8_mv=419.83, tap9_mv=424.31, tap10_mv=428.8, tap11_mv=433.28, tap12_mv=437.77, tap13_mv=442.25, tap14_mv=446.74, tap15_mv=451.22, tap16_mv=455.71, tap17_mv=460.19, tap18_mv=464.68, tap19_mv=469.16, tap20_mv=473.65, tap21_mv=478.13, tap22_mv=482.62, tap23_mv=487.1, tap24_mv=491.59, tap25_mv=496.07, tap26_mv=500.56, tap27_mv=505.04, tap28_mv=509.53, tap29_mv=514.01 and 6 more
trim ss_125_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=391.6, tap1_mv=396.19, tap2_mv=400.77, tap3_mv=405.36, tap4_mv=409.95, tap5_mv=414.54, tap6_mv=419.13, tap7_mv=423.72, tap8_mv=428.31, tap9_mv=432.89, tap10_mv=437.48, tap11_mv=442.07, tap12_mv=446.66, tap13_mv=451.25, tap14_mv=455.84, tap15_mv=460.43, tap16_mv=465.01, tap17_mv=469.6, tap18_mv=474.19, tap19_mv=478.78, tap20_mv=483.37, tap21_mv=487.96, tap22_mv=492.55, tap23_mv=497.14, tap24_mv=501.73, tap25_mv=506.31, tap26_mv=510.9, tap27_mv=515.49, tap28_mv=520.08, tap29_mv=524.67 and 6 more
trim ss_125_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=383.95, tap1_mv=388.44, tap2_mv=392.92, tap3_mv=397.4, tap4_mv=401.89, tap5_mv=406.38, tap6_mv=410.86, tap7_mv=415.34, tap8_mv=419.83, tap9_mv=424.31, tap10_mv=428.8, tap11_mv=433.28, tap12_mv=437.77, tap13_mv=442.25, tap14_mv=446.74, tap15_mv=451.22, tap16_mv=455.71, tap17_mv=460.19, tap18_mv=464.68, tap19_mv=469.16, tap20_mv=473.65, tap21_mv=478.13, tap22_mv=482.62, tap23_mv=487.1, tap24_mv=491.59, tap25_mv=496.07, tap26_mv=500.56, tap27_mv=505.04, tap28_mv=509.53, tap29_mv=514.01 and 6 more
trim ff_125_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=307.18, tap1_mv=310.77, tap2_mv=314.37, tap3_mv=317.97, tap4_mv=321.57, tap5_mv=325.17, tap6_mv=328.77, tap7_mv=332.37, tap8_mv=335.97, tap9_mv=339.57, tap10_mv=343.17, tap11_mv=346.77, tap12_mv=350.37, tap13_mv=353.97, tap14_mv=357.57, tap15_mv=361.17, tap16_mv=364.76, tap17_mv=368.37, tap18_mv=371.96, tap19_mv=375.56, tap20_mv=379.16, tap21_mv=382.76, tap22_mv=386.36, tap23_mv=389.96, tap24_mv=393.56, tap25_mv=397.16, tap26_mv=400.76, tap27_mv=404.36, tap28_mv=407.96, tap29_mv=411.56 and 6 more
trim ff_125_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=299.5, tap1_mv=302.99, tap2_mv=306.49, tap3_mv=309.99, tap4_mv=313.49, tap5_mv=316.99, tap6_mv=320.49, tap7_mv=323.98, tap8_mv=327.48, tap9_mv=330.98, tap10_mv=334.48, tap11_mv=337.98, tap12_mv=341.48, tap13_mv=344.98, tap14_mv=348.47, tap15_mv=351.97, tap16_mv=355.47, tap17_mv=358.97, tap18_mv=362.47, tap19_mv=365.96, tap20_mv=369.46, tap21_mv=372.96, tap22_mv=376.46, tap23_mv=379.96, tap24_mv=383.46, tap25_mv=386.95, tap26_mv=390.45, tap27_mv=393.95, tap28_mv=397.45, tap29_mv=400.95 and 6 more
trim ff_m40_1v32_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=307.18, tap1_mv=310.77, tap2_mv=314.37, tap3_mv=317.97, tap4_mv=321.57, tap5_mv=325.17, tap6_mv=328.77, tap7_mv=332.37, tap8_mv=335.97, tap9_mv=339.57, tap10_mv=343.17, tap11_mv=346.77, tap12_mv=350.37, tap13_mv=353.97, tap14_mv=357.57, tap15_mv=361.17, tap16_mv=364.76, tap17_mv=368.37, tap18_mv=371.96, tap19_mv=375.56, tap20_mv=379.16, tap21_mv=382.76, tap22_mv=386.36, tap23_mv=389.96, tap24_mv=393.56, tap25_mv=397.16, tap26_mv=400.76, tap27_mv=404.36, tap28_mv=407.96, tap29_mv=411.56 and 6 more
trim ff_m40_1v32_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=299.5, tap1_mv=302.99, tap2_mv=306.49, tap3_mv=309.99, tap4_mv=313.49, tap5_mv=316.99, tap6_mv=320.49, tap7_mv=323.98, tap8_mv=327.48, tap9_mv=330.98, tap10_mv=334.48, tap11_mv=337.98, tap12_mv=341.48, tap13_mv=344.98, tap14_mv=348.47, tap15_mv=351.97, tap16_mv=355.47, tap17_mv=358.97, tap18_mv=362.47, tap19_mv=365.96, tap20_mv=369.46, tap21_mv=372.96, tap22_mv=376.46, tap23_mv=379.96, tap24_mv=383.46, tap25_mv=386.95, tap26_mv=390.45, tap27_mv=393.95, tap28_mv=397.45, tap29_mv=400.95 and 6 more
trim ss_m40_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=391.6, tap1_mv=396.19, tap2_mv=400.77, tap3_mv=405.36, tap4_mv=409.95, tap5_mv=414.54, tap6_mv=419.13, tap7_mv=423.72, tap8_mv=428.31, tap9_mv=432.89, tap10_mv=437.48, tap11_mv=442.07, tap12_mv=446.66, tap13_mv=451.25, tap14_mv=455.84, tap15_mv=460.43, tap16_mv=465.01, tap17_mv=469.6, tap18_mv=474.19, tap19_mv=478.78, tap20_mv=483.37, tap21_mv=487.96, tap22_mv=492.55, tap23_mv=497.14, tap24_mv=501.73, tap25_mv=506.31, tap26_mv=510.9, tap27_mv=515.49, tap28_mv=520.08, tap29_mv=524.67 and 6 more
trim ss_m40_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=383.95, tap1_mv=388.44, tap2_mv=392.92, tap3_mv=397.4, tap4_mv=401.89, tap5_mv=406.38, tap6_mv=410.86, tap7_mv=415.34, tap8_mv=419.83, tap9_mv=424.31, tap10_mv=428.8, tap11_mv=433.28, tap12_mv=437.77, tap13_mv=442.25, tap14_mv=446.74, tap15_mv=451.22, tap16_mv=455.71, tap17_mv=460.19, tap18_mv=464.68, tap19_mv=469.16, tap20_mv=473.65, tap21_mv=478.13, tap22_mv=482.62, tap23_mv=487.1, tap24_mv=491.59, tap25_mv=496.07, tap26_mv=500.56, tap27_mv=505.04, tap28_mv=509.53, tap29_mv=514.01 and 6 more
trim ss_125_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=391.6, tap1_mv=396.19, tap2_mv=400.77, tap3_mv=405.36, tap4_mv=409.95, tap5_mv=414.54, tap6_mv=419.13, tap7_mv=423.72, tap8_mv=428.31, tap9_mv=432.89, tap10_mv=437.48, tap11_mv=442.07, tap12_mv=446.66, tap13_mv=451.25, tap14_mv=455.84, tap15_mv=460.43, tap16_mv=465.01, tap17_mv=469.6, tap18_mv=474.19, tap19_mv=478.78, tap20_mv=483.37, tap21_mv=487.96, tap22_mv=492.55, tap23_mv=497.14, tap24_mv=501.73, tap25_mv=506.31, tap26_mv=510.9, tap27_mv=515.49, tap28_mv=520.08, tap29_mv=524.67 and 6 more
trim ss_125_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=383.95, tap1_mv=388.44, tap2_mv=392.92, tap3_mv=397.4, tap4_mv=401.89, tap5_mv=406.38, tap6_mv=410.86, tap7_mv=415.34, tap8_mv=419.83, tap9_mv=424.31, tap10_mv=428.8, tap11_mv=433.28, tap12_mv=437.77, tap13_mv=442.25, tap14_mv=446.74, tap15_mv=451.22, tap16_mv=455.71, tap17_mv=460.19, tap18_mv=464.68, tap19_mv=469.16, tap20_mv=473.65, tap21_mv=478.13, tap22_mv=482.62, tap23_mv=487.1, tap24_mv=491.59, tap25_mv=496.07, tap26_mv=500.56, tap27_mv=505.04, tap28_mv=509.53, tap29_mv=514.01 and 6 more
trim ff_125_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=307.18, tap1_mv=310.77, tap2_mv=314.37, tap3_mv=317.97, tap4_mv=321.57, tap5_mv=325.17, tap6_mv=328.77, tap7_mv=332.37, tap8_mv=335.97, tap9_mv=339.57, tap10_mv=343.17, tap11_mv=346.77, tap12_mv=350.37, tap13_mv=353.97, tap14_mv=357.57, tap15_mv=361.17, tap16_mv=364.76, tap17_mv=368.37, tap18_mv=371.96, tap19_mv=375.56, tap20_mv=379.16, tap21_mv=382.76, tap22_mv=386.36, tap23_mv=389.96, tap24_mv=393.56, tap25_mv=397.16, tap26_mv=400.76, tap27_mv=404.36, tap28_mv=407.96, tap29_mv=411.56 and 6 more
trim ff_125_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=299.5, tap1_mv=302.99, tap2_mv=306.49, tap3_mv=309.99, tap4_mv=313.49, tap5_mv=316.99, tap6_mv=320.49, tap7_mv=323.98, tap8_mv=327.48, tap9_mv=330.98, tap10_mv=334.48, tap11_mv=337.98, tap12_mv=341.48, tap13_mv=344.98, tap14_mv=348.47, tap15_mv=351.97, tap16_mv=355.47, tap17_mv=358.97, tap18_mv=362.47, tap19_mv=365.96, tap20_mv=369.46, tap21_mv=372.96, tap22_mv=376.46, tap23_mv=379.96, tap24_mv=383.46, tap25_mv=386.95, tap26_mv=390.45, tap27_mv=393.95, tap28_mv=397.45, tap29_mv=400.95 and 6 more
trim ff_m40_1v32_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=307.18, tap1_mv=310.77, tap2_mv=314.37, tap3_mv=317.97, tap4_mv=321.57, tap5_mv=325.17, tap6_mv=328.77, tap7_mv=332.37, tap8_mv=335.97, tap9_mv=339.57, tap10_mv=343.17, tap11_mv=346.77, tap12_mv=350.37, tap13_mv=353.97, tap14_mv=357.57, tap15_mv=361.17, tap16_mv=364.76, tap17_mv=368.37, tap18_mv=371.96, tap19_mv=375.56, tap20_mv=379.16, tap21_mv=382.76, tap22_mv=386.36, tap23_mv=389.96, tap24_mv=393.56, tap25_mv=397.16, tap26_mv=400.76, tap27_mv=404.36, tap28_mv=407.96, tap29_mv=411.56 and 6 more
trim ff_m40_1v32_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=299.5, tap1_mv=302.99, tap2_mv=306.49, tap3_mv=309.99, tap4_mv=313.49, tap5_mv=316.99, tap6_mv=320.49, tap7_mv=323.98, tap8_mv=327.48, tap9_mv=330.98, tap10_mv=334.48, tap11_mv=337.98, tap12_mv=341.48, tap13_mv=344.98, tap14_mv=348.47, tap15_mv=351.97, tap16_mv=355.47, tap17_mv=358.97, tap18_mv=362.47, tap19_mv=365.96, tap20_mv=369.46, tap21_mv=372.96, tap22_mv=376.46, tap23_mv=379.96, tap24_mv=383.46, tap25_mv=386.95, tap26_mv=390.45, tap27_mv=393.95, tap28_mv=397.45, tap29_mv=400.95 and 6 more
row function_tt, met on the schematic: 0.47 % (at most 0.75) at ss_m40_0v90_wcs temp=27 vdd=1.0; 8 values from 0.189 to 0.47
row function, met on the schematic: 0.3531 % (at most 0.75) at ff_m40_1v32_wcs; 8 values from 0.1005 to 0.3531
row startup, met on the schematic: 61.023 us (at most 200) at ss_m40_0v90_wcs tramp=10u; 16 values from 0 to 61.023
row phase_margin, met on the schematic: 56.01 deg (at least 55) at ff_m40_1v32_bcs; 8 values from 56.01 to 81.31
row amp_input_range, met on the schematic: 50.6338 mV (at least 0) at ff_m40_1v32_wcs; 8 values from 50.634 to 108.74
row branch_current, met on the schematic: 110.708 nA (at least 100) at ss_m40_0v90_wcs; 8 values from 110.71 to 138.98
row startup_rearm_short, met on the schematic: 19.522 us (at most 200) at ss_m40_0v90_wcs tramp=10u; 16 values from 0 to 19.522
row startup_rearm_long, met on the schematic: 24.779 us (at most 200) at ff_m40_1v32_wcs tramp=10u; 16 values from 0 to 24.779
row copy_isp, met on the schematic: 110.837 nA (at least 100) at ss_m40_0v90_wcs; 8 values from 110.84 to 139.42
row copy_isc, met on the schematic: 167.012 nA (at least 100) at ff_125_0v90_wcs; 8 values from 167.01 to 330.57
row startup_final, met on the schematic: 398.521 mV (at least 397, at most 403) at ff_m40_1v32_wcs tramp=10u; 16 values from 398.52 to 400.99
row loop_r2, met on the schematic: 62.43 deg (at least 55) at ss_m40_0v90_bcs; 8 values from 62.43 to 81.31
row loop_fvf, met on the schematic: 87.33 deg (at least 55) at ss_m40_0v90_bcs; 8 values from 87.33 to 141.23
row startup_zero, met on the schematic: 123.27 us (at most 200) at ss_m40_0v90_wcs state=zero; 8 values from 31.945 to 123.27
row trim_code_crossings, met on the schematic: 2 (at least 2, at most 29) at ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0; 16 values from 2 to 29
Not a sign-off. Schematic of gotref_rdac, gotref_startup, sg13g2_inv_1, sg13g2_nand3_1, sg13g2_nor3_1 and 10 more; runs in build/crossings/spec
```

## Figures of each run

| bench | crossing | figures |
|---|---|---|
| branch | ff_125_0v90_bcs | ptat_na = 139.388, tail_half_na = 139.194, stage2_na = 138.983, mnc_na = 139.055, mh1_na = 145.06, r2_na = 146.514, mnk_na = 139.353, mnc2_na = 146.629, isp_na = 139.163, isc_na = 212.701, min_na = 138.983 |
| branch | ff_125_0v90_wcs | ptat_na = 111.106, tail_half_na = 110.964, stage2_na = 110.79, mnc_na = 110.883, mh1_na = 113.684, r2_na = 115.146, mnk_na = 111.084, mnc2_na = 115.283, isp_na = 110.941, isc_na = 167.012, min_na = 110.79 |
| branch | ff_m40_1v32_bcs | ptat_na = 139.504, tail_half_na = 139.447, stage2_na = 138.884, mnc_na = 139.356, mh1_na = 144.728, r2_na = 147.08, mnk_na = 139.57, mnc2_na = 147.188, isp_na = 139.424, isc_na = 213.596, min_na = 138.884 |
| branch | ff_m40_1v32_wcs | ptat_na = 111.201, tail_half_na = 111.163, stage2_na = 110.719, mnc_na = 111.108, mh1_na = 113.429, r2_na = 115.752, mnk_na = 111.258, mnc2_na = 115.883, isp_na = 111.146, isc_na = 167.95, min_na = 110.719 |
| branch | ss_125_0v90_bcs | ptat_na = 139.547, tail_half_na = 139.214, stage2_na = 139.225, mnc_na = 138.909, mh1_na = 224.471, r2_na = 225.007, mnk_na = 139.41, mnc2_na = 224.775, isp_na = 139.153, isc_na = 330.567, min_na = 138.909 |
| branch | ss_125_0v90_wcs | ptat_na = 111.126, tail_half_na = 110.883, stage2_na = 110.876, mnc_na = 110.708, mh1_na = 179.057, r2_na = 179.596, mnk_na = 111.029, mnc2_na = 179.469, isp_na = 110.837, isc_na = 263.786, min_na = 110.708 |
| branch | ss_m40_0v90_bcs | ptat_na = 139.547, tail_half_na = 139.214, stage2_na = 139.225, mnc_na = 138.909, mh1_na = 224.471, r2_na = 225.007, mnk_na = 139.41, mnc2_na = 224.775, isp_na = 139.153, isc_na = 330.567, min_na = 138.909 |
| branch | ss_m40_0v90_wcs | ptat_na = 111.126, tail_half_na = 110.883, stage2_na = 110.876, mnc_na = 110.708, mh1_na = 179.057, r2_na = 179.596, mnk_na = 111.029, mnc2_na = 179.469, isp_na = 110.837, isc_na = 263.786, min_na = 110.708 |
| icmr | ff_125_0v90_bcs | cm_mv = 134.5, upper_mv = 374.697, lower_mv = 71.0521, margin_mv = 71.0521 |
| icmr | ff_125_0v90_wcs | cm_mv = 132.6, upper_mv = 387.738, lower_mv = 71.9856, margin_mv = 71.9856 |
| icmr | ff_m40_1v32_bcs | cm_mv = 78.9656, upper_mv = 735.629, lower_mv = 51.1167, margin_mv = 51.1167 |
| icmr | ff_m40_1v32_wcs | cm_mv = 76.8579, upper_mv = 744.062, lower_mv = 50.6338, margin_mv = 50.6338 |
| icmr | ss_125_0v90_bcs | cm_mv = 138.356, upper_mv = 271.98, lower_mv = 106.771, margin_mv = 106.771 |
| icmr | ss_125_0v90_wcs | cm_mv = 136.247, upper_mv = 285.391, lower_mv = 108.737, margin_mv = 108.737 |
| icmr | ss_m40_0v90_bcs | cm_mv = 78.8795, upper_mv = 220.465, lower_mv = 79.1517, margin_mv = 79.1517 |
| icmr | ss_m40_0v90_wcs | cm_mv = 76.6883, upper_mv = 229.041, lower_mv = 78.7039, margin_mv = 78.7039 |
| loop | ff_125_0v90_bcs | pm_amp_deg = 92.64, ugf_amp_hz = 2.196e+05, gain_amp_db = 21.55, pm_r2_deg = 79.95, ugf_r2_hz = 8.306e+04, gain_r2_db = 22.75, pm_fvf_deg = 125.20, ugf_fvf_hz = 1.194e+05, gain_fvf_db = 6.77, pm_deg = 79.95 |
| loop | ff_125_0v90_wcs | pm_amp_deg = 102.60, ugf_amp_hz = 1.645e+05, gain_amp_db = 19.28, pm_r2_deg = 81.31, ugf_r2_hz = 5.631e+04, gain_r2_db = 27.22, pm_fvf_deg = 141.23, ugf_fvf_hz = 5.445e+04, gain_fvf_db = 3.74, pm_deg = 81.31 |
| loop | ff_m40_1v32_bcs | pm_amp_deg = 56.01, ugf_amp_hz = 4.497e+05, gain_amp_db = 36.92, pm_r2_deg = 66.66, ugf_r2_hz = 1.943e+05, gain_r2_db = 24.00, pm_fvf_deg = 87.48, ugf_fvf_hz = 4.062e+05, gain_fvf_db = 18.45, pm_deg = 56.01 |
| loop | ff_m40_1v32_wcs | pm_amp_deg = 56.01, ugf_amp_hz = 3.984e+05, gain_amp_db = 37.32, pm_r2_deg = 70.01, ugf_r2_hz = 1.431e+05, gain_r2_db = 23.79, pm_fvf_deg = 89.56, ugf_fvf_hz = 3.988e+05, gain_fvf_db = 19.49, pm_deg = 56.01 |
| loop | ss_125_0v90_bcs | pm_amp_deg = 77.49, ugf_amp_hz = 2.972e+05, gain_amp_db = 32.42, pm_r2_deg = 74.37, ugf_r2_hz = 1.257e+05, gain_r2_db = 20.40, pm_fvf_deg = 92.22, ugf_fvf_hz = 2.657e+05, gain_fvf_db = 15.70, pm_deg = 74.37 |
| loop | ss_125_0v90_wcs | pm_amp_deg = 79.26, ugf_amp_hz = 2.615e+05, gain_amp_db = 32.28, pm_r2_deg = 76.84, ugf_r2_hz = 9.298e+04, gain_r2_db = 20.59, pm_fvf_deg = 95.04, ugf_fvf_hz = 2.546e+05, gain_fvf_db = 16.66, pm_deg = 76.84 |
| loop | ss_m40_0v90_bcs | pm_amp_deg = 59.89, ugf_amp_hz = 4.244e+05, gain_amp_db = 36.98, pm_r2_deg = 62.43, ugf_r2_hz = 2.291e+05, gain_r2_db = 28.16, pm_fvf_deg = 87.33, ugf_fvf_hz = 3.251e+05, gain_fvf_db = 14.04, pm_deg = 59.89 |
| loop | ss_m40_0v90_wcs | pm_amp_deg = 59.95, ugf_amp_hz = 3.762e+05, gain_amp_db = 37.32, pm_r2_deg = 65.43, ugf_r2_hz = 1.724e+05, gain_r2_db = 27.89, pm_fvf_deg = 89.72, ugf_fvf_hz = 3.122e+05, gain_fvf_db = 15.49, pm_deg = 59.95 |
| startup | ff_125_0v90_bcs_state_zero | settle_zero_us = 31.945, final_zero_mv = 399.568, code = 27 |
| startup | ff_125_0v90_bcs_tramp_10u | settle_first_us = 14.352, final_first_mv = 399.568, settle_short_off_us = 12.640, final_short_off_mv = 399.568, settle_long_off_us = 14.352, final_long_off_mv = 399.568, code = 27, settle_us = 14.352 |
| startup | ff_125_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 399.568, settle_short_off_us = 0.000, final_short_off_mv = 399.568, settle_long_off_us = 0.000, final_long_off_mv = 399.568, code = 27, settle_us = 0.000 |
| startup | ff_125_0v90_wcs_state_zero | settle_zero_us = 39.593, final_zero_mv = 400.580, code = 31 |
| startup | ff_125_0v90_wcs_tramp_10u | settle_first_us = 19.713, final_first_mv = 400.580, settle_short_off_us = 17.415, final_short_off_mv = 400.580, settle_long_off_us = 19.716, final_long_off_mv = 400.580, code = 31, settle_us = 19.716 |
| startup | ff_125_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 400.580, settle_short_off_us = 0.000, final_short_off_mv = 400.580, settle_long_off_us = 0.000, final_long_off_mv = 400.580, code = 31, settle_us = 0.000 |
| startup | ff_m40_1v32_bcs_state_zero | settle_zero_us = 42.372, final_zero_mv = 400.519, code = 27 |
| startup | ff_m40_1v32_bcs_tramp_10u | settle_first_us = 19.212, final_first_mv = 400.515, settle_short_off_us = 11.948, final_short_off_mv = 400.514, settle_long_off_us = 14.896, final_long_off_mv = 400.515, code = 27, settle_us = 19.212 |
| startup | ff_m40_1v32_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 400.523, settle_short_off_us = 0.000, final_short_off_mv = 400.523, settle_long_off_us = 0.000, final_long_off_mv = 400.523, code = 27, settle_us = 0.000 |
| startup | ff_m40_1v32_wcs_state_zero | settle_zero_us = 52.275, final_zero_mv = 398.527, code = 29 |
| startup | ff_m40_1v32_wcs_tramp_10u | settle_first_us = 25.836, final_first_mv = 398.521, settle_short_off_us = 18.249, final_short_off_mv = 398.521, settle_long_off_us = 24.779, final_long_off_mv = 398.521, code = 29, settle_us = 25.836 |
| startup | ff_m40_1v32_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 398.531, settle_short_off_us = 0.000, final_short_off_mv = 398.531, settle_long_off_us = 0.000, final_long_off_mv = 398.531, code = 29, settle_us = 0.000 |
| startup | ss_125_0v90_bcs_state_zero | settle_zero_us = 98.615, final_zero_mv = 400.782, code = 3 |
| startup | ss_125_0v90_bcs_tramp_10u | settle_first_us = 17.679, final_first_mv = 400.782, settle_short_off_us = 12.081, final_short_off_mv = 400.782, settle_long_off_us = 17.673, final_long_off_mv = 400.782, code = 3, settle_us = 17.679 |
| startup | ss_125_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 400.782, settle_short_off_us = 0.000, final_short_off_mv = 400.782, settle_long_off_us = 0.000, final_long_off_mv = 400.782, code = 3, settle_us = 0.000 |
| startup | ss_125_0v90_wcs_state_zero | settle_zero_us = 112.751, final_zero_mv = 399.007, code = 5 |
| startup | ss_125_0v90_wcs_tramp_10u | settle_first_us = 23.430, final_first_mv = 399.007, settle_short_off_us = 16.992, final_short_off_mv = 399.007, settle_long_off_us = 23.401, final_long_off_mv = 399.007, code = 5, settle_us = 23.430 |
| startup | ss_125_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 399.007, settle_short_off_us = 0.000, final_short_off_mv = 399.007, settle_long_off_us = 0.000, final_long_off_mv = 399.007, code = 5, settle_us = 0.000 |
| startup | ss_m40_0v90_bcs_state_zero | settle_zero_us = 104.626, final_zero_mv = 400.990, code = 3 |
| startup | ss_m40_0v90_bcs_tramp_10u | settle_first_us = 48.111, final_first_mv = 400.981, settle_short_off_us = 13.881, final_short_off_mv = 400.988, settle_long_off_us = 17.232, final_long_off_mv = 400.982, code = 3, settle_us = 48.111 |
| startup | ss_m40_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 400.989, settle_short_off_us = 0.000, final_short_off_mv = 400.990, settle_long_off_us = 0.000, final_long_off_mv = 400.990, code = 3, settle_us = 0.000 |
| startup | ss_m40_0v90_wcs_state_zero | settle_zero_us = 123.270, final_zero_mv = 398.969, code = 4 |
| startup | ss_m40_0v90_wcs_tramp_10u | settle_first_us = 61.023, final_first_mv = 398.959, settle_short_off_us = 19.522, final_short_off_mv = 398.966, settle_long_off_us = 23.207, final_long_off_mv = 398.958, code = 4, settle_us = 61.023 |
| startup | ss_m40_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 398.968, settle_short_off_us = 0.000, final_short_off_mv = 398.969, settle_long_off_us = 0.000, final_long_off_mv = 398.969, code = 4, settle_us = 0.000 |
| trim | ff_125_0v90_bcs | code = 27, vref_untrimmed_mv = 353.430, vref_mv = 399.598, err_pct = 0.1005 |
| trim | ff_125_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 357.567, vref_mv = 400.756, err_pct = 0.1890 |
| trim | ff_125_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 348.473, vref_mv = 400.944, err_pct = 0.2360 |
| trim | ff_125_0v90_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 357.567, vref_mv = 400.756, err_pct = 0.1890 |
| trim | ff_125_0v90_wcs | code = 31, vref_untrimmed_mv = 342.286, vref_mv = 400.612, err_pct = 0.1529 |
| trim | ff_125_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 357.567, vref_mv = 400.756, err_pct = 0.1890 |
| trim | ff_125_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 348.473, vref_mv = 400.944, err_pct = 0.2360 |
| trim | ff_125_0v90_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 348.473, vref_mv = 400.944, err_pct = 0.2360 |
| trim | ff_m40_1v32_bcs | code = 27, vref_untrimmed_mv = 354.185, vref_mv = 400.569, err_pct = 0.1423 |
| trim | ff_m40_1v32_bcs_passives_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 357.567, vref_mv = 400.756, err_pct = 0.1890 |
| trim | ff_m40_1v32_bcs_passives_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 348.473, vref_mv = 400.944, err_pct = 0.2360 |
| trim | ff_m40_1v32_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 357.567, vref_mv = 400.756, err_pct = 0.1890 |
| trim | ff_m40_1v32_wcs | code = 29, vref_untrimmed_mv = 346.399, vref_mv = 398.587, err_pct = 0.3531 |
| trim | ff_m40_1v32_wcs_passives_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 357.567, vref_mv = 400.756, err_pct = 0.1890 |
| trim | ff_m40_1v32_wcs_passives_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 348.473, vref_mv = 400.944, err_pct = 0.2360 |
| trim | ff_m40_1v32_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 348.473, vref_mv = 400.944, err_pct = 0.2360 |
| trim | ss_125_0v90_bcs | code = 3, vref_untrimmed_mv = 450.627, vref_mv = 400.811, err_pct = 0.2028 |
| trim | ss_125_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 455.838, vref_mv = 400.766, err_pct = 0.1916 |
| trim | ss_125_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 446.739, vref_mv = 401.880, err_pct = 0.4700 |
| trim | ss_125_0v90_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 455.838, vref_mv = 400.766, err_pct = 0.1916 |
| trim | ss_125_0v90_wcs | code = 5, vref_untrimmed_mv = 438.620, vref_mv = 399.042, err_pct = 0.2394 |
| trim | ss_125_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 455.838, vref_mv = 400.766, err_pct = 0.1916 |
| trim | ss_125_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 446.739, vref_mv = 401.880, err_pct = 0.4700 |
| trim | ss_125_0v90_wcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 446.739, vref_mv = 401.880, err_pct = 0.4700 |
| trim | ss_m40_0v90_bcs | code = 3, vref_untrimmed_mv = 451.015, vref_mv = 401.011, err_pct = 0.2528 |
| trim | ss_m40_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 455.838, vref_mv = 400.766, err_pct = 0.1916 |
| trim | ss_m40_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 446.739, vref_mv = 401.880, err_pct = 0.4700 |
| trim | ss_m40_0v90_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 455.838, vref_mv = 400.766, err_pct = 0.1916 |
| trim | ss_m40_0v90_wcs | code = 4, vref_untrimmed_mv = 443.576, vref_mv = 398.994, err_pct = 0.2514 |
| trim | ss_m40_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 455.838, vref_mv = 400.766, err_pct = 0.1916 |
| trim | ss_m40_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 446.739, vref_mv = 401.880, err_pct = 0.4700 |
| trim | ss_m40_0v90_wcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 446.739, vref_mv = 401.880, err_pct = 0.4700 |
