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
* Start-up replicas
*---------------------------------------------------------------------------------------------------
* The extraction renumbers the devices, so no probe finds MS1 and MS3 by name there; the nets keep
* their names. Each replica is its device again, sized as in build/netlist/vref.spice, at that
* device's terminal voltages read from the block's nets, and fed from its own supply, so that Vsup
* carries none of its current. A block without sense, vp or a leaves that net open here: the matrix
* is singular, ngspice stops, and the deck prints no figure.

* MS1: drain sense, gate vp, source and body vdd
Xrep1  rep1_d  rep1_g  rep1_s  rep1_s  sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Erep1d rep1_d  0       xdut.sense  0  1
Erep1g rep1_g  0       xdut.vp     0  1
Vrep1  rep1_s  0       {vdd}

* MS3: drain a, gate sense, source and body vdd
Xrep3  rep3_d  rep3_g  rep3_s  rep3_s  sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Erep3d rep3_d  0       xdut.a      0  1
Erep3g rep3_g  0       xdut.sense  0  1
Vrep3  rep3_s  0       {vdd}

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
  * MS1 carries the sense branch down through MS2, and MS3 whatever it still injects into a. Each
  * replica draws its device's current, drain junction included, from its own supply.
  let sense_a = -i(Vrep1)
  let inject_a = -i(Vrep3)
  let startup_pct = (abs(sense_a) + abs(inject_a)) / iq * 100
  print startup_pct
else
  echo "iq: no figure, the reference is not alive"
end
.endc

.end
