* icmr: the amplifier's input-range margin, in the core with the PTAT pair as its
* load (Gotref specification, §3; row amp_input_range; design review R8).
* The input common mode (dp = dn) may rise until the tail copy keeps 0.2 V across it
* (architecture §3: a composite copy needs 0.2 V), and fall until an input device
* keeps 0.1 V across it (weak-inversion saturation, about 4 V_T at 27 C); the margin
* is the smaller distance to either edge:
*   upper = vdd - 0.2 - v(ib)          (the common source follows the inputs)
*   lower = min(v(ib) - v(n1), v(ib) - v(o1)) - 0.1
* n1 and o1 are nets inside the amplifier of the drawn core: they are read by the names
* that the extracted gotref_vcore gives them (xamp_n1, xamp_o1: flat, x1/n as x1_n), since
* every run simulates the extraction.
* The operating point must show the core running, else nothing is printed.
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
op
let upper = (v(vdd) - 0.2 - v(xdut.xcore.ib)) * 1000
let l1 = v(xdut.xcore.ib) - v(xdut.xcore.xvcore.xamp_n1)
let l2 = v(xdut.xcore.ib) - v(xdut.xcore.xvcore.xamp_o1)
let lower = (l1 - 0.1) * 1000
if l2 < l1
  let lower = (l2 - 0.1) * 1000
end
let margin = upper
if lower < upper
  let margin = lower
end
let cm = v(xdut.xcore.dp) * 1000
if v(xdut.xcore.dp) > 0.03
  echo "cm_mv = $&cm"
  echo "upper_mv = $&upper"
  echo "lower_mv = $&lower"
  echo "margin_mv = $&margin"
else
  echo "icmr: core not running in the operating point"
end
.endc
.end
