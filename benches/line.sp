* line.sp: line regulation of vref over a supply of 2.5 to 5.5 V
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
dc Vsup 2.5 5.5 0.05

let vref_sweep = v(vref)
let iq_sweep = -i(Vsup)
let vref_min = vecmin(vref_sweep)
let vref_max = vecmax(vref_sweep)
let iq_least = vecmin(iq_sweep)

* Alive guard, at every point of the sweep
if vref_min > 0.4 and vref_max < 2.5 and iq_least > 25.25e-12

  * Sweep
  print vref_sweep

  * Whole-range spread over 3 V, not the end-point slope
  let vref_mean = mean(vref_sweep)
  let line_pct_v = (vref_max - vref_min) / (vref_mean * 3) * 100
  let vref_low_v = vref_sweep[0]
  let vref_high_v = vref_sweep[length(vref_sweep) - 1]
  print line_pct_v
  print vref_low_v
  print vref_high_v
else
  echo "line: no figure, the reference is not alive"
end
.endc

.end
