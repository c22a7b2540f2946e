# The model's built-in values were stale

**Symptom.** The model with no parameter file, as a chip's simulation at the typical
corner runs it, against the whole circuit at tt (code 16, 1.0 V, -40 to 125 °C in 5 °C
steps, the drawn blocks extracted): 1.384 mV off at 110 °C, 403.66 against 402.28 mV, past
the 1 mV of the Gotref specification, §7 (row model_builtin, `signoff sim` of the model
bench at tt, 2026-12-26 15:48, with the model as it was before the fix); 1.330 mV at 0.9 V
and 1.733 mV at 1.32 V (the same, `--at vdd=`). The worst point was hot at each supply:
the built-in curve was tilted against the circuit's. model_agreement met the same sweep
with 0.260 mV in the same run.

**Cause.** The built-in values were copied into the model on its first day (2026-12-25)
from the bench's file at tt and not touched again, while the circuit moved under them:
the core's copies resized, the string scaled and then drawn, its contact heads lowering
its TC (design note "The drawn string's contact heads tilted Vref(T)"), the amplifier's
hot offset mended. The string's TC1 in them was 165 ppm/K against 151 ppm/K now, and the
copies' line slope twice today's. The model bench always wrote a fresh file and passed it
to the model, so model_agreement never ran the model as shipped, and the test that
compared the built-in values with a parameter file used a copy of that same first-day
file.

**Fix.** The built-in values are a marked block of the model, written by model/defaults.py
from the bench's file at tt (`make model-defaults` runs the bench at tt, then the script).
The bench now also runs the model with no file: model_builtin holds its agreement with the
circuit (0.260 mV at tt after the block was written), and model_builtin_current fails once
the block and a fresh run of the bench differ by more than 0.01 mV of Vref (0 mV then; a
planted hand edit of one value, vdd_par 0.9 V, gives 0.066 mV and is caught): CI's run on
a clean clone, 2026-12-26 15:49 to 16:01, drawn blocks extracted. At the
typical process the written values give 0.299 mV at 0.9 V and 0.314 mV at 1.32 V
(scratch `signoff sim --at vdd=`, 15:47).
