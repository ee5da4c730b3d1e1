* pmirror1234.sp: current ratios of pmirror1234 at matched and unequal VSD
*---------------------------------------------------------------------------------------------------

*---------------------------------------------------------------------------------------------------
* Device under test
*---------------------------------------------------------------------------------------------------
Xdut g o2 o3 o4 vdd pmirror1234

*---------------------------------------------------------------------------------------------------
* Supply and input
*---------------------------------------------------------------------------------------------------
* I_MA is read as what leaves vdd less the outputs, not as Iin's setting. An operating point whose
* currents do not balance then fails the guard's 1 % test.
Vsup  vdd  0                {vdd}
Iin   g    0                1n

*---------------------------------------------------------------------------------------------------
* Outputs at matched VSD
*---------------------------------------------------------------------------------------------------
* Each output drain follows v(g), so every unit sees the diode's VSD. The outputs return through
* node 0, so Vsup carries every unit's current.
Eo2   o2f  0    g    0      1
Vo2   o2   o2f              0
Eo3   o3f  0    g    0      1
Vo3   o3   o3f              0
Eo4   o4f  0    g    0      1
Vo4   o4   o4f              0

*---------------------------------------------------------------------------------------------------
* Control
*---------------------------------------------------------------------------------------------------
.control
set num_threads=1
op

* Currents
let i2 = i(Vo2)
let i3 = i(Vo3)
let i4 = i(Vo4)
let current_ma = -i(Vsup) - i2 - i3 - i4
let vsg = v(vdd) - v(g)

* Alive guard
* A dead or shorted mirror prints no figure. Live, the diode's VSG is about 0.9 V, and g shorted
* to vdd gives 0 V.
if vsg > 0.2 and vsg < 2.5 and abs(current_ma / 1e-9 - 1) < 0.01

  * Worst ratio error
  let err2 = abs(i2 / (2 * current_ma) - 1)
  let err3 = abs(i3 / (3 * current_ma) - 1)
  let err4 = abs(i4 / (4 * current_ma) - 1)
  let errmax = err2
  if err3 > errmax
    let errmax = err3
  end
  if err4 > errmax
    let errmax = err4
  end

  * Figures
  let ratio_err_pct = errmax * 100
  let ratio_b = i2 / (2 * current_ma)
  let ratio_c = i3 / (3 * current_ma)
  let ratio_d = i4 / (4 * current_ma)
  let vsg_v = vsg
  print ratio_err_pct
  print ratio_b
  print ratio_c
  print ratio_d
  print vsg_v

  * m VT = ID / gm at fixed VSD
  * The diode alone gives ID / (gm + gds), as its VSD moves with VSG, so gds / ID is read apart
  * from MD with its VSD raised 5 %. Steps are 5 %, as in the nfet bench.
  set vsg_0 = "$&vsg"
  set i4_0 = "$&i4"

  * MD's VSD up 5 %, its drain lowered through Vo4
  let step = -0.05 * vsg
  alter Vo4 dc = $&step
  op
  set i4_hi = "$&i(Vo4)"
  alter Vo4 dc = 0

  * Iin at 1.05 and 0.95 nA
  alter Iin dc = 1.05n
  op
  let vsg_hi = v(vdd) - v(g)
  set vsg_hi = "$&vsg_hi"
  alter Iin dc = 0.95n
  op

  let gm_plus_gds_per_id = ln(1.05 / 0.95) / ($vsg_hi - (v(vdd) - v(g)))
  let gds_per_id = ln($i4_hi / $i4_0) / (0.05 * $vsg_0)
  let m_vt_mv = 1000 / (gm_plus_gds_per_id - gds_per_id)
  print m_vt_mv

  * Ratios at VSD unlike the diode's
  * Iin returns to 1 nA from the last step above. Each E source goes to gain 0, so o_kf sits at
  * 0 V and Vo_k, from o_k to o_kf, holds o_k at its dc value. At VSD 4.5 V and vdd 3.3 V the
  * outputs sit 1.2 V below node 0, which is harmless here: the cell has no DC path to node 0, so
  * each unit sees only its VSD. Each side keeps the signed error of the unit that is off most.
  alter Iin dc = 1n
  alter Eo2 gain = 0
  alter Eo3 gain = 0
  alter Eo4 gain = 0

  * Outputs at VSD 0.5 V
  let drain = v(vdd) - 0.5
  alter Vo2 dc = $&drain
  alter Vo3 dc = $&drain
  alter Vo4 dc = $&drain
  op
  let ima_vsd = -i(Vsup) - i(Vo2) - i(Vo3) - i(Vo4)
  let error2 = i(Vo2) / (2 * ima_vsd) - 1
  let error3 = i(Vo3) / (3 * ima_vsd) - 1
  let error4 = i(Vo4) / (4 * ima_vsd) - 1
  let worst = error2
  if abs(error3) > abs(worst)
    let worst = error3
  end
  if abs(error4) > abs(worst)
    let worst = error4
  end
  set low = "$&worst"

  * Outputs at VSD 4.5 V
  let drain = v(vdd) - 4.5
  alter Vo2 dc = $&drain
  alter Vo3 dc = $&drain
  alter Vo4 dc = $&drain
  op
  let ima_vsd = -i(Vsup) - i(Vo2) - i(Vo3) - i(Vo4)
  let error2 = i(Vo2) / (2 * ima_vsd) - 1
  let error3 = i(Vo3) / (3 * ima_vsd) - 1
  let error4 = i(Vo4) / (4 * ima_vsd) - 1
  let worst = error2
  if abs(error3) > abs(worst)
    let worst = error3
  end
  if abs(error4) > abs(worst)
    let worst = error4
  end

  * Figures at VSD 0.5 and 4.5 V
  * An op that fails leaves its side's vectors unset, and ngspice goes on. The worst is
  * max(|low|, |high|) in one expression, so that a failed side leaves no figure to judge.
  let ratio_vsd_low_pct = $low * 100
  let ratio_vsd_high_pct = worst * 100
  let low_pct = abs(ratio_vsd_low_pct)
  let high_pct = abs(ratio_vsd_high_pct)
  let ratio_vsd_pct = (low_pct + high_pct + abs(low_pct - high_pct)) / 2
  print ratio_vsd_low_pct
  print ratio_vsd_high_pct
  print ratio_vsd_pct
else
  echo "pmirror1234: no figure, the mirror is not alive: VSG $&vsg V, I_MA $&current_ma A"
end
.endc

.end
