# Characterisation

Figures of the datasheet that no sign-off row holds, from `python3 review/characterise.py build/characterise --doc doc/characterisation.md --jobs 4` on commit 827a992 (2026-12-26): each bench of review/characterise.toml through `signoff sim` at the three corners of the sign-off. 'extracted' is one drawn part alone (the OTA and bias, or the switch) from its extraction; 'core' is the whole macro with the drawn cells (OTA, bias, switch) extracted and every other block as its schematic; 'schematic' involves no drawn cell.

| figure | tt | slow_cold | fast_hot | unit | source |
|---|---|---|---|---|---|
| vdda current, enabled, ch0 at 0.9 V (`char_supply.idd_on_ua`) | 147 | 146 | 148 | uA | core |
| vdda current, power-down (`char_supply.idd_pd_ua`) | 0.00759 | 0.00686 | 0.0239 | uA | core |
| vddc current, enabled (`char_supply.iddc_on_na`) | 77.1 | 34.8 | 127 | nA | core |
| vddc current, power-down (`char_supply.iddc_pd_na`) | 0.0693 | 0.0623 | 0.225 | nA | core |
| ibias pin at 10 uA, enabled (`char_supply.v_ibias_on_v`) | 1.64 | 1.78 | 1.41 | V | core |
| ibias pin at 10 uA, power-down (`char_supply.v_ibias_pd_v`) | 0.00474 | 0.0048 | 0.00548 | V | core |
| output impedance at 10 Hz, worst of 0.15, 0.9, 1.6 V (`char_zout.zout_dc_ohm`) | 1.4 | 1.22 | 1.96 | ohm | extracted |
| output impedance at 1 MHz, worst of 0.15, 0.9, 1.6 V (`char_zout.zout_1mhz_ohm`) | 106 | 104 | 135 | ohm | extracted |
| ch0 off: its input current, another channel on, at 0.15 or 1.6 V (`char_leak_on.off_leak_ch0_na`) | 0.00487 | 0.00481 | 0.0405 | nA | core |
| ch1 off: its input current, another channel on, at 0.15 or 1.6 V (`char_leak_on.off_leak_ch1_na`) | 0.00487 | 0.00481 | 0.0405 | nA | core |
| ch2 off: its input current, another channel on, at 0.15 or 1.6 V (`char_leak_on.off_leak_ch2_na`) | 0.00487 | 0.00481 | 0.0405 | nA | core |
| ch3 off: its input current, another channel on, at 0.15 or 1.6 V (`char_leak_on.off_leak_ch3_na`) | 0.00487 | 0.00481 | 0.0405 | nA | core |
| ch4 off: its input current, another channel on, at 0.15 or 1.6 V (`char_leak_on.off_leak_ch4_na`) | 0.00487 | 0.00481 | 0.0405 | nA | core |
| ch5 off: its input current, another channel on, at 0.15 or 1.6 V (`char_leak_on.off_leak_ch5_na`) | 0.00487 | 0.00481 | 0.0405 | nA | core |
| ch6 off: its input current, another channel on, at 0.15 or 1.6 V (`char_leak_on.off_leak_ch6_na`) | 0.00487 | 0.00481 | 0.0405 | nA | core |
| ch7 off: its input current, another channel on, at 0.15 or 1.6 V (`char_leak_on.off_leak_ch7_na`) | 0.00487 | 0.00481 | 0.0405 | nA | core |
| largest input current in power-down, 0.15 or 1.6 V (`char_leak_pd.in_leak_pd_na`) | 0.00487 | 0.00481 | 0.0405 | nA | core |
| out current in power-down, out held at 0.15 or 1.6 V (`char_leak_pd.out_leak_pd_na`) | 0.0614 | 0.0594 | 1.57 | nA | core |
| pd falling to ok rising (`char_ok.ok_rise_from_pd_us`) | 1.19 | 1.27 | 1.12 | us | core |
| pd rising to ok falling (`char_ok.ok_fall_from_pd_ns`) | 12.3 | 14.6 | 12.7 | ns | core |
| vdda at which ok rises, ain0 at 1.6 V (`char_ok.ok_vdda_rise_1v6_v`) | 2.58 | 2.65 | 2.47 | V | core |
| vdda at which ok falls, ain0 at 1.6 V (`char_ok.ok_vdda_fall_1v6_v`) | 2.55 | 2.62 | 2.44 | V | core |
| abs(out - ain0) as ok rises on that ramp, 1.6 V (`char_ok.ok_rise_err_1v6_mv`) | 0.179 | 0.145 | 0.25 | mV | core |
| vdda at which ok rises, ain0 at 0.15 V (`char_ok.ok_vdda_rise_0v15_v`) | 2.24 | 2.36 | 2.09 | V | core |
| vdda at which ok falls, ain0 at 0.15 V (`char_ok.ok_vdda_fall_0v15_v`) | 1.97 | 2.06 | 1.82 | V | core |
| abs(out - ain0) as ok rises on that ramp, 0.15 V (`char_ok.ok_rise_err_0v15_mv`) | 0.232 | 0.199 | 0.308 | mV | core |
| lowest input that out follows within 5 mV (`char_range.track_low_v`) | 0.0312 | 0.0293 | 0.0359 | V | core |
| highest input that out follows within 5 mV (`char_range.track_high_v`) | 2.77 | 2.38 | 3.24 | V | core |
| out with the input below track_low_v, lowest (`char_range.out_floor_v`) | 0.00168 | 0.00167 | 0.00207 | V | core |
| out with the input above track_high_v, highest (`char_range.out_ceiling_v`) | 2.94 | 2.54 | 3.44 | V | core |
| input at which ok falls on a rising ch0 (`char_range.ok_falls_at_v`) | 2.34 | 1.97 | 2.75 | V | core |
| dip of a 5 pF node behind 3 kohm at a make into a 1 pF bus at 0 V (`char_make.make_dip_mv`) | 237 | 233 | 233 | mV | extracted |
| make command to that node back within 1 mV (`char_make.make_recover_1mv_ns`) | 158 | 169 | 151 | ns | extracted |
| make command to that node back within 0.1 mV (`char_make.make_recover_0mv1_ns`) | 200 | 211 | 193 | ns | extracted |
