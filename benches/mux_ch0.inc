* the mux's switch commands at vdda levels, as beryl_dec gives them with ch0 selected and
* enabled: on0 high, every other switch open, the tap bus parked (tmb high)
von0 on0 0 {vdd}
von1 on1 0 0
von2 on2 0 0
von3 on3 0 0
von4 on4 0 0
von5 on5 0 0
von6 on6 0 0
von7 on7 0 0
von8 on8 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
vtap4 tap4 0 0
vpark park 0 0
vtmb tmb 0 {vdd}
