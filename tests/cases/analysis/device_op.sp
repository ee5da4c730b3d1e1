* device_op.sp: drain current of one unit at one bias point
*---------------------------------------------------------------------------------------------------

* params.sp, written by the test beside this deck, holds the .lib and .temp lines, the parameters
* sign, vgs and vds, and the unit itself as Xdut d g 0 0
.include params.sp
.option gmin=1e-15 abstol=1e-16 reltol=1e-6

*---------------------------------------------------------------------------------------------------
* Bias
*---------------------------------------------------------------------------------------------------
* Gate and drain move with sign, so that the same lines bias an nfet and a pfet.
Vg    g    0                {sign * vgs}
Vd    d    0                {sign * vds}

*---------------------------------------------------------------------------------------------------
* Control
*---------------------------------------------------------------------------------------------------
.control
set num_threads=1
op
let id = abs(i(Vd))
print id
.endc
.end
