# Gotref crossings (Gotref specification, §12)

Generated file: written by benches/crossings_table.py from one run of `make crossings`; do not edit, run it again.
Run's output last written 2026-12-25 19:00; command:

    signoff sim -j 2 benches/crossings.toml icmr loop branch startup trim tc --corner ss_m40_0v90_wcs,ss_125_0v90_wcs,ff_125_0v90_bcs,ff_m40_1v32_bcs,ss_m40_0v90_bcs,ss_125_0v90_bcs,ff_125_0v90_wcs,ff_m40_1v32_wcs --samples 0 --out build/crossings

Each block's shortest bench once at the crossings of the specification's ranges (benches/crossings.toml: ss -40 C 0.9 V, ss 125 C 0.9 V, ff 125 C 0.9 V, ff -40 C 1.32 V, each with its process's own passives and with the opposite ones), every row of signoff/gotref.toml on those benches judged there. The drawn core gotref_vcore is simulated as extracted from its layout, the start-up, output string and trim logic as schematic; signoff calls such a run "on the schematic", since part of it is.

## Rows, as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit on transistors, trim logic included: \|Vref - 400 mV\| / 400 mV at the best code found at 27 C and 1.0 V, confirmed by a transient through the trim pins | at most 0.75 | 0.4777 | % | ss_m40_0v90_wcs temp=27 vdd=1.0 | 0.0737 | 0.4777 | met on the schematic |
| the same at each corner's own process, supply and temperature, with the best code found there: the whole circuit does its job at every corner | at most 0.75 | 0.4483 | % | ss_m40_0v90_bcs | 0.0585 | 0.4483 | met on the schematic |
| box method, -40 to 125 C in 5 C steps, after trim at 27 C, drawn core extracted | at most 150 | 58.53 | ppm/C | ff_m40_1v32_bcs | 24.94 | 58.53 | met on the schematic |
| from the supply crossing 0.9 V to Vref within 1% of its final value, 2 pF load, for each supply ramp | at most 200 | 57.583 | us | ss_m40_0v90_wcs tramp=10u | 0 | 57.583 | met on the schematic |
| the amplifier's loop, broken without moving its operating point, 2 pF on Vref | at least 55 | 58.24 | deg | ff_m40_1v32_wcs | 58.24 | 81.29 | met on the schematic |
| the amplifier's operating input common mode lies inside its input range by this much; §3 names 0.9 V, slow, -40 C | at least 0 | 50.607 | mV | ff_m40_1v32_wcs | 50.607 | 109.65 | met on the schematic |
| the least current of any branch from -40 to 125 C | at least 100 | 110.59 | nA | ff_m40_1v32_wcs | 110.59 | 138.92 | met on the schematic |
| the same conditions as tc | at most 80 | 58.53 | ppm/C | ff_m40_1v32_bcs | 24.94 | 58.53 | met on the schematic (stretch) |
| case 1: the power-up after 20 us off settles within 1 % by 200 us after 0.9 V | at most 200 | 19.156 | us | ss_m40_0v90_wcs tramp=10u | 0 | 19.156 | met on the schematic |
| case 1: the power-up after 2 ms off settles within 1 % by 200 us after 0.9 V | at most 200 | 22.63 | us | ss_125_0v90_wcs tramp=10u | 0 | 22.63 | met on the schematic |
| case 2: the a*I_P copy into the output string, at its own mirror port, -40 to 125 C | at least 100 | 110.83 | nA | ss_m40_0v90_wcs | 110.83 | 139.29 | met on the schematic |
| case 2: the b*I_C copy into the output string, at its own mirror port, -40 to 125 C | at least 100 | 176.24 | nA | ff_125_0v90_wcs | 176.24 | 347.29 | met on the schematic |
| case 4: the first power-up's final Vref at the corner's best code (the bench also fails any power-up outside 0.75 %) | at least 397, at most 403 | 398.18 | mV | ss_m40_0v90_bcs tramp=10u | 398.18 | 401.4 | met on the schematic |
| case 5: phase margin of the R2 V->I loop of ctat, broken at x | at least 55 | 62.35 | deg | ss_m40_0v90_bcs | 62.35 | 81.29 | met on the schematic |
| case 5: phase margin of the follower loop of ctat (MN_C2's drain c2 to the sink MS), broken at ms | at least 55 | 87.34 | deg | ss_m40_0v90_bcs | 87.34 | 137.45 | met on the schematic |
| design review R14: from the zero state (supply up; vg, vgc and isense at vdd), Vref within 1 % of its final value, itself within 0.75 % of 400 mV | at most 200 | 121.36 | us | ss_m40_0v90_wcs state=zero | 30.238 | 121.36 | met on the schematic |
| design review R13: the trim search at 27 C, 1.0 V at ss and ff, each with res and cap bcs and wcs: the best code keeps two codes of guard at each end | at least 2, at most 29 | 2 |  | ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0 | 2 | 29 | met on the schematic |

## Signoff's output

```
trim ss_m40_0v90_wcs temp=27 vdd=1.0: tap0_mv=384.61, tap1_mv=389.1, tap2_mv=393.6, tap3_mv=398.09, tap4_mv=402.58, tap5_mv=407.08, tap6_mv=411.57, tap7_mv=416.06, tap8_mv=420.56, tap9_mv=425.05, tap10_mv=429.55, tap11_mv=434.04, tap12_mv=438.53, tap13_mv=443.03, tap14_mv=447.52, tap15_mv=452.01, tap16_mv=456.51, tap17_mv=461, tap18_mv=465.5, tap19_mv=469.99, tap20_mv=474.48, tap21_mv=478.98, tap22_mv=483.47, tap23_mv=487.96, tap24_mv=492.46, tap25_mv=496.95, tap26_mv=501.44, tap27_mv=505.94, tap28_mv=510.43, tap29_mv=514.93 and 6 more
trim ss_125_0v90_wcs temp=27 vdd=1.0: tap0_mv=384.61, tap1_mv=389.1, tap2_mv=393.6, tap3_mv=398.09, tap4_mv=402.58, tap5_mv=407.08, tap6_mv=411.57, tap7_mv=416.06, tap8_mv=420.56, tap9_mv=425.05, tap10_mv=429.55, tap11_mv=434.04, tap12_mv=438.53, tap13_mv=443.03, tap14_mv=447.52, tap15_mv=452.01, tap16_mv=456.51, tap17_mv=461, tap18_mv=465.5, tap19_mv=469.99, tap20_mv=474.48, tap21_mv=478.98, tap22_mv=483.47, tap23_mv=487.96, tap24_mv=492.46, tap25_mv=496.95, tap26_mv=501.44, tap27_mv=505.94, tap28_mv=510.43, tap29_mv=514.93 and 6 more
trim ff_125_0v90_bcs temp=27 vdd=1.0: tap0_mv=306.25, tap1_mv=309.84, tap2_mv=313.43, tap3_mv=317.02, tap4_mv=320.61, tap5_mv=324.2, tap6_mv=327.79, tap7_mv=331.38, tap8_mv=334.97, tap9_mv=338.56, tap10_mv=342.15, tap11_mv=345.74, tap12_mv=349.33, tap13_mv=352.92, tap14_mv=356.51, tap15_mv=360.1, tap16_mv=363.69, tap17_mv=367.28, tap18_mv=370.87, tap19_mv=374.46, tap20_mv=378.05, tap21_mv=381.64, tap22_mv=385.23, tap23_mv=388.81, tap24_mv=392.4, tap25_mv=396, tap26_mv=399.58, tap27_mv=403.17, tap28_mv=406.76, tap29_mv=410.35 and 6 more
trim ff_m40_1v32_bcs temp=27 vdd=1.0: tap0_mv=306.25, tap1_mv=309.84, tap2_mv=313.43, tap3_mv=317.02, tap4_mv=320.61, tap5_mv=324.2, tap6_mv=327.79, tap7_mv=331.38, tap8_mv=334.97, tap9_mv=338.56, tap10_mv=342.15, tap11_mv=345.74, tap12_mv=349.33, tap13_mv=352.92, tap14_mv=356.51, tap15_mv=360.1, tap16_mv=363.69, tap17_mv=367.28, tap18_mv=370.87, tap19_mv=374.46, tap20_mv=378.05, tap21_mv=381.64, tap22_mv=385.23, tap23_mv=388.81, tap24_mv=392.4, tap25_mv=396, tap26_mv=399.58, tap27_mv=403.17, tap28_mv=406.76, tap29_mv=410.35 and 6 more
trim ss_m40_0v90_bcs temp=27 vdd=1.0: tap0_mv=392.25, tap1_mv=396.84, tap2_mv=401.44, tap3_mv=406.04, tap4_mv=410.64, tap5_mv=415.23, tap6_mv=419.83, tap7_mv=424.43, tap8_mv=429.03, tap9_mv=433.62, tap10_mv=438.22, tap11_mv=442.82, tap12_mv=447.42, tap13_mv=452.02, tap14_mv=456.61, tap15_mv=461.21, tap16_mv=465.81, tap17_mv=470.41, tap18_mv=475, tap19_mv=479.6, tap20_mv=484.2, tap21_mv=488.8, tap22_mv=493.4, tap23_mv=497.99, tap24_mv=502.59, tap25_mv=507.19, tap26_mv=511.79, tap27_mv=516.38, tap28_mv=520.98, tap29_mv=525.58 and 6 more
trim ss_125_0v90_bcs temp=27 vdd=1.0: tap0_mv=392.25, tap1_mv=396.84, tap2_mv=401.44, tap3_mv=406.04, tap4_mv=410.64, tap5_mv=415.23, tap6_mv=419.83, tap7_mv=424.43, tap8_mv=429.03, tap9_mv=433.62, tap10_mv=438.22, tap11_mv=442.82, tap12_mv=447.42, tap13_mv=452.02, tap14_mv=456.61, tap15_mv=461.21, tap16_mv=465.81, tap17_mv=470.41, tap18_mv=475, tap19_mv=479.6, tap20_mv=484.2, tap21_mv=488.8, tap22_mv=493.4, tap23_mv=497.99, tap24_mv=502.59, tap25_mv=507.19, tap26_mv=511.79, tap27_mv=516.38, tap28_mv=520.98, tap29_mv=525.58 and 6 more
trim ff_125_0v90_wcs temp=27 vdd=1.0: tap0_mv=298.55, tap1_mv=302.04, tap2_mv=305.53, tap3_mv=309.02, tap4_mv=312.5, tap5_mv=315.99, tap6_mv=319.48, tap7_mv=322.97, tap8_mv=326.46, tap9_mv=329.94, tap10_mv=333.43, tap11_mv=336.92, tap12_mv=340.41, tap13_mv=343.9, tap14_mv=347.39, tap15_mv=350.88, tap16_mv=354.36, tap17_mv=357.85, tap18_mv=361.34, tap19_mv=364.83, tap20_mv=368.31, tap21_mv=371.8, tap22_mv=375.29, tap23_mv=378.78, tap24_mv=382.27, tap25_mv=385.76, tap26_mv=389.24, tap27_mv=392.73, tap28_mv=396.22, tap29_mv=399.71 and 6 more
trim ff_m40_1v32_wcs temp=27 vdd=1.0: tap0_mv=298.55, tap1_mv=302.04, tap2_mv=305.53, tap3_mv=309.02, tap4_mv=312.5, tap5_mv=315.99, tap6_mv=319.48, tap7_mv=322.97, tap8_mv=326.46, tap9_mv=329.94, tap10_mv=333.43, tap11_mv=336.92, tap12_mv=340.41, tap13_mv=343.9, tap14_mv=347.39, tap15_mv=350.88, tap16_mv=354.36, tap17_mv=357.85, tap18_mv=361.34, tap19_mv=364.83, tap20_mv=368.31, tap21_mv=371.8, tap22_mv=375.29, tap23_mv=378.78, tap24_mv=382.27, tap25_mv=385.76, tap26_mv=389.24, tap27_mv=392.73, tap28_mv=396.22, tap29_mv=399.71 and 6 more
trim ss_m40_0v90_wcs: tap0_mv=382.87, tap1_mv=387.35, tap2_mv=391.82, tap3_mv=396.3, tap4_mv=400.78, tap5_mv=405.26, tap6_mv=409.74, tap7_mv=414.22, tap8_mv=418.69, tap9_mv=423.17, tap10_mv=427.65, tap11_mv=432.13, tap12_mv=436.61, tap13_mv=441.09, tap14_mv=445.56, tap15_mv=450.04, tap16_mv=454.52, tap17_mv=459, tap18_mv=463.48, tap19_mv=467.95, tap20_mv=472.43, tap21_mv=476.91, tap22_mv=481.39, tap23_mv=485.87, tap24_mv=490.35, tap25_mv=494.82, tap26_mv=499.3, tap27_mv=503.78, tap28_mv=508.26, tap29_mv=512.74 and 6 more
trim ss_125_0v90_wcs: tap0_mv=381.94, tap1_mv=386.4, tap2_mv=390.86, tap3_mv=395.31, tap4_mv=399.77, tap5_mv=404.22, tap6_mv=408.68, tap7_mv=413.13, tap8_mv=417.59, tap9_mv=422.04, tap10_mv=426.5, tap11_mv=430.95, tap12_mv=435.41, tap13_mv=439.87, tap14_mv=444.32, tap15_mv=448.78, tap16_mv=453.23, tap17_mv=457.69, tap18_mv=462.14, tap19_mv=466.6, tap20_mv=471.05, tap21_mv=475.51, tap22_mv=479.96, tap23_mv=484.42, tap24_mv=488.88, tap25_mv=493.33, tap26_mv=497.79, tap27_mv=502.24, tap28_mv=506.7, tap29_mv=511.15 and 6 more
trim ff_125_0v90_bcs: tap0_mv=306.16, tap1_mv=309.74, tap2_mv=313.33, tap3_mv=316.91, tap4_mv=320.49, tap5_mv=324.07, tap6_mv=327.65, tap7_mv=331.23, tap8_mv=334.81, tap9_mv=338.4, tap10_mv=341.98, tap11_mv=345.56, tap12_mv=349.14, tap13_mv=352.72, tap14_mv=356.31, tap15_mv=359.89, tap16_mv=363.47, tap17_mv=367.05, tap18_mv=370.63, tap19_mv=374.21, tap20_mv=377.8, tap21_mv=381.38, tap22_mv=384.96, tap23_mv=388.54, tap24_mv=392.12, tap25_mv=395.7, tap26_mv=399.29, tap27_mv=402.87, tap28_mv=406.45, tap29_mv=410.03 and 6 more
trim ff_m40_1v32_bcs: tap0_mv=304.25, tap1_mv=307.82, tap2_mv=311.39, tap3_mv=314.97, tap4_mv=318.54, tap5_mv=322.11, tap6_mv=325.68, tap7_mv=329.25, tap8_mv=332.82, tap9_mv=336.39, tap10_mv=339.96, tap11_mv=343.54, tap12_mv=347.11, tap13_mv=350.68, tap14_mv=354.25, tap15_mv=357.82, tap16_mv=361.39, tap17_mv=364.96, tap18_mv=368.53, tap19_mv=372.1, tap20_mv=375.67, tap21_mv=379.24, tap22_mv=382.81, tap23_mv=386.38, tap24_mv=389.95, tap25_mv=393.52, tap26_mv=397.1, tap27_mv=400.67, tap28_mv=404.24, tap29_mv=407.81 and 6 more
trim ss_m40_0v90_bcs: tap0_mv=389.07, tap1_mv=393.64, tap2_mv=398.21, tap3_mv=402.77, tap4_mv=407.34, tap5_mv=411.91, tap6_mv=416.47, tap7_mv=421.04, tap8_mv=425.61, tap9_mv=430.17, tap10_mv=434.74, tap11_mv=439.31, tap12_mv=443.87, tap13_mv=448.44, tap14_mv=453.01, tap15_mv=457.57, tap16_mv=462.14, tap17_mv=466.71, tap18_mv=471.27, tap19_mv=475.84, tap20_mv=480.41, tap21_mv=484.97, tap22_mv=489.54, tap23_mv=494.11, tap24_mv=498.67, tap25_mv=503.24, tap26_mv=507.81, tap27_mv=512.37, tap28_mv=516.94, tap29_mv=521.5 and 6 more
trim ss_125_0v90_bcs: tap0_mv=391.25, tap1_mv=395.83, tap2_mv=400.41, tap3_mv=404.98, tap4_mv=409.56, tap5_mv=414.14, tap6_mv=418.71, tap7_mv=423.29, tap8_mv=427.87, tap9_mv=432.45, tap10_mv=437.02, tap11_mv=441.6, tap12_mv=446.18, tap13_mv=450.75, tap14_mv=455.33, tap15_mv=459.91, tap16_mv=464.49, tap17_mv=469.06, tap18_mv=473.64, tap19_mv=478.22, tap20_mv=482.79, tap21_mv=487.37, tap22_mv=491.95, tap23_mv=496.53, tap24_mv=501.1, tap25_mv=505.68, tap26_mv=510.26, tap27_mv=514.83, tap28_mv=519.41, tap29_mv=523.99 and 6 more
trim ff_125_0v90_wcs: tap0_mv=297.39, tap1_mv=300.86, tap2_mv=304.32, tap3_mv=307.79, tap4_mv=311.26, tap5_mv=314.73, tap6_mv=318.2, tap7_mv=321.67, tap8_mv=325.14, tap9_mv=328.61, tap10_mv=332.07, tap11_mv=335.54, tap12_mv=339.01, tap13_mv=342.48, tap14_mv=345.95, tap15_mv=349.42, tap16_mv=352.89, tap17_mv=356.36, tap18_mv=359.83, tap19_mv=363.3, tap20_mv=366.76, tap21_mv=370.23, tap22_mv=373.7, tap23_mv=377.17, tap24_mv=380.64, tap25_mv=384.11, tap26_mv=387.58, tap27_mv=391.05, tap28_mv=394.52, tap29_mv=397.99 and 6 more
trim ff_m40_1v32_wcs: tap0_mv=297.67, tap1_mv=301.15, tap2_mv=304.63, tap3_mv=308.12, tap4_mv=311.6, tap5_mv=315.08, tap6_mv=318.56, tap7_mv=322.04, tap8_mv=325.53, tap9_mv=329.01, tap10_mv=332.49, tap11_mv=335.97, tap12_mv=339.45, tap13_mv=342.93, tap14_mv=346.42, tap15_mv=349.9, tap16_mv=353.38, tap17_mv=356.86, tap18_mv=360.34, tap19_mv=363.82, tap20_mv=367.3, tap21_mv=370.78, tap22_mv=374.26, tap23_mv=377.75, tap24_mv=381.23, tap25_mv=384.71, tap26_mv=388.19, tap27_mv=391.67, tap28_mv=395.15, tap29_mv=398.63 and 6 more
tc ss_m40_0v90_wcs: code=3, vref_min_mv=395.31, vref_max_mv=397.9, t_min_c=125, t_max_c=25, tc_ppm=39.5
tc ss_125_0v90_wcs: code=3, vref_min_mv=395.31, vref_max_mv=397.9, t_min_c=125, t_max_c=25, tc_ppm=39.5
tc ff_125_0v90_bcs: code=26, vref_min_mv=396.65, vref_max_mv=399.62, t_min_c=-40, t_max_c=50, tc_ppm=45.22
tc ff_m40_1v32_bcs: code=26, vref_min_mv=397.09, vref_max_mv=400.95, t_min_c=-40, t_max_c=125, tc_ppm=58.53
tc ss_m40_0v90_bcs: code=2, vref_min_mv=398.21, vref_max_mv=401.51, t_min_c=-40, t_max_c=55, tc_ppm=49.95
tc ss_125_0v90_bcs: code=2, vref_min_mv=398.21, vref_max_mv=401.51, t_min_c=-40, t_max_c=55, tc_ppm=49.95
tc ff_125_0v90_wcs: code=29, vref_min_mv=397.92, vref_max_mv=399.56, t_min_c=120, t_max_c=20, tc_ppm=24.94
tc ff_m40_1v32_wcs: code=29, vref_min_mv=398.62, vref_max_mv=400.28, t_min_c=-40, t_max_c=125, tc_ppm=25.08
startup ss_m40_0v90_wcs tramp=10u: settle_first_us=57.583, final_first_mv=400.75, settle_short_off_us=19.156, final_short_off_mv=400.75, settle_long_off_us=21.496, final_long_off_mv=400.75, code=4, settle_us=57.583
startup ss_m40_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=400.75, settle_short_off_us=0, final_short_off_mv=400.75, settle_long_off_us=0, final_long_off_mv=400.75, code=4, settle_us=0
startup ss_125_0v90_wcs tramp=10u: settle_first_us=22.645, final_first_mv=399.73, settle_short_off_us=16.37, final_short_off_mv=399.73, settle_long_off_us=22.63, final_long_off_mv=399.73, code=4, settle_us=22.645
startup ss_125_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=399.73, settle_short_off_us=0, final_short_off_mv=399.73, settle_long_off_us=0, final_long_off_mv=399.73, code=4, settle_us=0
startup ff_125_0v90_bcs tramp=10u: settle_first_us=13.826, final_first_mv=399.24, settle_short_off_us=12.107, final_short_off_mv=399.24, settle_long_off_us=13.823, final_long_off_mv=399.24, code=26, settle_us=13.826
startup ff_125_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=399.24, settle_short_off_us=0, final_short_off_mv=399.24, settle_long_off_us=0, final_long_off_mv=399.24, code=26, settle_us=0
startup ff_m40_1v32_bcs tramp=10u: settle_first_us=17.744, final_first_mv=400.6, settle_short_off_us=13.299, final_short_off_mv=400.6, settle_long_off_us=14.694, final_long_off_mv=400.6, code=27, settle_us=17.744
startup ff_m40_1v32_bcs tramp=1m: settle_first_us=0, final_first_mv=400.6, settle_short_off_us=0, final_short_off_mv=400.6, settle_long_off_us=0, final_long_off_mv=400.6, code=27, settle_us=0
startup ss_m40_0v90_bcs tramp=10u: settle_first_us=45.061, final_first_mv=398.18, settle_short_off_us=13.5, final_short_off_mv=398.18, settle_long_off_us=15.983, final_long_off_mv=398.18, code=2, settle_us=45.061
startup ss_m40_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=398.18, settle_short_off_us=0, final_short_off_mv=398.18, settle_long_off_us=0, final_long_off_mv=398.18, code=2, settle_us=0
startup ss_125_0v90_bcs tramp=10u: settle_first_us=16.967, final_first_mv=400.37, settle_short_off_us=11.617, final_short_off_mv=400.37, settle_long_off_us=16.966, final_long_off_mv=400.37, code=2, settle_us=16.967
startup ss_125_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=400.37, settle_short_off_us=0, final_short_off_mv=400.37, settle_long_off_us=0, final_long_off_mv=400.37, code=2, settle_us=0
startup ff_125_0v90_wcs tramp=10u: settle_first_us=18.989, final_first_mv=401.4, settle_short_off_us=16.71, final_short_off_mv=401.4, settle_long_off_us=18.988, final_long_off_mv=401.4, code=30, settle_us=18.989
startup ff_125_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=401.4, settle_short_off_us=0, final_short_off_mv=401.4, settle_long_off_us=0, final_long_off_mv=401.4, code=30, settle_us=0
startup ff_m40_1v32_wcs tramp=10u: settle_first_us=25.312, final_first_mv=398.56, settle_short_off_us=17.588, final_short_off_mv=398.56, settle_long_off_us=22.02, final_long_off_mv=398.56, code=29, settle_us=25.312
startup ff_m40_1v32_wcs tramp=1m: settle_first_us=0, final_first_mv=398.56, settle_short_off_us=0, final_short_off_mv=398.56, settle_long_off_us=0, final_long_off_mv=398.56, code=29, settle_us=0
loop ss_m40_0v90_wcs: pm_amp_deg=62.52, ugf_amp_hz=4.299e+05, gain_amp_db=37.32, pm_r2_deg=65.36, ugf_r2_hz=1.724e+05, gain_r2_db=27.89, pm_fvf_deg=89.74, ugf_fvf_hz=3.121e+05, gain_fvf_db=15.49, pm_deg=62.52
loop ss_125_0v90_wcs: pm_amp_deg=78.14, ugf_amp_hz=3.162e+05, gain_amp_db=32.62, pm_r2_deg=76.42, ugf_r2_hz=94950, gain_r2_db=20.6, pm_fvf_deg=94.9, ugf_fvf_hz=2.567e+05, gain_fvf_db=16.75, pm_deg=76.42
loop ff_125_0v90_bcs: pm_amp_deg=93.78, ugf_amp_hz=2.585e+05, gain_amp_db=22.02, pm_r2_deg=79.75, ugf_r2_hz=85670, gain_r2_db=21.97, pm_fvf_deg=122.01, ugf_fvf_hz=1.333e+05, gain_fvf_db=7.59, pm_deg=79.75
loop ff_m40_1v32_bcs: pm_amp_deg=59.03, ugf_amp_hz=5.092e+05, gain_amp_db=36.91, pm_r2_deg=66.61, ugf_r2_hz=1.941e+05, gain_r2_db=24, pm_fvf_deg=87.51, ugf_fvf_hz=4.059e+05, gain_fvf_db=18.45, pm_deg=59.03
loop ss_m40_0v90_bcs: pm_amp_deg=63.32, ugf_amp_hz=4.818e+05, gain_amp_db=36.98, pm_r2_deg=62.35, ugf_r2_hz=2.291e+05, gain_r2_db=28.16, pm_fvf_deg=87.34, ugf_fvf_hz=3.249e+05, gain_fvf_db=14.04, pm_deg=62.35
loop ss_125_0v90_bcs: pm_amp_deg=78.65, ugf_amp_hz=3.497e+05, gain_amp_db=32.68, pm_r2_deg=74.01, ugf_r2_hz=1.277e+05, gain_r2_db=20.37, pm_fvf_deg=92.01, ugf_fvf_hz=2.676e+05, gain_fvf_db=15.77, pm_deg=74.01
loop ff_125_0v90_wcs: pm_amp_deg=101.44, ugf_amp_hz=2.037e+05, gain_amp_db=19.84, pm_r2_deg=81.29, ugf_r2_hz=58340, gain_r2_db=25.7, pm_fvf_deg=137.45, ugf_fvf_hz=65960, gain_fvf_db=4.64, pm_deg=81.29
loop ff_m40_1v32_wcs: pm_amp_deg=58.24, ugf_amp_hz=4.536e+05, gain_amp_db=37.31, pm_r2_deg=69.97, ugf_r2_hz=1.43e+05, gain_r2_db=23.79, pm_fvf_deg=89.59, ugf_fvf_hz=3.985e+05, gain_fvf_db=19.48, pm_deg=58.24
icmr ss_m40_0v90_wcs: cm_mv=76.687, upper_mv=229.04, lower_mv=78.703, margin_mv=78.703
icmr ss_125_0v90_wcs: cm_mv=137.62, upper_mv=282.65, lower_mv=109.65, margin_mv=109.65
icmr ff_125_0v90_bcs: cm_mv=135.57, upper_mv=372.52, lower_mv=71.788, margin_mv=71.788
icmr ff_m40_1v32_bcs: cm_mv=78.935, upper_mv=735.69, lower_mv=51.094, margin_mv=51.094
icmr ss_m40_0v90_bcs: cm_mv=78.878, upper_mv=220.47, lower_mv=79.151, margin_mv=79.151
icmr ss_125_0v90_bcs: cm_mv=139.57, upper_mv=269.6, lower_mv=107.53, margin_mv=107.53
icmr ff_125_0v90_wcs: cm_mv=133.75, upper_mv=385.33, lower_mv=72.861, margin_mv=72.861
icmr ff_m40_1v32_wcs: cm_mv=76.822, upper_mv=744.13, lower_mv=50.607, margin_mv=50.607
branch ss_m40_0v90_wcs: ptat_na=111.12, tail_half_na=110.88, stage2_na=110.87, mnc_na=110.7, mh1_na=180.3, r2_na=180.83, mnk_na=111.02, mnc2_na=180.7, isp_na=110.83, isc_na=277.45, min_na=110.7
branch ss_125_0v90_wcs: ptat_na=111.12, tail_half_na=110.88, stage2_na=110.87, mnc_na=110.7, mh1_na=180.3, r2_na=180.83, mnk_na=111.02, mnc2_na=180.7, isp_na=110.83, isc_na=277.45, min_na=110.7
branch ff_125_0v90_bcs: ptat_na=139.38, tail_half_na=139.13, stage2_na=138.92, mnc_na=138.99, mh1_na=146.39, r2_na=147.84, mnk_na=139.29, mnc2_na=147.95, isp_na=139.1, isc_na=224, min_na=138.92
branch ff_m40_1v32_bcs: ptat_na=139.49, tail_half_na=139.31, stage2_na=138.75, mnc_na=139.22, mh1_na=145.94, r2_na=148.29, mnk_na=139.43, mnc2_na=148.4, isp_na=139.29, isc_na=224.77, min_na=138.75
branch ss_m40_0v90_bcs: ptat_na=139.54, tail_half_na=139.21, stage2_na=139.22, mnc_na=138.9, mh1_na=225.75, r2_na=226.28, mnk_na=139.4, mnc2_na=226.05, isp_na=139.14, isc_na=347.29, min_na=138.9
branch ss_125_0v90_bcs: ptat_na=139.54, tail_half_na=139.21, stage2_na=139.22, mnc_na=138.9, mh1_na=225.75, r2_na=226.28, mnk_na=139.4, mnc2_na=226.05, isp_na=139.14, isc_na=347.29, min_na=138.9
branch ff_125_0v90_wcs: ptat_na=111.1, tail_half_na=110.9, stage2_na=110.73, mnc_na=110.82, mh1_na=114.97, r2_na=116.43, mnk_na=111.02, mnc2_na=116.56, isp_na=110.88, isc_na=176.24, min_na=110.73
branch ff_m40_1v32_wcs: ptat_na=111.19, tail_half_na=111.03, stage2_na=110.59, mnc_na=110.97, mh1_na=114.59, r2_na=116.91, mnk_na=111.12, mnc2_na=117.04, isp_na=111.01, isc_na=177.04, min_na=110.59
startup ss_m40_0v90_wcs state=zero: settle_zero_us=121.36, final_zero_mv=400.75, code=4
startup ss_125_0v90_wcs state=zero: settle_zero_us=104.53, final_zero_mv=399.73, code=4
startup ff_125_0v90_bcs state=zero: settle_zero_us=30.238, final_zero_mv=399.24, code=26
startup ff_m40_1v32_bcs state=zero: settle_zero_us=41.995, final_zero_mv=400.6, code=27
startup ss_m40_0v90_bcs state=zero: settle_zero_us=102.45, final_zero_mv=398.18, code=2
startup ss_125_0v90_bcs state=zero: settle_zero_us=92.915, final_zero_mv=400.37, code=2
startup ff_125_0v90_wcs state=zero: settle_zero_us=37.636, final_zero_mv=401.4, code=30
startup ff_m40_1v32_wcs state=zero: settle_zero_us=51.841, final_zero_mv=398.56, code=29
trim ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=392.25, tap1_mv=396.84, tap2_mv=401.44, tap3_mv=406.04, tap4_mv=410.64, tap5_mv=415.23, tap6_mv=419.83, tap7_mv=424.43, tap8_mv=429.03, tap9_mv=433.62, tap10_mv=438.22, tap11_mv=442.82, tap12_mv=447.42, tap13_mv=452.02, tap14_mv=456.61, tap15_mv=461.21, tap16_mv=465.81, tap17_mv=470.41, tap18_mv=475, tap19_mv=479.6, tap20_mv=484.2, tap21_mv=488.8, tap22_mv=493.4, tap23_mv=497.99, tap24_mv=502.59, tap25_mv=507.19, tap26_mv=511.79, tap27_mv=516.38, tap28_mv=520.98, tap29_mv=525.58 and 6 more
trim ss_m40_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=384.61, tap1_mv=389.1, tap2_mv=393.6, tap3_mv=398.09, tap4_mv=402.58, tap5_mv=407.08, tap6_mv=411.57, tap7_mv=416.06, tap8_mv=420.56, tap9_mv=425.05, tap10_mv=429.55, tap11_mv=434.04, tap12_mv=438.53, tap13_mv=443.03, tap14_mv=447.52, tap15_mv=452.01, tap16_mv=456.51, tap17_mv=461, tap18_mv=465.5, tap19_mv=469.99, tap20_mv=474.48, tap21_mv=478.98, tap22_mv=483.47, tap23_mv=487.96, tap24_mv=492.46, tap25_mv=496.95, tap26_mv=501.44, tap27_mv=505.94, tap28_mv=510.43, tap29_mv=514.93 and 6 more
trim ss_125_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=392.25, tap1_mv=396.84, tap2_mv=401.44, tap3_mv=406.04, tap4_mv=410.64, tap5_mv=415.23, tap6_mv=419.83, tap7_mv=424.43, tap8_mv=429.03, tap9_mv=433.62, tap10_mv=438.22, tap11_mv=442.82, tap12_mv=447.42, tap13_mv=452.02, tap14_mv=456.61, tap15_mv=461.21, tap16_mv=465.81, tap17_mv=470.41, tap18_mv=475, tap19_mv=479.6, tap20_mv=484.2, tap21_mv=488.8, tap22_mv=493.4, tap23_mv=497.99, tap24_mv=502.59, tap25_mv=507.19, tap26_mv=511.79, tap27_mv=516.38, tap28_mv=520.98, tap29_mv=525.58 and 6 more
trim ss_125_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=384.61, tap1_mv=389.1, tap2_mv=393.6, tap3_mv=398.09, tap4_mv=402.58, tap5_mv=407.08, tap6_mv=411.57, tap7_mv=416.06, tap8_mv=420.56, tap9_mv=425.05, tap10_mv=429.55, tap11_mv=434.04, tap12_mv=438.53, tap13_mv=443.03, tap14_mv=447.52, tap15_mv=452.01, tap16_mv=456.51, tap17_mv=461, tap18_mv=465.5, tap19_mv=469.99, tap20_mv=474.48, tap21_mv=478.98, tap22_mv=483.47, tap23_mv=487.96, tap24_mv=492.46, tap25_mv=496.95, tap26_mv=501.44, tap27_mv=505.94, tap28_mv=510.43, tap29_mv=514.93 and 6 more
trim ff_125_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=306.25, tap1_mv=309.84, tap2_mv=313.43, tap3_mv=317.02, tap4_mv=320.61, tap5_mv=324.2, tap6_mv=327.79, tap7_mv=331.38, tap8_mv=334.97, tap9_mv=338.56, tap10_mv=342.15, tap11_mv=345.74, tap12_mv=349.33, tap13_mv=352.92, tap14_mv=356.51, tap15_mv=360.1, tap16_mv=363.69, tap17_mv=367.28, tap18_mv=370.87, tap19_mv=374.46, tap20_mv=378.05, tap21_mv=381.64, tap22_mv=385.23, tap23_mv=388.81, tap24_mv=392.4, tap25_mv=396, tap26_mv=399.58, tap27_mv=403.17, tap28_mv=406.76, tap29_mv=410.35 and 6 more
trim ff_125_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=298.55, tap1_mv=302.04, tap2_mv=305.53, tap3_mv=309.02, tap4_mv=312.5, tap5_mv=315.99, tap6_mv=319.48, tap7_mv=322.97, tap8_mv=326.46, tap9_mv=329.94, tap10_mv=333.43, tap11_mv=336.92, tap12_mv=340.41, tap13_mv=343.9, tap14_mv=347.39, tap15_mv=350.88, tap16_mv=354.36, tap17_mv=357.85, tap18_mv=361.34, tap19_mv=364.83, tap20_mv=368.31, tap21_mv=371.8, tap22_mv=375.29, tap23_mv=378.78, tap24_mv=382.27, tap25_mv=385.76, tap26_mv=389.24, tap27_mv=392.73, tap28_mv=396.22, tap29_mv=399.71 and 6 more
trim ff_m40_1v32_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=306.25, tap1_mv=309.84, tap2_mv=313.43, tap3_mv=317.02, tap4_mv=320.61, tap5_mv=324.2, tap6_mv=327.79, tap7_mv=331.38, tap8_mv=334.97, tap9_mv=338.56, tap10_mv=342.15, tap11_mv=345.74, tap12_mv=349.33, tap13_mv=352.92, tap14_mv=356.51, tap15_mv=360.1, tap16_mv=363.69, tap17_mv=367.28, tap18_mv=370.87, tap19_mv=374.46, tap20_mv=378.05, tap21_mv=381.64, tap22_mv=385.23, tap23_mv=388.81, tap24_mv=392.4, tap25_mv=396, tap26_mv=399.58, tap27_mv=403.17, tap28_mv=406.76, tap29_mv=410.35 and 6 more
trim ff_m40_1v32_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=298.55, tap1_mv=302.04, tap2_mv=305.53, tap3_mv=309.02, tap4_mv=312.5, tap5_mv=315.99, tap6_mv=319.48, tap7_mv=322.97, tap8_mv=326.46, tap9_mv=329.94, tap10_mv=333.43, tap11_mv=336.92, tap12_mv=340.41, tap13_mv=343.9, tap14_mv=347.39, tap15_mv=350.88, tap16_mv=354.36, tap17_mv=357.85, tap18_mv=361.34, tap19_mv=364.83, tap20_mv=368.31, tap21_mv=371.8, tap22_mv=375.29, tap23_mv=378.78, tap24_mv=382.27, tap25_mv=385.76, tap26_mv=389.24, tap27_mv=392.73, tap28_mv=396.22, tap29_mv=399.71 and 6 more
trim ss_m40_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=392.25, tap1_mv=396.84, tap2_mv=401.44, tap3_mv=406.04, tap4_mv=410.64, tap5_mv=415.23, tap6_mv=419.83, tap7_mv=424.43, tap8_mv=429.03, tap9_mv=433.62, tap10_mv=438.22, tap11_mv=442.82, tap12_mv=447.42, tap13_mv=452.02, tap14_mv=456.61, tap15_mv=461.21, tap16_mv=465.81, tap17_mv=470.41, tap18_mv=475, tap19_mv=479.6, tap20_mv=484.2, tap21_mv=488.8, tap22_mv=493.4, tap23_mv=497.99, tap24_mv=502.59, tap25_mv=507.19, tap26_mv=511.79, tap27_mv=516.38, tap28_mv=520.98, tap29_mv=525.58 and 6 more
trim ss_m40_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=384.61, tap1_mv=389.1, tap2_mv=393.6, tap3_mv=398.09, tap4_mv=402.58, tap5_mv=407.08, tap6_mv=411.57, tap7_mv=416.06, tap8_mv=420.56, tap9_mv=425.05, tap10_mv=429.55, tap11_mv=434.04, tap12_mv=438.53, tap13_mv=443.03, tap14_mv=447.52, tap15_mv=452.01, tap16_mv=456.51, tap17_mv=461, tap18_mv=465.5, tap19_mv=469.99, tap20_mv=474.48, tap21_mv=478.98, tap22_mv=483.47, tap23_mv=487.96, tap24_mv=492.46, tap25_mv=496.95, tap26_mv=501.44, tap27_mv=505.94, tap28_mv=510.43, tap29_mv=514.93 and 6 more
trim ss_125_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=392.25, tap1_mv=396.84, tap2_mv=401.44, tap3_mv=406.04, tap4_mv=410.64, tap5_mv=415.23, tap6_mv=419.83, tap7_mv=424.43, tap8_mv=429.03, tap9_mv=433.62, tap10_mv=438.22, tap11_mv=442.82, tap12_mv=447.42, tap13_mv=452.02, tap14_mv=456.61, tap15_mv=461.21, tap16_mv=465.81, tap17_mv=470.41, tap18_mv=475, tap19_mv=479.6, tap20_mv=484.2, tap21_mv=488.8, tap22_mv=493.4, tap23_mv=497.99, tap24_mv=502.59, tap25_mv=507.19, tap26_mv=511.79, tap27_mv=516.38, tap28_mv=520.98, tap29_mv=525.58 and 6 more
trim ss_125_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=384.61, tap1_mv=389.1, tap2_mv=393.6, tap3_mv=398.09, tap4_mv=402.58, tap5_mv=407.08, tap6_mv=411.57, tap7_mv=416.06, tap8_mv=420.56, tap9_mv=425.05, tap10_mv=429.55, tap11_mv=434.04, tap12_mv=438.53, tap13_mv=443.03, tap14_mv=447.52, tap15_mv=452.01, tap16_mv=456.51, tap17_mv=461, tap18_mv=465.5, tap19_mv=469.99, tap20_mv=474.48, tap21_mv=478.98, tap22_mv=483.47, tap23_mv=487.96, tap24_mv=492.46, tap25_mv=496.95, tap26_mv=501.44, tap27_mv=505.94, tap28_mv=510.43, tap29_mv=514.93 and 6 more
trim ff_125_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=306.25, tap1_mv=309.84, tap2_mv=313.43, tap3_mv=317.02, tap4_mv=320.61, tap5_mv=324.2, tap6_mv=327.79, tap7_mv=331.38, tap8_mv=334.97, tap9_mv=338.56, tap10_mv=342.15, tap11_mv=345.74, tap12_mv=349.33, tap13_mv=352.92, tap14_mv=356.51, tap15_mv=360.1, tap16_mv=363.69, tap17_mv=367.28, tap18_mv=370.87, tap19_mv=374.46, tap20_mv=378.05, tap21_mv=381.64, tap22_mv=385.23, tap23_mv=388.81, tap24_mv=392.4, tap25_mv=396, tap26_mv=399.58, tap27_mv=403.17, tap28_mv=406.76, tap29_mv=410.35 and 6 more
trim ff_125_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=298.55, tap1_mv=302.04, tap2_mv=305.53, tap3_mv=309.02, tap4_mv=312.5, tap5_mv=315.99, tap6_mv=319.48, tap7_mv=322.97, tap8_mv=326.46, tap9_mv=329.94, tap10_mv=333.43, tap11_mv=336.92, tap12_mv=340.41, tap13_mv=343.9, tap14_mv=347.39, tap15_mv=350.88, tap16_mv=354.36, tap17_mv=357.85, tap18_mv=361.34, tap19_mv=364.83, tap20_mv=368.31, tap21_mv=371.8, tap22_mv=375.29, tap23_mv=378.78, tap24_mv=382.27, tap25_mv=385.76, tap26_mv=389.24, tap27_mv=392.73, tap28_mv=396.22, tap29_mv=399.71 and 6 more
trim ff_m40_1v32_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=306.25, tap1_mv=309.84, tap2_mv=313.43, tap3_mv=317.02, tap4_mv=320.61, tap5_mv=324.2, tap6_mv=327.79, tap7_mv=331.38, tap8_mv=334.97, tap9_mv=338.56, tap10_mv=342.15, tap11_mv=345.74, tap12_mv=349.33, tap13_mv=352.92, tap14_mv=356.51, tap15_mv=360.1, tap16_mv=363.69, tap17_mv=367.28, tap18_mv=370.87, tap19_mv=374.46, tap20_mv=378.05, tap21_mv=381.64, tap22_mv=385.23, tap23_mv=388.81, tap24_mv=392.4, tap25_mv=396, tap26_mv=399.58, tap27_mv=403.17, tap28_mv=406.76, tap29_mv=410.35 and 6 more
trim ff_m40_1v32_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=298.55, tap1_mv=302.04, tap2_mv=305.53, tap3_mv=309.02, tap4_mv=312.5, tap5_mv=315.99, tap6_mv=319.48, tap7_mv=322.97, tap8_mv=326.46, tap9_mv=329.94, tap10_mv=333.43, tap11_mv=336.92, tap12_mv=340.41, tap13_mv=343.9, tap14_mv=347.39, tap15_mv=350.88, tap16_mv=354.36, tap17_mv=357.85, tap18_mv=361.34, tap19_mv=364.83, tap20_mv=368.31, tap21_mv=371.8, tap22_mv=375.29, tap23_mv=378.78, tap24_mv=382.27, tap25_mv=385.76, tap26_mv=389.24, tap27_mv=392.73, tap28_mv=396.22, tap29_mv=399.71 and 6 more
row function_tt, met on the schematic: 0.4777 % (at most 0.75) at ss_m40_0v90_wcs temp=27 vdd=1.0; 8 values from 0.0737 to 0.4777
row function, met on the schematic: 0.4483 % (at most 0.75) at ss_m40_0v90_bcs; 8 values from 0.0585 to 0.4483
row tc, met on the schematic: 58.53 ppm/C (at most 150) at ff_m40_1v32_bcs; 8 values from 24.94 to 58.53
row startup, met on the schematic: 57.583 us (at most 200) at ss_m40_0v90_wcs tramp=10u; 16 values from 0 to 57.583
row phase_margin, met on the schematic: 58.24 deg (at least 55) at ff_m40_1v32_wcs; 8 values from 58.24 to 81.29
row amp_input_range, met on the schematic: 50.6067 mV (at least 0) at ff_m40_1v32_wcs; 8 values from 50.607 to 109.65
row branch_current, met on the schematic: 110.586 nA (at least 100) at ff_m40_1v32_wcs; 8 values from 110.59 to 138.92
row tc_stretch, met on the schematic: 58.53 ppm/C (at most 80) at ff_m40_1v32_bcs; 8 values from 24.94 to 58.53
row startup_rearm_short, met on the schematic: 19.156 us (at most 200) at ss_m40_0v90_wcs tramp=10u; 16 values from 0 to 19.156
row startup_rearm_long, met on the schematic: 22.63 us (at most 200) at ss_125_0v90_wcs tramp=10u; 16 values from 0 to 22.63
row copy_isp, met on the schematic: 110.828 nA (at least 100) at ss_m40_0v90_wcs; 8 values from 110.83 to 139.29
row copy_isc, met on the schematic: 176.24 nA (at least 100) at ff_125_0v90_wcs; 8 values from 176.24 to 347.29
row startup_final, met on the schematic: 398.18 mV (at least 397, at most 403) at ss_m40_0v90_bcs tramp=10u; 16 values from 398.18 to 401.4
row loop_r2, met on the schematic: 62.35 deg (at least 55) at ss_m40_0v90_bcs; 8 values from 62.35 to 81.29
row loop_fvf, met on the schematic: 87.34 deg (at least 55) at ss_m40_0v90_bcs; 8 values from 87.34 to 137.45
row startup_zero, met on the schematic: 121.359 us (at most 200) at ss_m40_0v90_wcs state=zero; 8 values from 30.238 to 121.36
row trim_code_crossings, met on the schematic: 2 (at least 2, at most 29) at ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0; 16 values from 2 to 29
Not a sign-off. Schematic of gotref_rdac, gotref_startup, sg13g2_inv_1, sg13g2_nand3_1, sg13g2_nor3_1 and 10 more; runs in build/crossings/spec
```

## Figures of each run

| bench | crossing | figures |
|---|---|---|
| branch | ff_125_0v90_bcs | ptat_na = 139.377, tail_half_na = 139.127, stage2_na = 138.917, mnc_na = 138.989, mh1_na = 146.393, r2_na = 147.842, mnk_na = 139.287, mnc2_na = 147.952, isp_na = 139.096, isc_na = 224.003, min_na = 138.917 |
| branch | ff_125_0v90_wcs | ptat_na = 111.097, tail_half_na = 110.899, stage2_na = 110.726, mnc_na = 110.819, mh1_na = 114.972, r2_na = 116.429, mnk_na = 111.019, mnc2_na = 116.562, isp_na = 110.876, isc_na = 176.24, min_na = 110.726 |
| branch | ff_m40_1v32_bcs | ptat_na = 139.491, tail_half_na = 139.31, stage2_na = 138.748, mnc_na = 139.219, mh1_na = 145.945, r2_na = 148.295, mnk_na = 139.433, mnc2_na = 148.399, isp_na = 139.288, isc_na = 224.771, min_na = 138.748 |
| branch | ff_m40_1v32_wcs | ptat_na = 111.192, tail_half_na = 111.03, stage2_na = 110.586, mnc_na = 110.975, mh1_na = 114.593, r2_na = 116.913, mnk_na = 111.124, mnc2_na = 117.041, isp_na = 111.013, isc_na = 177.041, min_na = 110.586 |
| branch | ss_125_0v90_bcs | ptat_na = 139.545, tail_half_na = 139.208, stage2_na = 139.218, mnc_na = 138.903, mh1_na = 225.754, r2_na = 226.285, mnk_na = 139.404, mnc2_na = 226.051, isp_na = 139.143, isc_na = 347.286, min_na = 138.903 |
| branch | ss_125_0v90_wcs | ptat_na = 111.124, tail_half_na = 110.876, stage2_na = 110.87, mnc_na = 110.702, mh1_na = 180.298, r2_na = 180.832, mnk_na = 111.023, mnc2_na = 180.702, isp_na = 110.828, isc_na = 277.451, min_na = 110.702 |
| branch | ss_m40_0v90_bcs | ptat_na = 139.545, tail_half_na = 139.208, stage2_na = 139.218, mnc_na = 138.903, mh1_na = 225.754, r2_na = 226.285, mnk_na = 139.404, mnc2_na = 226.051, isp_na = 139.143, isc_na = 347.286, min_na = 138.903 |
| branch | ss_m40_0v90_wcs | ptat_na = 111.124, tail_half_na = 110.876, stage2_na = 110.87, mnc_na = 110.702, mh1_na = 180.298, r2_na = 180.832, mnk_na = 111.023, mnc2_na = 180.702, isp_na = 110.828, isc_na = 277.451, min_na = 110.702 |
| icmr | ff_125_0v90_bcs | cm_mv = 135.566, upper_mv = 372.523, lower_mv = 71.7879, margin_mv = 71.7879 |
| icmr | ff_125_0v90_wcs | cm_mv = 133.748, upper_mv = 385.333, lower_mv = 72.8607, margin_mv = 72.8607 |
| icmr | ff_m40_1v32_bcs | cm_mv = 78.9349, upper_mv = 735.687, lower_mv = 51.0941, margin_mv = 51.0941 |
| icmr | ff_m40_1v32_wcs | cm_mv = 76.8222, upper_mv = 744.13, lower_mv = 50.6067, margin_mv = 50.6067 |
| icmr | ss_125_0v90_bcs | cm_mv = 139.568, upper_mv = 269.597, lower_mv = 107.525, margin_mv = 107.525 |
| icmr | ss_125_0v90_wcs | cm_mv = 137.625, upper_mv = 282.653, lower_mv = 109.65, margin_mv = 109.65 |
| icmr | ss_m40_0v90_bcs | cm_mv = 78.8781, upper_mv = 220.468, lower_mv = 79.1507, margin_mv = 79.1507 |
| icmr | ss_m40_0v90_wcs | cm_mv = 76.6867, upper_mv = 229.044, lower_mv = 78.7026, margin_mv = 78.7026 |
| loop | ff_125_0v90_bcs | pm_amp_deg = 93.78, ugf_amp_hz = 2.585e+05, gain_amp_db = 22.02, pm_r2_deg = 79.75, ugf_r2_hz = 8.567e+04, gain_r2_db = 21.97, pm_fvf_deg = 122.01, ugf_fvf_hz = 1.333e+05, gain_fvf_db = 7.59, pm_deg = 79.75 |
| loop | ff_125_0v90_wcs | pm_amp_deg = 101.44, ugf_amp_hz = 2.037e+05, gain_amp_db = 19.84, pm_r2_deg = 81.29, ugf_r2_hz = 5.834e+04, gain_r2_db = 25.70, pm_fvf_deg = 137.45, ugf_fvf_hz = 6.596e+04, gain_fvf_db = 4.64, pm_deg = 81.29 |
| loop | ff_m40_1v32_bcs | pm_amp_deg = 59.03, ugf_amp_hz = 5.092e+05, gain_amp_db = 36.91, pm_r2_deg = 66.61, ugf_r2_hz = 1.941e+05, gain_r2_db = 24.00, pm_fvf_deg = 87.51, ugf_fvf_hz = 4.059e+05, gain_fvf_db = 18.45, pm_deg = 59.03 |
| loop | ff_m40_1v32_wcs | pm_amp_deg = 58.24, ugf_amp_hz = 4.536e+05, gain_amp_db = 37.31, pm_r2_deg = 69.97, ugf_r2_hz = 1.43e+05, gain_r2_db = 23.79, pm_fvf_deg = 89.59, ugf_fvf_hz = 3.985e+05, gain_fvf_db = 19.48, pm_deg = 58.24 |
| loop | ss_125_0v90_bcs | pm_amp_deg = 78.65, ugf_amp_hz = 3.497e+05, gain_amp_db = 32.68, pm_r2_deg = 74.01, ugf_r2_hz = 1.277e+05, gain_r2_db = 20.37, pm_fvf_deg = 92.01, ugf_fvf_hz = 2.676e+05, gain_fvf_db = 15.77, pm_deg = 74.01 |
| loop | ss_125_0v90_wcs | pm_amp_deg = 78.14, ugf_amp_hz = 3.162e+05, gain_amp_db = 32.62, pm_r2_deg = 76.42, ugf_r2_hz = 9.495e+04, gain_r2_db = 20.60, pm_fvf_deg = 94.90, ugf_fvf_hz = 2.567e+05, gain_fvf_db = 16.75, pm_deg = 76.42 |
| loop | ss_m40_0v90_bcs | pm_amp_deg = 63.32, ugf_amp_hz = 4.818e+05, gain_amp_db = 36.98, pm_r2_deg = 62.35, ugf_r2_hz = 2.291e+05, gain_r2_db = 28.16, pm_fvf_deg = 87.34, ugf_fvf_hz = 3.249e+05, gain_fvf_db = 14.04, pm_deg = 62.35 |
| loop | ss_m40_0v90_wcs | pm_amp_deg = 62.52, ugf_amp_hz = 4.299e+05, gain_amp_db = 37.32, pm_r2_deg = 65.36, ugf_r2_hz = 1.724e+05, gain_r2_db = 27.89, pm_fvf_deg = 89.74, ugf_fvf_hz = 3.121e+05, gain_fvf_db = 15.49, pm_deg = 62.52 |
| startup | ff_125_0v90_bcs_state_zero | settle_zero_us = 30.238, final_zero_mv = 399.240, code = 26 |
| startup | ff_125_0v90_bcs_tramp_10u | settle_first_us = 13.826, final_first_mv = 399.240, settle_short_off_us = 12.107, final_short_off_mv = 399.240, settle_long_off_us = 13.823, final_long_off_mv = 399.240, code = 26, settle_us = 13.826 |
| startup | ff_125_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 399.240, settle_short_off_us = 0.000, final_short_off_mv = 399.240, settle_long_off_us = 0.000, final_long_off_mv = 399.240, code = 26, settle_us = 0.000 |
| startup | ff_125_0v90_wcs_state_zero | settle_zero_us = 37.636, final_zero_mv = 401.399, code = 30 |
| startup | ff_125_0v90_wcs_tramp_10u | settle_first_us = 18.989, final_first_mv = 401.399, settle_short_off_us = 16.710, final_short_off_mv = 401.399, settle_long_off_us = 18.988, final_long_off_mv = 401.399, code = 30, settle_us = 18.989 |
| startup | ff_125_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 401.399, settle_short_off_us = 0.000, final_short_off_mv = 401.399, settle_long_off_us = 0.000, final_long_off_mv = 401.399, code = 30, settle_us = 0.000 |
| startup | ff_m40_1v32_bcs_state_zero | settle_zero_us = 41.995, final_zero_mv = 400.604, code = 27 |
| startup | ff_m40_1v32_bcs_tramp_10u | settle_first_us = 17.744, final_first_mv = 400.604, settle_short_off_us = 13.299, final_short_off_mv = 400.604, settle_long_off_us = 14.694, final_long_off_mv = 400.604, code = 27, settle_us = 17.744 |
| startup | ff_m40_1v32_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 400.604, settle_short_off_us = 0.000, final_short_off_mv = 400.604, settle_long_off_us = 0.000, final_long_off_mv = 400.604, code = 27, settle_us = 0.000 |
| startup | ff_m40_1v32_wcs_state_zero | settle_zero_us = 51.841, final_zero_mv = 398.557, code = 29 |
| startup | ff_m40_1v32_wcs_tramp_10u | settle_first_us = 25.312, final_first_mv = 398.557, settle_short_off_us = 17.588, final_short_off_mv = 398.557, settle_long_off_us = 22.020, final_long_off_mv = 398.557, code = 29, settle_us = 25.312 |
| startup | ff_m40_1v32_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 398.557, settle_short_off_us = 0.000, final_short_off_mv = 398.557, settle_long_off_us = 0.000, final_long_off_mv = 398.557, code = 29, settle_us = 0.000 |
| startup | ss_125_0v90_bcs_state_zero | settle_zero_us = 92.915, final_zero_mv = 400.372, code = 2 |
| startup | ss_125_0v90_bcs_tramp_10u | settle_first_us = 16.967, final_first_mv = 400.372, settle_short_off_us = 11.617, final_short_off_mv = 400.372, settle_long_off_us = 16.966, final_long_off_mv = 400.372, code = 2, settle_us = 16.967 |
| startup | ss_125_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 400.372, settle_short_off_us = 0.000, final_short_off_mv = 400.372, settle_long_off_us = 0.000, final_long_off_mv = 400.372, code = 2, settle_us = 0.000 |
| startup | ss_125_0v90_wcs_state_zero | settle_zero_us = 104.529, final_zero_mv = 399.725, code = 4 |
| startup | ss_125_0v90_wcs_tramp_10u | settle_first_us = 22.645, final_first_mv = 399.725, settle_short_off_us = 16.370, final_short_off_mv = 399.725, settle_long_off_us = 22.630, final_long_off_mv = 399.725, code = 4, settle_us = 22.645 |
| startup | ss_125_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 399.725, settle_short_off_us = 0.000, final_short_off_mv = 399.725, settle_long_off_us = 0.000, final_long_off_mv = 399.725, code = 4, settle_us = 0.000 |
| startup | ss_m40_0v90_bcs_state_zero | settle_zero_us = 102.451, final_zero_mv = 398.180, code = 2 |
| startup | ss_m40_0v90_bcs_tramp_10u | settle_first_us = 45.061, final_first_mv = 398.180, settle_short_off_us = 13.500, final_short_off_mv = 398.180, settle_long_off_us = 15.983, final_long_off_mv = 398.180, code = 2, settle_us = 45.061 |
| startup | ss_m40_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 398.180, settle_short_off_us = 0.000, final_short_off_mv = 398.180, settle_long_off_us = 0.000, final_long_off_mv = 398.180, code = 2, settle_us = 0.000 |
| startup | ss_m40_0v90_wcs_state_zero | settle_zero_us = 121.359, final_zero_mv = 400.749, code = 4 |
| startup | ss_m40_0v90_wcs_tramp_10u | settle_first_us = 57.583, final_first_mv = 400.749, settle_short_off_us = 19.156, final_short_off_mv = 400.749, settle_long_off_us = 21.496, final_long_off_mv = 400.749, code = 4, settle_us = 57.583 |
| startup | ss_m40_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 400.749, settle_short_off_us = 0.000, final_short_off_mv = 400.749, settle_long_off_us = 0.000, final_long_off_mv = 400.749, code = 4, settle_us = 0.000 |
| tc | ff_125_0v90_bcs | code = 26, vref_min_mv = 396.648, vref_max_mv = 399.624, t_min_c = -40, t_max_c = 50, tc_ppm = 45.22 |
| tc | ff_125_0v90_wcs | code = 29, vref_min_mv = 397.915, vref_max_mv = 399.557, t_min_c = 120, t_max_c = 20, tc_ppm = 24.94 |
| tc | ff_m40_1v32_bcs | code = 26, vref_min_mv = 397.089, vref_max_mv = 400.948, t_min_c = -40, t_max_c = 125, tc_ppm = 58.53 |
| tc | ff_m40_1v32_wcs | code = 29, vref_min_mv = 398.625, vref_max_mv = 400.278, t_min_c = -40, t_max_c = 125, tc_ppm = 25.08 |
| tc | ss_125_0v90_bcs | code = 2, vref_min_mv = 398.207, vref_max_mv = 401.509, t_min_c = -40, t_max_c = 55, tc_ppm = 49.95 |
| tc | ss_125_0v90_wcs | code = 3, vref_min_mv = 395.309, vref_max_mv = 397.897, t_min_c = 125, t_max_c = 25, tc_ppm = 39.50 |
| tc | ss_m40_0v90_bcs | code = 2, vref_min_mv = 398.207, vref_max_mv = 401.509, t_min_c = -40, t_max_c = 55, tc_ppm = 49.95 |
| tc | ss_m40_0v90_wcs | code = 3, vref_min_mv = 395.309, vref_max_mv = 397.897, t_min_c = 125, t_max_c = 25, tc_ppm = 39.50 |
| trim | ff_125_0v90_bcs | code = 26, vref_untrimmed_mv = 356.305, vref_mv = 399.279, err_pct = 0.1802 |
| trim | ff_125_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 356.508, vref_mv = 399.582, err_pct = 0.1044 |
| trim | ff_125_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 347.387, vref_mv = 399.705, err_pct = 0.0737 |
| trim | ff_125_0v90_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 356.508, vref_mv = 399.582, err_pct = 0.1044 |
| trim | ff_125_0v90_wcs | code = 30, vref_untrimmed_mv = 345.951, vref_mv = 401.444, err_pct = 0.3610 |
| trim | ff_125_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 356.508, vref_mv = 399.582, err_pct = 0.1044 |
| trim | ff_125_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 347.387, vref_mv = 399.705, err_pct = 0.0737 |
| trim | ff_125_0v90_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 347.387, vref_mv = 399.705, err_pct = 0.0737 |
| trim | ff_m40_1v32_bcs | code = 27, vref_untrimmed_mv = 354.248, vref_mv = 400.659, err_pct = 0.1648 |
| trim | ff_m40_1v32_bcs_passives_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 356.508, vref_mv = 399.582, err_pct = 0.1044 |
| trim | ff_m40_1v32_bcs_passives_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 347.387, vref_mv = 399.705, err_pct = 0.0737 |
| trim | ff_m40_1v32_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 356.508, vref_mv = 399.582, err_pct = 0.1044 |
| trim | ff_m40_1v32_wcs | code = 29, vref_untrimmed_mv = 346.416, vref_mv = 398.625, err_pct = 0.3438 |
| trim | ff_m40_1v32_wcs_passives_bcs_temp_27_vdd_1.0 | code = 26, vref_untrimmed_mv = 356.508, vref_mv = 399.582, err_pct = 0.1044 |
| trim | ff_m40_1v32_wcs_passives_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 347.387, vref_mv = 399.705, err_pct = 0.0737 |
| trim | ff_m40_1v32_wcs_temp_27_vdd_1.0 | code = 29, vref_untrimmed_mv = 347.387, vref_mv = 399.705, err_pct = 0.0737 |
| trim | ss_125_0v90_bcs | code = 2, vref_untrimmed_mv = 455.331, vref_mv = 400.406, err_pct = 0.1015 |
| trim | ss_125_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 456.614, vref_mv = 401.440, err_pct = 0.3601 |
| trim | ss_125_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 3, vref_untrimmed_mv = 447.520, vref_mv = 398.089, err_pct = 0.4777 |
| trim | ss_125_0v90_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 456.614, vref_mv = 401.440, err_pct = 0.3601 |
| trim | ss_125_0v90_wcs | code = 4, vref_untrimmed_mv = 444.320, vref_mv = 399.766, err_pct = 0.0585 |
| trim | ss_125_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 456.614, vref_mv = 401.440, err_pct = 0.3601 |
| trim | ss_125_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 3, vref_untrimmed_mv = 447.520, vref_mv = 398.089, err_pct = 0.4777 |
| trim | ss_125_0v90_wcs_temp_27_vdd_1.0 | code = 3, vref_untrimmed_mv = 447.520, vref_mv = 398.089, err_pct = 0.4777 |
| trim | ss_m40_0v90_bcs | code = 2, vref_untrimmed_mv = 453.006, vref_mv = 398.207, err_pct = 0.4483 |
| trim | ss_m40_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 456.614, vref_mv = 401.440, err_pct = 0.3601 |
| trim | ss_m40_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 3, vref_untrimmed_mv = 447.520, vref_mv = 398.089, err_pct = 0.4777 |
| trim | ss_m40_0v90_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 456.614, vref_mv = 401.440, err_pct = 0.3601 |
| trim | ss_m40_0v90_wcs | code = 4, vref_untrimmed_mv = 445.564, vref_mv = 400.781, err_pct = 0.1954 |
| trim | ss_m40_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 2, vref_untrimmed_mv = 456.614, vref_mv = 401.440, err_pct = 0.3601 |
| trim | ss_m40_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 3, vref_untrimmed_mv = 447.520, vref_mv = 398.089, err_pct = 0.4777 |
| trim | ss_m40_0v90_wcs_temp_27_vdd_1.0 | code = 3, vref_untrimmed_mv = 447.520, vref_mv = 398.089, err_pct = 0.4777 |
