* mirror1234.sp: current ratios of nmirror1234 at matched and unequal VDS
*---------------------------------------------------------------------------------------------------

*---------------------------------------------------------------------------------------------------
* Device under test
*---------------------------------------------------------------------------------------------------
Xdut g o2 o3 o4 vss nmirror1234

*---------------------------------------------------------------------------------------------------
* Supply and input
*---------------------------------------------------------------------------------------------------
Vsup  vdd  0                {vdd}
Iin   vdd  g                1n

*---------------------------------------------------------------------------------------------------
* Outputs at matched VDS
*---------------------------------------------------------------------------------------------------
* Each output drain follows v(g), so every unit sees the diode's VDS and the ratios carry no
* channel-length modulation or DIBL.
Eo2   o2f  0    g    0      1
Vo2   o2f  o2               0
Eo3   o3f  0    g    0      1
Vo3   o3f  o3               0
Eo4   o4f  0    g    0      1
Vo4   o4f  o4               0

*---------------------------------------------------------------------------------------------------
* Return
*---------------------------------------------------------------------------------------------------
* I_MA is read as what returns through vss less the outputs, not as Iin's setting. An operating
* point whose currents do not balance then fails the guard's 1 % test.
Vss   vss  0                0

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
let current_ma = i(Vss) - i2 - i3 - i4
let vg = v(g)

* Alive guard
* A dead or shorted mirror prints no figure. Live, v(g) is 0.51 to 0.74 V over tt, ss, ff and
* -20 to 80 C, and g shorted to vss sits near 0 V.
if vg > 0.2 and vg < 2.5 and abs(current_ma / 1e-9 - 1) < 0.01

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
  let vg_v = vg
  print ratio_err_pct
  print ratio_b
  print ratio_c
  print ratio_d
  print vg_v

  * m VT = ID / gm at fixed VDS
  * The diode alone gives ID / (gm + gds), as its VDS moves with VGS, so gds / ID is read apart
  * from MD with its drain raised 5 %. Steps are 5 %, not 1 %, because the ops converge to about
  * 1 uV, 0.1 % of a 1 % step.
  set vg_0 = "$&vg"
  set i4_0 = "$&i4"

  * MD's drain up 5 %
  alter Eo4 gain = 1.05
  op
  set i4_hi = "$&i(Vo4)"
  alter Eo4 gain = 1

  * Iin at 1.05 and 0.95 nA
  alter Iin dc = 1.05n
  op
  set vg_hi = "$&v(g)"
  alter Iin dc = 0.95n
  op

  let gm_plus_gds_per_id = ln(1.05 / 0.95) / ($vg_hi - v(g))
  let gds_per_id = ln($i4_hi / $i4_0) / (0.05 * $vg_0)
  let m_vt_mv = 1000 / (gm_plus_gds_per_id - gds_per_id)
  print m_vt_mv

  * Ratios at VDS unlike the diode's
  * Iin returns to 1 nA from the last step above. Each E source goes to gain 0, so o_kf sits at
  * 0 V and Vo_k, from o_kf to o_k, holds o_k at minus its dc value. Each side keeps the signed
  * error of the unit that is off most.
  alter Iin dc = 1n
  alter Eo2 gain = 0
  alter Eo3 gain = 0
  alter Eo4 gain = 0

  * Outputs at 0.5 V
  alter Vo2 dc = -0.5
  alter Vo3 dc = -0.5
  alter Vo4 dc = -0.5
  op
  let current_ma_vds = i(Vss) - i(Vo2) - i(Vo3) - i(Vo4)
  let error2 = i(Vo2) / (2 * current_ma_vds) - 1
  let error3 = i(Vo3) / (3 * current_ma_vds) - 1
  let error4 = i(Vo4) / (4 * current_ma_vds) - 1
  let worst = error2
  if abs(error3) > abs(worst)
    let worst = error3
  end
  if abs(error4) > abs(worst)
    let worst = error4
  end
  set low = "$&worst"

  * Outputs at 4.5 V
  alter Vo2 dc = -4.5
  alter Vo3 dc = -4.5
  alter Vo4 dc = -4.5
  op
  let current_ma_vds = i(Vss) - i(Vo2) - i(Vo3) - i(Vo4)
  let error2 = i(Vo2) / (2 * current_ma_vds) - 1
  let error3 = i(Vo3) / (3 * current_ma_vds) - 1
  let error4 = i(Vo4) / (4 * current_ma_vds) - 1
  let worst = error2
  if abs(error3) > abs(worst)
    let worst = error3
  end
  if abs(error4) > abs(worst)
    let worst = error4
  end

  * Figures at VDS 0.5 and 4.5 V
  * An op that fails leaves its side's vectors unset, and ngspice goes on. The worst is
  * max(|low|, |high|) in one expression, so that a failed side leaves no figure to judge.
  let ratio_vds_low_pct = $low * 100
  let ratio_vds_high_pct = worst * 100
  let low_pct = abs(ratio_vds_low_pct)
  let high_pct = abs(ratio_vds_high_pct)
  let ratio_vds_pct = (low_pct + high_pct + abs(low_pct - high_pct)) / 2
  print ratio_vds_low_pct
  print ratio_vds_high_pct
  print ratio_vds_pct
else
  echo "mirror1234: no figure, the mirror is not alive: v(g) $&vg V, I_MA $&current_ma A"
end
.endc

.end
