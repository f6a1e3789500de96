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

* path sense: the OTA's replica current (0.4 uA nominal) against 0.28 uA from nokm
* sense rises, and lets the mirror pull nokb down, only while the replica gets 70 %
xmokc sense nokm vss vss sg13_hv_nmos w=0.7u l=2u ng=1
xmokr nokr sense vss vss sg13_hv_nmos w=1u l=0.6u ng=1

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
xmpu vbp pdb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
.ends beryl_bias
