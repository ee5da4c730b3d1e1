* mc.sp: vref at the operating point, one mismatch sample a run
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
op

let iq = -i(Vsup)
let vref_out = v(vref)

* Alive guard
if vref_out > 0.4 and vref_out < 2.5 and iq > 25.25e-12
  let vref_v = vref_out
  print vref_v
else
  echo "mc: no figure, the reference is not alive"
end
.endc

.end
