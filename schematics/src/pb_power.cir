* Power sequencing and clamps
.subckt pb_power en ibias ibias_int vbn vbp vrc vsrc vssf gca gcb gcc x y vcmfb outp outn vcm vdd vss
* early enable buffer
XMEA1 early_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds early_b low during a slow vdd ramp
XMEA2 early_b en vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 ; L=0.2u cuts off leakage 3x
XMEB1 early early_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; drives foot switch gate
XMEB2 early early_b vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 ; drives foot switch gate
* bias switch and vbn clamp
XMSW ibias_int early_b ibias vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; ibias 0.37 V at slow_cold, 0.6 nA off at fast_hot
XMCN vbn early_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; discharges 7 pF within a few us
* foot switch
XMFT vssf early vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 1.3 uA, under 10 mV at slow_cold
* bias-valid detector unit
XMDU1 sense vbn unit1 vss sg13_lv_nmos w=2.5u l=10u ng=1 ; copy of one NMOS unit
XMDU2 unit1 vbn unit2 vss sg13_lv_nmos w=2.5u l=10u ng=1 ; copy of one NMOS unit
XMDU3 unit2 vbn unit3 vss sg13_lv_nmos w=2.5u l=10u ng=1 ; copy of one NMOS unit
XMDU4 unit3 vbn vssf vss sg13_lv_nmos w=2.5u l=10u ng=1 ; source on vssf like the bias diode
* detector pull-up
XMDS pull0 early_b vdd vdd sg13_lv_pmos w=0.15u l=0.2u ng=1 ; enables the pull-up, small gate load on early_b
XMDP1 pull1 vss pull0 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; 14 in series, about 4 nA at tt, gates at vss
XMDP2 pull2 vss pull1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP3 pull3 vss pull2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP4 pull4 vss pull3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP5 pull5 vss pull4 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP6 pull6 vss pull5 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP7 pull7 vss pull6 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP8 pull8 vss pull7 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP9 pull9 vss pull8 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP10 pull10 vss pull9 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP11 pull11 vss pull10 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP12 pull12 vss pull11 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP13 pull13 vss pull12 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; pull-up stack
XMDP14 sense vss pull13 vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; last of pull-up stack
XMDR sense early vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ; holds sense at not-valid while en is low
XCDC sense vdd cap_cmim w=6u l=6u ; 54 fF, sense tracks vdd during power-up
* internal enable buffer
XMIA1 enable sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds enable low during a slow vdd ramp
XMIA2 enable sense vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 ; L=0.2u cuts off leakage
XMIB1 enable_b enable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum L leaks least
XMIB2 enable_b enable vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 ; L=0.2u cuts off leakage
XMIC1 release enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; own driver keeps vcm leakage off enable
XMIC2 release enable_b vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 ; drives the output clamp gates
* power-up seeding
XCEN enable vss cap_cmim w=8u l=8u ; 96 fF, enable starts low during a vdd ramp
XCENB enable_b vdd cap_cmim w=8u l=8u ; 96 fF, header gate follows vdd during a ramp
* header
XMHD vsrc enable_b vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 ; 0.75 uA, under 10 mV at slow_cold
* clamps to vdd
XMKGCA gca enable vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ; holds gca at vdd until enable
XMKGCB gcb enable vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ; holds gcb at vdd until enable
XMKGCC gcc enable vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ; holds gcc at vdd until enable
XMKVRC vrc enable early vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ; fed from early: holds Rc on from en to enable, so Cc slows x from the first moment, and lets the Rc replica go dark while en is low
XMKVBP vbp early vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ; holds vbp at vdd while en is low
* clamps to vss
XMKX x enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds x at vss until enable
XMKY y enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds y at vss until enable
* vcmfb seed
XMKCS vseed vbp early vdd sg13_lv_pmos w=2u l=2.5u ng=2 ; copy of the vbp diode fed from early, 40 nA into the CMFB diode sets vcmfb at its balance until enable, dark while en is low
XMKCW vcmfb enable vseed vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ; opens at enable, when the CMFB sense pair takes over
XMKCG vcmfb early_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds vcmfb at vss while en is low, so the steered loads stay off
* output clamps to vcm
XMKOUTP outp release vcm vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; gate at 0 V, holds 200 nA within 8 mV at slow_cold
XMKOUTN outn release vcm vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; gate at 0 V, holds 200 nA within 8 mV at slow_cold
.ends
