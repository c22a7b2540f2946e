Gotref: cases of the plan's second review that held
====================================================

A second review of the plan of record (Gotref architecture) was held by reading the
plan and the Gotref specification; nothing was simulated in it. Each case below held
for the plan as written. What the project did about each, and the run that shows it,
is given beside it; figures are from the schematic at tt, from signoff run
signoff/gotref.toml on 2026-12-25, unless named.

1. Start-up re-arm after a short power-off
------------------------------------------
The plan's start-up bench ramped the supply once, from discharged nodes, so a sense
node left charged by a short power-off was never tried. The start-up now has a reset
diode (MR) that empties the sense node into a falling supply, and the startup bench
powers the macro up three times in one transient: from discharged nodes, after 20 us
off and after 2 ms off, for each ramp; settle_us is the worst of the three. Kept as
goals on startup.settle_short_off_us and startup.settle_long_off_us (at most 200 us).

2. Summed copies below 100 nA, unseen by the branch bench
---------------------------------------------------------
With the three copies merged inside the mirror at isum, the branch bench could only
read their sum, and the curvature copy would have carried some 5 nA. Each copy now has
its own mirror port (isp, isc, icv); the curvature copy is full size (one unit of the
vgn line, 206 nA at 27 C in a schematic op) and enters the string low, below the taps, so that it needs
no more current to have its small weight; the branch bench reads every port. Kept as
goals on branch.isp_na, branch.isc_na and branch.icv_na (at least 100 nA).

3. No cell matches the drawn core
---------------------------------
gotref_core holds the start-up, which stays schematic, so a layout of the four drawn
leaves could not be compared with it as a whole. Not built yet: the core is not drawn
in this cut. The rule for it stands on the pending list: a cell holding exactly ptat,
amp, mirror and ctat, drawn, checked by DRC and LVS and extracted as one block, whose
netlist the tc and model benches use.

4. Start-up passing at a wrong voltage
--------------------------------------
Settling was measured to the run's own final value, so a core settled in a wrong state
would pass. The startup bench now finds the corner's best code first (all 32 taps in one
operating point, as the trim bench does), straps the trim pins to it, and fails the run
unless each power-up's final Vref is within 0.75 % of 400 mV; only then is settling
measured. Kept as a goal on startup.final_first_mv (397 to 403 mV).

5. Stability of the V->I loops in ctat
--------------------------------------
Only the amplifier's loop was to be measured. The loop bench now breaks the R2 and R3
loops of ctat as well, each on the net between the mirror's copy and ctat (x and r), and
pm_deg is the smallest margin of the three. The case was real: the R2 loop had -22
degrees and oscillated in the trim bench's transient (design note: the R2 V->I loop of
ctat oscillated);
after the fix the three margins are 64.8, 65.2 and 78.9 degrees at tt. Kept as goals on
loop.pm_r2_deg and loop.pm_r3_deg (at least 55 degrees).

Since then (the round that answers design review R10-R16)
---------------------------------------------------------
Case 2: the curvature copy (icv) and its line (vgn) are gone with the curvature path of
R11 (the correction now rides on I_C, design note "The curvature copy did no useful
work"); the rows kept are branch.isp_na and branch.isc_na. Case 3: built. gotref_vcore
(spice/gotref_vcore.spice) holds exactly ptat, amp, mirror and ctat, is drawn by
layout/gotref_vcore.py and checked in signoff/gotref_vcore.toml (DRC, LVS, extraction),
and every bench of signoff/gotref.toml simulates its extraction. Case 5: the R3 loop is
gone; the loop bench breaks the amplifier's loop, the R2 loop and the new follower loop
of ctat (MN_C2's drain to the sink MS), each on a port pair of gotref_vcore; rows
loop.pm_r2_deg and loop.pm_fvf_deg.
