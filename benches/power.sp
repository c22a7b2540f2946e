* power: mean supply power of the settled whole circuit (Gotref specification, §6; row power)
* The supply ramps to vdd in 10 us; trim pins strapped at code 14 through 10 kOhm; 2 pF
* on vref. Mean supply current over 200-300 us times vdd. The settled Vref must lie
* between 0.3 and 0.5 V and the core run (dp above 30 mV), else nothing is printed.
.include spice/gotref_vcore.spice
.include spice/gotref_core.spice
.include spice/gotref.spice
.include build/logic/gotref_trim.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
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
option method=gear reltol=1e-4
tran 1u 300u
meas tran iavg avg i(vdd) from=200u to=300u
meas tran vavg avg v(vref) from=200u to=300u
meas tran dpend find v(xdut.xcore.dp) at=300u
let vdd_v = v(vdd)[length(v(vdd))-1]
let p = -iavg * vdd_v * 1e6
let i_ua = -iavg * 1e6
if dpend > 0.03 & vavg > 0.3 & vavg < 0.5
  echo "supply_ua = $&i_ua"
  echo "power_uw = $&p"
else
  echo "power: core not running at the end of the transient"
end
.endc
.end
