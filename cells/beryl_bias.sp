.subckt beryl_bias ibias vbp sense ok pd pdb vdda vddc vss
* input cascode stack
* xmc1 is wide so that ibias sits at 1.4 to 1.8 V and the bench's 10 Mohm takes under 2 %
xmc1 ibias ibias nb vss sg13_hv_nmos w=40u l=1u ng=4
xmb1 nb nb vss vss sg13_hv_nmos w=10u l=2u ng=1

* output cascode, 2:1, so the vbp diode carries 20 uA and the tail is a 1:1 copy
* each output device in two units either side of its input device, as drawn
xmc2a vbp ibias ncas vss sg13_hv_nmos w=40u l=1u ng=4
xmc2b vbp ibias ncas vss sg13_hv_nmos w=40u l=1u ng=4
xmb2a ncas nb vss vss sg13_hv_nmos w=10u l=2u ng=1
xmb2b ncas nb vss vss sg13_hv_nmos w=10u l=2u ng=1

* vbp diode, the unit copied by the OTA tail and output load
xmp0 vbp vbp vdda vdda sg13_hv_pmos w=50u l=1u ng=5

* ok sense: 1/50 copy of vbp into a mirror against a weak pull-up from vddc
* the pull-up (~80 nA at tt) sets the trip at 0.9 to 2.7 uA of bench current
xmok nokm vbp vdda vdda sg13_hv_pmos w=1u l=1u ng=1
xmokd nokm nokm vss vss sg13_hv_nmos w=1u l=2u ng=1
xmokm nokb nokm nokr vss sg13_hv_nmos w=1u l=2u ng=1
xmpu1 nokb vss npu1 vddc sg13_hv_pmos w=0.5u l=10u ng=1
xmpu2 npu1 vss npu2 vddc sg13_hv_pmos w=0.5u l=10u ng=1
xmpu3 npu2 vss vddc vddc sg13_hv_pmos w=0.5u l=10u ng=1

* path sense: the OTA's replica current (2 uA nominal) into a diode, its copy against 70 %
* of the replica's share from vbp; nfail rises once the replica carries less than that
* diode: sense stays near 0.75 V, so the wire from the OTA hardly moves and adds no delay
xmsd sense sense vss vss sg13_hv_nmos w=2u l=2u ng=1
* 1:1 copy of the replica current onto nfail, a small local node
xmsm nfail sense vss vss sg13_hv_nmos w=2u l=2u ng=1
* 3.5/50 of the vbp diode's 20 uA: 1.4 uA, 70 % of the replica's 2 uA
xmref nfail vbp vdda vdda sg13_hv_pmos w=3.5u l=1u ng=1
* the mirror pulls nokb down only while the replica carries current at all
xmokr nokr sense nokv vss sg13_hv_nmos w=1u l=0.6u ng=1
* and only while vdda is above the detector's trip; the size of xmokr, so the stack's
* 0.4 uA pull-down keeps its strength once det is high
xmokv nokv det vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* follower from vddc: with nfail high it lifts nokb in a few ns against the 0.4 uA pull-down,
* where the 80 nA pull-up alone took ~200 ns
xmokf vddc nfail nokb vss sg13_hv_nmos w=1u l=0.6u ng=1

* vdda detector: det stays low until vdda passes the diode's vsg and xmokv's threshold
* the long diode runs near its zero-tc current, so the trip moves little with corner: rising
* and falling at 2.24/1.98 V at tt, 2.35/2.08 V at ss 0 C, 2.14/1.89 V at sf 105 C and
* 2.08/1.82 V at ff 105 C; 0.65 V below 3.0 V, and above the vdda from which the buffer holds
* its input to 1 mV (okramp: 1.23 V for 0.15 V at sf 105 C, 1.65 V for 0.8 V at slow_cold)
xmdd det det vdda vdda sg13_hv_pmos w=1u l=8u ng=1
* 1 uA sink, a 1/10 copy of xmb1, with 0.5 uA more while ok is low: ~0.25 V of hysteresis
xmdn1 det nb vss vss sg13_hv_nmos w=1u l=2u ng=1
xmdn2 det nb ndh vss sg13_hv_nmos w=0.5u l=2u ng=1
* switch for the extra sink, on while nokb is high (ok low); short, so it adds no drop
xmdh ndh nokb vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* nokb rides up with vddc while vddc comes up with vdda off: with 20 fF on ok, 38 fF keeps ok
* at 0.20 V or less at every corner, where the 80 nA pull-ups alone let it pulse to vddc for
* ~0.4 us; a 20 fF capacitor here left 0.26 V at tt, and more than 38 fF hardly helps; ok
* rises ~80 ns later at wake-up
xcnv nokb vddc cap_cmim w=5u l=5u

* vddc inverter
xminvp ok nokb vddc vddc sg13_hv_pmos w=1u l=0.5u ng=1
xminvn ok nokb vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* power-down
* the bench current is shunted to vss here, never drawn from vdda
xmsh ibias pd vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xmpdb nb pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmpdc ncas pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmpdo nokm pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmpds sense pd vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
* nfail to vdda in power-down: ok is held low by the follower too, and nfail never floats
xmpdx nfail pdb vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
* det to vdda in power-down: no voltage across the diode, and the sinks are off with nb;
* minimum size, as xmpdx: it only holds a node that carries no current then
xmpdd det pdb vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
xmpu vbp pdb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
.ends beryl_bias
