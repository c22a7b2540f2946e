# Gotref crossings (Gotref specification, §12)

Generated file: written by benches/crossings_table.py from one run of `make crossings`; do not edit, run it again.
Run's output last written 2026-12-26 19:39; command:

    signoff sim -j 2 benches/crossings.toml icmr loop branch startup trim tc --corner ss_m40_0v90_wcs,ss_125_0v90_wcs,ff_125_0v90_bcs,ff_m40_1v32_bcs,ss_m40_0v90_bcs,ss_125_0v90_bcs,ff_125_0v90_wcs,ff_m40_1v32_wcs --samples 0 --out build/crossings

Each block's shortest bench once at the crossings of the specification's ranges (benches/crossings.toml: ss -40 C 0.9 V, ss 125 C 0.9 V, ff 125 C 0.9 V, ff -40 C 1.32 V, each with its process's own passives and with the opposite ones), every row of signoff/gotref.toml on those benches judged there. The drawn core, start-up and output string are simulated as extracted from their layouts, the trim logic as the transistors of its routed netlist; signoff calls such a run "on the schematic", since the standard cells are not extracted.

## Rows, as signoff judged them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit on transistors, trim logic included: \|Vref - 400 mV\| / 400 mV at the best code found at 27 C and 1.0 V, confirmed by a transient through the trim pins | at most 0.75 | 0.3522 | % | ff_125_0v90_bcs temp=27 vdd=1.0 | 0.0476 | 0.3522 | met on the schematic |
| the same at each corner's own process, supply and temperature, with the best code found there: the whole circuit does its job at every corner | at most 0.75 | 0.4756 | % | ss_125_0v90_wcs | 0.0042 | 0.4756 | met on the schematic |
| box method, -40 to 125 C in 5 C steps, after trim at 27 C, drawn core extracted | at most 150 | 66.1 | ppm/C | ff_m40_1v32_wcs | 38.26 | 66.1 | met on the schematic |
| from the supply crossing 0.9 V to Vref within 1% of its final value, 2 pF load, for each supply ramp | at most 200 | 115.44 | us | ss_m40_0v90_wcs tramp=10u | 0 | 115.44 | met on the schematic |
| the amplifier's loop, broken without moving its operating point, 2 pF on Vref | at least 55 | 63.86 | deg | ff_m40_1v32_bcs | 63.86 | 80.11 | met on the schematic |
| the amplifier's operating input common mode lies inside its input range by this much; §3 names 0.9 V, slow, -40 C | at least 0 | 57.316 | mV | ff_m40_1v32_bcs | 57.316 | 111.11 | met on the schematic |
| the least current of any branch from -40 to 125 C | at least 100 | 95.209 | nA | ff_m40_1v32_wcs | 95.209 | 138.79 | missed on the schematic |
| the same conditions as tc | at most 80 | 66.1 | ppm/C | ff_m40_1v32_wcs | 38.26 | 66.1 | met on the schematic (stretch) |
| case 1: the power-up after 20 us off settles within 1 % by 200 us after 0.9 V | at most 200 | 62.323 | us | ff_125_0v90_wcs tramp=10u | 0 | 62.323 | met on the schematic |
| case 1: the power-up after 2 ms off settles within 1 % by 200 us after 0.9 V | at most 200 | 67.25 | us | ss_125_0v90_wcs tramp=10u | 0 | 67.25 | met on the schematic |
| case 2: the a*I_P copy into the output string, at its own mirror port, -40 to 125 C | at least 100 | 128.05 | nA | ff_125_0v90_wcs | 128.05 | 161.97 | met on the schematic |
| case 2: the b*I_C copy into the output string, at its own mirror port, -40 to 125 C | at least 100 | 133.86 | nA | ff_m40_1v32_wcs | 133.86 | 251.88 | met on the schematic |
| case 4: the first power-up's final Vref at the corner's best code (the bench also fails any power-up outside 0.75 %) | at least 397, at most 403 | 397.62 | mV | ff_m40_1v32_bcs tramp=10u | 397.62 | 401.3 | met on the schematic |
| case 5: phase margin of the R2 V->I loop of ctat, broken at x | at least 55 | 74.93 | deg | ss_m40_0v90_bcs | 74.93 | 89.8 | met on the schematic |
| case 5: phase margin of the follower loop of ctat (MN_C2's drain c2 to the sink MS), broken at ms | at least 55 | 88.88 | deg | ff_m40_1v32_wcs | 88.88 | 110.49 | met on the schematic |
| design review R14: from the zero state (supply up; vg, vgc and isense at vdd), Vref within 1 % of its final value, itself within 0.75 % of 400 mV | at most 200 | 195.85 | us | ss_125_0v90_wcs state=zero | 80.451 | 195.85 | met on the schematic |
| design review R13: the trim search at 27 C, 1.0 V at ss and ff, each with res and cap bcs and wcs: the best code keeps two codes of guard at each end | at least 2, at most 29 | 4 |  | ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0 | 4 | 25 | met on the schematic |
| design review R17: the start-up's supply pin plus its sense copy once the core runs, the most over -40 to 125 C (a dc sweep that stays on the running state) | at most 20 | 161.55 | nA | ff_m40_1v32_wcs | 29.346 | 161.55 | missed on the schematic |

## Signoff's output

```
trim ss_m40_0v90_wcs temp=27 vdd=1.0: tap0_mv=370.08, tap1_mv=374.39, tap2_mv=378.69, tap3_mv=383, tap4_mv=387.3, tap5_mv=391.6, tap6_mv=395.9, tap7_mv=400.21, tap8_mv=404.51, tap9_mv=408.81, tap10_mv=413.12, tap11_mv=417.42, tap12_mv=421.72, tap13_mv=426.03, tap14_mv=430.33, tap15_mv=434.63, tap16_mv=438.94, tap17_mv=443.24, tap18_mv=447.54, tap19_mv=451.85, tap20_mv=456.15, tap21_mv=460.45, tap22_mv=464.76, tap23_mv=469.06, tap24_mv=473.36, tap25_mv=477.67, tap26_mv=481.97, tap27_mv=486.27, tap28_mv=490.58, tap29_mv=494.88 and 8 more
trim ss_125_0v90_wcs temp=27 vdd=1.0: tap0_mv=370.08, tap1_mv=374.39, tap2_mv=378.69, tap3_mv=383, tap4_mv=387.3, tap5_mv=391.6, tap6_mv=395.9, tap7_mv=400.21, tap8_mv=404.51, tap9_mv=408.81, tap10_mv=413.12, tap11_mv=417.42, tap12_mv=421.72, tap13_mv=426.03, tap14_mv=430.33, tap15_mv=434.63, tap16_mv=438.94, tap17_mv=443.24, tap18_mv=447.54, tap19_mv=451.85, tap20_mv=456.15, tap21_mv=460.45, tap22_mv=464.76, tap23_mv=469.06, tap24_mv=473.36, tap25_mv=477.67, tap26_mv=481.97, tap27_mv=486.27, tap28_mv=490.58, tap29_mv=494.88 and 8 more
trim ff_125_0v90_bcs temp=27 vdd=1.0: tap0_mv=322.64, tap1_mv=326.39, tap2_mv=330.14, tap3_mv=333.89, tap4_mv=337.64, tap5_mv=341.4, tap6_mv=345.15, tap7_mv=348.9, tap8_mv=352.65, tap9_mv=356.4, tap10_mv=360.15, tap11_mv=363.91, tap12_mv=367.66, tap13_mv=371.41, tap14_mv=375.16, tap15_mv=378.91, tap16_mv=382.67, tap17_mv=386.42, tap18_mv=390.17, tap19_mv=393.92, tap20_mv=397.67, tap21_mv=401.42, tap22_mv=405.17, tap23_mv=408.93, tap24_mv=412.68, tap25_mv=416.43, tap26_mv=420.18, tap27_mv=423.93, tap28_mv=427.68, tap29_mv=431.44 and 8 more
trim ff_m40_1v32_bcs temp=27 vdd=1.0: tap0_mv=322.64, tap1_mv=326.39, tap2_mv=330.14, tap3_mv=333.89, tap4_mv=337.64, tap5_mv=341.4, tap6_mv=345.15, tap7_mv=348.9, tap8_mv=352.65, tap9_mv=356.4, tap10_mv=360.15, tap11_mv=363.91, tap12_mv=367.66, tap13_mv=371.41, tap14_mv=375.16, tap15_mv=378.91, tap16_mv=382.67, tap17_mv=386.42, tap18_mv=390.17, tap19_mv=393.92, tap20_mv=397.67, tap21_mv=401.42, tap22_mv=405.17, tap23_mv=408.93, tap24_mv=412.68, tap25_mv=416.43, tap26_mv=420.18, tap27_mv=423.93, tap28_mv=427.68, tap29_mv=431.44 and 8 more
trim ss_m40_0v90_bcs temp=27 vdd=1.0: tap0_mv=383.3, tap1_mv=387.75, tap2_mv=392.21, tap3_mv=396.67, tap4_mv=401.12, tap5_mv=405.58, tap6_mv=410.04, tap7_mv=414.5, tap8_mv=418.95, tap9_mv=423.41, tap10_mv=427.87, tap11_mv=432.32, tap12_mv=436.78, tap13_mv=441.24, tap14_mv=445.69, tap15_mv=450.15, tap16_mv=454.61, tap17_mv=459.07, tap18_mv=463.52, tap19_mv=467.98, tap20_mv=472.44, tap21_mv=476.89, tap22_mv=481.35, tap23_mv=485.81, tap24_mv=490.26, tap25_mv=494.72, tap26_mv=499.18, tap27_mv=503.63, tap28_mv=508.09, tap29_mv=512.55 and 8 more
trim ss_125_0v90_bcs temp=27 vdd=1.0: tap0_mv=383.3, tap1_mv=387.75, tap2_mv=392.21, tap3_mv=396.67, tap4_mv=401.12, tap5_mv=405.58, tap6_mv=410.04, tap7_mv=414.5, tap8_mv=418.95, tap9_mv=423.41, tap10_mv=427.87, tap11_mv=432.32, tap12_mv=436.78, tap13_mv=441.24, tap14_mv=445.69, tap15_mv=450.15, tap16_mv=454.61, tap17_mv=459.07, tap18_mv=463.52, tap19_mv=467.98, tap20_mv=472.44, tap21_mv=476.89, tap22_mv=481.35, tap23_mv=485.81, tap24_mv=490.26, tap25_mv=494.72, tap26_mv=499.18, tap27_mv=503.63, tap28_mv=508.09, tap29_mv=512.55 and 8 more
trim ff_125_0v90_wcs temp=27 vdd=1.0: tap0_mv=310.24, tap1_mv=313.84, tap2_mv=317.45, tap3_mv=321.06, tap4_mv=324.67, tap5_mv=328.27, tap6_mv=331.88, tap7_mv=335.49, tap8_mv=339.1, tap9_mv=342.7, tap10_mv=346.31, tap11_mv=349.92, tap12_mv=353.53, tap13_mv=357.13, tap14_mv=360.74, tap15_mv=364.35, tap16_mv=367.95, tap17_mv=371.56, tap18_mv=375.17, tap19_mv=378.78, tap20_mv=382.38, tap21_mv=385.99, tap22_mv=389.6, tap23_mv=393.21, tap24_mv=396.81, tap25_mv=400.42, tap26_mv=404.03, tap27_mv=407.63, tap28_mv=411.24, tap29_mv=414.85 and 8 more
trim ff_m40_1v32_wcs temp=27 vdd=1.0: tap0_mv=310.24, tap1_mv=313.84, tap2_mv=317.45, tap3_mv=321.06, tap4_mv=324.67, tap5_mv=328.27, tap6_mv=331.88, tap7_mv=335.49, tap8_mv=339.1, tap9_mv=342.7, tap10_mv=346.31, tap11_mv=349.92, tap12_mv=353.53, tap13_mv=357.13, tap14_mv=360.74, tap15_mv=364.35, tap16_mv=367.95, tap17_mv=371.56, tap18_mv=375.17, tap19_mv=378.78, tap20_mv=382.38, tap21_mv=385.99, tap22_mv=389.6, tap23_mv=393.21, tap24_mv=396.81, tap25_mv=400.42, tap26_mv=404.03, tap27_mv=407.63, tap28_mv=411.24, tap29_mv=414.85 and 8 more
trim ss_m40_0v90_wcs: tap0_mv=370.64, tap1_mv=374.95, tap2_mv=379.26, tap3_mv=383.57, tap4_mv=387.88, tap5_mv=392.19, tap6_mv=396.5, tap7_mv=400.81, tap8_mv=405.12, tap9_mv=409.43, tap10_mv=413.74, tap11_mv=418.05, tap12_mv=422.36, tap13_mv=426.67, tap14_mv=430.98, tap15_mv=435.29, tap16_mv=439.6, tap17_mv=443.91, tap18_mv=448.22, tap19_mv=452.53, tap20_mv=456.84, tap21_mv=461.15, tap22_mv=465.46, tap23_mv=469.77, tap24_mv=474.08, tap25_mv=478.39, tap26_mv=482.7, tap27_mv=487.01, tap28_mv=491.32, tap29_mv=495.62 and 8 more
trim ss_125_0v90_wcs: tap0_mv=367.72, tap1_mv=372, tap2_mv=376.27, tap3_mv=380.55, tap4_mv=384.82, tap5_mv=389.1, tap6_mv=393.38, tap7_mv=397.65, tap8_mv=401.93, tap9_mv=406.2, tap10_mv=410.48, tap11_mv=414.75, tap12_mv=419.03, tap13_mv=423.31, tap14_mv=427.58, tap15_mv=431.86, tap16_mv=436.13, tap17_mv=440.41, tap18_mv=444.69, tap19_mv=448.96, tap20_mv=453.24, tap21_mv=457.51, tap22_mv=461.79, tap23_mv=466.06, tap24_mv=470.34, tap25_mv=474.62, tap26_mv=478.89, tap27_mv=483.17, tap28_mv=487.44, tap29_mv=491.72 and 8 more
trim ff_125_0v90_bcs: tap0_mv=323.07, tap1_mv=326.82, tap2_mv=330.58, tap3_mv=334.34, tap4_mv=338.1, tap5_mv=341.85, tap6_mv=345.61, tap7_mv=349.37, tap8_mv=353.12, tap9_mv=356.88, tap10_mv=360.63, tap11_mv=364.39, tap12_mv=368.15, tap13_mv=371.9, tap14_mv=375.66, tap15_mv=379.42, tap16_mv=383.17, tap17_mv=386.93, tap18_mv=390.69, tap19_mv=394.44, tap20_mv=398.2, tap21_mv=401.96, tap22_mv=405.71, tap23_mv=409.47, tap24_mv=413.23, tap25_mv=416.98, tap26_mv=420.74, tap27_mv=424.5, tap28_mv=428.25, tap29_mv=432.01 and 8 more
trim ff_m40_1v32_bcs: tap0_mv=320.01, tap1_mv=323.74, tap2_mv=327.46, tap3_mv=331.18, tap4_mv=334.9, tap5_mv=338.62, tap6_mv=342.34, tap7_mv=346.06, tap8_mv=349.78, tap9_mv=353.5, tap10_mv=357.23, tap11_mv=360.95, tap12_mv=364.67, tap13_mv=368.39, tap14_mv=372.11, tap15_mv=375.83, tap16_mv=379.55, tap17_mv=383.27, tap18_mv=386.99, tap19_mv=390.71, tap20_mv=394.43, tap21_mv=398.15, tap22_mv=401.88, tap23_mv=405.6, tap24_mv=409.32, tap25_mv=413.04, tap26_mv=416.76, tap27_mv=420.48, tap28_mv=424.2, tap29_mv=427.92 and 8 more
trim ss_m40_0v90_bcs: tap0_mv=381.38, tap1_mv=385.81, tap2_mv=390.25, tap3_mv=394.68, tap4_mv=399.12, tap5_mv=403.55, tap6_mv=407.99, tap7_mv=412.42, tap8_mv=416.86, tap9_mv=421.29, tap10_mv=425.73, tap11_mv=430.16, tap12_mv=434.6, tap13_mv=439.03, tap14_mv=443.46, tap15_mv=447.9, tap16_mv=452.33, tap17_mv=456.77, tap18_mv=461.2, tap19_mv=465.64, tap20_mv=470.07, tap21_mv=474.51, tap22_mv=478.94, tap23_mv=483.38, tap24_mv=487.81, tap25_mv=492.25, tap26_mv=496.68, tap27_mv=501.12, tap28_mv=505.55, tap29_mv=509.99 and 8 more
trim ss_125_0v90_bcs: tap0_mv=383.8, tap1_mv=388.26, tap2_mv=392.72, tap3_mv=397.19, tap4_mv=401.65, tap5_mv=406.11, tap6_mv=410.57, tap7_mv=415.04, tap8_mv=419.5, tap9_mv=423.96, tap10_mv=428.43, tap11_mv=432.89, tap12_mv=437.35, tap13_mv=441.81, tap14_mv=446.28, tap15_mv=450.74, tap16_mv=455.2, tap17_mv=459.67, tap18_mv=464.13, tap19_mv=468.59, tap20_mv=473.05, tap21_mv=477.52, tap22_mv=481.98, tap23_mv=486.44, tap24_mv=490.91, tap25_mv=495.37, tap26_mv=499.83, tap27_mv=504.29, tap28_mv=508.76, tap29_mv=513.22 and 8 more
trim ff_125_0v90_wcs: tap0_mv=307.23, tap1_mv=310.8, tap2_mv=314.38, tap3_mv=317.95, tap4_mv=321.52, tap5_mv=325.09, tap6_mv=328.67, tap7_mv=332.24, tap8_mv=335.81, tap9_mv=339.38, tap10_mv=342.96, tap11_mv=346.53, tap12_mv=350.1, tap13_mv=353.67, tap14_mv=357.25, tap15_mv=360.82, tap16_mv=364.39, tap17_mv=367.96, tap18_mv=371.54, tap19_mv=375.11, tap20_mv=378.68, tap21_mv=382.25, tap22_mv=385.82, tap23_mv=389.4, tap24_mv=392.97, tap25_mv=396.54, tap26_mv=400.11, tap27_mv=403.69, tap28_mv=407.26, tap29_mv=410.83 and 8 more
trim ff_m40_1v32_wcs: tap0_mv=309.71, tap1_mv=313.31, tap2_mv=316.92, tap3_mv=320.52, tap4_mv=324.12, tap5_mv=327.72, tap6_mv=331.32, tap7_mv=334.92, tap8_mv=338.52, tap9_mv=342.12, tap10_mv=345.73, tap11_mv=349.33, tap12_mv=352.93, tap13_mv=356.53, tap14_mv=360.13, tap15_mv=363.73, tap16_mv=367.33, tap17_mv=370.93, tap18_mv=374.54, tap19_mv=378.14, tap20_mv=381.74, tap21_mv=385.34, tap22_mv=388.94, tap23_mv=392.54, tap24_mv=396.14, tap25_mv=399.74, tap26_mv=403.34, tap27_mv=406.94, tap28_mv=410.54, tap29_mv=414.14 and 8 more
tc ss_m40_0v90_wcs: code=7, vref_min_mv=397.1, vref_max_mv=400.82, t_min_c=110, t_max_c=-35, tc_ppm=56.37
tc ss_125_0v90_wcs: code=7, vref_min_mv=397.1, vref_max_mv=400.82, t_min_c=110, t_max_c=-35, tc_ppm=56.37
tc ff_125_0v90_bcs: code=21, vref_min_mv=397.9, vref_max_mv=402.13, t_min_c=-40, t_max_c=70, tc_ppm=63.91
tc ff_m40_1v32_bcs: code=21, vref_min_mv=398.15, vref_max_mv=402.33, t_min_c=-40, t_max_c=70, tc_ppm=63.1
tc ss_m40_0v90_bcs: code=4, vref_min_mv=399.12, vref_max_mv=401.65, t_min_c=-40, t_max_c=125, tc_ppm=38.26
tc ss_125_0v90_bcs: code=4, vref_min_mv=399.12, vref_max_mv=401.65, t_min_c=-40, t_max_c=125, tc_ppm=38.26
tc ff_125_0v90_wcs: code=25, vref_min_mv=396.53, vref_max_mv=400.37, t_min_c=125, t_max_c=20, tc_ppm=58.17
tc ff_m40_1v32_wcs: code=25, vref_min_mv=396.18, vref_max_mv=400.54, t_min_c=125, t_max_c=20, tc_ppm=66.1
startup ss_m40_0v90_wcs tramp=10u: settle_first_us=115.44, final_first_mv=400.2, settle_short_off_us=51.554, final_short_off_mv=400.2, settle_long_off_us=65.061, final_long_off_mv=400.2, code=7, settle_us=115.44
startup ss_m40_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=400.2, settle_short_off_us=0, final_short_off_mv=400.2, settle_long_off_us=0, final_long_off_mv=400.2, code=7, settle_us=0
startup ss_125_0v90_wcs tramp=10u: settle_first_us=67.264, final_first_mv=401.3, settle_short_off_us=57.271, final_short_off_mv=401.3, settle_long_off_us=67.25, final_long_off_mv=401.3, code=8, settle_us=67.264
startup ss_125_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=401.3, settle_short_off_us=0, final_short_off_mv=401.3, settle_long_off_us=0, final_long_off_mv=401.3, code=8, settle_us=0
startup ff_125_0v90_bcs tramp=10u: settle_first_us=49.402, final_first_mv=397.67, settle_short_off_us=48.314, final_short_off_mv=397.67, settle_long_off_us=49.407, final_long_off_mv=397.67, code=20, settle_us=49.407
startup ff_125_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=397.67, settle_short_off_us=0, final_short_off_mv=397.67, settle_long_off_us=0, final_long_off_mv=397.67, code=20, settle_us=0
startup ff_m40_1v32_bcs tramp=10u: settle_first_us=52.467, final_first_mv=397.62, settle_short_off_us=37.975, final_short_off_mv=397.62, settle_long_off_us=46.63, final_long_off_mv=397.62, code=21, settle_us=52.467
startup ff_m40_1v32_bcs tramp=1m: settle_first_us=0, final_first_mv=397.62, settle_short_off_us=0, final_short_off_mv=397.62, settle_long_off_us=0, final_long_off_mv=397.62, code=21, settle_us=0
startup ss_m40_0v90_bcs tramp=10u: settle_first_us=90.742, final_first_mv=398.62, settle_short_off_us=41.397, final_short_off_mv=398.62, settle_long_off_us=50.055, final_long_off_mv=398.62, code=4, settle_us=90.742
startup ss_m40_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=398.62, settle_short_off_us=0, final_short_off_mv=398.62, settle_long_off_us=0, final_long_off_mv=398.62, code=4, settle_us=0
startup ss_125_0v90_bcs tramp=10u: settle_first_us=56.452, final_first_mv=401.14, settle_short_off_us=44.973, final_short_off_mv=401.14, settle_long_off_us=56.445, final_long_off_mv=401.14, code=4, settle_us=56.452
startup ss_125_0v90_bcs tramp=1m: settle_first_us=0, final_first_mv=401.14, settle_short_off_us=0, final_short_off_mv=401.14, settle_long_off_us=0, final_long_off_mv=401.14, code=4, settle_us=0
startup ff_125_0v90_wcs tramp=10u: settle_first_us=63.799, final_first_mv=399.45, settle_short_off_us=62.323, final_short_off_mv=399.45, settle_long_off_us=63.799, final_long_off_mv=399.45, code=26, settle_us=63.799
startup ff_125_0v90_wcs tramp=1m: settle_first_us=0, final_first_mv=399.45, settle_short_off_us=0, final_short_off_mv=399.45, settle_long_off_us=0, final_long_off_mv=399.45, code=26, settle_us=0
startup ff_m40_1v32_wcs tramp=10u: settle_first_us=64.358, final_first_mv=399.07, settle_short_off_us=44.639, final_short_off_mv=399.07, settle_long_off_us=55.4, final_long_off_mv=399.07, code=25, settle_us=64.358
startup ff_m40_1v32_wcs tramp=1m: settle_first_us=0, final_first_mv=399.07, settle_short_off_us=0, final_short_off_mv=399.07, settle_long_off_us=0, final_long_off_mv=399.07, code=25, settle_us=0
loop ss_m40_0v90_wcs: pm_amp_deg=73.54, ugf_amp_hz=1.256e+05, gain_amp_db=43.63, pm_r2_deg=77.66, ugf_r2_hz=72840, gain_r2_db=24.64, pm_fvf_deg=92.74, ugf_fvf_hz=3.872e+05, gain_fvf_db=17.45, pm_deg=73.54
loop ss_125_0v90_wcs: pm_amp_deg=78.41, ugf_amp_hz=94670, gain_amp_db=39.99, pm_r2_deg=88.92, ugf_r2_hz=34520, gain_r2_db=16.25, pm_fvf_deg=92.56, ugf_fvf_hz=4.008e+05, gain_fvf_db=23.19, pm_deg=78.41
loop ff_125_0v90_bcs: pm_amp_deg=71.21, ugf_amp_hz=1.103e+05, gain_amp_db=35.32, pm_r2_deg=89.8, ugf_r2_hz=39710, gain_r2_db=14.61, pm_fvf_deg=98.35, ugf_fvf_hz=4.059e+05, gain_fvf_db=23.07, pm_deg=71.21
loop ff_m40_1v32_bcs: pm_amp_deg=63.86, ugf_amp_hz=1.582e+05, gain_amp_db=42.63, pm_r2_deg=76.12, ugf_r2_hz=92760, gain_r2_db=22.1, pm_fvf_deg=89.88, ugf_fvf_hz=5.075e+05, gain_fvf_db=20.59, pm_deg=63.86
loop ss_m40_0v90_bcs: pm_amp_deg=65.44, ugf_amp_hz=1.531e+05, gain_amp_db=43.15, pm_r2_deg=74.93, ugf_r2_hz=98280, gain_r2_db=25.07, pm_fvf_deg=93.73, ugf_fvf_hz=3.829e+05, gain_fvf_db=16.17, pm_deg=65.44
loop ss_125_0v90_bcs: pm_amp_deg=70.02, ugf_amp_hz=1.188e+05, gain_amp_db=39.43, pm_r2_deg=87.2, ugf_r2_hz=47260, gain_r2_db=16.24, pm_fvf_deg=93.58, ugf_fvf_hz=4.102e+05, gain_fvf_db=21.76, pm_deg=70.02
loop ff_125_0v90_wcs: pm_amp_deg=80.11, ugf_amp_hz=84590, gain_amp_db=34.94, pm_r2_deg=89.69, ugf_r2_hz=26640, gain_r2_db=17.03, pm_fvf_deg=110.49, ugf_fvf_hz=3.417e+05, gain_fvf_db=19.13, pm_deg=80.11
loop ff_m40_1v32_wcs: pm_amp_deg=71.96, ugf_amp_hz=1.305e+05, gain_amp_db=43.15, pm_r2_deg=79.16, ugf_r2_hz=67720, gain_r2_db=21.67, pm_fvf_deg=88.88, ugf_fvf_hz=5.012e+05, gain_fvf_db=21.8, pm_deg=71.96
icmr ss_m40_0v90_wcs: cm_mv=135.9, upper_mv=169.87, lower_mv=86.261, margin_mv=86.261
icmr ss_125_0v90_wcs: cm_mv=243.46, upper_mv=176.64, lower_mv=111.11, margin_mv=111.11
icmr ff_125_0v90_bcs: cm_mv=236.33, upper_mv=272.02, lower_mv=65.025, margin_mv=65.025
icmr ff_m40_1v32_bcs: cm_mv=139.36, upper_mv=675.36, lower_mv=57.316, margin_mv=57.316
icmr ss_m40_0v90_bcs: cm_mv=139.85, upper_mv=159.51, lower_mv=84.126, margin_mv=84.126
icmr ss_125_0v90_bcs: cm_mv=247.17, upper_mv=161.79, lower_mv=101.72, margin_mv=101.72
icmr ff_125_0v90_wcs: cm_mv=231.43, upper_mv=288.07, lower_mv=72.403, margin_mv=72.403
icmr ff_m40_1v32_wcs: cm_mv=135.55, upper_mv=685.51, lower_mv=59.245, margin_mv=59.245
branch ss_m40_0v90_wcs: ptat_na=111.05, tail_half_na=110.72, stage2_na=110.78, mnc_na=110.58, mh1_na=171.78, r2_na=175.77, mnk_na=110.94, mnc2_na=259.49, ms_na=202.63, isp_na=128.94, isc_na=194.64, min_na=110.58, startup_idle_na=29.346
branch ss_125_0v90_wcs: ptat_na=111.05, tail_half_na=110.72, stage2_na=110.78, mnc_na=110.58, mh1_na=171.78, r2_na=175.77, mnk_na=110.94, mnc2_na=259.49, ms_na=202.63, isp_na=128.94, isc_na=194.64, min_na=110.58, startup_idle_na=29.346
branch ff_125_0v90_bcs: ptat_na=138.99, tail_half_na=138.64, stage2_na=138.49, mnc_na=138.52, mh1_na=157.77, r2_na=160.38, mnk_na=138.87, mnc2_na=235.64, ms_na=136.28, isp_na=160.78, isc_na=177.21, min_na=136.28, startup_idle_na=52.902
branch ff_m40_1v32_bcs: ptat_na=138.97, tail_half_na=138.65, stage2_na=138.12, mnc_na=138.58, mh1_na=156.81, r2_na=160.32, mnk_na=138.83, mnc2_na=235.59, ms_na=136.19, isp_na=160.79, isc_na=177.2, min_na=136.19, startup_idle_na=161.55
branch ss_m40_0v90_bcs: ptat_na=139.52, tail_half_na=139.08, stage2_na=139.18, mnc_na=138.79, mh1_na=222.83, r2_na=227.36, mnk_na=139.38, mnc2_na=335.67, ms_na=265.36, isp_na=161.97, isc_na=251.88, min_na=138.79, startup_idle_na=29.347
branch ss_125_0v90_bcs: ptat_na=139.52, tail_half_na=139.08, stage2_na=139.18, mnc_na=138.79, mh1_na=222.83, r2_na=227.36, mnk_na=139.38, mnc2_na=335.67, ms_na=265.36, isp_na=161.97, isc_na=251.88, min_na=138.79, startup_idle_na=29.347
branch ff_125_0v90_wcs: ptat_na=110.73, tail_half_na=110.45, stage2_na=110.32, mnc_na=110.39, mh1_na=118.84, r2_na=121.3, mnk_na=110.62, mnc2_na=178.19, ms_na=95.367, isp_na=128.05, isc_na=133.9, min_na=95.367, startup_idle_na=52.896
branch ff_m40_1v32_wcs: ptat_na=110.72, tail_half_na=110.45, stage2_na=110.03, mnc_na=110.42, mh1_na=117.9, r2_na=121.22, mnk_na=110.58, mnc2_na=178.11, ms_na=95.209, isp_na=128.05, isc_na=133.86, min_na=95.209, startup_idle_na=161.55
startup ss_m40_0v90_wcs state=zero: settle_zero_us=194.19, final_zero_mv=400.2, code=7
startup ss_125_0v90_wcs state=zero: settle_zero_us=195.85, final_zero_mv=401.3, code=8
startup ff_125_0v90_bcs state=zero: settle_zero_us=87.779, final_zero_mv=397.67, code=20
startup ff_m40_1v32_bcs state=zero: settle_zero_us=80.451, final_zero_mv=397.62, code=21
startup ss_m40_0v90_bcs state=zero: settle_zero_us=160.68, final_zero_mv=398.62, code=4
startup ss_125_0v90_bcs state=zero: settle_zero_us=162.22, final_zero_mv=401.14, code=4
startup ff_125_0v90_wcs state=zero: settle_zero_us=107.67, final_zero_mv=399.45, code=26
startup ff_m40_1v32_wcs state=zero: settle_zero_us=100.41, final_zero_mv=399.07, code=25
trim ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=383.3, tap1_mv=387.75, tap2_mv=392.21, tap3_mv=396.67, tap4_mv=401.12, tap5_mv=405.58, tap6_mv=410.04, tap7_mv=414.5, tap8_mv=418.95, tap9_mv=423.41, tap10_mv=427.87, tap11_mv=432.32, tap12_mv=436.78, tap13_mv=441.24, tap14_mv=445.69, tap15_mv=450.15, tap16_mv=454.61, tap17_mv=459.07, tap18_mv=463.52, tap19_mv=467.98, tap20_mv=472.44, tap21_mv=476.89, tap22_mv=481.35, tap23_mv=485.81, tap24_mv=490.26, tap25_mv=494.72, tap26_mv=499.18, tap27_mv=503.63, tap28_mv=508.09, tap29_mv=512.55 and 8 more
trim ss_m40_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=370.08, tap1_mv=374.39, tap2_mv=378.69, tap3_mv=383, tap4_mv=387.3, tap5_mv=391.6, tap6_mv=395.9, tap7_mv=400.21, tap8_mv=404.51, tap9_mv=408.81, tap10_mv=413.12, tap11_mv=417.42, tap12_mv=421.72, tap13_mv=426.03, tap14_mv=430.33, tap15_mv=434.63, tap16_mv=438.94, tap17_mv=443.24, tap18_mv=447.54, tap19_mv=451.85, tap20_mv=456.15, tap21_mv=460.45, tap22_mv=464.76, tap23_mv=469.06, tap24_mv=473.36, tap25_mv=477.67, tap26_mv=481.97, tap27_mv=486.27, tap28_mv=490.58, tap29_mv=494.88 and 8 more
trim ss_125_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=383.3, tap1_mv=387.75, tap2_mv=392.21, tap3_mv=396.67, tap4_mv=401.12, tap5_mv=405.58, tap6_mv=410.04, tap7_mv=414.5, tap8_mv=418.95, tap9_mv=423.41, tap10_mv=427.87, tap11_mv=432.32, tap12_mv=436.78, tap13_mv=441.24, tap14_mv=445.69, tap15_mv=450.15, tap16_mv=454.61, tap17_mv=459.07, tap18_mv=463.52, tap19_mv=467.98, tap20_mv=472.44, tap21_mv=476.89, tap22_mv=481.35, tap23_mv=485.81, tap24_mv=490.26, tap25_mv=494.72, tap26_mv=499.18, tap27_mv=503.63, tap28_mv=508.09, tap29_mv=512.55 and 8 more
trim ss_125_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=370.08, tap1_mv=374.39, tap2_mv=378.69, tap3_mv=383, tap4_mv=387.3, tap5_mv=391.6, tap6_mv=395.9, tap7_mv=400.21, tap8_mv=404.51, tap9_mv=408.81, tap10_mv=413.12, tap11_mv=417.42, tap12_mv=421.72, tap13_mv=426.03, tap14_mv=430.33, tap15_mv=434.63, tap16_mv=438.94, tap17_mv=443.24, tap18_mv=447.54, tap19_mv=451.85, tap20_mv=456.15, tap21_mv=460.45, tap22_mv=464.76, tap23_mv=469.06, tap24_mv=473.36, tap25_mv=477.67, tap26_mv=481.97, tap27_mv=486.27, tap28_mv=490.58, tap29_mv=494.88 and 8 more
trim ff_125_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=322.64, tap1_mv=326.39, tap2_mv=330.14, tap3_mv=333.89, tap4_mv=337.64, tap5_mv=341.4, tap6_mv=345.15, tap7_mv=348.9, tap8_mv=352.65, tap9_mv=356.4, tap10_mv=360.15, tap11_mv=363.91, tap12_mv=367.66, tap13_mv=371.41, tap14_mv=375.16, tap15_mv=378.91, tap16_mv=382.67, tap17_mv=386.42, tap18_mv=390.17, tap19_mv=393.92, tap20_mv=397.67, tap21_mv=401.42, tap22_mv=405.17, tap23_mv=408.93, tap24_mv=412.68, tap25_mv=416.43, tap26_mv=420.18, tap27_mv=423.93, tap28_mv=427.68, tap29_mv=431.44 and 8 more
trim ff_125_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=310.24, tap1_mv=313.84, tap2_mv=317.45, tap3_mv=321.06, tap4_mv=324.67, tap5_mv=328.27, tap6_mv=331.88, tap7_mv=335.49, tap8_mv=339.1, tap9_mv=342.7, tap10_mv=346.31, tap11_mv=349.92, tap12_mv=353.53, tap13_mv=357.13, tap14_mv=360.74, tap15_mv=364.35, tap16_mv=367.95, tap17_mv=371.56, tap18_mv=375.17, tap19_mv=378.78, tap20_mv=382.38, tap21_mv=385.99, tap22_mv=389.6, tap23_mv=393.21, tap24_mv=396.81, tap25_mv=400.42, tap26_mv=404.03, tap27_mv=407.63, tap28_mv=411.24, tap29_mv=414.85 and 8 more
trim ff_m40_1v32_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=322.64, tap1_mv=326.39, tap2_mv=330.14, tap3_mv=333.89, tap4_mv=337.64, tap5_mv=341.4, tap6_mv=345.15, tap7_mv=348.9, tap8_mv=352.65, tap9_mv=356.4, tap10_mv=360.15, tap11_mv=363.91, tap12_mv=367.66, tap13_mv=371.41, tap14_mv=375.16, tap15_mv=378.91, tap16_mv=382.67, tap17_mv=386.42, tap18_mv=390.17, tap19_mv=393.92, tap20_mv=397.67, tap21_mv=401.42, tap22_mv=405.17, tap23_mv=408.93, tap24_mv=412.68, tap25_mv=416.43, tap26_mv=420.18, tap27_mv=423.93, tap28_mv=427.68, tap29_mv=431.44 and 8 more
trim ff_m40_1v32_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=310.24, tap1_mv=313.84, tap2_mv=317.45, tap3_mv=321.06, tap4_mv=324.67, tap5_mv=328.27, tap6_mv=331.88, tap7_mv=335.49, tap8_mv=339.1, tap9_mv=342.7, tap10_mv=346.31, tap11_mv=349.92, tap12_mv=353.53, tap13_mv=357.13, tap14_mv=360.74, tap15_mv=364.35, tap16_mv=367.95, tap17_mv=371.56, tap18_mv=375.17, tap19_mv=378.78, tap20_mv=382.38, tap21_mv=385.99, tap22_mv=389.6, tap23_mv=393.21, tap24_mv=396.81, tap25_mv=400.42, tap26_mv=404.03, tap27_mv=407.63, tap28_mv=411.24, tap29_mv=414.85 and 8 more
trim ss_m40_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=383.3, tap1_mv=387.75, tap2_mv=392.21, tap3_mv=396.67, tap4_mv=401.12, tap5_mv=405.58, tap6_mv=410.04, tap7_mv=414.5, tap8_mv=418.95, tap9_mv=423.41, tap10_mv=427.87, tap11_mv=432.32, tap12_mv=436.78, tap13_mv=441.24, tap14_mv=445.69, tap15_mv=450.15, tap16_mv=454.61, tap17_mv=459.07, tap18_mv=463.52, tap19_mv=467.98, tap20_mv=472.44, tap21_mv=476.89, tap22_mv=481.35, tap23_mv=485.81, tap24_mv=490.26, tap25_mv=494.72, tap26_mv=499.18, tap27_mv=503.63, tap28_mv=508.09, tap29_mv=512.55 and 8 more
trim ss_m40_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=370.08, tap1_mv=374.39, tap2_mv=378.69, tap3_mv=383, tap4_mv=387.3, tap5_mv=391.6, tap6_mv=395.9, tap7_mv=400.21, tap8_mv=404.51, tap9_mv=408.81, tap10_mv=413.12, tap11_mv=417.42, tap12_mv=421.72, tap13_mv=426.03, tap14_mv=430.33, tap15_mv=434.63, tap16_mv=438.94, tap17_mv=443.24, tap18_mv=447.54, tap19_mv=451.85, tap20_mv=456.15, tap21_mv=460.45, tap22_mv=464.76, tap23_mv=469.06, tap24_mv=473.36, tap25_mv=477.67, tap26_mv=481.97, tap27_mv=486.27, tap28_mv=490.58, tap29_mv=494.88 and 8 more
trim ss_125_0v90_bcs passives=bcs temp=27 vdd=1.0: tap0_mv=383.3, tap1_mv=387.75, tap2_mv=392.21, tap3_mv=396.67, tap4_mv=401.12, tap5_mv=405.58, tap6_mv=410.04, tap7_mv=414.5, tap8_mv=418.95, tap9_mv=423.41, tap10_mv=427.87, tap11_mv=432.32, tap12_mv=436.78, tap13_mv=441.24, tap14_mv=445.69, tap15_mv=450.15, tap16_mv=454.61, tap17_mv=459.07, tap18_mv=463.52, tap19_mv=467.98, tap20_mv=472.44, tap21_mv=476.89, tap22_mv=481.35, tap23_mv=485.81, tap24_mv=490.26, tap25_mv=494.72, tap26_mv=499.18, tap27_mv=503.63, tap28_mv=508.09, tap29_mv=512.55 and 8 more
trim ss_125_0v90_bcs passives=wcs temp=27 vdd=1.0: tap0_mv=370.08, tap1_mv=374.39, tap2_mv=378.69, tap3_mv=383, tap4_mv=387.3, tap5_mv=391.6, tap6_mv=395.9, tap7_mv=400.21, tap8_mv=404.51, tap9_mv=408.81, tap10_mv=413.12, tap11_mv=417.42, tap12_mv=421.72, tap13_mv=426.03, tap14_mv=430.33, tap15_mv=434.63, tap16_mv=438.94, tap17_mv=443.24, tap18_mv=447.54, tap19_mv=451.85, tap20_mv=456.15, tap21_mv=460.45, tap22_mv=464.76, tap23_mv=469.06, tap24_mv=473.36, tap25_mv=477.67, tap26_mv=481.97, tap27_mv=486.27, tap28_mv=490.58, tap29_mv=494.88 and 8 more
trim ff_125_0v90_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=322.64, tap1_mv=326.39, tap2_mv=330.14, tap3_mv=333.89, tap4_mv=337.64, tap5_mv=341.4, tap6_mv=345.15, tap7_mv=348.9, tap8_mv=352.65, tap9_mv=356.4, tap10_mv=360.15, tap11_mv=363.91, tap12_mv=367.66, tap13_mv=371.41, tap14_mv=375.16, tap15_mv=378.91, tap16_mv=382.67, tap17_mv=386.42, tap18_mv=390.17, tap19_mv=393.92, tap20_mv=397.67, tap21_mv=401.42, tap22_mv=405.17, tap23_mv=408.93, tap24_mv=412.68, tap25_mv=416.43, tap26_mv=420.18, tap27_mv=423.93, tap28_mv=427.68, tap29_mv=431.44 and 8 more
trim ff_125_0v90_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=310.24, tap1_mv=313.84, tap2_mv=317.45, tap3_mv=321.06, tap4_mv=324.67, tap5_mv=328.27, tap6_mv=331.88, tap7_mv=335.49, tap8_mv=339.1, tap9_mv=342.7, tap10_mv=346.31, tap11_mv=349.92, tap12_mv=353.53, tap13_mv=357.13, tap14_mv=360.74, tap15_mv=364.35, tap16_mv=367.95, tap17_mv=371.56, tap18_mv=375.17, tap19_mv=378.78, tap20_mv=382.38, tap21_mv=385.99, tap22_mv=389.6, tap23_mv=393.21, tap24_mv=396.81, tap25_mv=400.42, tap26_mv=404.03, tap27_mv=407.63, tap28_mv=411.24, tap29_mv=414.85 and 8 more
trim ff_m40_1v32_wcs passives=bcs temp=27 vdd=1.0: tap0_mv=322.64, tap1_mv=326.39, tap2_mv=330.14, tap3_mv=333.89, tap4_mv=337.64, tap5_mv=341.4, tap6_mv=345.15, tap7_mv=348.9, tap8_mv=352.65, tap9_mv=356.4, tap10_mv=360.15, tap11_mv=363.91, tap12_mv=367.66, tap13_mv=371.41, tap14_mv=375.16, tap15_mv=378.91, tap16_mv=382.67, tap17_mv=386.42, tap18_mv=390.17, tap19_mv=393.92, tap20_mv=397.67, tap21_mv=401.42, tap22_mv=405.17, tap23_mv=408.93, tap24_mv=412.68, tap25_mv=416.43, tap26_mv=420.18, tap27_mv=423.93, tap28_mv=427.68, tap29_mv=431.44 and 8 more
trim ff_m40_1v32_wcs passives=wcs temp=27 vdd=1.0: tap0_mv=310.24, tap1_mv=313.84, tap2_mv=317.45, tap3_mv=321.06, tap4_mv=324.67, tap5_mv=328.27, tap6_mv=331.88, tap7_mv=335.49, tap8_mv=339.1, tap9_mv=342.7, tap10_mv=346.31, tap11_mv=349.92, tap12_mv=353.53, tap13_mv=357.13, tap14_mv=360.74, tap15_mv=364.35, tap16_mv=367.95, tap17_mv=371.56, tap18_mv=375.17, tap19_mv=378.78, tap20_mv=382.38, tap21_mv=385.99, tap22_mv=389.6, tap23_mv=393.21, tap24_mv=396.81, tap25_mv=400.42, tap26_mv=404.03, tap27_mv=407.63, tap28_mv=411.24, tap29_mv=414.85 and 8 more
row function_tt, met on the schematic: 0.3522 % (at most 0.75) at ff_125_0v90_bcs temp=27 vdd=1.0; 8 values from 0.0476 to 0.3522
row function, met on the schematic: 0.4756 % (at most 0.75) at ss_125_0v90_wcs; 8 values from 0.0042 to 0.4756
row tc, met on the schematic: 66.1 ppm/C (at most 150) at ff_m40_1v32_wcs; 8 values from 38.26 to 66.1
row startup, met on the schematic: 115.441 us (at most 200) at ss_m40_0v90_wcs tramp=10u; 16 values from 0 to 115.44
row phase_margin, met on the schematic: 63.86 deg (at least 55) at ff_m40_1v32_bcs; 8 values from 63.86 to 80.11
row amp_input_range, met on the schematic: 57.3162 mV (at least 0) at ff_m40_1v32_bcs; 8 values from 57.316 to 111.11
row branch_current, missed on the schematic: 95.2091 nA (at least 100) at ff_m40_1v32_wcs; 8 values from 95.209 to 138.79, 2 outside
row tc_stretch, met on the schematic: 66.1 ppm/C (at most 80) at ff_m40_1v32_wcs; 8 values from 38.26 to 66.1
row startup_rearm_short, met on the schematic: 62.323 us (at most 200) at ff_125_0v90_wcs tramp=10u; 16 values from 0 to 62.323
row startup_rearm_long, met on the schematic: 67.25 us (at most 200) at ss_125_0v90_wcs tramp=10u; 16 values from 0 to 67.25
row copy_isp, met on the schematic: 128.05 nA (at least 100) at ff_125_0v90_wcs; 8 values from 128.05 to 161.97
row copy_isc, met on the schematic: 133.859 nA (at least 100) at ff_m40_1v32_wcs; 8 values from 133.86 to 251.88
row startup_final, met on the schematic: 397.618 mV (at least 397, at most 403) at ff_m40_1v32_bcs tramp=10u; 16 values from 397.62 to 401.3
row loop_r2, met on the schematic: 74.93 deg (at least 55) at ss_m40_0v90_bcs; 8 values from 74.93 to 89.8
row loop_fvf, met on the schematic: 88.88 deg (at least 55) at ff_m40_1v32_wcs; 8 values from 88.88 to 110.49
row startup_zero, met on the schematic: 195.848 us (at most 200) at ss_125_0v90_wcs state=zero; 8 values from 80.451 to 195.85
row trim_code_crossings, met on the schematic: 4 (at least 2, at most 29) at ss_m40_0v90_wcs passives=bcs temp=27 vdd=1.0; 16 values from 4 to 25
row startup_once_up, missed on the schematic: 161.55 nA (at most 20) at ff_m40_1v32_wcs; 8 values from 29.346 to 161.55, 8 outside
Not a sign-off. Schematic of sg13g2_nor2_1, sg13g2_inv_1, sg13g2_nand3_1, sg13g2_nand3b_1, sg13g2_or3_1 and 7 more; runs in build/crossings/spec
```

## Figures of each run

| bench | crossing | figures |
|---|---|---|
| branch | ff_125_0v90_bcs | ptat_na = 138.992, tail_half_na = 138.638, stage2_na = 138.488, mnc_na = 138.524, mh1_na = 157.77, r2_na = 160.38, mnk_na = 138.87, mnc2_na = 235.64, ms_na = 136.279, isp_na = 160.775, isc_na = 177.208, min_na = 136.279, startup_idle_na = 52.9016 |
| branch | ff_125_0v90_wcs | ptat_na = 110.727, tail_half_na = 110.449, stage2_na = 110.32, mnc_na = 110.393, mh1_na = 118.836, r2_na = 121.296, mnk_na = 110.623, mnc2_na = 178.187, ms_na = 95.367, isp_na = 128.05, isc_na = 133.899, min_na = 95.367, startup_idle_na = 52.8961 |
| branch | ff_m40_1v32_bcs | ptat_na = 138.97, tail_half_na = 138.653, stage2_na = 138.118, mnc_na = 138.584, mh1_na = 156.806, r2_na = 160.321, mnk_na = 138.828, mnc2_na = 235.595, ms_na = 136.187, isp_na = 160.791, isc_na = 177.202, min_na = 136.187, startup_idle_na = 161.546 |
| branch | ff_m40_1v32_wcs | ptat_na = 110.722, tail_half_na = 110.451, stage2_na = 110.027, mnc_na = 110.415, mh1_na = 117.903, r2_na = 121.223, mnk_na = 110.585, mnc2_na = 178.114, ms_na = 95.2091, isp_na = 128.05, isc_na = 133.859, min_na = 95.2091, startup_idle_na = 161.55 |
| branch | ss_125_0v90_bcs | ptat_na = 139.519, tail_half_na = 139.082, stage2_na = 139.176, mnc_na = 138.794, mh1_na = 222.826, r2_na = 227.361, mnk_na = 139.375, mnc2_na = 335.669, ms_na = 265.355, isp_na = 161.974, isc_na = 251.876, min_na = 138.794, startup_idle_na = 29.3468 |
| branch | ss_125_0v90_wcs | ptat_na = 111.048, tail_half_na = 110.724, stage2_na = 110.777, mnc_na = 110.58, mh1_na = 171.781, r2_na = 175.769, mnk_na = 110.941, mnc2_na = 259.494, ms_na = 202.626, isp_na = 128.936, isc_na = 194.641, min_na = 110.58, startup_idle_na = 29.3464 |
| branch | ss_m40_0v90_bcs | ptat_na = 139.519, tail_half_na = 139.082, stage2_na = 139.176, mnc_na = 138.794, mh1_na = 222.826, r2_na = 227.361, mnk_na = 139.375, mnc2_na = 335.669, ms_na = 265.355, isp_na = 161.974, isc_na = 251.876, min_na = 138.794, startup_idle_na = 29.3468 |
| branch | ss_m40_0v90_wcs | ptat_na = 111.048, tail_half_na = 110.724, stage2_na = 110.777, mnc_na = 110.58, mh1_na = 171.781, r2_na = 175.769, mnk_na = 110.941, mnc2_na = 259.494, ms_na = 202.626, isp_na = 128.936, isc_na = 194.641, min_na = 110.58, startup_idle_na = 29.3464 |
| icmr | ff_125_0v90_bcs | cm_mv = 236.333, upper_mv = 272.024, lower_mv = 65.0252, margin_mv = 65.0252 |
| icmr | ff_125_0v90_wcs | cm_mv = 231.433, upper_mv = 288.073, lower_mv = 72.4032, margin_mv = 72.4032 |
| icmr | ff_m40_1v32_bcs | cm_mv = 139.362, upper_mv = 675.356, lower_mv = 57.3162, margin_mv = 57.3162 |
| icmr | ff_m40_1v32_wcs | cm_mv = 135.553, upper_mv = 685.51, lower_mv = 59.2451, margin_mv = 59.2451 |
| icmr | ss_125_0v90_bcs | cm_mv = 247.174, upper_mv = 161.792, lower_mv = 101.724, margin_mv = 101.724 |
| icmr | ss_125_0v90_wcs | cm_mv = 243.463, upper_mv = 176.642, lower_mv = 111.107, margin_mv = 111.107 |
| icmr | ss_m40_0v90_bcs | cm_mv = 139.855, upper_mv = 159.508, lower_mv = 84.1263, margin_mv = 84.1263 |
| icmr | ss_m40_0v90_wcs | cm_mv = 135.895, upper_mv = 169.868, lower_mv = 86.2614, margin_mv = 86.2614 |
| loop | ff_125_0v90_bcs | pm_amp_deg = 71.21, ugf_amp_hz = 1.103e+05, gain_amp_db = 35.32, pm_r2_deg = 89.80, ugf_r2_hz = 3.971e+04, gain_r2_db = 14.61, pm_fvf_deg = 98.35, ugf_fvf_hz = 4.059e+05, gain_fvf_db = 23.07, pm_deg = 71.21 |
| loop | ff_125_0v90_wcs | pm_amp_deg = 80.11, ugf_amp_hz = 8.459e+04, gain_amp_db = 34.94, pm_r2_deg = 89.69, ugf_r2_hz = 2.664e+04, gain_r2_db = 17.03, pm_fvf_deg = 110.49, ugf_fvf_hz = 3.417e+05, gain_fvf_db = 19.13, pm_deg = 80.11 |
| loop | ff_m40_1v32_bcs | pm_amp_deg = 63.86, ugf_amp_hz = 1.582e+05, gain_amp_db = 42.63, pm_r2_deg = 76.12, ugf_r2_hz = 9.276e+04, gain_r2_db = 22.10, pm_fvf_deg = 89.88, ugf_fvf_hz = 5.075e+05, gain_fvf_db = 20.59, pm_deg = 63.86 |
| loop | ff_m40_1v32_wcs | pm_amp_deg = 71.96, ugf_amp_hz = 1.305e+05, gain_amp_db = 43.15, pm_r2_deg = 79.16, ugf_r2_hz = 6.772e+04, gain_r2_db = 21.67, pm_fvf_deg = 88.88, ugf_fvf_hz = 5.012e+05, gain_fvf_db = 21.80, pm_deg = 71.96 |
| loop | ss_125_0v90_bcs | pm_amp_deg = 70.02, ugf_amp_hz = 1.188e+05, gain_amp_db = 39.43, pm_r2_deg = 87.20, ugf_r2_hz = 4.726e+04, gain_r2_db = 16.24, pm_fvf_deg = 93.58, ugf_fvf_hz = 4.102e+05, gain_fvf_db = 21.76, pm_deg = 70.02 |
| loop | ss_125_0v90_wcs | pm_amp_deg = 78.41, ugf_amp_hz = 9.467e+04, gain_amp_db = 39.99, pm_r2_deg = 88.92, ugf_r2_hz = 3.452e+04, gain_r2_db = 16.25, pm_fvf_deg = 92.56, ugf_fvf_hz = 4.008e+05, gain_fvf_db = 23.19, pm_deg = 78.41 |
| loop | ss_m40_0v90_bcs | pm_amp_deg = 65.44, ugf_amp_hz = 1.531e+05, gain_amp_db = 43.15, pm_r2_deg = 74.93, ugf_r2_hz = 9.828e+04, gain_r2_db = 25.07, pm_fvf_deg = 93.73, ugf_fvf_hz = 3.829e+05, gain_fvf_db = 16.17, pm_deg = 65.44 |
| loop | ss_m40_0v90_wcs | pm_amp_deg = 73.54, ugf_amp_hz = 1.256e+05, gain_amp_db = 43.63, pm_r2_deg = 77.66, ugf_r2_hz = 7.284e+04, gain_r2_db = 24.64, pm_fvf_deg = 92.74, ugf_fvf_hz = 3.872e+05, gain_fvf_db = 17.45, pm_deg = 73.54 |
| startup | ff_125_0v90_bcs_state_zero | settle_zero_us = 87.779, final_zero_mv = 397.674, code = 20 |
| startup | ff_125_0v90_bcs_tramp_10u | settle_first_us = 49.402, final_first_mv = 397.674, settle_short_off_us = 48.314, final_short_off_mv = 397.674, settle_long_off_us = 49.407, final_long_off_mv = 397.674, code = 20, settle_us = 49.407 |
| startup | ff_125_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 397.674, settle_short_off_us = 0.000, final_short_off_mv = 397.674, settle_long_off_us = 0.000, final_long_off_mv = 397.674, code = 20, settle_us = 0.000 |
| startup | ff_125_0v90_wcs_state_zero | settle_zero_us = 107.665, final_zero_mv = 399.455, code = 26 |
| startup | ff_125_0v90_wcs_tramp_10u | settle_first_us = 63.799, final_first_mv = 399.455, settle_short_off_us = 62.323, final_short_off_mv = 399.455, settle_long_off_us = 63.799, final_long_off_mv = 399.455, code = 26, settle_us = 63.799 |
| startup | ff_125_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 399.455, settle_short_off_us = 0.000, final_short_off_mv = 399.455, settle_long_off_us = 0.000, final_long_off_mv = 399.455, code = 26, settle_us = 0.000 |
| startup | ff_m40_1v32_bcs_state_zero | settle_zero_us = 80.451, final_zero_mv = 397.618, code = 21 |
| startup | ff_m40_1v32_bcs_tramp_10u | settle_first_us = 52.467, final_first_mv = 397.618, settle_short_off_us = 37.975, final_short_off_mv = 397.618, settle_long_off_us = 46.630, final_long_off_mv = 397.618, code = 21, settle_us = 52.467 |
| startup | ff_m40_1v32_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 397.618, settle_short_off_us = 0.000, final_short_off_mv = 397.618, settle_long_off_us = 0.000, final_long_off_mv = 397.618, code = 21, settle_us = 0.000 |
| startup | ff_m40_1v32_wcs_state_zero | settle_zero_us = 100.406, final_zero_mv = 399.073, code = 25 |
| startup | ff_m40_1v32_wcs_tramp_10u | settle_first_us = 64.358, final_first_mv = 399.073, settle_short_off_us = 44.639, final_short_off_mv = 399.073, settle_long_off_us = 55.400, final_long_off_mv = 399.073, code = 25, settle_us = 64.358 |
| startup | ff_m40_1v32_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 399.073, settle_short_off_us = 0.000, final_short_off_mv = 399.073, settle_long_off_us = 0.000, final_long_off_mv = 399.073, code = 25, settle_us = 0.000 |
| startup | ss_125_0v90_bcs_state_zero | settle_zero_us = 162.223, final_zero_mv = 401.143, code = 4 |
| startup | ss_125_0v90_bcs_tramp_10u | settle_first_us = 56.452, final_first_mv = 401.143, settle_short_off_us = 44.973, final_short_off_mv = 401.143, settle_long_off_us = 56.445, final_long_off_mv = 401.143, code = 4, settle_us = 56.452 |
| startup | ss_125_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 401.143, settle_short_off_us = 0.000, final_short_off_mv = 401.143, settle_long_off_us = 0.000, final_long_off_mv = 401.143, code = 4, settle_us = 0.000 |
| startup | ss_125_0v90_wcs_state_zero | settle_zero_us = 195.848, final_zero_mv = 401.303, code = 8 |
| startup | ss_125_0v90_wcs_tramp_10u | settle_first_us = 67.264, final_first_mv = 401.303, settle_short_off_us = 57.271, final_short_off_mv = 401.303, settle_long_off_us = 67.250, final_long_off_mv = 401.303, code = 8, settle_us = 67.264 |
| startup | ss_125_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 401.303, settle_short_off_us = 0.000, final_short_off_mv = 401.303, settle_long_off_us = 0.000, final_long_off_mv = 401.303, code = 8, settle_us = 0.000 |
| startup | ss_m40_0v90_bcs_state_zero | settle_zero_us = 160.679, final_zero_mv = 398.624, code = 4 |
| startup | ss_m40_0v90_bcs_tramp_10u | settle_first_us = 90.742, final_first_mv = 398.624, settle_short_off_us = 41.397, final_short_off_mv = 398.624, settle_long_off_us = 50.055, final_long_off_mv = 398.624, code = 4, settle_us = 90.742 |
| startup | ss_m40_0v90_bcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 398.624, settle_short_off_us = 0.000, final_short_off_mv = 398.624, settle_long_off_us = 0.000, final_long_off_mv = 398.624, code = 4, settle_us = 0.000 |
| startup | ss_m40_0v90_wcs_state_zero | settle_zero_us = 194.185, final_zero_mv = 400.203, code = 7 |
| startup | ss_m40_0v90_wcs_tramp_10u | settle_first_us = 115.441, final_first_mv = 400.203, settle_short_off_us = 51.554, final_short_off_mv = 400.203, settle_long_off_us = 65.061, final_long_off_mv = 400.203, code = 7, settle_us = 115.441 |
| startup | ss_m40_0v90_wcs_tramp_1m | settle_first_us = 0.000, final_first_mv = 400.203, settle_short_off_us = 0.000, final_short_off_mv = 400.203, settle_long_off_us = 0.000, final_long_off_mv = 400.203, code = 7, settle_us = 0.000 |
| tc | ff_125_0v90_bcs | code = 21, vref_min_mv = 397.903, vref_max_mv = 402.132, t_min_c = -40, t_max_c = 70, tc_ppm = 63.91 |
| tc | ff_125_0v90_wcs | code = 25, vref_min_mv = 396.533, vref_max_mv = 400.366, t_min_c = 125, t_max_c = 20, tc_ppm = 58.17 |
| tc | ff_m40_1v32_bcs | code = 21, vref_min_mv = 398.151, vref_max_mv = 402.328, t_min_c = -40, t_max_c = 70, tc_ppm = 63.10 |
| tc | ff_m40_1v32_wcs | code = 25, vref_min_mv = 396.182, vref_max_mv = 400.539, t_min_c = 125, t_max_c = 20, tc_ppm = 66.10 |
| tc | ss_125_0v90_bcs | code = 4, vref_min_mv = 399.118, vref_max_mv = 401.648, t_min_c = -40, t_max_c = 125, tc_ppm = 38.26 |
| tc | ss_125_0v90_wcs | code = 7, vref_min_mv = 397.102, vref_max_mv = 400.816, t_min_c = 110, t_max_c = -35, tc_ppm = 56.37 |
| tc | ss_m40_0v90_bcs | code = 4, vref_min_mv = 399.118, vref_max_mv = 401.648, t_min_c = -40, t_max_c = 125, tc_ppm = 38.26 |
| tc | ss_m40_0v90_wcs | code = 7, vref_min_mv = 397.102, vref_max_mv = 400.816, t_min_c = 110, t_max_c = -35, tc_ppm = 56.37 |
| trim | ff_125_0v90_bcs | code = 20, vref_untrimmed_mv = 375.661, vref_mv = 398.185, err_pct = 0.4538, reach_foot_mv = 36.345, reach_top_mv = 92.943 |
| trim | ff_125_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 21, vref_untrimmed_mv = 375.162, vref_mv = 401.409, err_pct = 0.3522, reach_foot_mv = 35.844, reach_top_mv = 93.443 |
| trim | ff_125_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 25, vref_untrimmed_mv = 360.740, vref_mv = 400.343, err_pct = 0.0858, reach_foot_mv = 21.423, reach_top_mv = 107.864 |
| trim | ff_125_0v90_bcs_temp_27_vdd_1.0 | code = 21, vref_untrimmed_mv = 375.162, vref_mv = 401.409, err_pct = 0.3522, reach_foot_mv = 35.844, reach_top_mv = 93.443 |
| trim | ff_125_0v90_wcs | code = 26, vref_untrimmed_mv = 357.245, vref_mv = 400.017, err_pct = 0.0042, reach_foot_mv = 17.928, reach_top_mv = 111.358 |
| trim | ff_125_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 21, vref_untrimmed_mv = 375.162, vref_mv = 401.409, err_pct = 0.3522, reach_foot_mv = 35.844, reach_top_mv = 93.443 |
| trim | ff_125_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 25, vref_untrimmed_mv = 360.740, vref_mv = 400.343, err_pct = 0.0858, reach_foot_mv = 21.423, reach_top_mv = 107.864 |
| trim | ff_125_0v90_wcs_temp_27_vdd_1.0 | code = 25, vref_untrimmed_mv = 360.740, vref_mv = 400.343, err_pct = 0.0858, reach_foot_mv = 21.423, reach_top_mv = 107.864 |
| trim | ff_m40_1v32_bcs | code = 21, vref_untrimmed_mv = 372.110, vref_mv = 398.140, err_pct = 0.4649, reach_foot_mv = 32.788, reach_top_mv = 96.494 |
| trim | ff_m40_1v32_bcs_passives_bcs_temp_27_vdd_1.0 | code = 21, vref_untrimmed_mv = 375.162, vref_mv = 401.409, err_pct = 0.3522, reach_foot_mv = 35.844, reach_top_mv = 93.443 |
| trim | ff_m40_1v32_bcs_passives_wcs_temp_27_vdd_1.0 | code = 25, vref_untrimmed_mv = 360.740, vref_mv = 400.343, err_pct = 0.0858, reach_foot_mv = 21.423, reach_top_mv = 107.864 |
| trim | ff_m40_1v32_bcs_temp_27_vdd_1.0 | code = 21, vref_untrimmed_mv = 375.162, vref_mv = 401.409, err_pct = 0.3522, reach_foot_mv = 35.844, reach_top_mv = 93.443 |
| trim | ff_m40_1v32_wcs | code = 25, vref_untrimmed_mv = 360.132, vref_mv = 399.665, err_pct = 0.0838, reach_foot_mv = 20.807, reach_top_mv = 108.473 |
| trim | ff_m40_1v32_wcs_passives_bcs_temp_27_vdd_1.0 | code = 21, vref_untrimmed_mv = 375.162, vref_mv = 401.409, err_pct = 0.3522, reach_foot_mv = 35.844, reach_top_mv = 93.443 |
| trim | ff_m40_1v32_wcs_passives_wcs_temp_27_vdd_1.0 | code = 25, vref_untrimmed_mv = 360.740, vref_mv = 400.343, err_pct = 0.0858, reach_foot_mv = 21.423, reach_top_mv = 107.864 |
| trim | ff_m40_1v32_wcs_temp_27_vdd_1.0 | code = 25, vref_untrimmed_mv = 360.740, vref_mv = 400.343, err_pct = 0.0858, reach_foot_mv = 21.423, reach_top_mv = 107.864 |
| trim | ss_125_0v90_bcs | code = 4, vref_untrimmed_mv = 446.277, vref_mv = 401.647, err_pct = 0.4118, reach_foot_mv = 106.962, reach_top_mv = 22.327 |
| trim | ss_125_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 445.695, vref_mv = 401.124, err_pct = 0.2809, reach_foot_mv = 106.379, reach_top_mv = 22.910 |
| trim | ss_125_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 7, vref_untrimmed_mv = 430.331, vref_mv = 400.190, err_pct = 0.0476, reach_foot_mv = 91.015, reach_top_mv = 38.274 |
| trim | ss_125_0v90_bcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 445.695, vref_mv = 401.124, err_pct = 0.2809, reach_foot_mv = 106.379, reach_top_mv = 22.910 |
| trim | ss_125_0v90_wcs | code = 8, vref_untrimmed_mv = 427.582, vref_mv = 401.902, err_pct = 0.4756, reach_foot_mv = 88.266, reach_top_mv = 41.023 |
| trim | ss_125_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 445.695, vref_mv = 401.124, err_pct = 0.2809, reach_foot_mv = 106.379, reach_top_mv = 22.910 |
| trim | ss_125_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 7, vref_untrimmed_mv = 430.331, vref_mv = 400.190, err_pct = 0.0476, reach_foot_mv = 91.015, reach_top_mv = 38.274 |
| trim | ss_125_0v90_wcs_temp_27_vdd_1.0 | code = 7, vref_untrimmed_mv = 430.331, vref_mv = 400.190, err_pct = 0.0476, reach_foot_mv = 91.015, reach_top_mv = 38.274 |
| trim | ss_m40_0v90_bcs | code = 4, vref_untrimmed_mv = 443.465, vref_mv = 399.117, err_pct = 0.2209, reach_foot_mv = 104.149, reach_top_mv = 25.140 |
| trim | ss_m40_0v90_bcs_passives_bcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 445.695, vref_mv = 401.124, err_pct = 0.2809, reach_foot_mv = 106.379, reach_top_mv = 22.910 |
| trim | ss_m40_0v90_bcs_passives_wcs_temp_27_vdd_1.0 | code = 7, vref_untrimmed_mv = 430.331, vref_mv = 400.190, err_pct = 0.0476, reach_foot_mv = 91.015, reach_top_mv = 38.274 |
| trim | ss_m40_0v90_bcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 445.695, vref_mv = 401.124, err_pct = 0.2809, reach_foot_mv = 106.379, reach_top_mv = 22.910 |
| trim | ss_m40_0v90_wcs | code = 7, vref_untrimmed_mv = 430.978, vref_mv = 400.792, err_pct = 0.1980, reach_foot_mv = 91.662, reach_top_mv = 37.626 |
| trim | ss_m40_0v90_wcs_passives_bcs_temp_27_vdd_1.0 | code = 4, vref_untrimmed_mv = 445.695, vref_mv = 401.124, err_pct = 0.2809, reach_foot_mv = 106.379, reach_top_mv = 22.910 |
| trim | ss_m40_0v90_wcs_passives_wcs_temp_27_vdd_1.0 | code = 7, vref_untrimmed_mv = 430.331, vref_mv = 400.190, err_pct = 0.0476, reach_foot_mv = 91.015, reach_top_mv = 38.274 |
| trim | ss_m40_0v90_wcs_temp_27_vdd_1.0 | code = 7, vref_untrimmed_mv = 430.331, vref_mv = 400.190, err_pct = 0.0476, reach_foot_mv = 91.015, reach_top_mv = 38.274 |
