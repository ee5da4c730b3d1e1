* vref_standin.sp: behavioural stand-in of vref for the bench tests
*---------------------------------------------------------------------------------------------------
* The test puts a .param line of v0, slope, curve, t_turn, line, iq, sense and inject above this text.

.options gmin=1e-15 abstol=1e-16
.param vdd=3.3

.subckt vref vdd vss vref

* Output against temperature and supply
Bref    vref   vss  V = {v0} + {slope}*(temper-27) + {curve}*pow(temper-{t_turn}, 2) + {line}*(V(vdd)-3.3)

* Supply current
Iq      vdd    vss  {iq}

* Start-up pfets, each a diode fed its own current
Xms1    sense  sense  vdd vdd sky130_fd_pr__pfet_g5v0d10v5
Isense  sense  vss    {sense}
Xms3    inject inject vdd vdd sky130_fd_pr__pfet_g5v0d10v5
Iinject inject vss    {inject}
.ends

* The kit's pfet name, so that the probe @m.xdut.xms1.msky130_fd_pr__pfet_g5v0d10v5[id] finds it. A
* small kp keeps the overdrive near 1 V at picoamps, where the last Newton step leaves no error in id.
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b
msky130_fd_pr__pfet_g5v0d10v5 d g s b standin_pmos w=1u l=1u
.model standin_pmos pmos level=1 vto=-0.5 kp=1e-10
.ends
