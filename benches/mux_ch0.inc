* decoder inputs at vdda levels: ch0 selected and enabled
vs0 s0 0 0
vs0b s0b 0 {vdd}
vs1 s1 0 0
vs1b s1b 0 {vdd}
vs2 s2 0 0
vs2b s2b 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vtm tm 0 0
vtmb tmb 0 {vdd}
