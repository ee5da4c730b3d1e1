* iq.sp: quiescent current of vref and the start-up's share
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
let vref_v = v(vref)

* Alive guard
* Live, the block draws at least 59 pA (ss, -20 C, 2.5 V); dead, at most 11 pA (5.5 V). The bound
* is their geometric mean, 25.25 pA, as analysis/sizing.toml records it.
if vref_v > 0.4 and vref_v < 2.5 and iq > 25.25e-12

  * Figures
  let iq_na = iq * 1e9
  print iq_na
  print vref_v

  * Start-up share
  * MS1 carries the sense branch down through MS2, and MS3 whatever it still injects into a.
  let sense_a = -@m.xdut.xms1.msky130_fd_pr__pfet_g5v0d10v5[id]
  let inject_a = -@m.xdut.xms3.msky130_fd_pr__pfet_g5v0d10v5[id]
  let startup_pct = (abs(sense_a) + abs(inject_a)) / iq * 100
  print startup_pct
else
  echo "iq: no figure, the reference is not alive"
end
.endc

.end
