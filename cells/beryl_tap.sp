.include beryl_mux.sp

.subckt beryl_tap ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 tp_hi tp_lo out ibias ok
+ sel0 sel1 sel2 en tm pd vdda vddc vss

* core-level controls onto vdda
xls0 sel0 s0 s0b vdda vddc vss beryl_ls
xls1 sel1 s1 s1b vdda vddc vss beryl_ls
xls2 sel2 s2 s2b vdda vddc vss beryl_ls
xlsen en ena enab vdda vddc vss beryl_ls
xlstm tm tma tmab vdda vddc vss beryl_ls
xpdls pd pda pdab vdda vddc vss beryl_pdls

* decode: the fifteen switch commands (tpark's is tmab)
xdec s0 s0b s1 s1b s2 s2b ena enab tma tmab pda pdab on0 on1 on2 on3 on4 on5 on6 on7 on8
+ tap1 tap2 tap3 tap4 park vdda vss beryl_dec

* signal path
xmux ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 t1 t2 t3 t4 vin
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 tap1 tap2 tap3 tap4 park tmab vdda vss beryl_mux
xdiv tp_hi tp_lo t1 t2 t3 t4 vss beryl_div
xbias ibias vbp sense ok pda pdab vdda vddc vss beryl_bias
xota vin out out vbp sense pda pdab vdda vss beryl_ota

* wire estimate: pd and pdb fan out to every block, ~400 um each
cw_pda pda vss 80f
cw_pdab pdab vss 80f
* wire estimate: vbp from bias to the ota, ~100 um
cw_vbp vbp vss 20f
* wire estimate: out from the ota to the pad edge, ~150 um of wide metal
cw_out out vss 60f
.ends beryl_tap
