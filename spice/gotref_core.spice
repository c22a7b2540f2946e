* gotref_core: the reference core of Gotref (architecture §2), the level above the
* leaf cells ptat, amp, ctat, mirror and startup, which are xschem schematics
* (xschem/, netlisted by `make` into build/xschem/).
*
* Nets:
*   vg, vgc, vgn   the three vdd-referenced gate lines (PTAT, CTAT, curvature)
*   dp, dn         PTAT branch voltages, held equal by the amplifier (inp = dn, inn = dp)
*   ip, ic         I_P into MN_C, I_C into MN_K; vgn carries the I_P feed of MN_C2
*   x, r           tops of R2 and R3, fed by the mirror (the V->I loops close here)
*   ib             amplifier tail; isense start-up sense node
* Ports:
*   isum           the summed copies a*I_P + b*I_C (mirror ports isp, isc), into the
*                  top of the rdac string
*   icv            the curvature copy c*I_X, into the rdac string below its taps
.subckt gotref_core vdd vss isum icv
xptat vdd vss vg dp dn gotref_ptat
xamp vdd vss dn dp vg ib gotref_amp
xctat vdd vss ip ic vgc vgn x r gotref_ctat
xmirror vdd vss vg vgc vgn ip ic ib isense isum isum icv x r gotref_mirror
xstartup vdd vss vg isense gotref_startup
.ends gotref_core
