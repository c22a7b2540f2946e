# The model's first block composition missed the whole circuit by up to 0.75 mV

**Symptom.** First cut of the model bench (scratch dc sweeps of the extracted core, code
16, -40 to 125 C in 5 C steps): the summed copies measured with their outputs held at
0.47 V, times the string measured alone at 470 nA, missed the whole circuit's Vref by 0.15
to 0.32 mV at slow and 0.31 to 0.75 mV at fast, before any fit between block points.
Through three block points (-40, 40, 125 C), a quadratic left m_P off by up to 0.42 % at
fast (near 100 C) and n_K by 0.63 %, and A + B*T + C*T*ln(T) left V_GS(MN_C) off by
0.15 %. A later cut with one rppd TC for every resistor failed its own check at fast: R1
over the string moved by 0.135 % from -40 to 125 C.

**Cause.**
- The string's top is not 0.47 V at every corner (0.52 V at slow, 0.42 V at fast), and the
  copies' output conductance (-0.35 to -1.5 %/V of their current, larger when hot) moves
  their sum by up to about 0.07 %.
- A current leaks into the selected tap (0.4 nA at fast, about 0.1 % of the sum; most
  likely its switch's gate, at vdd): the string alone at one test current can't tell it
  from the string's resistance.
- Above about 90 C junction leakage bends m_P, V_GS, n_K and the copies' weights; a
  quadratic through three points does not follow it.
- The resistors do not share one TC exactly, most likely because the ends' share of the
  resistance differs between short segments (the string's steps) and long ones (R1, RB).

**Fix.** The core block runs its copies into v_fix and v_fix -/+ 50 mV (output
conductance lam_p, lam_c); the string runs at two test currents (resistance from the slope,
the tap's leak i_lk from the offset); every resistor gets its own quadratic TC; each
slowly varying factor carries a junction-leakage term L(T) = (T/T_L)^3 exp(E_G/(k/q)
(1/T_L - 1/T)) beside its dT and dT^2 terms, fitted on five block points. The worst
|model - circuit| is now 0.23 mV at tt, 0.23 mV at slow and 0.27 mV at fast (signoff sim
of the model bench, extracted core).

**Run time.** With twenty-five separate operating points of the extracted core block the
bench took 3.5 minutes at tt; one nested dc sweep (temperature outside, the held voltage or the
supply inside) over five evenly spaced temperatures takes seconds, so the block points are
-40, 1.25, 42.5, 83.75 and 125 C. The whole bench runs in about 40 s per corner.
