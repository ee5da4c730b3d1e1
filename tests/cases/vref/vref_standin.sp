* vref_standin.sp: behavioural stand-in of vref for the bench tests
*---------------------------------------------------------------------------------------------------
* The test puts a .param line of v0, slope, curve, t_turn, line, iq, sense and inject above this text.

.options gmin=1e-15 abstol=1e-16
.param vdd=3.3

* Start-up pfets' source-gate voltages for their set currents, each saturated in the level-1 pfet
* below: I = kp/2 W/L (vsg - vt)^2, at W/L = 0.42/8 as MS1 and MS3 have it. With kp = 10 nA/V^2 the
* overdrive at 60 pA is 0.48 V, under MS1's source-drain voltage, which is vt and more.
.param standin_vt=1 standin_kp=1e-8
.param vsg_sense={standin_vt + sqrt(2*sense/(standin_kp*0.42/8))}
.param vsg_inject={standin_vt + sqrt(2*inject/(standin_kp*0.42/8))}

.subckt vref vdd vss vref

* Output against temperature and supply
Bref    vref   vss  V = {v0} + {slope}*(temper-27) + {curve}*pow(temper-{t_turn}, 2) + {line}*(V(vdd)-3.3)

* Supply current
Iq      vdd    vss  {iq}

* Start-up pfets, wired as MS1 and MS3, at the nets' voltages that give each its set current: vp
* sets MS1's, sense MS3's, and a holds MS3 saturated. Both currents come from vdd, into vss.
Xms1    sense  vp     vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1
Xms3    a      sense  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1
Bvp     vp     vss  V = V(vdd) - {vsg_sense}
Bsense  sense  vss  V = V(vdd) - {vsg_inject}
Va      a      vss  0
.ends

* The kit's pfet by name, with its instance parameters (l and w in um, as the kit's scale reads
* them), so that the bench's replicas of MS1 and MS3 find it: a level-1 pfet, its junctions with no
* saturation current
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0
+ sa=0 sb=0 sd=0 mult=1
msky130_fd_pr__pfet_g5v0d10v5 d g s b standin_pmos l={l*1e-6} w={w*1e-6}
.model standin_pmos pmos level=1 vto={-standin_vt} kp={standin_kp} is=0
.ends
