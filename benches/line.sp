* line: Vref against supply from 0.9 to 1.32 V (Gotref specification, §6; row line)
* Whole circuit at code 14, trim pins strapped through 10 kOhm to the supply, 2 pF on vref.
* A DC sweep of the supply; every point must show the core running (dp above 30 mV,
* Vref between 0.3 and 0.5 V), else nothing is printed and the row fails.
* line_pct_per_v = |Vref(1.32 V) - Vref(0.9 V)| / mean(Vref) / 0.42 V * 100
* The curve (supply, Vref) is written to line_curve.txt in the run folder for the
* datasheet's plot (make plots).
.include spice/gotref_vcore.spice
.include spice/gotref_core.spice
.include spice/gotref.spice
.include build/logic/gotref_trim.spice
Vdd vdd 0 {vdd}
* code 14 = 01110 (400 mV at tt, 27 C)
Rt4 trim4 0 10k
Rt3 trim3 vdd 10k
Rt2 trim2 vdd 10k
Rt1 trim1 vdd 10k
Rt0 trim0 0 10k
xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vref gotref
CL vref 0 2p
.control
set num_threads=1
dc vdd 0.9 1.32 0.01
wrdata line_curve.txt v(vref)
let n = length(v(vref))
let v09 = v(vref)[0]
let v132 = v(vref)[n-1]
let dpmin = vecmin(v(xdut.xcore.dp))
let vmin = vecmin(v(vref))
let vmax = vecmax(v(vref))
let vmean = mean(v(vref))
let line = abs(v132 - v09) / vmean / 0.42 * 100
if dpmin > 0.03 & vmin > 0.3 & vmax < 0.5
  let v09mv = v09 * 1000
  let v132mv = v132 * 1000
  echo "vref_0v9_mv = $&v09mv"
  echo "vref_1v32_mv = $&v132mv"
  echo "line_pct_per_v = $&line"
else
  echo "line: core not running over the sweep"
end
.endc
.end
