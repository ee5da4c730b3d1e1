* psrr_ripple.sp: vref under a 10 mV, 10 Hz ripple on its supply
*---------------------------------------------------------------------------------------------------

*---------------------------------------------------------------------------------------------------
* Device under test
*---------------------------------------------------------------------------------------------------
Xdut  vdd  0    vref  vref
Vsup  vdd  0    dc {vdd} sin({vdd} 10m 10)

*---------------------------------------------------------------------------------------------------
* Control
*---------------------------------------------------------------------------------------------------
.control
set num_threads=1

* About 10 uV of ripple rides on 0.9 V. reltol 1e-6 and vntol 1 pV hold the Newton error of each step
* below it, and a step of 0.2 ms, 500 a period, holds the truncation error of its amplitude below 0.01 dB.
option reltol=1e-6 vntol=1e-12
tran 0.2m 0.3 0 0.2m
wrdata ripple.txt v(vref) v(vdd)
.endc

.end
