* startup.sp: vref settling after a 1 ms supply ramp from 0 V
*---------------------------------------------------------------------------------------------------

.param cload=0

* A dead block's supply current after the ramp is femtoamps on picofarads of extracted wiring. At the
* sign-off's 0.1 fA, and at 10 fA too, ngspice cuts its step below 1e-16 s at the ramp's corner and never
* ends, so this deck holds currents to 100 fA, still 50 times under the least branch current.
.option abstol=1e-13

*---------------------------------------------------------------------------------------------------
* Device under test
*---------------------------------------------------------------------------------------------------
* The op below takes the dc value, the held supply; the transient starts from the ramp's 0 V.
Xdut  vdd  0    vref  vref
Vsup  vdd  0    dc {vdd} pwl(0 0 1m {vdd})
Cload vref 0    {cload}

*---------------------------------------------------------------------------------------------------
* Control
*---------------------------------------------------------------------------------------------------
.control
set num_threads=1
op

let iq = -i(Vsup)
let vref_dc = v(vref)

* Alive guard, at the held supply
if vref_dc > 0.4 and vref_dc < 2.5 and iq > 25.25e-12

  * Ramp and hold
  tran 20u 40m 0 50u
  let time_end = time[length(time) - 1]

  * A transient that stopped short prints no figure
  if time_end > 39.999m

    * Error from 20 ms on, both senses, against the op's plot. The window of max and min starts
    * at the first step past 20 ms, so the point at 20 ms is taken on its own.
    meas tran vref_high max v(vref) from=20m to=40m
    meas tran vref_low min v(vref) from=20m to=40m
    meas tran vref_20ms find v(vref) at=20m
    let vref_dc = op1.vref_dc
    let error_high = abs(vref_high - vref_dc)
    let error_low = abs(vref_low - vref_dc)
    let error_20ms = abs(vref_20ms - vref_dc)
    let error_ends = (error_high + error_low + abs(error_high - error_low)) / 2
    let error_worst = (error_ends + error_20ms + abs(error_ends - error_20ms)) / 2
    let settle_err_pct = error_worst / vref_dc * 100
    let vref_dc_v = vref_dc
    print settle_err_pct
    print vref_dc_v
  else
    echo "startup: no figure, the transient stopped short"
  end
else
  echo "startup: no figure, the reference is not alive"
end
.endc

.end
