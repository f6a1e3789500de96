.include ../cells/beryl_tap.sp

* bench current, 10 uA into ibias with 10 Mohm and 5 pF
.param ibench=10u
iib 0 ibias dc {ibench}
rib ibias 0 10meg
cib ibias 0 5p

* inputs through 1 kohm, tester pins through 50 ohm; the source resistors are
* noiseless because the input-referred noise row excludes the source
* ch0's source impedance can be set by a deck after the include
.param rs0=1k
rain0 ain0_s ain0 {rs0} noisy=0
rain1 ain1_s ain1 1k noisy=0
rain2 ain2_s ain2 1k noisy=0
rain3 ain3_s ain3 1k noisy=0
rain4 ain4_s ain4 1k noisy=0
rain5 ain5_s ain5 1k noisy=0
rain6 ain6_s ain6 1k noisy=0
rain7 ain7_s ain7 1k noisy=0
rtphi tp_hi_s tp_hi 50
rtplo tp_lo_s tp_lo 50

* core-level controls through 2 kohm and 50 fF
rsel0 sel0_s sel0 2k
csel0 sel0 0 50f
rsel1 sel1_s sel1 2k
csel1 sel1 0 50f
rsel2 sel2_s sel2 2k
csel2 sel2 0 50f
ren en_s en 2k
cen en 0 50f
rtm tm_s tm 2k
ctm tm 0 50f
rpd pd_s pd 2k
cpd pd 0 50f

* pad and the core's ok input
cpad out 0 {cpad}
cok ok 0 20f

xdut ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 tp_hi tp_lo out ibias ok
+ sel0 sel1 sel2 en tm pd vdda vddc 0 beryl_tap
