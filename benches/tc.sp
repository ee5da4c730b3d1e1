* tc.sp: box temperature coefficient of vref over -20 to 80 C
*---------------------------------------------------------------------------------------------------

.param cload=0

*---------------------------------------------------------------------------------------------------
* Device under test
*---------------------------------------------------------------------------------------------------
Xdut  vdd  0    vref  vref
Vsup  vdd  0    {vdd}
Cload vref 0    {cload}

*---------------------------------------------------------------------------------------------------
* Control
*---------------------------------------------------------------------------------------------------
.control
set num_threads=1
dc temp -20 80 2

let vref_sweep = v(vref)
let iq_sweep = -i(Vsup)
let vref_min = vecmin(vref_sweep)
let vref_max = vecmax(vref_sweep)
let iq_least = vecmin(iq_sweep)

* Alive guard, at every point of the sweep
if vref_min > 0.4 and vref_max < 2.5 and iq_least > 25.25e-12

  * Sweep
  print vref_sweep

  * Box method
  let vref_mean = mean(vref_sweep)
  let tc_ppm = (vref_max - vref_min) / (vref_mean * 100) * 1e6
  let vref_min_v = vref_min
  let vref_max_v = vref_max
  print tc_ppm
  print vref_min_v
  print vref_max_v
else
  echo "tc: no figure, the reference is not alive"
end
.endc

.end
