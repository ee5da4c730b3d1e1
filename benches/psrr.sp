* psrr.sp: vref supply rejection, AC of 1 V on the supply
*---------------------------------------------------------------------------------------------------

.param cload=0

*---------------------------------------------------------------------------------------------------
* Device under test
*---------------------------------------------------------------------------------------------------
Xdut  vdd  0    vref  vref
Vsup  vdd  0    dc {vdd} ac 1
Cload vref 0    {cload}

*---------------------------------------------------------------------------------------------------
* Control
*---------------------------------------------------------------------------------------------------
.control
set num_threads=1
op

let iq = -i(Vsup)
let vref_op = v(vref)

* Alive guard
if vref_op > 0.4 and vref_op < 2.5 and iq > 25.25e-12

  * Output per volt of supply
  ac dec 10 1 10meg
  meas ac psrr_10hz_db find vdb(vref) at=10
  meas ac psrr_1khz_db find vdb(vref) at=1k
  meas ac psrr_1mhz_db find vdb(vref) at=1meg
  print psrr_10hz_db
  print psrr_1khz_db
  print psrr_1mhz_db
else
  echo "psrr: no figure, the reference is not alive"
end
.endc

.end
