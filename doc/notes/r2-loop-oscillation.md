# The R2 V->I loop of ctat oscillated

**Symptom.** The trim bench's transient (signoff sim, schematic) at tt: Vref right after the code change, then a
relaxation oscillation of vgc, x and d with a period near 120 us (Vref 267-300 mV).
The loop bench gave pm_r2_deg = -21.6 at tt.

**Cause.** Three slow nodes in the loop (d, vgc, x) and a gain-bandwidth of about
12 MHz set by gm(MN_C)/Cd times gm(MX)*R2 (about 10), far above the vgc and x poles.

**Fix.** MH1 from 2u/2u (weak inversion) to 0.3u/40u (moderate inversion, about a
quarter of the gm per current) and Cd from 20 x 20 um to 60 x 60 um (5.4 pF):
pm_r2_deg 65.2 at tt, 57.7 at slow, 72.7 at fast (loop bench, schematic). The loop
bench now breaks this loop and the R3 loop beside the amplifier's.
