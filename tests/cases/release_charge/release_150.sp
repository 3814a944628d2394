release of the reset at a motional-current peak, 150 fF setting, behavioural OTA of 1 mS in unity gain
* vref is 0 V here, so v(out) is the level minus vref
* the resonator starts from its driven steady state at a current zero, with the drive grounded
vdrive drive 0 0
rmot drive a 126k
cmot a b 2.16f ic=-59.2537475
lmot b sense 3.01 ic=0
csense sense 0 6.38p
cf sense out 150f
gota out 0 sense 0 1m
rout out 0 100meg
cload out 0 0.3p
sreset out sense ctl 0 swopen
vctl ctl 0 pwl(0 1 6.33099019e-07 1 6.33199019e-07 0)
.model swopen sw vt=0.5 vh=0 ron=1 roff=1e15
.options reltol=1e-4
.tran 1n 100u 0 1n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata release.dat v(out)
.endc
.end
