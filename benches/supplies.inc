* supplies: dc values for operating points; a transient run with uic ramps them from 0 V
vvdda vdda_s 0 dc {vdd} pwl(0 0 1u {vdd})
rvdda vdda_s vdda 0.5
vvddc vddc_s 0 dc {vddc} pwl(0 0 1u {vddc})
rvddc vddc_s vddc 1

* board and package decoupling at the pins
cdda vdda 0 1n
cddc vddc 0 100p
