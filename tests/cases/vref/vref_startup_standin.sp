* vref_startup_standin.sp: stand-in of vref whose output settles as programmed
*---------------------------------------------------------------------------------------------------
* The test puts a .param line of v0 and iq and a .func settle(t) above this text.

.options gmin=1e-15 abstol=1e-16
.param vdd=3.3

.subckt vref vdd vss vref

* Output, the supply's share of v0 times one plus the error
* The error's gate rises over the ramp from 0 at time 0, so the op at the held supply gives v0.
Bref    vref   vss  V = {v0} * V(vdd) / {vdd} * (1 + pwl(time, 0, 0, 1m, 1, 2m, 1) * settle(time))

* Supply current
Iq      vdd    vss  {iq}
.ends
